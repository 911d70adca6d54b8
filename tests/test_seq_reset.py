"""Reset test readings of testbench logs, and one planted fault."""

import shutil
import subprocess
from pathlib import Path

import pytest

from ringclock import seq_reset
from ringclock.seq_reset import ResetTestError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_clean_log_counts_every_output_sample():
    assert seq_reset.read_log(case("seq_reset_clean.log"))["samples"] == 15
    assert seq_reset.read_log(case("seq_reset_clean.log"))["unknown"] == 0


def test_unknown_and_floating_outputs_are_counted():
    result = seq_reset.read_log(case("seq_reset_unknown.log"))
    assert (result["samples"], result["unknown"]) == (12, 3)
    assert len(result["flagged"]) == 3
    assert "hold=z" in result["flagged"][-1]


@pytest.mark.parametrize("name, message", [("seq_reset_truncated.log", "never reported its end"),
                                           ("seq_reset_garbled.log", "unparsed line"),
                                           ("seq_reset_miscount.log", "its sample lines give 6 and 1"),
                                           ("seq_reset_empty.log", "sampled no outputs")])
def test_bad_log_fails(name, message):
    with pytest.raises(ResetTestError, match=message):
        seq_reset.read_log(case(name))


def test_missing_log_fails():
    with pytest.raises(ResetTestError):
        seq_reset.read_log("")


def test_testbench_catches_an_enable_without_asynchronous_reset(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(seq_reset.RTL, copy / "rtl")
    with open(CASES / "seq_reset_sync_enable.patch") as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=patch, check=True)
    result = seq_reset.read_log(seq_reset.run(tmp_path / "run", copy / "rtl" / "ringclock_seq.sv"))
    assert result["unknown"] == 2
    assert all("clk_en=x" in line and " reset " in line for line in result["flagged"])


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq_reset.main() == 1
    assert "SIGNOFF_DIR unset" in capsys.readouterr().err

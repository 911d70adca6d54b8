"""Flow bench readings of routing, antenna and timing reports."""

import shutil
from pathlib import Path

import pytest

from ringclock import flow
from ringclock.flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def flow_folder(root, route="flow_route_clean.log", drc="flow_route_drc_clean.rpt", check="flow_check_setup_clean.rpt",
                setup=("flow_setup_slow.rpt", "flow_setup_fast.rpt"), hold=("flow_hold_slow.rpt", "flow_hold_fast.rpt"),
                logs=("flow_timing_slow.log", "flow_timing_fast.log"), sdc="flow_applied.sdc", skip=()):
    """An output folder laid out as flow/run.sh leaves it, from the named cases."""
    files = {Path("work/logs") / flow.STAGE / "5_2_route.log": route,
             Path("work/reports") / flow.STAGE / "5_route_drc.rpt": drc}
    for index, corner in enumerate(("slow", "fast")):
        folder = Path("timing") / corner
        files.update({folder / "setup.rpt": setup[index], folder / "hold.rpt": hold[index],
                      folder / "timing.log": logs[index], folder / "applied.sdc": sdc,
                      folder / "check_setup.rpt": check})
    for target, source in files.items():
        if target.name in skip:
            continue
        (root / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, root / target)
    return root


# Detailed router violations

def test_drc_takes_the_last_count_of_the_last_route():
    assert flow.drc_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_drc_clean_route_after_early_violations():
    assert flow.drc_violations(case("flow_route_clean.log"), case("flow_route_drc_clean.rpt")) == 0


def test_drc_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError, match="lists 0"):
        flow.drc_violations(case("flow_route.log"), case("flow_route_drc_clean.rpt"))
    with pytest.raises(FlowError, match="lists 2"):
        flow.drc_violations(case("flow_route_clean.log"), case("flow_route_drc.rpt"))


def test_drc_unfinished_route_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow.drc_violations(case("flow_route_unfinished.log"), case("flow_route_drc_clean.rpt"))


# Antenna check

def test_antenna_takes_the_check_after_the_last_route():
    assert flow.antenna_violations(case("flow_route.log")) == (1, 2)
    assert flow.antenna_violations(case("flow_route_clean.log")) == (0, 0)


def test_antenna_missing_check_fails():
    with pytest.raises(FlowError, match="no antenna check"):
        flow.antenna_violations(case("flow_route_unfinished.log"))


# Slack

def test_worst_slack_of_a_report_in_either_order():
    assert flow.worst_slack(case("flow_setup_slow.rpt")) == pytest.approx(96.7310)
    assert flow.worst_slack(case("flow_setup_fast.rpt")) == pytest.approx(98.0907)
    assert flow.worst_slack(case("flow_hold_slow.rpt")) == pytest.approx(0.1500)
    assert flow.worst_slack(case("flow_hold_fast.rpt")) == pytest.approx(0.2011)


def test_worst_slack_keeps_its_sign():
    assert flow.worst_slack(case("flow_setup_violated.rpt")) == pytest.approx(-2.5504)


@pytest.mark.parametrize("name, message", [("flow_setup_garbled.rpt", "unparsed slack"),
                                           ("flow_setup_mislabelled.rpt", "disagree"),
                                           ("flow_setup_empty.rpt", "no path")])
def test_worst_slack_of_a_bad_report_fails(name, message):
    with pytest.raises(FlowError, match=message):
        flow.worst_slack(case(name))


# Derate

def test_derate_of_the_flow_constraints():
    assert flow.derate_pct(case("flow_applied.sdc")) == 5


def test_derate_is_the_least_over_delay_kinds():
    assert flow.derate_pct(case("flow_derate_split.sdc")) == pytest.approx(3)


def test_derate_takes_the_later_setting():
    assert flow.derate_pct(case("flow_derate_override.sdc")) == pytest.approx(2)


def test_derate_missing_on_nets_or_everywhere_is_zero():
    assert flow.derate_pct(case("flow_derate_cells_only.sdc")) == 0
    assert flow.derate_pct(case("flow_derate_none.sdc")) == 0


def test_derate_garbled_fails():
    with pytest.raises(FlowError, match="unparsed derate"):
        flow.derate_pct(case("flow_derate_garbled.sdc"))


# Whole output folder

def test_figures_take_the_worst_corner_of_each(tmp_path):
    result = flow.figures(flow_folder(tmp_path))
    assert result["drc"] == 0
    assert (result["antenna_nets"], result["antenna_pins"]) == (0, 0)
    assert result["corners"]["slow"]["setup"] == pytest.approx(96.7310)
    assert result["corners"]["fast"]["hold"] == pytest.approx(0.2011)
    assert result["setup"] == pytest.approx(96.7310)
    assert result["hold"] == pytest.approx(0.1500)
    assert result["derate"] == 5


def test_figures_with_the_corners_swapped(tmp_path):
    folder = flow_folder(tmp_path, setup=("flow_setup_fast.rpt", "flow_setup_violated.rpt"),
                         hold=("flow_hold_fast.rpt", "flow_hold_slow.rpt"))
    result = flow.figures(folder)
    assert result["setup"] == pytest.approx(-2.5504)
    assert result["hold"] == pytest.approx(0.1500)


def test_figures_with_a_missing_report_fail(tmp_path):
    with pytest.raises(FlowError, match="hold.rpt is missing"):
        flow.figures(flow_folder(tmp_path, skip=("hold.rpt",)))


def test_figures_with_a_missing_drc_report_fail(tmp_path):
    with pytest.raises(FlowError, match="5_route_drc.rpt is missing"):
        flow.figures(flow_folder(tmp_path, skip=("5_route_drc.rpt",)))


def test_figures_with_both_libraries_in_one_session_fail(tmp_path):
    with pytest.raises(FlowError, match="not one"):
        flow.figures(flow_folder(tmp_path, logs=("flow_timing_both.log", "flow_timing_fast.log")))


def test_figures_with_corners_swapped_in_their_sessions_fail(tmp_path):
    with pytest.raises(FlowError, match="slow session"):
        flow.figures(flow_folder(tmp_path, logs=("flow_timing_fast.log", "flow_timing_slow.log")))


def test_figures_with_unconstrained_endpoints_fail(tmp_path):
    with pytest.raises(FlowError, match="check_setup"):
        flow.figures(flow_folder(tmp_path, check="flow_check_setup_unclean.rpt"))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1
    assert "SIGNOFF_DIR unset" in capsys.readouterr().err

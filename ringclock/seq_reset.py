"""Icarus reset test of the sequencer."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "bench" / "seq_reset_tb.sv"
RTL = ROOT / "rtl" / "ringclock_seq.sv"
TIMEOUT = 120

SAMPLE = re.compile(r"seq_reset: sample (\d+) (\w+) hold=([01xz]) clk_en=([01xz]) clk_ok=([01xz])")
DONE = re.compile(r"seq_reset: done samples=(\d+) unknown=(\d+)")


class ResetTestError(RuntimeError):
    """A reset test that did not build, run or finish its log."""


def read_log(text):
    """Samples and unknown output samples of a testbench log, counted from its sample lines."""
    samples = 0
    unknown = 0
    flagged = []
    done = None
    for line in text.splitlines():
        if not line.startswith("seq_reset: "):
            continue
        found = SAMPLE.fullmatch(line.strip())
        if found:
            if done is not None:
                raise ResetTestError(f"a sample follows the end of the test: {line!r}")
            values = found.group(3, 4, 5)
            samples += len(values)
            unknown += sum(value not in "01" for value in values)
            if any(value not in "01" for value in values):
                flagged.append(line.strip())
            continue
        found = DONE.fullmatch(line.strip())
        if not found:
            raise ResetTestError(f"unparsed line: {line!r}")
        done = int(found.group(1)), int(found.group(2))
    if done is None:
        raise ResetTestError("the testbench never reported its end")
    if samples == 0:
        raise ResetTestError("the testbench sampled no outputs")
    if done != (samples, unknown):
        raise ResetTestError(f"the testbench counted {done[0]} samples and {done[1]} unknown, "
                             f"its sample lines give {samples} and {unknown}")
    return {"samples": samples, "unknown": unknown, "flagged": flagged}


def run(folder, rtl=RTL):
    """Compile and run the testbench around rtl in folder, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "seq_reset.vvp"

    # Compile the testbench with the sequencer
    print(f"seq_reset: compiling {TESTBENCH.name} with {Path(rtl).name} in {folder}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH), str(rtl)],
                              capture_output=True, text=True, timeout=TIMEOUT)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # Run it
    print("seq_reset: running vvp", flush=True)
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT, cwd=folder)
    (folder / "seq_reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ResetTestError(f"vvp failed with exit code {ran.returncode}:\n{ran.stderr}")
    return ran.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("seq_reset bench failed: not run by signoff: SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    try:
        text = run(folder)
        result = read_log(text)
    except (ResetTestError, subprocess.TimeoutExpired, OSError) as error:
        print(f"seq_reset bench failed: {error}", file=sys.stderr)
        return 1
    for line in result["flagged"]:
        print(line)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"seq_reset: {result['samples']} output samples after reset, {result['unknown']} unknown; "
          f"iverilog and vvp took {seconds.ru_utime + seconds.ru_stime:.2f} s of CPU", flush=True)
    print(f"output_samples = {result['samples']}")
    print(f"unknown_outputs = {result['unknown']}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

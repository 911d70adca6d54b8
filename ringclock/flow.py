"""Sequencer flow bench."""

import os
import re
import resource
import signal
import subprocess
import sys
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_", "fast": "sky130_fd_sc_hd__ff_"}
STAGE = Path("sky130hd") / "ringclock_seq" / "base"
TIMEOUT = 1200

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"(?m)^\s*violation type:")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
LIBRARY = re.compile(r"^timing: library (\S+)$")

# Every delay that a derate must cover: edge, delay kind, clock or data, rise or fall
DERATE_SCOPES = list(product(("early", "late"), ("cell_delay", "net_delay"), ("clock", "data"), ("rise", "fall")))


class FlowError(RuntimeError):
    """A flow run that failed, or a report that is missing or unparsed."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def drc_violations(log_text, report_text):
    """The detailed router's last violation count, which its DRC report must list entry by entry."""
    counts = DRC_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the route log gives no violation count (DRT-0199)")
    final = int(counts[-1])
    listed = len(DRC_ENTRY.findall(report_text))
    if listed != final:
        raise FlowError(f"the route log counts {final} violations, its DRC report lists {listed}")
    return final


def antenna_violations(log_text):
    """Nets and pins that the flow's last antenna check of the routed design flags."""
    nets = ANTENNA_NETS.findall(log_text)
    pins = ANTENNA_PINS.findall(log_text)
    if not nets or not pins:
        raise FlowError("the route log holds no antenna check (ANT-0001, ANT-0002)")
    return int(nets[-1]), int(pins[-1])


def worst_slack(report_text):
    """The least slack of a report_checks listing, in its own units."""
    slacks = []
    for line in report_text.splitlines():
        found = SLACK.match(line)
        if not found:
            if "slack" in line:
                raise FlowError(f"unparsed slack line: {line!r}")
            continue
        value = float(found.group(1))
        if (value < 0) != (found.group(2) == "VIOLATED"):
            raise FlowError(f"slack and verdict disagree: {line!r}")
        slacks.append(value)
    if not slacks:
        raise FlowError("the timing report lists no path")
    return min(slacks)


def derate_pct(sdc_text):
    """The least on-chip variation derate, in percent, that write_sdc gives for every cell and net delay.

    A scope that no design-wide set_timing_derate covers counts as no derate. Derates on named cells or
    instances are left out, since they cover only part of the design.
    """
    factors = {}
    for line in sdc_text.replace("\\\n", " ").splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if "[" in line:
            continue
        options = {word[1:] for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        unknown = options - {"early", "late", "cell_delay", "net_delay", "cell_check", "clock", "data", "rise", "fall"}
        if len(values) != 1 or unknown or not options & {"early", "late"}:
            raise FlowError(f"unparsed derate: {line.strip()!r}")
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"unparsed derate: {line.strip()!r}") from None
        kinds = options & {"cell_delay", "net_delay", "cell_check"} or {"cell_delay", "net_delay"}
        paths = options & {"clock", "data"} or {"clock", "data"}
        edges = options & {"rise", "fall"} or {"rise", "fall"}
        for scope in product(options & {"early", "late"}, kinds, paths, edges):
            factors[scope] = factor
    margins = []
    for scope in DERATE_SCOPES:
        factor = factors.get(scope, 1.0)
        margins.append(100 * ((1 - factor) if scope[0] == "early" else (factor - 1)))

    # Round off the float error of 1 - 0.95, which would otherwise fall just short of 5%
    return round(min(margins), 9)


def libraries(log_text):
    """Liberty libraries that a timing session reports as loaded."""
    return [found.group(1) for line in log_text.splitlines() if (found := LIBRARY.match(line.strip()))]


def corner_timing(folder, corner):
    """Setup slack, hold slack and derate of one corner's timing session."""
    folder = Path(folder) / "timing" / corner
    loaded = libraries(read(folder / "timing.log"))
    if len(loaded) != 1 or not loaded[0].startswith(CORNERS[corner]):
        raise FlowError(f"the {corner} session loaded {loaded or 'no library'}, not one {CORNERS[corner]}* library")
    warnings = [line for line in read(folder / "check_setup.rpt").splitlines() if line.strip()]
    if warnings:
        raise FlowError(f"check_setup at {corner} is not clean:\n" + "\n".join(warnings))
    return {"library": loaded[0],
            "setup": worst_slack(read(folder / "setup.rpt")),
            "hold": worst_slack(read(folder / "hold.rpt")),
            "derate": derate_pct(read(folder / "applied.sdc"))}


def figures(folder):
    """The flow's figures from the reports in folder."""
    folder = Path(folder)
    work = folder / "work"
    route_log = read(work / "logs" / STAGE / "5_2_route.log")
    drc = drc_violations(route_log, read(work / "reports" / STAGE / "5_route_drc.rpt"))
    nets, pins = antenna_violations(route_log)
    corners = {corner: corner_timing(folder, corner) for corner in CORNERS}
    return {"drc": drc, "antenna_nets": nets, "antenna_pins": pins, "corners": corners,
            "setup": min(timing["setup"] for timing in corners.values()),
            "hold": min(timing["hold"] for timing in corners.values()),
            "derate": min(timing["derate"] for timing in corners.values())}


def run_script(folder):
    """Run flow/run.sh into folder, and its whole process group down if it overruns."""
    process = subprocess.Popen(["bash", str(SCRIPT), str(folder)], start_new_session=True)
    try:
        return process.wait(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        raise FlowError(f"flow/run.sh ran over {TIMEOUT} s") from None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow bench failed: not run by signoff: SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    try:
        # Run the flow into the bench's folder
        print(f"flow: running {SCRIPT.relative_to(ROOT)} into {folder}", flush=True)
        returncode = run_script(folder)
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow: the flow took {seconds.ru_utime + seconds.ru_stime:.1f} s of CPU", flush=True)
        if returncode != 0:
            raise FlowError(f"flow/run.sh failed with exit code {returncode}")

        # Read its reports
        result = figures(folder)
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    corners = result["corners"]
    for corner, timing in corners.items():
        print(f"flow: {corner} ({timing['library']}): setup slack {timing['setup']:.4f} ns, "
              f"hold slack {timing['hold']:.4f} ns, derate {timing['derate']:.2f}%", flush=True)
        print(f"setup_slack_{corner}_ns = {timing['setup']:.6g}")
        print(f"hold_slack_{corner}_ns = {timing['hold']:.6g}")
    print(f"drc_violations = {result['drc']}")
    print(f"antenna_violations = {result['antenna_nets']}")
    print(f"antenna_pins = {result['antenna_pins']}")
    print(f"setup_slack_ns = {result['setup']:.6g}")
    print(f"hold_slack_ns = {result['hold']:.6g}")
    print(f"derate_pct = {result['derate']:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

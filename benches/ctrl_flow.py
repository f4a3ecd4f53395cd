#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMING_SCRIPT = Path(__file__).resolve().parent / "ctrl_flow.tcl"
DESIGN = "cutring_ctrl"
FLOW_BUILD = Path("build") / "flow"
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
OUTPUTS = ("en", "ready")
FLOW_MINUTES = 20
TIMING_MINUTES = 5
TIMING_DONE = "timing reports written"
ROUNDING_NS = 2e-4  # report_checks prints four digits

NUMBER = r"-?\d+(?:\.\d+)?"
PATH_SUMMARY = re.compile(
    rf"^-+\n\s*({NUMBER})\s+data required time\n\s*({NUMBER})\s+data arrival time\n-+\n"
    rf"\s*(\S+)\s+slack \((\w+)\)[ \t]*$", re.MULTILINE)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_REPORT_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"srcs:.*"),
    re.compile(rf"bbox = \( *{NUMBER}, *{NUMBER} *\) - \( *{NUMBER}, *{NUMBER} *\) on Layer \S+"),
)


class FlowError(Exception):
    pass


# REPORT READING
def read_paths(text, delay_type, source="report"):
    """Endpoints and their slacks in ns from an OpenSTA report_checks report of one delay type."""
    if delay_type not in ("max", "min"):
        raise FlowError(f"unknown delay type {delay_type!r}")
    if not text.strip():
        raise FlowError(f"{source}: empty timing report")
    if "No paths found" in text:
        raise FlowError(f"{source}: no timed path")
    blocks = re.split(r"^Startpoint: ", text, flags=re.MULTILINE)
    if blocks[0].strip():
        raise FlowError(f"{source}: text before the first path: {blocks[0].strip()[:80]!r}")

    paths = {}
    for block in blocks[1:]:
        endpoint = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        path_type = re.search(r"^Path Type: (\S+)", block, re.MULTILINE)
        if endpoint is None or path_type is None:
            raise FlowError(f"{source}: path without an endpoint or a path type")
        name = endpoint[1]
        if path_type[1] != delay_type:
            raise FlowError(f"{source}: path to {name} is of type {path_type[1]}, not {delay_type}")
        summary = PATH_SUMMARY.findall(block)
        if len(summary) != 1:
            raise FlowError(f"{source}: path to {name} has no readable slack")
        required, arrival, slack_text, status = summary[0]
        if not re.fullmatch(NUMBER, slack_text):
            raise FlowError(f"{source}: path to {name} has slack {slack_text!r}")
        slack = float(slack_text)

        # Setup slack is required minus arrival, hold slack the reverse; the arrival is printed negated.
        expected = float(required) + float(arrival)
        if delay_type == "min":
            expected = -expected
        if abs(expected - slack) > ROUNDING_NS:
            raise FlowError(f"{source}: slack {slack} of the path to {name} does not follow from its times")
        if status not in ("MET", "VIOLATED") or (slack != 0 and (slack < 0) != (status == "VIOLATED")):
            raise FlowError(f"{source}: path to {name} has slack {slack} marked {status}")
        paths[name] = min(slack, paths.get(name, slack))
    return paths


def worst_slack(paths, required_endpoints=(), source="report"):
    missing = [name for name in required_endpoints if name not in paths]
    if missing:
        raise FlowError(f"{source}: no path to {', '.join(missing)}")
    if not paths:
        raise FlowError(f"{source}: no timed path")
    return min(paths.values())


def worst_of(corner_slacks):
    if not corner_slacks:
        raise FlowError("no corner was timed")
    return min(corner_slacks.values())


def read_check_setup(text, source="check_setup"):
    if text.strip():
        raise FlowError(f"{source}: constraints are incomplete:\n{text.strip()}")


def read_annotation(text, source="parasitics"):
    counts = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$", text, re.MULTILINE)
    kinds = {kind: int(count) for count, kind in counts}
    if set(kinds) != {"unannotated", "partially unannotated"}:
        raise FlowError(f"{source}: no parasitic annotation summary")
    if any(kinds.values()):
        raise FlowError(f"{source}: nets without routed parasitics: {kinds}")


def read_route_violations(log_text, drc_text, source="route"):
    """Violations left by the detailed router, from its log, checked against its DRC report."""
    for line in log_text.splitlines():
        if "DRT-0199" in line and not ROUTE_COUNT.fullmatch(line):
            raise FlowError(f"{source}: route log line is not understood: {line.strip()[:80]!r}")
    counts = list(ROUTE_COUNT.finditer(log_text))
    if not counts:
        raise FlowError(f"{source}: the route log has no violation count")
    if ROUTE_DONE not in log_text[counts[-1].end():]:
        raise FlowError(f"{source}: the route log ends before detailed routing completed")
    final = int(counts[-1][1])

    listed = 0
    position = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not DRC_REPORT_LINES[position].fullmatch(line):
            raise FlowError(f"{source}: DRC report line {number} is not understood: {line[:80]!r}")
        if position == 0:
            listed += 1
        position = (position + 1) % len(DRC_REPORT_LINES)
    if position != 0:
        raise FlowError(f"{source}: the DRC report ends inside a violation")
    if listed != final:
        raise FlowError(f"{source}: the log counts {final} violations but the DRC report lists {listed}")
    return final


# RUNS
def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing file {path}")
    return path.read_text(errors="replace")


def run_flow(work):
    log = work / "flow.log"
    start = time.monotonic()
    with log.open("w") as stream:
        try:
            result = subprocess.run(["flow/run.sh"], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {FLOW_MINUTES} minutes, see {log}") from None
    if result.returncode != 0:
        tail = "\n".join(read_text(log).splitlines()[-20:])
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}\n{tail}")
    return time.monotonic() - start


def time_corner(corner, results, work):
    liberty = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / CORNER_LIBERTY[corner]
    reports = work / corner
    reports.mkdir(parents=True, exist_ok=True)
    for stale in reports.glob("*.rpt"):
        stale.unlink()
    inputs = {
        "TIMING_LIBERTY": liberty,
        "TIMING_NETLIST": results / "6_final.v",
        "TIMING_SPEF": results / "6_final.spef",
        "TIMING_SDC": ROOT / "flow" / "constraint.sdc",
    }
    for path in inputs.values():
        read_text(path)
    environment = dict(os.environ, TIMING_REPORTS=str(reports), **{key: str(value) for key, value in inputs.items()})
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)], cwd=work,
                                env=environment, capture_output=True, text=True, timeout=TIMING_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA ran past {TIMING_MINUTES} minutes at {corner}") from None
    (reports / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or TIMING_DONE not in result.stdout:
        raise FlowError(f"OpenSTA failed at {corner} (exit code {result.returncode}):\n{result.stderr.strip()}")

    read_check_setup(read_text(reports / "check_setup.rpt"), f"{corner} check_setup")
    read_annotation(read_text(reports / "parasitics.rpt"), f"{corner} parasitics")
    setup = read_paths(read_text(reports / "setup.rpt"), "max", f"{corner} setup")
    hold = read_paths(read_text(reports / "hold.rpt"), "min", f"{corner} hold")
    return (worst_slack(setup, OUTPUTS, f"{corner} setup"), worst_slack(hold, OUTPUTS, f"{corner} hold"))


def main():
    parser = argparse.ArgumentParser(description="Route the wake sequencer with the stock flow and time it.")
    parser.add_argument("--no-flow", action="store_true", help="time the routed design already in build/flow")
    options = parser.parse_args()

    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    if shutil.which("sta") is None:
        raise FlowError("missing tool: sta")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    if not options.no_flow:
        seconds = run_flow(work)
        print(f"flow_run_s = {seconds:.1f}")

    base = ROOT / FLOW_BUILD
    results = base / "results/ihp-sg13g2" / DESIGN / "base"
    violations = read_route_violations(read_text(base / "logs/ihp-sg13g2" / DESIGN / "base/5_2_route.log"),
                                       read_text(base / "reports/ihp-sg13g2" / DESIGN / "base/5_route_drc.rpt"))

    setup = {}
    hold = {}
    for corner in CORNER_LIBERTY:
        setup[corner], hold[corner] = time_corner(corner, results, work)
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst_of(setup):.4f}")
    print(f"hold_slack_ns = {worst_of(hold):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        sys.exit(1)

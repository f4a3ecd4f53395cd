#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "cutring_ctrl.sv"
BENCHES = ROOT / "benches" / "ctrl"
TIMESCALE = BENCHES / "timescale.f"
SEQUENCE_BENCH = BENCHES / "cutring_ctrl_tb.sv"
RESET_BENCH = BENCHES / "cutring_ctrl_reset_tb.sv"
WAKE_SETTINGS = (None, 1, 4, 7)   # None keeps the RTL's own default
TOOL_SECONDS = 300

CHECK = re.compile(r"check (\w+) (?:(pass)|fail (\S.*))")
SEQUENCE_SUMMARY = re.compile(r"summary wake=(\d+) checks=(\d+) failures=(\d+)")
RESET_SUMMARY = re.compile(r"summary samples=(\d+) en_unknown=([01]) ready_unknown=([01]) unknown_outputs=(\d+)")


class CtrlError(Exception):
    pass


# LOGS

def _lines(text, what):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise CtrlError(f"{what} is empty")
    return lines


def sequence_failures(text, wake=None):
    """Failed checks of a sequence testbench log as (name, detail), once the log agrees with its summary."""
    *body, last = _lines(text, "the sequence log")
    summary = SEQUENCE_SUMMARY.fullmatch(last)
    if not summary:
        raise CtrlError(f"the sequence log ends in {last!r}, not in its summary, so the testbench did not finish")

    names, failed = set(), []
    for line in body:
        match = CHECK.fullmatch(line)
        if not match:
            raise CtrlError(f"the sequence log holds a line that is not a check: {line!r}")
        name, passed, detail = match.groups()
        if name in names:
            raise CtrlError(f"check {name} appears twice in the sequence log")
        names.add(name)
        if not passed:
            failed.append((name, detail))

    logged_wake, checks, failures = (int(value) for value in summary.groups())
    if checks != len(names) or failures != len(failed):
        raise CtrlError(f"the summary counts {checks} checks and {failures} failures,"
                        f" the log holds {len(names)} and {len(failed)}")
    if checks == 0:
        raise CtrlError("the sequence log holds no check")
    if wake is not None and logged_wake != wake:
        raise CtrlError(f"the testbench ran with WAKE_CYCLES = {logged_wake}, not {wake}")
    return failed


def unknown_outputs(text):
    """Outputs (en, ready) that the reset log saw unknown at any sample after reset and one clock edge."""
    lines = _lines(text, "the reset log")
    if len(lines) != 1:
        raise CtrlError(f"the reset log holds {len(lines)} lines, expected its summary alone")
    summary = RESET_SUMMARY.fullmatch(lines[0])
    if not summary:
        raise CtrlError(f"the reset log reads {lines[0]!r}, not its summary")
    samples, en_unknown, ready_unknown, unknown = (int(value) for value in summary.groups())
    if samples == 0:
        raise CtrlError("the reset test took no sample after reset")
    if unknown != en_unknown + ready_unknown:
        raise CtrlError(f"the reset log counts {unknown} unknown outputs, its flags add up to"
                        f" {en_unknown + ready_unknown}")
    return unknown


# ICARUS

def _tool(command, what):
    try:
        done = subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=TOOL_SECONDS)
    except FileNotFoundError:
        raise CtrlError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise CtrlError(f"{what} took more than {TOOL_SECONDS} s") from None
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise CtrlError(f"{what} stopped with exit code {done.returncode}")
    return done.stdout


def simulate(folder, rtl, bench, top, name, defines=()):
    """Compile the RTL with one testbench, run it, and return the text of the log it wrote."""
    for path in (rtl, bench, TIMESCALE):
        if not path.is_file():
            raise CtrlError(f"{path} does not exist")
    program, log = folder / f"{name}.vvp", folder / f"{name}.log"
    program.unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    _tool(["iverilog", "-g2012", "-c", TIMESCALE, *defines, "-s", top, "-o", program, rtl, bench],
          f"iverilog on {bench.name}")
    log.write_text(_tool(["vvp", "-n", program], f"vvp on {name}"))
    return log.read_text()


def sequence_run(folder, rtl, wake):
    name = "sequence" if wake is None else f"sequence_wake{wake}"
    defines = [] if wake is None else [f"-DWAKE_CYCLES={wake}"]
    text = simulate(folder, rtl, SEQUENCE_BENCH, "cutring_ctrl_tb", name, defines)
    failed = sequence_failures(text, wake)
    for check, detail in failed:
        print(f"{name}: {check} failed, {detail}", file=sys.stderr)
    return len(failed)


def reset_run(folder, rtl):
    return unknown_outputs(simulate(folder, rtl, RESET_BENCH, "cutring_ctrl_reset_tb", "reset"))


# COMMAND LINE

def measure(args):
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_sim")
    folder.mkdir(parents=True, exist_ok=True)
    rtl = Path(args.rtl)

    failures = sum(sequence_run(folder, rtl, wake) for wake in WAKE_SETTINGS)
    unknown = reset_run(folder, rtl)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


def main():
    parser = argparse.ArgumentParser(description="Sequence testbench and reset test of cutring_ctrl in Icarus.")
    parser.add_argument("--dir", help="folder for the compiled benches and logs (default: $SIGNOFF_DIR, else build/ctrl_sim)")
    parser.add_argument("--rtl", default=str(RTL), help="sequencer source (default: rtl/cutring_ctrl.sv)")
    args = parser.parse_args()
    try:
        measure(args)
    except CtrlError as error:
        print(f"{Path(sys.argv[0]).name}: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

import figures  # noqa: E402
import modelfit  # noqa: E402
import tones  # noqa: E402

RTL = ROOT / "rtl" / "cutring_ctrl.sv"
BENCHES = ROOT / "benches" / "ctrl"
TIMESCALE = BENCHES / "timescale.f"
SEQUENCE_BENCH = BENCHES / "cutring_ctrl_tb.sv"
RESET_BENCH = BENCHES / "cutring_ctrl_reset_tb.sv"
WAKE_SETTINGS = (None, 1, 4, 7)   # None keeps the RTL's own default
TOOL_SECONDS = 300
MODEL_SOURCE = ROOT / "model" / "cutring.va"
MODEL_CARDS = ROOT / "model" / "params"
MODEL_DECK = BENCHES / "model_wake.sp"
MODEL_VDD = 1.2
LO_HZ = 5.8e9
LO_STEP_S = 1.0 / (200 * LO_HZ)   # model_wake.sp writes 200 points an LO period
WITHIN_DB = 1.0
SETTLED_SPAN_S = (40e-9, 5e-9)    # before ready falls: the span whose median carrier is the settled level
NGSPICE_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                            r"unable to open|mismatched xspice|can't|could not")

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


# MODEL RUN

def edges(record, name, vdd):
    rising, falling = modelfit.crossings(record.time, record[name], vdd / 2)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise CtrlError(f"{record.source}: {name} must rise once and then fall once"
                        f" (rises {len(rising)}, falls {len(falling)})")
    return rising[0], falling[0]


def ready_check(record, vdd, lo_hz=LO_HZ, within_db=WITHIN_DB):
    """Periods with ready high whose carrier is more than within_db from settled, and the wake margin.

    The margin runs from the start of the first period after which the carrier stays within within_db of
    settled until ready falls, to ready's rise. It is negative when ready rises too early.
    """
    ready_rise, ready_fall = edges(record, "ready", vdd)
    en_rise, en_fall = edges(record, "en", vdd)
    if ready_rise <= en_rise:
        raise CtrlError(f"{record.source}: ready rises at {ready_rise * 1e9:.3f} ns, not after en")
    if ready_fall > en_fall + 1e-9:
        raise CtrlError(f"{record.source}: ready falls at {ready_fall * 1e9:.3f} ns, after en")

    centres, tone = modelfit.lo_periods(record, "out", lo_hz)
    starts, ends = centres - 0.5 / lo_hz, centres + 0.5 / lo_hz
    quiet = (starts >= ready_fall - SETTLED_SPAN_S[0]) & (ends <= ready_fall - SETTLED_SPAN_S[1])
    if np.count_nonzero(quiet) < 10:
        raise CtrlError(f"{record.source}: ready is high for too short a time to read the settled carrier")
    settled = float(np.median(np.abs(tone[quiet])))
    if not settled > 0:
        raise CtrlError(f"{record.source}: no carrier while ready is high")

    with np.errstate(divide="ignore"):
        error_db = 20 * np.log10(np.abs(tone) / settled)
    outside = np.abs(error_db) > within_db
    ready_high = (starts >= ready_rise) & (ends <= ready_fall)
    bad = int(np.count_nonzero(outside & ready_high))

    before = np.flatnonzero(outside & (ends <= ready_fall) & (centres >= en_rise))
    settled_from = starts[before[-1] + 1] if before.size else en_rise
    return bad, (ready_rise - settled_from) * 1e9


def model_runs(folder, rtl):
    """ready against the model's carrier for every fitted corner card, as (card, bad periods, margin ns)."""
    cards = sorted(MODEL_CARDS.glob("*.inc"))
    if not cards:
        raise CtrlError(f"no fitted parameter card in {MODEL_CARDS}")
    for path in (MODEL_SOURCE, MODEL_DECK, TIMESCALE, rtl):
        if not path.is_file():
            raise CtrlError(f"{path} does not exist")

    osdi, program = folder / "cutring.osdi", folder / "cutring_ctrl_cosim.vvp"
    _tool(["openvaf", MODEL_SOURCE, "-o", osdi], "openvaf on the model")
    _tool(["iverilog", "-g2012", "-c", TIMESCALE, "-s", "cutring_ctrl", "-o", program, rtl],
          "iverilog on the sequencer for d_cosim")

    results = []
    for card in cards:
        run = folder / f"model_{card.stem}"
        run.mkdir(exist_ok=True)
        text = MODEL_DECK.read_text()
        for word, value in (("VDD", MODEL_VDD), ("CTRL_VVP", program.resolve()), ("MODEL_CARD", card.resolve()),
                            ("MODEL_OSDI", osdi.resolve())):
            if word not in text:
                raise CtrlError(f"{MODEL_DECK.name} has no {word}")
            text = text.replace(word, str(value))
        (run / "model_wake.sp").write_text(text)
        output = _tool(["ngspice", "-b", "model_wake.sp"], f"ngspice on {card.stem}", cwd=run)
        (run / "model_wake.log").write_text(output)
        if error := NGSPICE_ERRORS.search(output):
            line = output[output.rfind("\n", 0, error.start()) + 1:output.find("\n", error.end())]
            raise CtrlError(f"ngspice on {card.stem}: {line.strip()}")
        try:
            record = tones.read_wrdata(run / "model_wake.txt", step=LO_STEP_S).require("out", "en", "ready")
            bad, margin = ready_check(record, MODEL_VDD)
        except (tones.WaveformError, figures.MeasurementError) as error:
            raise CtrlError(str(error)) from None
        results.append((card.stem, bad, margin))
    return results


# ICARUS

def _tool(command, what, cwd=None):
    try:
        done = subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=TOOL_SECONDS,
                              cwd=cwd)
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

    margins = []
    for card, bad, margin in model_runs(folder, rtl):
        if bad:
            print(f"model {card}: ready high over {bad} LO periods more than {WITHIN_DB} dB from settled",
                  file=sys.stderr)
            failures += 1
        margins.append(margin)
        print(f"model_wake_margin_{card}_ns = {margin:.2f}")

    print(f"model_wake_margin_ns = {min(margins):.2f}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


def main():
    parser = argparse.ArgumentParser(description="Sequence testbench and reset test of cutring_ctrl in Icarus, and"
                                                 " ready against the fitted model's output in ngspice.")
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

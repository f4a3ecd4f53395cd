#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import figures  # noqa: E402
import modelfit  # noqa: E402
import tones  # noqa: E402

DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "cutring.va"
NGSPICE_MINUTES = 20
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|measure .* failed|failed!|undefined parameter|can't evaluate|"
                    r"unknown model|could not find")
LO_STEP_S = 1.0 / (200 * 5.8e9)  # macro.sp and model.sp write 200 points an LO period
HIGH_LO_DBM = 3.0                # macro.sp
LOW_LO_DBM = -6.0                # low_lo.sp


class ModelError(figures.MeasurementError):
    pass


# RUNS

def environment_path(name):
    text = os.environ.get(name)
    if not text:
        raise ModelError(f"{name} is not set; this command runs under signoff")
    return Path(text)


def deck(template, includes, words=None):
    """The template with its includes after the title line and its placeholder words named."""
    title, _, rest = template.read_text().partition("\n")
    for word, value in (words or {}).items():
        if word not in rest:
            raise ModelError(f"{template.name} has no {word}")
        rest = rest.replace(word, str(value))
    lines = "".join(f'.include "{path}"\n' for path in includes)
    return f"{title}\n{lines}{rest}"


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=60 * NGSPICE_MINUTES)
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran longer than {NGSPICE_MINUTES} minutes") from None
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise ModelError(f"{name}: ngspice stopped with status {done.returncode}, see {name}.log")
    if error := ERRORS.search(done.stdout):
        line = done.stdout[done.stdout.rfind("\n", 0, error.start()) + 1:done.stdout.find("\n", error.end())]
        raise ModelError(f"{name}: ngspice: {line.strip()}")
    return done.stdout


def compile_model(folder):
    target = folder / "cutring.osdi"
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=300)
    except FileNotFoundError:
        raise ModelError("openvaf is not on PATH") from None
    (folder / "openvaf.log").write_text(done.stdout)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf could not compile {SOURCE.name}, see openvaf.log")
    return target


def printed(text, names):
    values = {}
    for name, number in re.findall(r"(?m)^\s*([a-z]\w*) = (\S+)\s*$", text):
        try:
            values[name] = float(number)
        except ValueError:
            continue
    if absent := [name for name in names if name not in values or not math.isfinite(values[name])]:
        raise ModelError(f"ngspice printed no finite {' '.join(absent)}")
    return values


# FIT

def lo_pin_amplitude(dbm, source_ohm=50.0):
    """Peak at a matched pin of the power available from the source."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (dbm / 10)) / 2

def fit(folder, stimulus, vdd, ports):
    rout = ports["zout_re_ohm"]
    if not rout > 0:
        raise ModelError(f"output resistance {rout:.4g} ohm is not positive")

    low, high, top = (tones.read_wrdata(folder / f"core_{level}.txt").require("out", "bbin", "ibb")
                      .window(figures.SETTLE_S, figures.WINDOW_S) for level in ("low", "high", "top"))
    rin, cin = modelfit.input_port(low.tone("bbin", stimulus.baseband_hz), low.tone("ibb", stimulus.baseband_hz),
                                   stimulus.baseband_hz)
    if cin < 0:
        raise ModelError(f"input capacitance {cin * 1e12:.4g} pF is negative")

    gains = {}
    for name, window in (("low", low), ("high", high), ("top", top)):
        gains[name] = modelfit.conversion_gain(window.tone("out", stimulus.usb_hz),
                                               window.tone("bbin", stimulus.baseband_hz),
                                               rout, stimulus.usb_hz, load_ohm=stimulus.load_ohm)
    v_sat, p_rapp = modelfit.rapp_fit([(gains["low"] * abs(window.tone("bbin", stimulus.baseband_hz)),
                                        gains[name] / gains["low"]) for name, window in (("high", high), ("top", top))])
    a_ft = modelfit.feedthrough(low.tone("out", stimulus.lo_hz), rout, stimulus.lo_hz, load_ohm=stimulus.load_ohm)

    wake = modelfit.wake_record(tones.read_wrdata(folder / "macro.txt", step=LO_STEP_S).require("out", "en"),
                                stimulus, vdd)
    tau_on, turn_on, rise_residual = modelfit.fit_rise(*modelfit.rise_envelope(wake, stimulus).points(),
                                                          1 / stimulus.lo_hz)
    tau_off, fall_residual = modelfit.fit_fall(*modelfit.fall_envelope(wake, stimulus).points(), turn_on,
                                                1 / stimulus.lo_hz)

    low_lo = tones.read_wrdata(folder / "low_lo.txt").require("out").window(figures.SETTLE_S, figures.WINDOW_S)
    loss_db = figures.window_gain_db(low_lo, stimulus) - wake.gain_db
    k_lo = modelfit.commutation_slope_from_loss(10 ** (loss_db / 20), lo_pin_amplitude(LOW_LO_DBM),
                                                lo_pin_amplitude(HIGH_LO_DBM))

    parameters = modelfit.Parameters(
        rin=rin, cin=cin, k_lo=k_lo, gain=gains["low"],
        v_sat=v_sat, p_rapp=p_rapp, a_ft=a_ft, rout=rout, tau_on=tau_on, tau_off=tau_off,
        wake_threshold=turn_on.threshold, wake_width=turn_on.width)
    return parameters, wake, {"rise_fit_residual": rise_residual, "fall_fit_residual": fall_residual,
                              "k_lo_small_signal_per_v": modelfit.commutation_slope(ports["lo_gain_at_flo"], vdd),
                              "lo_loss_6dbm_db": loss_db,
                              "core_compression_db": 20 * math.log10(gains["high"] / gains["low"]),
                              "core_compression_top_db": 20 * math.log10(gains["top"] / gains["low"])}


# MAIN

def main():
    folder = environment_path("SIGNOFF_DIR")
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    parser = figures.argument_parser("Fits the Verilog-A model from block runs and compares it with the transistors.")
    figures.add_vdd(parser)
    args = parser.parse_args()
    stimulus = figures.stimulus(args)
    vdd = figures.supply(args)
    osdi = compile_model(folder)

    # BLOCK RUNS
    cells = [header, netlist, ROOT / "cells" / "cutring.sp"]
    ports = printed(simulate(folder, "ports", deck(DECKS / "ports.sp", cells)),
                    ("lo_gain_at_flo", "zout_re_ohm", "zout_im_ohm"))
    lo_x = tones.read_wrdata(folder / "lo_x.txt").require("lo_x")
    drive = modelfit.trapezoid(lo_x.time, lo_x["lo_x"])
    simulate(folder, "core", deck(DECKS / "core.sp", cells, {
        ".param lo_low=0 lo_high={vdd} lo_edge=25p":
            f".param lo_low={drive.low:.6g} lo_high={drive.high:.6g} lo_edge={drive.edge:.6g}"}))
    simulate(folder, "macro", deck(DECKS / "macro.sp", cells))
    simulate(folder, "low_lo", deck(DECKS / "low_lo.sp", cells))

    # FIT
    parameters, wake, fit_figures = fit(folder, stimulus, vdd, ports)
    fit_figures.update({"lo_x_low_v": drive.low, "lo_x_high_v": drive.high, "lo_x_edge_ps": drive.edge * 1e12})
    card = folder / "model_parameters.inc"
    card.write_text(f"* fitted by benches/model.py at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}\n"
                    + parameters.spice())

    # MODEL RUN
    simulate(folder, "model", deck(DECKS / "model.sp", [header], {"MODEL_PARAMETERS": card, "MODEL_OSDI": osdi}))
    model = modelfit.wake_record(tones.read_wrdata(folder / "model.txt", step=LO_STEP_S).require("out", "en"),
                                 stimulus, vdd)

    # COMPARISON
    rise_error = modelfit.envelope_error(modelfit.rise_envelope(wake, stimulus),
                                         modelfit.rise_envelope(model, stimulus))
    fall_error = modelfit.envelope_error(modelfit.fall_envelope(wake, stimulus),
                                         modelfit.fall_envelope(model, stimulus))
    figures.report({
        "gain_error_db": modelfit.gain_error_db(model.gain_db, wake.gain_db),
        "gain_model_db": model.gain_db,
        "gain_transistor_db": wake.gain_db,
        "fall_envelope_error": fall_error,
        "rise_envelope_error": rise_error,
        **fit_figures,
        "rin_ohm": parameters.rin,
        "cin_pf": parameters.cin * 1e12,
        "rout_ohm": parameters.rout,
        "k_lo_per_v": parameters.k_lo,
        "conversion_gain": parameters.gain,
        "v_sat_v": parameters.v_sat,
        "p_rapp": parameters.p_rapp,
        "a_ft_mv": parameters.a_ft * 1e3,
        "tau_on_ns": parameters.tau_on * 1e9,
        "tau_off_ns": parameters.tau_off * 1e9,
        "wake_threshold": parameters.wake_threshold,
        "wake_width": parameters.wake_width,
    })


if __name__ == "__main__":
    try:
        main()
    except (tones.WaveformError, figures.MeasurementError) as error:
        print(f"{Path(sys.argv[0]).name}: error: {error}", file=sys.stderr)
        sys.exit(1)

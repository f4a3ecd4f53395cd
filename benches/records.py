#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import figures  # noqa: E402
import linearity  # noqa: E402
import tones  # noqa: E402
from model import compile_model, simulate  # noqa: E402

PARAMETERS = ROOT / "model" / "params"
STIMULUS = figures.Stimulus()

LO_LEVELS_DBM = list(range(-10, 7, 2))
COMPRESSION_DBM = list(range(-30, 13, 2))
TWO_TONE_HZ = (145e6, 155e6)
TWO_TONE_DBM = [-35, -30, -25, -20, -15, -10]
TWO_TONE_WINDOW_S = 200e-9      # whole periods of 5 MHz, so every tone and product is coherent
BURST_PERIOD_S = 400e-9
BURST_ON_S = 200e-9
BURST_COUNT = 10

FIXTURE = """\
* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 EN_SOURCE

* LO FROM 50 OHM
vlo lo_s 0 sin(0 {{sqrt(8*50*1e-3*10**(lo_dbm/10))}} {flo})
rlo lo_s lo 50

* BASEBAND FROM A FLOATING 100 OHM SOURCE
BASEBAND_SOURCE
rbb1 bb_s1 bbp 50
rbb2 bb_s2 bbn 50

nmixer vdd 0 lo bbp bbn rfp rfn en cutring_fitted
.include "{card}"

* AC-COUPLED 100 OHM DIFFERENTIAL LOAD
cop rfp outp 10p
con rfn outn 10p
rload outp outn 100
rdcp outp 0 1meg
rdcn outn 0 1meg
"""


class RecordError(Exception):
    pass


# RUNS

def deck(title, folder, osdi, card, vdd, body, control, en="dc {vdd}", baseband=None, lo_dbm=3.0,
         params=""):
    baseband = baseband or ("vbb bb_s1 bb_s2 sin(0 {sqrt(8*100*1e-3*10**(pin_dbm/10))} {fbb})")
    fixture = FIXTURE.format(vdd=vdd, flo=STIMULUS.lo_hz, card=card)
    fixture = fixture.replace("EN_SOURCE", en.format(vdd=vdd)).replace("BASEBAND_SOURCE", baseband)
    return (f"{title}\n.param fbb={STIMULUS.baseband_hz:g} flo={STIMULUS.lo_hz:g} pin_dbm=-15 lo_dbm={lo_dbm:g}"
            f" {params}\n{fixture}{body}\n.control\npre_osdi {osdi}\nset num_threads=1\nset wr_singlescale\n"
            f"set wr_vecnames\noption numdgt=7\nsave v(outp) v(outn)\n{control}.endc\n.end\n")


def sweep_control(parameter, levels, stop, start, prefix):
    lines = []
    for index, level in enumerate(levels):
        lines += [f"alterparam {parameter}={level:g}", "reset", f"tran 1p {stop:g} {start:g} 2p",
                  "let out = v(outp) - v(outn)", "linearize out", f"wrdata {prefix}_{index}.txt out", "destroy all"]
    return "\n".join(lines) + "\n"


def card_for(corner):
    card = PARAMETERS / f"{corner}.inc"
    if not card.is_file():
        raise RecordError(f"no fitted parameters {card}; run make model-params")
    return card


# RECORDS

def gain_against_lo(folder, osdi, card, vdd):
    control = sweep_control("lo_dbm", LO_LEVELS_DBM, 30e-9, 10e-9, "lo")
    simulate(folder, "lo_sweep", deck("cutring model, gain against LO power", folder, osdi, card, vdd, "", control))
    gains = []
    for index, level in enumerate(LO_LEVELS_DBM):
        window = tones.read_wrdata(folder / f"lo_{index}.txt").require("out").window(10e-9, 20e-9)
        gains.append((level, figures.window_gain_db(window, STIMULUS)))
    return gains


def compression(folder, osdi, card, vdd):
    control = sweep_control("pin_dbm", COMPRESSION_DBM, 30e-9, 10e-9, "comp")
    simulate(folder, "compression", deck("cutring model, wide compression", folder, osdi, card, vdd, "", control))
    levels = []
    for index, level in enumerate(COMPRESSION_DBM):
        window = tones.read_wrdata(folder / f"comp_{index}.txt").require("out").window(10e-9, 20e-9)
        levels.append((level, figures.output_dbm(abs(window.tone("out", STIMULUS.usb_hz)))))
    return levels, figures.op1db_dbm(levels)


def two_tone(folder, osdi, card, vdd):
    low, high = TWO_TONE_HZ
    baseband = (f"vbb1 bb_s1 bb_m sin(0 {{sqrt(8*100*1e-3*10**(pin_dbm/10))}} {low:g})\n"
                f"vbb2 bb_m bb_s2 sin(0 {{sqrt(8*100*1e-3*10**(pin_dbm/10))}} {high:g})")
    stop = 10e-9 + TWO_TONE_WINDOW_S
    control = sweep_control("pin_dbm", TWO_TONE_DBM, stop, 10e-9, "tt")
    simulate(folder, "two_tone", deck("cutring model, two-tone intermodulation", folder, osdi, card, vdd, "",
                                      control, baseband=baseband))
    rows = []
    for index, level in enumerate(TWO_TONE_DBM):
        window = tones.read_wrdata(folder / f"tt_{index}.txt").require("out").window(10e-9, TWO_TONE_WINDOW_S)
        tone, product = linearity.two_tone_levels(window, STIMULUS.lo_hz, TWO_TONE_HZ)
        rows.append((level, tone, product, linearity.oip3_dbm(tone, product)))
    return rows


def burst_spectrum(folder, osdi, card, vdd):
    stop = BURST_PERIOD_S * BURST_COUNT
    en = (f"pulse(0 {{vdd}} {BURST_PERIOD_S - BURST_ON_S:g} 100p 100p {BURST_ON_S - 100e-12:g}"
          f" {BURST_PERIOD_S:g})")
    control = (f"tran 1p {stop:g} 0 2p\nlet out = v(outp) - v(outn)\nlinearize out\nwrdata burst.txt out\n")
    simulate(folder, "burst", deck("cutring model, duty-cycled bursts", folder, osdi, card, vdd, "", control, en=en))
    record = tones.read_wrdata(folder / "burst.txt").require("out")
    frequency, power = linearity.spectrum_dbm(record.time, record["out"], record.step)
    return frequency, power


# REPORT

def write_report(path, corner, command, lo_gains, compression_levels, compressed, two_tone_rows, spectrum):
    frequency, power = spectrum
    usb = linearity.peak_near(frequency, power, STIMULUS.usb_hz, 2e6)
    lsb = linearity.peak_near(frequency, power, STIMULUS.lsb_hz, 2e6)
    lo = linearity.peak_near(frequency, power, STIMULUS.lo_hz, 2e6)
    lines = [
        "Records on the model",
        "====================",
        "",
        f".. Generated by benches/records.py ({command}); edit the script, not this file.",
        "",
        f"These records run the Verilog-A model with the parameters fitted at {corner}"
        f" (model/params/{corner}.inc, written by make model-params). Every figure here comes from the model,"
        " not from the transistors. The baseband tone is 150 MHz at -15 dBm available from 100 ohm and the LO"
        " is 5.8 GHz at +3 dBm unless a table says otherwise.",
        "",
        "Gain against LO power",
        "---------------------",
        "",
        "The model's commutation is a tanh of the LO pin voltage whose slope is the LO path's small-signal gain,"
        " so the gain falls only where the LO no longer saturates the chain.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - LO power (dBm)",
        "     - USB gain (dB)",
    ]
    for level, gain in lo_gains:
        lines += [f"   * - {level:+d}", f"     - {gain:.2f}"]
    lines += ["", "Compression", "-----------", "",
              f"Over {COMPRESSION_DBM[0]} to {COMPRESSION_DBM[-1]:+d} dBm of available baseband power the model's"
              f" output 1 dB compression point is {compressed.op1db_dbm:.2f} dBm"
              f" (small-signal gain {compressed.gain_ss_db:.2f} dB)"
              + (", the highest output reached, since no level compressed by 1 dB." if compressed.bound else "."),
              "", "Two tones", "---------", "",
              f"Two tones at {TWO_TONE_HZ[0] / 1e6:g} and {TWO_TONE_HZ[1] / 1e6:g} MHz, each at the available power"
              " given, read in a 200 ns window. The intercept is taken from the weaker upper-sideband tone and the"
              " stronger third-order product. The products grow at"
              f" {(two_tone_rows[1][2] - two_tone_rows[0][2]) / (two_tone_rows[1][0] - two_tone_rows[0][0]):.2f} dB"
              " for each dB of input between the two lowest levels, not 3, because the fitted Rapp smoothness is"
              " not 1, so the intercept depends on the level it is read at.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - each tone (dBm)", "     - tone out (dBm)", "     - IM3 out (dBm)", "     - OIP3 (dBm)"]
    for level, tone, product, intercept in two_tone_rows:
        lines += [f"   * - {level}", f"     - {tone:.2f}", f"     - {product:.2f}", f"     - {intercept:.2f}"]
    lines += ["", "Duty-cycled bursts", "------------------", "",
              f"{BURST_COUNT} bursts of {BURST_ON_S * 1e9:g} ns every {BURST_PERIOD_S * 1e9:g} ns, with en"
              " from an ideal 100 ps edge. The spectrum is one Hann-windowed transform of the whole record. Its"
              " lines lie every 2.5 MHz, the burst rate, and read the average power of each tone, so they"
              " stand about 6 dB below the power within a burst.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - line", "     - peak (dBm)",
              "   * - USB", f"     - {usb:.2f}", "   * - LSB", f"     - {lsb:.2f}", "   * - LO", f"     - {lo:.2f}", ""]
    path.write_text("\n".join(lines))


def plot(folder, lo_gains, compression_levels, spectrum):
    """gain_vs_lo.png and burst_spectrum.png, beside the report."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(*zip(*lo_gains), "o-")
    axes.set_xlabel("LO power available from 50 ohm (dBm)")
    axes.set_ylabel("USB gain (dB)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "gain_vs_lo.png", dpi=90)
    plt.close(figure)

    frequency, power = spectrum
    inside = np.abs(frequency - STIMULUS.lo_hz) < 400e6
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(frequency[inside] / 1e9, power[inside], linewidth=0.6)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power a bin (dBm)")
    axes.set_ylim(max(-160, float(np.max(power[inside])) - 120), float(np.max(power[inside])) + 5)
    figure.tight_layout()
    figure.savefig(folder / "burst_spectrum.png", dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Long records on the fitted Verilog-A model.")
    parser.add_argument("--corner", default="tt", help="parameter card in model/params (default tt)")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--out", default=str(ROOT / "build" / "records"), help="run folder")
    parser.add_argument("--report", default=str(ROOT / "doc" / "records.rst"))
    args = parser.parse_args()
    folder = Path(args.out) / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    card = card_for(args.corner).resolve()
    osdi = compile_model(folder)
    lo_gains = gain_against_lo(folder, osdi, card, args.vdd)
    compression_levels, compressed = compression(folder, osdi, card, args.vdd)
    two_tone_rows = two_tone(folder, osdi, card, args.vdd)
    spectrum = burst_spectrum(folder, osdi, card, args.vdd)
    command = f"python3 benches/records.py --corner {args.corner}"
    write_report(Path(args.report), args.corner, command, lo_gains, compression_levels, compressed, two_tone_rows,
                 spectrum)
    plot(Path(args.report).parent, lo_gains, compression_levels, spectrum)
    print(f"wrote {args.report}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, tones.WaveformError, figures.MeasurementError) as error:
        print(f"records.py: error: {error}", file=sys.stderr)
        sys.exit(1)

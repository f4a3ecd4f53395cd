#!/usr/bin/env python3
import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

import figures  # noqa: E402
import tones  # noqa: E402

COLUMNS = ("out", "rail", "i_vdd")


def supply_ripple_mv(window, name="rail"):
    """Peak to peak of the voltage across the macro's supply pins."""
    return float(np.ptp(window[name])) * 1e3


def read(folder, name, stimulus, settle):
    record = tones.read_wrdata(folder / name)
    record.require(*COLUMNS)
    first, second, _ = figures.two_windows(record, settle)
    gain = figures.settled(figures.window_gain_db(first, stimulus), figures.window_gain_db(second, stimulus),
                           what=f"{name} gain")
    return gain, second


def measure():
    parser = figures.argument_parser("Gain, feedthrough and supply ripple of the macro with and without its package.")
    args = parser.parse_args()
    stimulus = figures.stimulus(args)
    folder = figures.run_folder(args)
    settle = args.settle_ns * 1e-9

    gain, window = read(folder, "package.txt", stimulus, settle)
    gain_ideal, window_ideal = read(folder, "package_ideal.txt", stimulus, settle)

    # FEEDTHROUGH
    lo, usb = window.tones("out", [stimulus.lo_hz, stimulus.usb_hz])
    lo_ideal, usb_ideal = window_ideal.tones("out", [stimulus.lo_hz, stimulus.usb_hz])

    # SUPPLY CURRENT ON THE IDEAL SUPPLY
    # The decoupling carries no current there, so these are the macro's own current tones.
    idd_lo, idd_2lo = window_ideal.tones("i_vdd", [stimulus.lo_hz, 2 * stimulus.lo_hz])

    figures.report({
        "gain_db": gain,
        "gain_ideal_db": gain_ideal,
        "package_gain_delta_db": abs(gain - gain_ideal),
        "lo_ft_dbc": figures.lo_ft_dbc(lo, usb),
        "lo_ft_ideal_dbc": figures.lo_ft_dbc(lo_ideal, usb_ideal),
        "supply_ripple_mv": supply_ripple_mv(window),
        "idd_lo_ma": abs(idd_lo) * 1e3,
        "idd_2lo_ma": abs(idd_2lo) * 1e3,
    })


if __name__ == "__main__":
    figures.run(measure)

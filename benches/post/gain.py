#!/usr/bin/env python3
import os

# One core a worker, since numpy's BLAS would otherwise start a thread on every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import figures  # noqa: E402
import tones  # noqa: E402


def measure():
    parser = figures.argument_parser("USB gain and LO feedthrough of one output record, for block benches.")
    parser.add_argument("--file", default="out.txt", help="record in the run folder (default out.txt)")
    args = parser.parse_args()
    stimulus = figures.stimulus(args)
    folder = figures.run_folder(args)

    record = tones.read_wrdata(folder / args.file).require("out")
    first, second, _ = figures.two_windows(record, args.settle_ns * 1e-9)
    gain = figures.settled(figures.window_gain_db(first, stimulus), figures.window_gain_db(second, stimulus),
                           what=f"gain of {args.file}")
    lsb, lo, usb = second.tones("out", [stimulus.lsb_hz, stimulus.lo_hz, stimulus.usb_hz])

    figures.report({
        "gain_db": gain,
        "lo_ft_dbc": figures.lo_ft_dbc(lo, usb),
        "lsb_dbc": figures.lsb_dbc(lsb, usb),
    })


if __name__ == "__main__":
    figures.run(measure)

#!/usr/bin/env python3
import os

# One core a worker, since numpy's BLAS would otherwise start a thread on every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import figures  # noqa: E402
import tones  # noqa: E402


def settled_gain(path, stimulus, settle):
    first, second, _ = figures.two_windows(tones.read_wrdata(path).require("out"), settle)
    return figures.settled(figures.window_gain_db(first, stimulus), figures.window_gain_db(second, stimulus),
                           what=f"gain of {path.name}")


def measure():
    parser = figures.argument_parser("USB gain of the mixer at high and low LO drive.")
    args = parser.parse_args()
    stimulus = figures.stimulus(args)
    folder = figures.run_folder(args)

    high = settled_gain(folder / "lodrive_hi.txt", stimulus, args.settle_ns * 1e-9)
    low = settled_gain(folder / "lodrive_lo.txt", stimulus, args.settle_ns * 1e-9)

    figures.report({
        "gain_hi_db": high,
        "gain_lo_db": low,
        "gain_delta_db": low - high,
    })


if __name__ == "__main__":
    figures.run(measure)

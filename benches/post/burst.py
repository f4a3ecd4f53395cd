#!/usr/bin/env python3
import os

# One core a worker, since numpy's BLAS would otherwise start a thread on every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import figures  # noqa: E402
import tones  # noqa: E402


def measure():
    parser = figures.argument_parser("Gain and wake-up time of the burst bench.")
    figures.add_vdd(parser)
    args = parser.parse_args()
    stimulus = figures.stimulus(args)
    folder = figures.run_folder(args)
    vdd = figures.supply(args)

    # STEADY-STATE REFERENCE
    first, second, _ = figures.two_windows(tones.read_wrdata(folder / "burst_ref.txt").require("out"),
                                           args.settle_ns * 1e-9)
    reference_db = figures.settled(figures.window_gain_db(first, stimulus), figures.window_gain_db(second, stimulus),
                                   what="gain of burst_ref.txt")

    # BURST
    burst = tones.read_wrdata(folder / "burst.txt").require("out", "en")
    gain = figures.window_gain_db(burst.last_window(figures.WAKE_WINDOW_S), stimulus)
    wake = figures.t_wake_ns(burst, stimulus, vdd, reference_db)

    figures.report({
        "gain_db": gain,
        "gain_ref_db": reference_db,
        "t_wake_ns": wake,
    })


if __name__ == "__main__":
    figures.run(measure)

#!/usr/bin/env python3
import dataclasses
import math
import os
import sys

# One core a worker, since numpy's BLAS would otherwise start a thread on every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import figures  # noqa: E402
import tones  # noqa: E402


def parse_levels(text):
    try:
        levels = [float(item) for item in text.split(",")]
    except ValueError:
        raise figures.MeasurementError(f"--levels {text!r} is not a comma list of dBm") from None
    if not all(math.isfinite(level) for level in levels):
        raise figures.MeasurementError(f"--levels {text!r} holds a value that is not finite")
    return levels


def join_levels(arguments):
    """Attach the value to --levels, since argparse reads a list such as -30,-25 as an option."""
    joined = []
    index = 0
    while index < len(arguments):
        if arguments[index] == "--levels" and index + 1 < len(arguments):
            joined.append("--levels=" + arguments[index + 1])
            index += 2
        else:
            joined.append(arguments[index])
            index += 1
    return joined


def measure():
    parser = figures.argument_parser("Output 1 dB compression and pair headroom of the stepped mixer bench.",
                                     available=False)
    parser.add_argument("--levels", required=True,
                        help="available baseband dBm of comp_1.txt ... comp_N.txt, comma separated")
    args = parser.parse_args(join_levels(sys.argv[1:]))
    levels = parse_levels(args.levels)
    folder = figures.run_folder(args)

    extra = folder / f"comp_{len(levels) + 1}.txt"
    if extra.exists():
        raise figures.MeasurementError(f"{extra.name} is in the run folder but has no level in --levels")

    # LEVELS
    points = []
    drain_cm = {}
    margin = math.inf
    for index, level in enumerate(levels, start=1):
        path = folder / f"comp_{index}.txt"
        record = tones.read_wrdata(path).require("out", "dp", "dn", "gp", "gn", "dcm")
        stimulus = dataclasses.replace(figures.stimulus(args), available_dbm=level)
        first, second, both = figures.two_windows(record, args.settle_ns * 1e-9)
        gain = figures.settled(figures.window_gain_db(first, stimulus), figures.window_gain_db(second, stimulus),
                               what=f"gain of {path.name}")
        points.append((level, level + gain))
        drain_cm[level] = abs(second.tone("dcm", stimulus.lo_hz))

        # Drain-gate voltage of each pair device, dp on gp and dn on gn.
        margin = min(margin, float(min(
            (both["dp"] - both["gp"]).min(),
            (both["dn"] - both["gn"]).min(),
        )))

    compression = figures.op1db_dbm(points)

    figures.report({
        "op1db_dbm": compression.op1db_dbm,
        "gain_ss_db": compression.gain_ss_db,
        "op1db_bound": int(compression.bound),
        "lo_cm_drain_mv": drain_cm[min(levels)] * 1e3,
        "pair_vdg_min_mv": margin * 1e3,
    })


if __name__ == "__main__":
    figures.run(measure)

#!/usr/bin/env python3
import os
import re

# One core a worker, since numpy's BLAS would otherwise start a thread on every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import figures  # noqa: E402
import tones  # noqa: E402

# d_cosim only warns when Icarus finds no program or the ports do not match, and the run goes on
# with the sequencer's outputs stuck, so its messages in the ngspice log stop the figures.
COSIM_TROUBLE = re.compile(r"(?im)^.*(unable to open input file|mismatched XSPICE/co-simulator|can not be reused|"
                           r"time reversal).*$")


def sequencer_ran(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise figures.MeasurementError(f"{log}: no such file")
    trouble = COSIM_TROUBLE.search(log.read_text(errors="replace"))
    if trouble:
        raise figures.MeasurementError(f"the sequencer did not run in d_cosim: {trouble[0].strip()}")


def measure():
    parser = figures.argument_parser("Gain and wake-up time of the burst bench.")
    figures.add_vdd(parser)
    args = parser.parse_args()
    stimulus = figures.stimulus(args)
    folder = figures.run_folder(args)
    vdd = figures.supply(args)
    sequencer_ran(folder)

    # STEADY-STATE REFERENCE
    first, second, _ = figures.two_windows(tones.read_wrdata(folder / "burst_ref.txt").require("out"),
                                           args.settle_ns * 1e-9)
    reference_db = figures.settled(figures.window_gain_db(first, stimulus), figures.window_gain_db(second, stimulus),
                                   what="gain of burst_ref.txt")

    # BURST
    burst = tones.read_wrdata(folder / "burst.txt").require("out", "en", "ready")
    gain = figures.window_gain_db(burst.last_window(figures.WAKE_WINDOW_S), stimulus)
    wake = figures.t_wake_ns(burst, stimulus, vdd, reference_db)

    # SEQUENCER
    enable = figures.rising_crossing(burst.time, burst["en"], vdd / 2)
    ready = figures.rising_crossing(burst.time, burst["ready"], vdd / 2, what="ready")
    ready_after_en = (ready - enable) * 1e9

    figures.report({
        "gain_db": gain,
        "gain_ref_db": reference_db,
        "t_wake_ns": wake,
        "ready_after_en_ns": ready_after_en,
        "wake_margin_ns": ready_after_en - wake,
    })


if __name__ == "__main__":
    figures.run(measure)

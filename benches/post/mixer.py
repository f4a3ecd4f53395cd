#!/usr/bin/env python3
import os

# One core a worker, since numpy's BLAS would otherwise start a thread on every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import figures  # noqa: E402
import tones  # noqa: E402

BRANCHES = ("i_rf", "i_lo", "i_lo_in", "i_bias")
DRIVE = ("drv_n", "drv_p", "gn", "gp", "bb_p", "bb_n", "vth_mn1", "vth_mn2", "vth_mp1", "vth_mp2")
REFERENCE = ("v_iref", "i_iref")

# Source and threshold of each switch: Mn1 and Mp1 on bbp, Mn2 and Mp2 on bbn
NMOS_PAIR = (("bb_p", "vth_mn1"), ("bb_n", "vth_mn2"))
PMOS_PAIR = (("bb_p", "vth_mp1"), ("bb_n", "vth_mp2"))


def measure():
    parser = figures.argument_parser("Gain, feedthrough, power and port figures of the mixer bench.")
    figures.add_vdd(parser)
    args = parser.parse_args()
    stimulus = figures.stimulus(args)
    folder = figures.run_folder(args)
    vdd = figures.supply(args)

    record = tones.read_wrdata(folder / "mixer.txt")
    record.require("out", "bbin", "ibb", "mxdiff", "gcm", "gdiff", "dcm", "rfdiff", *BRANCHES, *DRIVE,
                   *REFERENCE)
    first, second, both = figures.two_windows(record, args.settle_ns * 1e-9)

    # GAIN AND SIDEBANDS
    gain_w1 = figures.window_gain_db(first, stimulus)
    gain = figures.settled(gain_w1, figures.window_gain_db(second, stimulus))
    baseband, lsb, lo, usb = second.tones("out", [stimulus.baseband_hz, stimulus.lsb_hz, stimulus.lo_hz,
                                                   stimulus.usb_hz])

    # GAIN STEPS
    steps = figures.gain_steps_db(second, stimulus)

    # SUPPLY
    power = {name: figures.branch_power_mw(both[name], vdd) for name in BRANCHES}

    # BASEBAND PORT AND LO AT THE PAIR
    rin = figures.input_resistance_ohm(second.tone("bbin", stimulus.baseband_hz),
                                       second.tone("ibb", stimulus.baseband_hz))
    gate_cm = second.tone("gcm", stimulus.lo_hz)
    gate_diff = second.tone("gdiff", stimulus.lo_hz)
    drain_cm = second.tone("dcm", stimulus.lo_hz)
    if abs(gate_cm) == 0:
        raise figures.MeasurementError("no LO common mode at the pair's gates")

    # LO AT THE RF PINS AND OUTPUT SPURS
    # LO and USB on (rfp + rfn) / 2 and on rfp - rfn, read at the same instants
    pin_lo_cm, pin_usb_cm = second.tones("dcm", [stimulus.lo_hz, stimulus.usb_hz])
    pin_lo_diff, pin_usb_diff = second.tones("rfdiff", [stimulus.lo_hz, stimulus.usb_hz])
    spurs = figures.spurs_dbc(second, stimulus)

    # LO DRIVE AT THE SWITCHES
    drv_n_low, drv_n_high = figures.swing(second, "drv_n", stimulus.lo_hz)
    drv_p_low, drv_p_high = figures.swing(second, "drv_p", stimulus.lo_hz)
    overdrive_n = figures.least_peak_overdrive(second, "gn", NMOS_PAIR, stimulus.lo_hz, +1)
    overdrive_p = figures.least_peak_overdrive(second, "gp", PMOS_PAIR, stimulus.lo_hz, -1)
    dead_zone, overlap = figures.conduction_fractions(second, "gn", "gp", NMOS_PAIR, PMOS_PAIR)

    figures.report({
        "gain_db": gain,
        "gain_w1_db": gain_w1,
        "lo_ft_dbc": figures.lo_ft_dbc(lo, usb),
        "lsb_dbc": figures.lsb_dbc(lsb, usb),
        "bb_ft_dbc": figures.baseband_ft_dbc(baseband, usb),
        "step_port_db": steps["port"],
        "step_switches_db": steps["switches"],
        "step_coupling_db": steps["coupling"],
        "step_buffer_db": steps["buffer"],
        "power_mw": sum(power.values()),
        "power_rf_mw": power["i_rf"],
        "power_lo_mw": power["i_lo"],
        "power_lo_in_mw": power["i_lo_in"],
        "power_bias_mw": power["i_bias"],
        "rin_bb_ohm": rin,
        "lo_cm_gate_mv": abs(gate_cm) * 1e3,
        "lo_diff_gate_mv": abs(gate_diff) * 1e3,
        "cm_gain_pair": abs(drain_cm) / abs(gate_cm),
        "drv_n_low_v": drv_n_low,
        "drv_n_high_v": drv_n_high,
        "drv_p_low_v": drv_p_low,
        "drv_p_high_v": drv_p_high,
        "drv_n_swing_pct": 100 * (drv_n_high - drv_n_low) / vdd,
        "drv_p_swing_pct": 100 * (drv_p_high - drv_p_low) / vdd,
        "overdrive_n_mv": overdrive_n * 1e3,
        "overdrive_p_mv": overdrive_p * 1e3,
        "dead_zone_pct": 100 * dead_zone,
        "overlap_pct": 100 * overlap,
        "iref_ua": both.mean("i_iref") * 1e6,
        "iref_v": both.mean("v_iref"),
        "lo_cm_out_dbc": figures.lo_cm_dbc(pin_lo_cm, pin_usb_diff),
        "lo_balun_dbc": figures.balun_lo_dbc(pin_lo_cm, pin_lo_diff, pin_usb_cm, pin_usb_diff),
        **{f"spur_{name}_dbc": level for name, level in spurs.items()},
    })


if __name__ == "__main__":
    figures.run(measure)

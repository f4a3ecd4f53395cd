#!/usr/bin/env python3
"""Writes doc/datasheet.md from the configurations, the locked rows and a sign-off run's results."""
import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
CONFIGURATIONS = ("cutring", "cutring_core", "cutring_schematic", "cutring_bound")
SAMPLE = re.compile(r"([a-z]+(?:_[a-z]+)?)(?: sample (\d+)| (vdd=[0-9.]+))?")
STRETCH = re.compile(r"stretch row (\w+), (met|missed)\b")
FIGURE = re.compile(r"(?m)^\s*([a-z]\w*) = (-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


class DatasheetError(Exception):
    pass


# RESULTS

def limits(name):
    """Rows of a configuration: the locked limits file of its name, where there is one, and its own."""
    rows = {}
    for path in (ROOT / "signoff" / f"{name}.limits.toml", ROOT / "signoff" / f"{name}.toml"):
        if not path.is_file():
            continue
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        rows.update((row["name"], row) for row in table.get("spec", []))
    if not rows:
        raise DatasheetError(f"no specification row for {name} in signoff/")
    return rows


def report(runs, name):
    path = runs / name / "report.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    spec = data.get("checks", {}).get("spec")
    if not spec or "items" not in spec:
        raise DatasheetError(f"{path} has no spec check")
    stretch = {}
    for note in spec.get("notes", []):
        if match := STRETCH.match(note):
            stretch[match.group(1)] = match.group(2)
    return data, {item["name"]: item for item in spec["items"]}, stretch


def values(runs, name):
    path = runs / name / "spec" / "values.csv"
    rows = {}
    try:
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: not a table of row, where, value, unit and netlist")
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}: {record['row']} at {record['where']} has no number") from None
                rows.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


def printed(runs, name, bench, corner):
    """Figures that a bench printed at one corner, from its post script or its command."""
    folder = runs / name / "spec" / bench / corner
    for log in ("post.log", "command.log"):
        path = folder / log
        if path.is_file():
            return {key: float(number) for key, number in FIGURE.findall(path.read_text())}
    raise DatasheetError(f"no post.log or command.log in {folder}")


def corner_of(where):
    """Corner of a values.csv place; a mismatch sample reads 'CORNER sample N', a row at another supply 'CORNER vdd=V'."""
    match = SAMPLE.fullmatch(where)
    if not match or match.group(1) not in CORNERS:
        raise DatasheetError(f"unknown place {where!r} in values.csv")
    return match.group(1)


# TABLES

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def number(value):
    if value is None:
        return ""
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.2f}" if abs(value) >= 1 else f"{value:.3g}"


def result_rows(spec_limits, items, table, names=None, stretch=None):
    """One line for each row that the run judged, in the order of the limits file, or of names."""
    lines = []
    stretch = stretch or {}
    for row_name in names or spec_limits:
        row = spec_limits[row_name]
        entries = table.get(row_name, [])
        if not entries:
            continue
        values = [value for _, value, _, _ in entries]
        typical = next((value for where, value, _, _ in entries if where == "tt"), None)
        status = items.get(row_name, {}).get("status", "not judged")
        if items.get(row_name, {}).get("pending"):
            status += ", listed in signoff/pending"
        if row.get("stretch"):
            status = f"{stretch.get(row_name, 'not judged')} (stretch, gates nothing)"
        samples = [where for where, *_ in entries if SAMPLE.fullmatch(where) and SAMPLE.fullmatch(where).group(2)]
        places = [where for where, *_ in entries if where not in samples]
        where = ", ".join(places) if len(places) < len(CORNERS) else "every corner"
        if samples:
            corners = ", ".join(sorted({corner_of(place) for place in samples}, key=CORNERS.index))
            where = (f"{where}, " if where else "") + f"{len(samples)} mismatch samples at {corners}"
        lines.append(f"| {row_name} | {row.get('about', '')} | {limit_text(row)} | {number(min(values))} |"
                     f" {number(typical)} | {number(max(values))} | {where} | {status} |")
    return lines


HEADER = ["| row | what | limit | min | typical (tt) | max | where | status |", "|---|---|---|---|---|---|---|---|"]


# DOCUMENT

DESCRIPTION = """\
cutring is an up-conversion mixer macro for the transmit path of a 5.8 GHz ISM-band transceiver that sleeps most
of the time. It is a complementary ring mixer on IHP SG13G2 with sg13_lv MOS at 1.2 V. One single-ended LO
drives two nMOS and two pMOS switches, so no balun is needed. A differential common-source pair buffers the
switched baseband into an AC-coupled 100 ohm differential load. The LO path and the bias power down with en,
and the wake sequencer cutring_ctrl (rtl/cutring_ctrl.sv) raises ready once the output has settled."""

DIAGRAM = """\
```
                 en ──► bias ──► vbn, vbp, vbuf, vtail, ena, enb          iref ──► bias
                                   │
 lo ─► lo_in ─► lo_chain ─► lo_x ─►├─ drv_n ─ Ccn ─► gn (nMOS pair gates) ◄─ Rbn ◄─ vbn
  50 ohm   self-biased  gain stages └─ drv_p ─ Ccp ─► gp (pMOS pair gates) ◄─ Rbp ◄─ vbp
  rppd     inverter     NAND(en), taper                │
                                                       ▼
 bbp, bbn ─► bb (shunt rppd, Cbw to vss, vcm) ────► switch quad ─► mxp, mxn ─ Crf ─► pair + tail ─► rfp, rfn
                                                    (core, drawn)               (rppd loads)

 clk, rst_n, tx_on ─► cutring_ctrl ─► en, ready
```"""

CONDITIONS = [
    ("supply vdd", "1.08 to 1.32 V, 1.2 V typical"),
    ("temperature", "-20 to 85 C"),
    ("LO", "5.8 GHz sine, -6 to +3 dBm available from 50 ohm"),
    ("baseband", "150 MHz, -15 dBm available from a floating or AC-coupled 100 ohm differential source"),
    ("RF load", "100 ohm differential, AC-coupled"),
    ("reference", "50 uA sunk into iref"),
    ("sequencer clock", "40 MHz"),
]

CURVES = [
    ("gain_vs_lo.png", "USB gain against LO power, model with the tt card (make records)"),
    ("compression.png", "USB output against baseband power, tt, extracted core (compression bench)"),
    ("wakeup.png", "gain in a sliding 20 ns window after en rises, tt, extracted core (burst bench)"),
    ("spectrum.png", "output spectrum at -15 dBm, tt, extracted core (mixer bench)"),
    ("burst_spectrum.png", "spectrum of ten 200 ns bursts, model with the tt card (make records)"),
    ("ft_mismatch.png", "LO feedthrough over the fixed mismatch seeds at tt, extracted core (mixer bench)"),
    ("core_layout.png", "the drawn core (make layout-png)"),
]


def worst(runs, name, bench, key, pick=max):
    found = {}
    for corner in CORNERS:
        folder = runs / name / "spec" / bench / corner
        if folder.is_dir():
            figures = printed(runs, name, bench, corner)
            if key not in figures:
                raise DatasheetError(f"{bench} printed no {key} at {corner}")
            found[corner] = figures[key]
    if not found:
        raise DatasheetError(f"no run of {bench} under {runs / name}")
    corner = pick(found, key=found.get)
    return found[corner], corner, found


# Figures that the mixer bench prints at every corner, with their table labels
CORNER_FIGURES = [
    ("power_mw", "active power (mW)"),
    ("drv_n_swing_pct", "drv_n swing (% of vdd)"),
    ("drv_p_swing_pct", "drv_p swing (% of vdd)"),
    ("overdrive_n_mv", "least peak overdrive, nMOS switches (mV)"),
    ("overdrive_p_mv", "least peak overdrive, pMOS switches (mV)"),
    ("dead_zone_pct", "dead zone, neither pair on (% of the LO period)"),
    ("overlap_pct", "overlap, both pairs on (% of the LO period)"),
    ("rin_bb_ohm", "baseband input resistance at 150 MHz (ohm)"),
    ("lo_cm_out_dbc", "LO common mode at rfp and rfn against the USB (dBc)"),
    ("lo_balun_dbc", "LO after a balun of 0.5 dB and 5 deg against the USB (dBc)"),
    ("spur_2lo_minus_bb_dbc", "2LO - BB (dBc)"),
    ("spur_2lo_plus_bb_dbc", "2LO + BB (dBc)"),
    ("spur_3lo_minus_bb_dbc", "3LO - BB (dBc)"),
    ("spur_3lo_plus_bb_dbc", "3LO + BB (dBc)"),
    ("bb_ft_dbc", "baseband tone at the output (dBc)"),
]


def corner_table(runs, name, bench, figures):
    """One line a figure with its value at each corner, from what the bench printed there."""
    printed_at = {corner: printed(runs, name, bench, corner) for corner in CORNERS
                  if (runs / name / "spec" / bench / corner).is_dir()}
    if not printed_at:
        raise DatasheetError(f"no run of {bench} under {runs / name}")
    lines = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for key, label in figures:
        cells = []
        for corner in CORNERS:
            if corner not in printed_at:
                cells.append("")
            elif key not in printed_at[corner]:
                raise DatasheetError(f"{bench} printed no {key} at {corner}")
            else:
                cells.append(number(printed_at[corner][key]))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def wake_cycles():
    match = re.search(r"parameter int WAKE_CYCLES = (\d+)", (ROOT / "rtl" / "cutring_ctrl.sv").read_text())
    if not match:
        raise DatasheetError("rtl/cutring_ctrl.sv gives no default WAKE_CYCLES")
    return int(match.group(1))


def ft_mismatch_plot(table, path):
    samples = [(where, value) for where, value, _, _ in table.get("lo_ft_mismatch", []) if " sample " in where]
    if not samples:
        raise DatasheetError("values.csv holds no mismatch sample of lo_ft_mismatch")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = [value for _, value in samples]
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(range(1, len(values) + 1), values, "o")
    axes.axhline(-15, color="k", linestyle="--", label="limit, -15 dBc")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("LO feedthrough (dBc)")
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return len(values), min(values), max(values)


def render(runs, results, commit):
    stretch, items, table, spec_limits = results["cutring"]
    _, core_items, core_table, core_limits = results["cutring_core"]
    run_name = (f"`signoff run signoff/cutring.toml` and `signoff run signoff/cutring_core.toml`, made by .ci/run on a"
                f" clean clone of commit {commit}")

    lines = ["# cutring datasheet", "",
             f"Generated by doc/datasheet.py from {run_name}; edit the script, not this file.", "",
             DESCRIPTION, "", DIAGRAM, ""]

    # PORTS
    iref_v, iref_corner, _ = worst(runs, "cutring", "mixer", "iref_v")
    lines += ["## Ports", "", "| port | direction | description |", "|---|---|---|",
              "| vdd | supply | 1.2 V |", "| vss | ground | |",
              "| lo | input | single-ended LO, terminated by 50 ohm rppd to vss |",
              "| bbp, bbn | input | baseband, 100 ohm differential, DC level set inside, so the driver is floating or"
              " AC-coupled |",
              "| rfp, rfn | output | buffer drains on rppd loads, for an AC-coupled 100 ohm differential load |",
              "| en | input | 1.2 V CMOS, high is active |",
              f"| iref | input | 50 uA sunk to vss, open in sleep. The reference generator must hold 50 uA with the pin"
              f" at up to {iref_v:.2f} V ({iref_corner}, mixer bench) |",
              "| clk, rst_n, tx_on | input | cutring_ctrl: 40 MHz reference, active-low reset, asynchronous transmit"
              " request |",
              "| ready | output | cutring_ctrl: the output is within 1 dB of settled |", ""]
    lines += ["## Operating conditions", "", "| item | range |", "|---|---|"]
    lines += [f"| {item} | {value} |" for item, value in CONDITIONS] + [""]

    # RESULTS
    _, schematic_items, schematic_table, schematic_limits = results["cutring_schematic"]
    logic = [name for name in spec_limits if name.startswith("logic_")]
    transistor = [name for name in spec_limits if name not in logic and name != "model_gain"]
    lines += ["## Results", "",
              f"Every table below comes from {run_name}, and a third configuration,"
              " `signoff run signoff/cutring_schematic.toml`, in the same run. Min, typical and max run over the"
              " corners where the row is held and its mismatch samples, and the status is signoff's. The corners"
              " pair process, supply, temperature and passives as signoff/cutring.limits.toml gives them.", "",
              "### Extracted core", "",
              "The core (drivers, gate networks, switch quad and buffer) is simulated from its extracted layout,"
              " with each set of parallel fingers as m copies of one finger (make extract, doc/views.rst), and the bias,"
              " baseband network and LO path from their"
              " schematics. signoff/cutring.toml, and signoff/cutring_core.toml for the core with its own bench"
              " (last row).", "", *HEADER, *result_rows(spec_limits, items, table, transistor, stretch),
              *result_rows(core_limits, core_items, core_table), "",
              "### Schematic", "",
              "Every block, the core too, from its schematic, mixer bench only (signoff/cutring_schematic.toml). The"
              " schematic core carries the floorplan's wire and plate estimates in place of the extraction, and its"
              " devices the kit's pre_layout gate overlap, so its figures differ from the extracted core's above"
              " (doc/views.rst).", "",
              *HEADER, *result_rows(schematic_limits, schematic_items, schematic_table), ""]

    _, bound_items, bound_table, bound_limits = results["cutring_bound"]
    lines += ["### Pessimistic bound", "",
              "The same extraction with pre_layout=1 on every MOS of the core, which restores the model's own"
              " contact-to-gate allowance that the extraction leaves out, at slow_hot only"
              " (signoff/cutring_bound.toml, doc/views.rst). Silicon is expected between the extracted view and"
              " this bound.", "", *HEADER, *result_rows(bound_limits, bound_items, bound_table), ""]

    lines += ["### Drive, common mode and spurs", "",
              "Printed by the mixer bench at every corner with the core extracted (signoff/cutring.toml). The switch"
              " gates' biases come from one-switch replicas stacked on vcm, so vbn - vbp follows the switches'"
              " thresholds and runs into the rails at ss, which closes the dead zone between the two pairs"
              " (doc/design.rst, Switch gate biases). The switch figures are read against each switch's own"
              " threshold. The common mode and the spurs are taken against the differential USB at the pins."
              " The specification holds the power at tt only.", "",
              *corner_table(runs, "cutring", "mixer", CORNER_FIGURES), ""]

    _, _, model_gain = worst(runs, "cutring", "model", "gain_model_db")
    _, _, transistor_gain = worst(runs, "cutring", "model", "gain_transistor_db")
    lines += ["### Model", "",
              "The Verilog-A model (model/cutring.va) is fitted at each corner from block runs and run in the whole"
              " macro's fixture (model bench, doc/model.rst). Its gain is compared with the transistors' in the same"
              " run, with the core extracted.", "", *HEADER, *result_rows(spec_limits, items, table, ["model_gain"]),
              "", "| corner | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS),
              "| model gain (dB) | " + " | ".join(number(model_gain.get(corner)) for corner in CORNERS) + " |",
              "| transistor gain (dB) | " + " | ".join(number(transistor_gain.get(corner)) for corner in CORNERS)
              + " |", "",
              "The long records on the model (two tones, wide compression, bursts, gain against LO power) are in"
              " doc/records.rst with the command that made them.", "",
              "### Wake sequencer", "",
              "cutring_ctrl in Icarus and in ngspice against the model (ctrl_sim), and through the kit's stock"
              " OpenROAD flow, timed at its slow and fast Liberty with a 5 % derate (ctrl_flow). These run once,"
              " with no corner.", "", *HEADER, *result_rows(spec_limits, items, table, logic), ""]

    # CURVES
    count, least, most = ft_mismatch_plot(table, ROOT / "doc" / "ft_mismatch.png")
    lines += ["## Curves", ""]
    lines += [f"![{caption}]({name})  \n{caption}" for name, caption in CURVES]
    lines += ["", f"The feedthrough over the {count} mismatch samples runs from {least:.1f} to {most:.1f} dBc.", ""]

    # INTEGRATION
    lsb, lsb_corner, _ = worst(runs, "cutring", "mixer", "lsb_dbc", pick=lambda found, key: max(found, key=lambda c: abs(found[c])))
    power, power_corner, power_all = worst(runs, "cutring", "mixer", "power_mw")
    t_wake, wake_corner, _ = worst(runs, "cutring", "burst", "t_wake_ns")
    ready, _, _ = worst(runs, "cutring", "burst", "ready_after_en_ns")
    sleep = table.get("pd_current", [])
    if not sleep:
        raise DatasheetError("values.csv holds no pd_current")
    cycles = wake_cycles()
    lines += ["## Integration notes", "",
              f"- The mixer is double-sideband. The LSB is within {abs(lsb):.2f} dB of the USB at every corner"
              f" (worst at {lsb_corner}, mixer bench), so a single-sideband transmitter needs the I/Q pair.",
              f"- Active power is {power_all.get('tt', math.nan):.2f} mW at tt and reaches {power:.2f} mW at"
              f" {power_corner} (mixer bench). The specification holds it at tt only.",
              f"- Power-down current is {max(value for _, value, _, _ in sleep):.2f} uA at fast_hot (sleep bench)."
              " The iref pin must be open in sleep.",
              f"- The worst wake-up time is {t_wake:.0f} ns ({wake_corner}, burst bench, 20 ns windows within 1 dB of"
              f" settled). cutring_ctrl raises ready {cycles} clock cycles after en, {ready:.1f} ns at 40 MHz"
              " in the burst bench, and its WAKE_CYCLES parameter must grow with a slower clock.",
              "- No noise figure is given. ngspice has no periodic noise analysis and its devices are silent in"
              " transient, and no .noise estimate of the switched circuit was made.", ""]
    return "\n".join(lines)


def commit_of():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("git is not installed; give --commit") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise DatasheetError("no commit to name; give --commit")
    return done.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description="Writes the datasheet from a sign-off run.")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"),
                        help="folder holding cutring/ and cutring_core/ of one signoff run (default build/signoff)")
    parser.add_argument("--commit", help="commit the run was made on (default: HEAD)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args()
    runs = Path(args.runs)

    results = {}
    for name in CONFIGURATIONS:
        data, items, stretch = report(runs, name)
        results[name] = (stretch, items, values(runs, name), limits(name))

    text = render(runs, results, args.commit or commit_of())
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        sys.exit(1)

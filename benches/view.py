#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import fold  # noqa: E402

TEMPLATE = ROOT / "benches" / "core.sp"
FINGERS = ROOT / "build" / "extracted" / "cutring_core.spice"
POST = ROOT / "benches" / "post" / "gain.py"
HELD_AT = ("tt", "slow_hot")
NGSPICE_MINUTES = 15
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|can't evaluate")


class ViewError(Exception):
    pass


# NETLISTS

def core_subckt(text, source):
    """The cutring_core subcircuit of a netlist, from .subckt to .ends."""
    match = re.search(r"(?ims)^\.subckt\s+cutring_core\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ViewError(f"{source} holds no whole cutring_core subcircuit")
    return match[0]


def device_cards(subckt):
    """The device cards of a subcircuit, continuations joined, parameters and cards in a canonical order."""
    cards = []
    for line in re.sub(r"\n\+", " ", subckt).splitlines():
        words = line.lower().split()
        if words and words[0][0] == "x":
            nodes = [word for word in words if "=" not in word]
            cards.append(" ".join(nodes + sorted(word for word in words if "=" in word)))
    return sorted(cards)


def check_pair(simulated, fingers):
    """The netlist that signoff simulates must be the finger netlist folded, card for card."""
    expected = device_cards(core_subckt(fold.fold(fingers, str(FINGERS)), str(FINGERS)))
    found = device_cards(core_subckt(simulated, "$SIGNOFF_NETLIST"))
    if expected != found:
        extra = sorted(set(found) - set(expected))[:3]
        missing = sorted(set(expected) - set(found))[:3]
        raise ViewError("the simulated core is not the folded finger netlist (make extract): "
                        f"{len(found)} cards against {len(expected)}, e.g. extra {extra}, missing {missing}")


# RUNS

def deck(header, cells):
    title, _, rest = TEMPLATE.read_text().partition("\n")
    return f'{title}\n.include "{header}"\n.include "{cells}"\n' + rest.replace("$ROOT", str(ROOT))


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=60 * NGSPICE_MINUTES)
    except subprocess.TimeoutExpired:
        raise ViewError(f"{name}: ngspice ran longer than {NGSPICE_MINUTES} minutes") from None
    (folder / "run.log").write_text(done.stdout)
    if done.returncode != 0 or (error := ERRORS.search(done.stdout)):
        raise ViewError(f"{name}: ngspice failed, see {folder / 'run.log'}")


def gain_figures(folder, name):
    done = subprocess.run([sys.executable, str(POST), "--dir", str(folder)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise ViewError(f"{name}: {done.stdout.strip()}")
    values = {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    for key in ("gain_db", "lo_ft_dbc"):
        if key not in values or not math.isfinite(values[key]):
            raise ViewError(f"{name}: the gain script printed no {key}")
    return values


def environment_path(name):
    text = os.environ.get(name)
    if not text:
        raise ViewError(f"{name} is not set; this command runs under signoff")
    path = Path(text)
    if not path.exists():
        raise ViewError(f"{name}={text} does not exist")
    return path


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in HELD_AT:
        print(f"note: the finger netlist is compared at {' and '.join(HELD_AT)} only, so nothing ran at {corner}")
        return
    folder = environment_path("SIGNOFF_DIR")
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    if not FINGERS.is_file():
        raise ViewError(f"{FINGERS} is missing (make extract)")
    check_pair(netlist.read_text(), FINGERS.read_text())

    # The folded run uses signoff's netlist as it is; the finger run swaps in Magic's cards for the core.
    simulated = netlist.read_text()
    fingers = simulated.replace(core_subckt(simulated, "$SIGNOFF_NETLIST"), core_subckt(FINGERS.read_text(), str(FINGERS)))
    (folder / "cells_fingers.spice").write_text(fingers)
    results = {}
    for name, cells in (("folded", netlist), ("fingers", folder / "cells_fingers.spice")):
        simulate(folder / name, name, deck(header, cells))
        results[name] = gain_figures(folder / name, name)

    folded, finger = results["folded"], results["fingers"]
    print(f"gain_folded_db = {folded['gain_db']:.4f}")
    print(f"gain_fingers_db = {finger['gain_db']:.4f}")
    print(f"lo_ft_folded_dbc = {folded['lo_ft_dbc']:.4f}")
    print(f"lo_ft_fingers_dbc = {finger['lo_ft_dbc']:.4f}")
    print(f"gain_error_db = {abs(folded['gain_db'] - finger['gain_db']):.4f}")
    print(f"lo_ft_error_db = {abs(folded['lo_ft_dbc'] - finger['lo_ft_dbc']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ViewError, fold.NetlistError) as error:
        print(f"{Path(sys.argv[0]).name}: error: {error}", file=sys.stderr)
        sys.exit(1)

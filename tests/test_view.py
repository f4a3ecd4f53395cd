import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import view  # noqa: E402


def fingers():
    return (CASES / "fingers.spice").read_text().replace(".subckt cell", ".subckt cutring_core")


def folded():
    return view.fold.fold(fingers())


def test_folded_netlist_matches_its_fingers():
    view.check_pair("* other cells\n" + folded(), fingers())


def test_parameter_order_does_not_matter():
    lines = []
    for line in folded().splitlines():
        words = line.split()
        if words and words[0] == "X0":
            line = " ".join(words[:6] + list(reversed(words[6:])))
        lines.append(line)
    view.check_pair("\n".join(lines), fingers())


def test_a_changed_copy_count_is_refused():
    text = folded().replace("m=2", "m=3", 1)
    with pytest.raises(view.ViewError, match="not the folded finger netlist"):
        view.check_pair(text, fingers())


def test_a_stale_extraction_is_refused():
    stale = fingers().replace("w=2u l=0.13u", "w=2.5u l=0.13u")
    with pytest.raises(view.ViewError, match="not the folded finger netlist"):
        view.check_pair(folded(), stale)


def test_a_core_without_ends_is_refused():
    with pytest.raises(view.ViewError, match="no whole cutring_core"):
        view.core_subckt(folded().replace(".ends", ""), "netlist")

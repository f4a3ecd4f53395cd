import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import fold  # noqa: E402


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(fields):
    return dict(item.split("=") for item in fields[6:])


def test_parallel_fingers_become_copies_of_one_finger():
    found = devices(fold.fold((CASES / "fingers.spice").read_text()))
    assert sorted(found) == ["X0", "X2", "X3", "X5"]
    first = params(found["X0"])
    assert first["w"] == "4u" and first["ng"] == "1" and first["m"] == "2" and first["l"] == "0.13u"
    assert first["pre_layout"] == "0"
    assert found["X0"][1:6] == ["a", "b", "c", "vss", "sg13_lv_nmos"]


def test_junctions_are_shared_out_over_the_copies():
    # X1 is X0 with drain and source swapped, so its drain area joins X0's source: (0.5 + 0.76) / 2 a copy
    first = params(devices(fold.fold((CASES / "fingers.spice").read_text()))["X0"])
    assert first["ad"] == "0.63p" and first["as"] == "0.63p"
    assert first["pd"] == "3.69u" and first["ps"] == "3.69u"


def test_unequal_fingers_stay_apart():
    text = (CASES / "fingers.spice").read_text().replace("X1 c b a vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u",
                                                         "X1 c b a vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=2u")
    found = devices(fold.fold(text))
    assert params(found["X0"])["m"] == "1" and params(found["X1"])["w"] == "2u"


def test_a_folded_card_is_refused():
    text = (CASES / "fingers.spice").read_text().replace("w=4u l=0.26u", "w=4u ng=2 l=0.26u")
    with pytest.raises(fold.NetlistError, match="already folded"):
        fold.fold(text)


def test_other_length_and_other_devices_stay_apart():
    text = fold.fold((CASES / "fingers.spice").read_text())
    found = devices(text)
    assert params(found["X2"])["w"] == "4u" and params(found["X2"])["l"] == "0.26u"
    assert params(found["X3"])["w"] == "2u" and params(found["X3"])["m"] == "2"
    assert "X5 a b cap_cmim l=30u w=30u" in text
    assert "C0 a b 1.5f" in text and "C1 c vss 2f" in text


def test_truncated_netlist_is_refused():
    text = (CASES / "fingers.spice").read_text().replace(".ends", "")
    with pytest.raises(fold.NetlistError, match="no .ends"):
        fold.fold(text)


def test_garbled_width_is_refused():
    text = (CASES / "fingers.spice").read_text().replace("w=4u l=0.26u", "w=4x l=0.26u")
    with pytest.raises(fold.NetlistError, match="'4x' is not a number"):
        fold.fold(text)


def test_command_refuses_a_missing_file_and_writes_nothing(tmp_path):
    target = tmp_path / "folded.spice"
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "fold.py"), str(tmp_path / "none.spice"),
                          str(target)], capture_output=True, text=True)
    assert run.returncode == 1 and "no such file" in run.stderr
    assert not target.exists()

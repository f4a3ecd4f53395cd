import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import supply  # noqa: E402

SCRIPT = ROOT / "benches" / "supply.py"
METAL = {metal.name: metal for metal in supply.METALS}
M1_OHM = METAL["Metal1"].sheet_ohm
POLY_CONTACT_OHM = supply.CONTACTS["poly"].ohm

POLY, CONT, M1, V1, M2, ACTIV = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (1, 0)
M1_TEXT, M2_TEXT = (8, 25), (10, 25)


# LAYOUTS

def write_gds(path, boxes, labels, cell="strap"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(kdb.DText(text, x, y))
    layout.write(str(path))
    return path


def head(x, y, contacts):
    """A resistor head: GatPoly and Metal1 pads with a Via1 at (x, y) and contacts at the given offsets."""
    boxes = [(POLY, (x - 0.8, y - 0.3, x + 0.8, y + 0.3)), (M1, (x - 0.8, y - 0.3, x + 0.8, y + 0.3)),
             (V1, (x - 0.095, y - 0.095, x + 0.095, y + 0.095))]
    for dx in contacts:
        boxes.append((CONT, (x + dx - 0.08, y - 0.08, x + dx + 0.08, y + 0.08)))
    return boxes


def bar(x, width):
    """A resistor head under a Metal1 strap: GatPoly and a contact bar across the strap's width at x."""
    return [(POLY, (x - 0.5, 0.0, x + 0.5, width)), (CONT, (x - 0.08, 0.0, x + 0.08, width))]


def strap_gds(path, width=1.0, length=100.0):
    """Metal1 strap from x = 0 to length, labelled vdd at x = 0.5, with a head 0.5 um from its far end."""
    boxes = [(M1, (0.0, 0.0, length, width))] + bar(length - 0.5, width)
    return write_gds(path, boxes, [(M1_TEXT, "vdd", 0.5, width / 2)])


def via_strap_gds(path, contacts):
    """Metal2 strap 1 um wide and 100 um long, labelled vdd at x = 0.5, with a Via1 down to a head at 99.5 um."""
    boxes = [(M2, (0.0, 0.0, 100.0, 1.0))] + head(99.5, 0.5, contacts)
    return write_gds(path, boxes, [(M2_TEXT, "vdd", 0.5, 0.5)])


def two_ends_gds(path):
    """Metal1 strap from -50 to 50 um, 1 um wide, labelled vdd at 0.5 um, with a head 0.5 um from each end."""
    boxes = [(M1, (-50.0, 0.0, 50.0, 1.0))] + bar(-49.5, 1.0) + bar(49.5, 1.0)
    return write_gds(path, boxes, [(M1_TEXT, "vdd", 0.5, 0.5)])


def bar_ohm(width):
    """The contact bar across a strap, its pieces in parallel."""
    return POLY_CONTACT_OHM / (width * 0.16 / 0.16 ** 2)


def write_table(path, branches, nets=("vdd",), cell="strap"):
    lines = [f'cell = "{cell}"', f"nets = [{', '.join(repr(net) for net in nets)}]".replace("'", '"')]
    for name, net, kind, box in branches:
        lines += ["", "[[branch]]", f'name = "{name}"', f'net = "{net}"', f'contacts = "{kind}"',
                  f"boxes = [[{', '.join(str(value) for value in box)}]]",
                  'devices = [{model = "rppd", drain = "out"}]']
    path.write_text("\n".join(lines) + "\n")
    return supply.read_table(path)


def far_head(length=100.0):
    return ("load", "vdd", "poly", (length - 2.0, -1.0, length + 1.0, 2.0))


def run_check(tmp_path, gds, branches, currents, nets=("vdd",)):
    table = write_table(tmp_path / "table.toml", branches, nets)
    solutions = supply.check(table, gds, currents, 27.0)
    return table, solutions, *supply.figures(table, currents, solutions)


def wires(solution, layer):
    return [item for item in solution.items if item.what == "wire" and item.layer == layer]


# STRAIGHT STRAP

@pytest.mark.parametrize("width", [1.0, 0.5])
def test_strap_reads_its_current_per_um_and_its_drop(tmp_path, width):
    gds = strap_gds(tmp_path / "strap.gds", width=width)
    _, solutions, values, _ = run_check(tmp_path, gds, [far_head()], {"load": 1.0})
    worst = wires(solutions["vdd"], "Metal1")[0]
    assert worst.width_um == pytest.approx(width, rel=1e-9)
    assert worst.value == pytest.approx(1.0 / width, rel=1e-6)
    assert worst.ratio == pytest.approx(1.0 / width, rel=1e-6)
    # pin at 0.5 um to the contact bar 99.5 um along the strap, then the bar
    expected = 1.0 * (M1_OHM * 99.0 / width + bar_ohm(width))
    assert values["ir_load_mv"] == pytest.approx(expected, rel=1e-6)
    assert values["supply_ir_mv"] == pytest.approx(expected, rel=1e-6)


def test_strap_drop_scales_with_current(tmp_path):
    gds = strap_gds(tmp_path / "strap.gds")
    _, _, low, _ = run_check(tmp_path, gds, [far_head()], {"load": 1.0})
    _, _, high, _ = run_check(tmp_path, gds, [far_head()], {"load": 2.0})
    assert high["ir_load_mv"] == pytest.approx(2 * low["ir_load_mv"], rel=1e-9)


def test_metal_follows_temperature(tmp_path):
    gds = strap_gds(tmp_path / "strap.gds")
    table = write_table(tmp_path / "table.toml", [far_head()])
    warm = supply.check(table, gds, {"load": 1.0}, 85.0)["vdd"].drops_mv["load"]
    metal = M1_OHM * 99.0 * (1 + METAL["Metal1"].tc_per_k * 58.0)
    assert warm == pytest.approx(metal + bar_ohm(1.0), rel=1e-6)


# VIAS AND CONTACTS

def test_single_via_at_one_milliamp_fails_at_ratio_2_5(tmp_path):
    gds = via_strap_gds(tmp_path / "strap.gds", contacts=(-0.6, -0.3, 0.3, 0.6))
    _, solutions, values, items = run_check(tmp_path, gds, [far_head()], {"load": 1.0})
    vias = [item for item in solutions["vdd"].items if item.what == "via"]
    assert len(vias) == 1
    assert vias[0].value == pytest.approx(1.0, rel=1e-9)
    assert vias[0].ratio == pytest.approx(2.5, rel=1e-9)
    assert items[0] == vias[0]
    assert values["supply_ratio"] == pytest.approx(2.5, rel=1e-9)
    assert (items[0].layer, items[0].x_um, items[0].y_um) == ("Via1", pytest.approx(99.5), pytest.approx(0.5))


def test_contacts_share_a_head_evenly(tmp_path):
    gds = via_strap_gds(tmp_path / "strap.gds", contacts=(-0.6, -0.3, 0.3, 0.6))
    _, solutions, _, _ = run_check(tmp_path, gds, [far_head()], {"load": 1.0})
    contacts = [item for item in solutions["vdd"].items if item.what == "contact"]
    assert [item.value for item in contacts] == pytest.approx([0.25] * 4)
    assert contacts[0].ratio == pytest.approx(0.25 / 0.3)


def test_contact_bar_is_spread_and_rated_by_area(tmp_path):
    boxes = [(M2, (0.0, 0.0, 100.0, 1.0)), (POLY, (98.0, 0.1, 100.0, 0.9)), (M1, (98.0, 0.1, 100.0, 0.9)),
             (V1, (99.405, 0.405, 99.595, 0.595)), (CONT, (98.2, 0.42, 99.8, 0.58))]
    gds = write_gds(tmp_path / "bar.gds", boxes, [(M2_TEXT, "vdd", 0.5, 0.5)])
    _, solutions, _, _ = run_check(tmp_path, gds, [far_head()], {"load": 1.0})
    contacts = [item for item in solutions["vdd"].items if item.what == "contact"]
    assert len(contacts) == 5
    assert sum(item.value for item in contacts) == pytest.approx(1.0)
    assert sum(item.limit for item in contacts) == pytest.approx(0.3 * 1.6 * 0.16 / 0.16 ** 2)


def test_source_islands_carry_one_share_a_gate(tmp_path):
    # Four fingers: source islands at the ends and in the middle, drains between
    boxes = [(ACTIV, (0.0, 0.0, 2.5, 2.0))]
    for n in range(4):
        x = 0.38 + n * 0.51
        boxes.append((POLY, (x, -0.2, x + 0.13, 2.2)))
    for n in (0, 2, 4):
        x = 0.19 + n * 0.51
        boxes += [(CONT, (x - 0.08, 0.92, x + 0.08, 1.08)), (M1, (x - 0.08, 0.0, x + 0.08, 3.0))]
    boxes += [(M1, (0.0, 2.5, 2.5, 3.0)), (M2, (0.0, 2.5, 2.5, 3.0))]
    gds = write_gds(tmp_path / "mos.gds", boxes, [(M1_TEXT, "vss", 1.2, 2.75)])
    branch = ("tail", "vss", "activ", (-0.1, -0.1, 2.6, 2.1))
    _, solutions, _, _ = run_check(tmp_path, gds, [branch], {"tail": 4.0}, nets=("vss",))
    contacts = sorted((item for item in solutions["vss"].items if item.what == "contact"), key=lambda item: item.x_um)
    assert [item.value for item in contacts] == pytest.approx([1.0, 2.0, 1.0])


# WORST OF TWO BRANCHES

@pytest.mark.parametrize("left, right", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_of_two_branches_is_the_larger(tmp_path, left, right):
    gds = two_ends_gds(tmp_path / "two.gds")
    branches = [("left", "vdd", "poly", (-51.0, -1.0, -48.0, 2.0)), ("right", "vdd", "poly", (48.0, -1.0, 51.0, 2.0))]
    _, solutions, values, items = run_check(tmp_path, gds, branches, {"left": left, "right": right})
    side = -1 if left > right else 1
    worst = max(left, right)
    assert items[0].what == "wire" and items[0].layer == "Metal1"
    assert items[0].value == pytest.approx(worst, rel=1e-6)
    assert math.copysign(1, items[0].x_um) == side
    assert values["supply_ratio"] == pytest.approx(worst, rel=1e-6)
    # pin at 0.5 um: the left head is 50 um away, the right one 49 um
    drop_left = left * (M1_OHM * 50.0 + bar_ohm(1.0))
    drop_right = right * (M1_OHM * 49.0 + bar_ohm(1.0))
    assert values["ir_left_mv"] == pytest.approx(drop_left, rel=1e-6)
    assert values["ir_right_mv"] == pytest.approx(drop_right, rel=1e-6)
    assert values["supply_ir_mv"] == pytest.approx(max(drop_left, drop_right), rel=1e-6)


# BAD LAYOUTS

def test_missing_gds_is_refused(tmp_path):
    table = write_table(tmp_path / "table.toml", [far_head()])
    with pytest.raises(supply.SupplyError, match="no such file"):
        supply.check(table, tmp_path / "absent.gds", {"load": 1.0}, 27.0)


def test_truncated_gds_is_refused(tmp_path):
    data = strap_gds(tmp_path / "strap.gds").read_bytes()
    (tmp_path / "cut.gds").write_bytes(data[:len(data) // 2])
    table = write_table(tmp_path / "table.toml", [far_head()])
    with pytest.raises(supply.SupplyError, match="unreadable GDS"):
        supply.check(table, tmp_path / "cut.gds", {"load": 1.0}, 27.0)


@pytest.mark.parametrize("garble", [lambda data: b"not a stream file\n" * 20 + data,
                                    lambda data: data[:40] + b"\xff" * 40 + data[80:]])
def test_garbled_gds_is_refused(tmp_path, garble):
    data = strap_gds(tmp_path / "strap.gds").read_bytes()
    (tmp_path / "garbled.gds").write_bytes(garble(data))
    table = write_table(tmp_path / "table.toml", [far_head()])
    with pytest.raises(supply.SupplyError, match="unreadable GDS|no cell"):
        supply.check(table, tmp_path / "garbled.gds", {"load": 1.0}, 27.0)


def test_other_cell_is_refused(tmp_path):
    gds = strap_gds(tmp_path / "strap.gds")
    table = write_table(tmp_path / "table.toml", [far_head()])
    table = supply.Table("cutring_core", table.nets, table.branches)
    with pytest.raises(supply.SupplyError, match="no cell cutring_core"):
        supply.check(table, gds, {"load": 1.0}, 27.0)


def test_net_without_pin_is_refused(tmp_path):
    gds = strap_gds(tmp_path / "strap.gds")
    branches = [far_head(), ("ground", "vss", "poly", (0.0, 0.0, 1.0, 1.0))]
    with pytest.raises(supply.SupplyError, match="net vss has no pin"):
        run_check(tmp_path, gds, branches, {"load": 1.0, "ground": 1.0}, nets=("vdd", "vss"))


def test_label_beside_the_net_is_no_pin(tmp_path):
    boxes = [(M2, (0.0, 0.0, 100.0, 1.0))] + head(99.5, 0.5, (0.0,))
    gds = write_gds(tmp_path / "strap.gds", boxes, [(M2_TEXT, "vdd", 0.5, 5.0)])
    with pytest.raises(supply.SupplyError, match="net vdd has no pin"):
        run_check(tmp_path, gds, [far_head()], {"load": 1.0})


def test_region_without_contact_is_refused(tmp_path):
    gds = strap_gds(tmp_path / "strap.gds")
    moved = ("load", "vdd", "poly", (40.0, -1.0, 45.0, 2.0))
    with pytest.raises(supply.SupplyError, match="branch load: no contact of vdd on GatPoly inside its boxes"):
        run_check(tmp_path, gds, [moved], {"load": 1.0})


def test_region_with_tap_contacts_only_is_refused(tmp_path):
    boxes = [(ACTIV, (0.0, 0.0, 2.0, 0.5)), (M1, (0.0, 0.0, 2.0, 0.5)), (CONT, (0.92, 0.17, 1.08, 0.33))]
    gds = write_gds(tmp_path / "tap.gds", boxes, [(M1_TEXT, "vss", 0.2, 0.25)])
    branch = ("tail", "vss", "activ", (-0.1, -0.1, 2.1, 0.6))
    with pytest.raises(supply.SupplyError, match="branch tail: no contact of vss beside a gate"):
        run_check(tmp_path, gds, [branch], {"tail": 1.0}, nets=("vss",))


def test_contact_in_two_branches_is_refused(tmp_path):
    gds = strap_gds(tmp_path / "strap.gds")
    branches = [far_head(), ("again", "vdd", "poly", (99.0, 0.0, 100.0, 1.0))]
    with pytest.raises(supply.SupplyError, match="lies in branches load and again"):
        run_check(tmp_path, gds, branches, {"load": 1.0, "again": 1.0})


# TABLE AND CURRENTS

@pytest.mark.parametrize("text, message", [
    ('cell = "strap"\nnets = ["vdd"]\n', "no branch"),
    ('cell = "strap"\nnets = ["vdd"]\n[[branch]]\nname = "load"\nnet = "vss"\ncontacts = "poly"\n'
     'boxes = [[0, 0, 1, 1]]\ndevices = [{model = "rppd", drain = "out"}]\n', "net 'vss' is not in nets"),
    ('cell = "strap"\nnets = ["vdd"]\n[[branch]]\nname = "load"\nnet = "vdd"\ncontacts = "poly"\n'
     'boxes = [[1, 0, 0, 1]]\ndevices = [{model = "rppd", drain = "out"}]\n', "x1 < x2"),
    ('cell = "strap"\nnets = ["vdd"]\n[[branch]]\nname = "load"\nnet = "vdd"\ncontacts = "metal"\n'
     'boxes = [[0, 0, 1, 1]]\ndevices = [{model = "rppd", drain = "out"}]\n', "contacts must be"),
    ('cell = "strap"\nnets = ["vdd"]\n[[branch]]\nname = "load"\nnet = "vdd"\ncontacts = "poly"\n'
     'boxes = [[0, 0, 1, 1]]\ndevices = [{model = "rppd", drain = "out"}]\nsize = 3\n', "unknown key size"),
    ('cell = "strap"\nnets = ["vdd"\n', "Unclosed array"),
])
def test_bad_table_is_refused(tmp_path, text, message):
    (tmp_path / "table.toml").write_text(text)
    with pytest.raises(supply.SupplyError, match=message):
        supply.read_table(tmp_path / "table.toml")


def test_project_table_reads():
    table = supply.read_table(supply.TABLE)
    assert table.cell == "cutring_core"
    assert {branch.net for branch in table.branches} == set(table.nets)


@pytest.mark.parametrize("text, message", [
    ("load = 1.5\nload = 2\n", "given twice"),
    ("load = 1.5x\n", "not a number"),
    ("load: 1.5\n", "is not 'branch = mA'"),
    ("other = 1\nload = 1\n", "no branch other"),
    ("# nothing\n", "no current for load"),
    ("load = nan\n", "not finite"),
])
def test_bad_currents_are_refused(tmp_path, text, message):
    table = write_table(tmp_path / "table.toml", [far_head()])
    (tmp_path / "currents.txt").write_text(text)
    with pytest.raises(supply.SupplyError, match=message):
        supply.read_currents(tmp_path / "currents.txt", table)


# NETLIST

CORE = """* small core
.subckt core lo_x rfp vddlo vdd vss
X0 drv lo_x vddlo vddlo sg13_lv_pmos w=4u l=0.13u ng=1 m=4
X1 drv lo_x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4
X2 out vdd vss rppd l=4.6u w=10u b=0
X3 vdd rfp vss rppd l=4.6u w=10u b=0
X4 gp vdd vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=4
C0 drv vss 1f
.ends core
"""


def netlist_table(tmp_path):
    text = """cell = "core"
nets = ["vddlo", "vdd", "vss"]

[[branch]]
name = "drv_p"
net = "vddlo"
contacts = "activ"
boxes = [[0, 0, 1, 1]]
devices = [{model = "sg13_lv_pmos", gate = "lo_x", drain = "drv"}]

[[branch]]
name = "drv_n"
net = "vss"
contacts = "activ"
boxes = [[0, 0, 1, 1]]
devices = [{model = "sg13_lv_nmos", gate = "lo_x", drain = "drv"}]

[[branch]]
name = "loads"
net = "vdd"
contacts = "poly"
boxes = [[0, 0, 1, 1]]
devices = [{model = "rppd", drain = "out"}, {model = "rppd", drain = "rfp"}]
"""
    (tmp_path / "table.toml").write_text(text)
    return supply.read_table(tmp_path / "table.toml")


def test_split_moves_supply_terminals_only(tmp_path):
    table = netlist_table(tmp_path)
    text, ports = supply.split_supplies(CORE, table, supply.sense_lines(table))
    lines = text.splitlines()
    assert ports == ["lo_x", "rfp", "vddlo", "vdd", "vss"]
    assert lines[1] == ".subckt core lo_x rfp vddlo vdd vss"
    assert "X0 drv lo_x vddlo_drv_p vddlo sg13_lv_pmos w=4u l=0.13u ng=1 m=4" in lines
    assert "X1 drv lo_x vss_drv_n vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4" in lines
    assert "X2 out vdd_loads vss rppd l=4.6u w=10u b=0" in lines
    assert "X3 vdd_loads rfp vss rppd l=4.6u w=10u b=0" in lines
    assert "X4 gp vdd vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=4" in lines
    assert lines[-4:] == ["vbr_drv_p vddlo vddlo_drv_p 0", "vbr_drv_n vss vss_drv_n 0",
                          "vbr_loads vdd vdd_loads 0", ".ends core"]


def test_split_refuses_a_pattern_without_device(tmp_path):
    table = netlist_table(tmp_path)
    with pytest.raises(supply.SupplyError, match="branch drv_n: no sg13_lv_nmos with gate lo_x drain drv on vss"):
        supply.split_supplies(CORE.replace("X1 drv lo_x", "X1 drv lo_y"), table, supply.sense_lines(table))


def test_split_refuses_a_taken_node(tmp_path):
    table = netlist_table(tmp_path)
    with pytest.raises(supply.SupplyError, match="already uses vss_drv_n"):
        supply.split_supplies(CORE.replace("C0 drv vss", "C0 drv vss_drv_n"), table, supply.sense_lines(table))


def test_split_refuses_a_cut_netlist(tmp_path):
    table = netlist_table(tmp_path)
    with pytest.raises(supply.SupplyError, match="no .ends"):
        supply.split_supplies(CORE.replace(".ends core\n", ""), table, supply.sense_lines(table))


def test_rails_sense_every_supply_pin():
    ports = ["lo_x", "vbn", "vbp", "vbuf", "vtail", "bbp", "bbn", "rfp", "rfn", "vddlo", "vdd", "vss"]
    text = supply.rails((ROOT / "cells" / "cutring.sp").read_text(), ports, ("vdd", "vddlo", "vss"))
    lines = text.splitlines()
    assert "xcore lo_x vbn vbp vbuf vtail bbp bbn rfp rfn vddlo_core vdd_core vss_core cutring_core" in lines
    assert {"vpin_vdd vdd_rf vdd_core 0", "vpin_vddlo vdd_lo vddlo_core 0", "vpin_vss vss vss_core 0"} <= set(lines)
    assert "xchain lo_i ena lo_x vdd_lo vss cutring_lo_chain" in lines


def test_deck_holds_one_thread_and_whole_lo_periods():
    table = supply.read_table(supply.TABLE)
    text = supply.deck(Path("header.spice"), [Path("core.spice")], table)
    assert text.splitlines()[0].startswith("cutring supply")
    assert "set num_threads=1" in text
    stop = supply.SETTLE_S + supply.PERIODS / supply.LO_HZ
    assert f"meas tran i_tail avg i(v.xdut.xcore.vbr_tail) from=1e-08 to={stop:.6g}" in text


def test_simulated_currents_need_every_branch():
    table = supply.read_table(supply.TABLE)
    printed = "".join(f"i_{branch.name}_a = -0.001\n" for branch in table.branches[1:])
    printed += "".join(f"i_{net}_pin_a = 0.002\n" for net in table.nets)
    with pytest.raises(supply.SupplyError, match=f"no finite i_{table.branches[0].name}"):
        supply.simulated_currents(printed, table)
    currents, pins = supply.simulated_currents(printed + f"i_{table.branches[0].name}_a = 2e-3\n", table)
    assert currents[table.branches[1].name] == pytest.approx(1.0)
    assert pins["vdd"] == pytest.approx(2.0)


# REDUCTION

def test_mesh_of_a_strap_is_its_series_resistance(tmp_path):
    gds = strap_gds(tmp_path / "strap.gds")
    table = write_table(tmp_path / "table.toml", [far_head()])
    found = supply.meshes(table, gds)
    [(first, second, ohm, tc1)] = found["vdd"]
    assert (first, second) == ("vdd", "vdd_load")
    metal = M1_OHM * 99.0
    assert ohm == pytest.approx(metal + bar_ohm(1.0), rel=1e-6)
    warm = metal * (1 + METAL["Metal1"].tc_per_k * 58.0) + bar_ohm(1.0)
    assert ohm * (1 + tc1 * 58.0) == pytest.approx(warm, rel=1e-6)


def test_mesh_of_two_heads_meets_the_check(tmp_path):
    gds = two_ends_gds(tmp_path / "two.gds")
    branches = [("left", "vdd", "poly", (-51.0, -1.0, -48.0, 2.0)), ("right", "vdd", "poly", (48.0, -1.0, 51.0, 2.0))]
    table = write_table(tmp_path / "table.toml", branches)
    resistors = {(first, second): ohm for first, second, ohm, _ in supply.meshes(table, gds)["vdd"]}
    assert resistors[("vdd", "vdd_left")] == pytest.approx(M1_OHM * 50.0 + bar_ohm(1.0), rel=1e-6)
    assert resistors[("vdd", "vdd_right")] == pytest.approx(M1_OHM * 49.0 + bar_ohm(1.0), rel=1e-6)
    # The heads meet only at the pin, so any resistor between them is an open.
    assert resistors.get(("vdd_left", "vdd_right"), math.inf) > 1e6


# SCRIPT

def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True, cwd=ROOT)


def test_script_prints_figures_from_a_currents_file(tmp_path):
    gds = via_strap_gds(tmp_path / "strap.gds", contacts=(-0.6, -0.3, 0.3, 0.6))
    write_table(tmp_path / "table.toml", [far_head()])
    (tmp_path / "currents.txt").write_text("load = 1  # mA\n")
    done = run_script("--table", tmp_path / "table.toml", "--gds", gds, "--currents", tmp_path / "currents.txt",
                      "--temp", 27)
    assert done.returncode == 0, done.stderr
    assert "supply_ratio = 2.5\n" in done.stdout
    assert "i_load_ma = 1\n" in done.stdout
    assert "note: worst vdd Via1 via at 99.50, 0.50 um" in done.stdout


def test_script_refuses_bad_currents_and_keeps_the_mesh_file(tmp_path):
    gds = strap_gds(tmp_path / "strap.gds")
    write_table(tmp_path / "table.toml", [far_head()])
    (tmp_path / "currents.txt").write_text("load = lots\n")
    done = run_script("--table", tmp_path / "table.toml", "--gds", gds, "--currents", tmp_path / "currents.txt")
    assert done.returncode == 1
    assert "supply.py: error:" in done.stderr and "not a number" in done.stderr
    assert done.stdout == ""

    kept = tmp_path / "mesh.spice"
    kept.write_text("* an earlier mesh\n")
    done = run_script("--table", tmp_path / "table.toml", "--gds", tmp_path / "absent.gds", "--mesh", kept,
                      "--netlist", tmp_path / "absent.spice")
    assert done.returncode == 1
    assert "no such file" in done.stderr
    assert kept.read_text() == "* an earlier mesh\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["currents.txt", "mesh.spice", "strap.gds",
                                                                "table.toml"]


def test_script_outside_signoff_needs_currents(tmp_path, monkeypatch):
    gds = strap_gds(tmp_path / "strap.gds")
    write_table(tmp_path / "table.toml", [far_head()])
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    (tmp_path / "core.spice").write_text(CORE)
    done = run_script("--table", tmp_path / "table.toml", "--gds", gds, "--netlist", tmp_path / "core.spice")
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr


# SIMULATION FAILURES

EXTRACTED = """* cutring_core, cut down
.subckt cutring_core lo_x vbn vbp vbuf vtail bbp bbn rfp rfn vddlo vdd vss
X0 drv_p lo_x vddlo vddlo sg13_lv_pmos w=4u l=0.13u ng=1 m=16
X1 drv_p lo_x vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=8
X2 tail vtail vss vss sg13_lv_nmos w=4u l=0.26u ng=1 m=70
X5 drv_n lo_x vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 m=4
X7 drv_n lo_x vddlo vddlo sg13_lv_pmos w=4u l=0.13u ng=1 m=7
X111 rfp vdd vss rppd l=4.6u w=10u b=0
X186 vdd rfn vss rppd l=4.6u w=10u b=0
.ends cutring_core
"""


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: unknown subckt: cutring_core'", "ngspice: Error: unknown subckt"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'", "Timestep too small"),
    ("exit 3", "ngspice stopped with status 3"),
    ("echo 'i_tail_a = 1e-3'", "ngspice printed no finite"),
])
def test_failed_simulation_stops_the_bench(tmp_path, monkeypatch, body, message):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{body}\n")
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    table = supply.read_table(supply.TABLE)
    with pytest.raises(supply.SupplyError, match=message):
        supply.run_simulation(table, EXTRACTED)
    assert (tmp_path / "supply.sp").is_file() and (tmp_path / "supply.log").is_file()

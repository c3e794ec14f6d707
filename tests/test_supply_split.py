import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_benches as gb  # noqa: E402

TOY = """* toy macro
.subckt top VDD VSS A Y
xm A M VDD VSS mid
xi M Y VDD VSS inv
C1 Y VSS 1f
.ends top
.subckt mid A Y VDD VSS
xa A N VDD VSS inv
xb N Y VDD
+ VSS buf
.ends mid
"""


def test_toy_split_rails_and_ports():
    lines, kinds = gb.split_supplies(gb.read_subckts([TOY]), "top")
    assert kinds == ["inv", "buf"]
    text = "\n".join(lines)
    assert ".subckt top_split VDD_INV VDD_BUF VSS A Y" in text
    assert ".subckt mid_split A Y VDD_INV VDD_BUF VSS" in text
    assert "xm A M VDD_INV VDD_BUF VSS mid_split" in text
    assert "xi M Y VDD_INV VSS inv" in text
    assert "xa A N VDD_INV VSS inv" in text
    assert "xb N Y VDD_BUF VSS buf" in text
    assert "C1 Y VSS 1f" in text
    assert not any(w.upper() == "VDD" for line in lines for w in line.split())


def test_real_macro_every_supply_pin_metered():
    texts = [(gb.ROOT / "spice" / f).read_text() for f in gb.HAND_WRITTEN]
    lines, kinds = gb.split_supplies(gb.read_subckts(texts), "revtencell")
    assert set(kinds) == {"array", "predec", "rowdrv", "sg13g2_inv_2", "colpre", "coldrv", "colmux", "wrdrv", "sa"}
    assert not any(w.upper() == "VDD" for line in lines for w in line.split())
    groups = gb.group_terms(kinds, "{}")
    counted = [k for terms in groups.values() for k in terms.split("+")]
    assert sorted(counted) == sorted(kinds)


def test_device_on_vdd_outside_blocks_fails():
    bad = TOY.replace("C1 Y VSS 1f", "R1 Y VDD 1k")
    with pytest.raises(ValueError, match="outside the blocks"):
        gb.split_supplies(gb.read_subckts([bad]), "top")


def test_leaf_without_vdd_fails():
    bad = TOY.replace("xi M Y VDD VSS inv", "xi M Y VSS VSS inv")
    with pytest.raises(ValueError, match="without a VDD pin"):
        gb.split_supplies(gb.read_subckts([bad]), "top")


def test_garbled_netlist_fails():
    with pytest.raises(ValueError, match="no .ends"):
        gb.read_subckts([TOY.replace(".ends mid", "")])
    with pytest.raises(ValueError, match="continuation"):
        gb.read_subckts(["+ VDD VSS inv\n"])


def test_unknown_leaf_kind_fails():
    with pytest.raises(ValueError, match="no block group"):
        gb.group_terms(["array", "mystery"], "i_{}")


def test_top_without_leaves_fails():
    with pytest.raises(ValueError, match="no leaf instances"):
        gb.split_supplies(gb.read_subckts([".subckt top VDD VSS A\nC1 A VSS 1f\n.ends top\n"]), "top")


def test_split_dut_ammeters():
    lines, kinds = gb.split_dut()
    assert [f"Vam_{k} vdd vdd_{k} 0" for k in kinds] == [l for l in lines if l.startswith("Vam_")]
    start = next(i for i, l in enumerate(lines) if l.startswith("xdut "))
    dut = [lines[start]] + [l for l in lines[start + 1:start + 4] if l.startswith("+ ")]
    words = " ".join(dut).replace("+ ", "").split()
    assert words[1:len(kinds) + 2] == [f"vdd_{k}" for k in kinds] + ["0"]
    assert words[-1] == "revtencell_split"


def test_hand_written_breakdowns_meter_every_kind():
    """The leak and power decks measure each block kind's ammeter by name."""
    _, kinds = gb.split_dut()
    leak = (gb.ROOT / "benches" / "leak.sp").read_text()
    power = (gb.ROOT / "benches" / "power.sp").read_text()
    for k in kinds:
        assert f"i(Vam_{k})" in leak
        assert f"i(Vam_{k})" in power


def test_real_macro_wire_loads_reach_the_split_copies():
    texts = [(gb.ROOT / "spice" / f).read_text() for f in gb.HAND_WRITTEN]
    subckts = gb.read_subckts(texts)
    lines, _ = gb.split_supplies(subckts, "revtencell")
    split = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            split[current] = []
        elif current and words[0][0].lower() == "c":
            split[current].append(" ".join(words))
    # the top level has none since its S/S_N lines are drawn in the column muxes; the slice and the
    # row decoder keep theirs
    total = 0
    for name, (_, body) in subckts.items():
        caps = [" ".join(line.split()) for line in body if line[0].lower() == "c"]
        assert split[name + "_split"] == caps
        total += len(caps)
    assert total >= 9

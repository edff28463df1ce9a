"""Tests of the booster bench's netlist surgery (houlux/boosters.py): the loop broken at the right device."""

import pytest

from houlux import boosters
from houlux.model import BenchError

# an extracted core in Magic's form: two fingers of the output cascode (gate on the booster's output), a finger of
# another device on the same gate net but other drain and source, and a capacitor
EXTRACTED = """.subckt core VDD VSS VREF PD VTEST RST LOWG TEST IB IB_REF OUT
X0 OUT xota_b2 xota_f2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=1
X1 xota_f2 xota_b2 OUT VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=1
X2 VSS xota_b2 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=3
X3 xota_g xota_b1 xota_f1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=20 l=1
C0 xota_b2 VSS 1.5f
.ends
.subckt sh VDD VSS IN OUT SH
.ends
"""


def test_broken_moves_only_the_cascode_fingers_and_inserts_the_probe():
    lines = EXTRACTED.splitlines()
    spans = boosters.subckts(EXTRACTED)
    a, b = spans["core"]
    out, hits = boosters.broken(lines[a:b + 1], "xota_b2", ("OUT", "xota_f2"), "b2")
    assert hits == 2  # both fingers, drain and source in either order
    text = "\n".join(out)
    assert "X0 OUT xota_b2_tian xota_f2" in text and "X1 xota_f2 xota_b2_tian OUT" in text
    assert "X2 VSS xota_b2 VSS" in text  # the capacitor device stays on the booster's side
    assert "C0 xota_b2 VSS 1.5f" in text
    # the probe: its voltage source from the cascode's side to the booster's, its current into the booster's side
    assert out[-3:] == ["Vtb2 xota_b2_tian xota_b2 DC 0 AC 0", "Itb2 0 xota_b2 DC 0 AC 0", ".ends"]


def test_broken_fails_when_no_cascode_matches():
    lines = EXTRACTED.splitlines()
    with pytest.raises(BenchError):
        boosters.broken(lines, "xota_b2", ("OUT", "xota_f1"), "b2")  # the wrong source net


def test_variant_extracted_breaks_both_boosters():
    text, prefix, net = boosters.variant(EXTRACTED, "extracted")
    assert (prefix, net) == ("xchan.xcore.", "xota_")
    assert "xota_b1_tian" in text and "xota_b2_tian" in text
    assert ".subckt sh" in text  # the other cells are kept


def test_variant_extracted_refuses_a_schematic_core():
    schematic = EXTRACTED.replace("C0 xota_b2 VSS 1.5f\n", "")
    with pytest.raises(BenchError, match="not the extracted core"):
        boosters.variant(schematic, "extracted")


def test_variant_schematic_takes_the_circuits_and_breaks_inside_the_ota():
    text, prefix, net = boosters.variant(EXTRACTED, "schematic")
    assert (prefix, net) == ("xchan.xcore.xota.", "")
    assert "xota_f2" not in text  # the extracted core is dropped
    assert "XM9 OUT b2_tian f2" in text and "XM8 g b1_tian f1" in text
    assert ".subckt core VDD VSS VREF PD VTEST RST LOWG TEST IB IB_REF OUT" in text


def test_variant_fails_without_a_core():
    with pytest.raises(BenchError):
        boosters.variant(".subckt sh VDD VSS IN OUT SH\n.ends\n", "extracted")

# ------------------------------------------------------------------------------
# test_break_loop.py  split of VBN in the loop bench's bias copy
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
from break_loop import split  # noqa: E402

BIAS = """** sch_path: copsteer_bias.sch
.subckt copsteer_bias IREF RANGE VBN VBC VDD VSS
XMcasA VBN VBC MIDA VSS sg13_lv_nmos w=51u
+ l=0.5u ng=51 m=1
XMsrcA MIDA VBN VSS VSS sg13_lv_nmos w=30.6u l=2u ng=51 m=1
XMsrcB MIDB VBN VSS VSS sg13_lv_nmos w=30.6u l=2u ng=51 m=1
XMsink PGATE VBN VSS VSS sg13_lv_nmos w=9.6u l=2u ng=16 m=1
XMp2 VBN MIDT TAIL VDD sg13_lv_pmos w=64u l=0.5u ng=16 m=1
XMd VBN VBN VSS VSS sg13_lv_nmos w=18.6u l=2u ng=31 m=1
XMcbc VSS VBC VSS VSS sg13_hv_pmos w=1500u l=4u ng=150 m=1
XCvbn VBN VSS cparasitic C=15f
XCdec VBN VSS cap_cmim w=20u l=20u m=1
.ends
.subckt other A VBN
XM1 VBN VBN A A sg13_lv_nmos w=1u l=1u
.ends
"""


def devices(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


def test_drains_and_sources_move_and_gates_stay():
    out = split(BIAS)
    lines = out.splitlines()
    assert lines[0].split() == [".subckt", "copsteer_bias_loop", "IREF", "RANGE", "VBN", "VBC",
                                "VDD", "VSS", "VBND", "VBNR"]
    parts = devices(out)
    assert parts["XMp2"][:4] == ["VBND", "MIDT", "TAIL", "VDD"]
    assert parts["XMd"][:4] == ["VBND", "VBN", "VSS", "VSS"]
    assert parts["XMcbc"][:4] == ["VSS", "VBC", "VSS", "VSS"]
    assert parts["XMcasA"][:4] == ["VBND", "VBC", "MIDA", "VSS"]
    assert "l=0.5u" in parts["XMcasA"]
    assert parts["XMsrcA"][:4] == ["MIDA", "VBNR", "VSS", "VSS"]
    assert parts["XMsrcB"][:4] == ["MIDB", "VBNR", "VSS", "VSS"]
    assert parts["XMsink"][:4] == ["PGATE", "VBN", "VSS", "VSS"]
    assert parts["XCvbn"][:2] == ["VBN", "VSS"]
    assert parts["XCdec"][:2] == ["VBN", "VSS"]
    assert "XM1" not in parts
    assert lines[-1] == ".ends copsteer_bias_loop"


def test_cell_without_the_node_or_a_drain_on_it_fails():
    with pytest.raises(ValueError, match="no port"):
        split(BIAS.replace("VBN VBC VDD VSS\n", "VBX VBC VDD VSS\n", 1))
    no_drain = "\n".join(line for line in BIAS.splitlines()
                         if not line.startswith(("XMcasA", "XMp2", "XMd", "+")))
    with pytest.raises(ValueError, match="drains or sources"):
        split(no_drain)
    with pytest.raises(ValueError, match="no complete"):
        split(BIAS.split(".ends")[0])


def test_reference_source_missing_from_the_node_fails():
    with pytest.raises(ValueError, match="XMsrcB"):
        split(BIAS.replace("XMsrcB MIDB VBN ", "XMsrcB MIDB VBC ", 1))
    with pytest.raises(ValueError, match="XMsrcA"):
        split("\n".join(line for line in BIAS.splitlines() if not line.startswith("XMsrcA")))

import pytest

from merge_extracted import MergeError, merge, schematic_names

EXTRACTED = """* cell, extracted by Magic
.subckt cell out in bias vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=4 ps=10 w=5 l=0.15
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=9 pd=9 as=9 ps=9 w=8 l=0.25
X4 out bias sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 out bias sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 out vss 2f
C1 vss out 3e-15
C2 in out 1f
.ends
"""

SCHEMATIC = """.subckt cell out in bias vdd vss
xpull out in vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
xslow vss in out vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "xX"]


def parameters(tokens):
    return dict(token.split("=") for token in tokens if "=" in token)


def test_fingers_merge_with_swapped_orientation():
    merged = devices(merge(EXTRACTED))
    short = [tokens for tokens in merged if parameters(tokens).get("l") == "0.15"]
    assert len(short) == 1
    values = parameters(short[0])
    assert float(values["w"]) == pytest.approx(10)
    assert values["nf"] == "2"
    # X1 has out as its source, so its source area joins X0's drain area
    assert short[0][1:3] == ["out", "in"]
    assert float(values["ad"]) == pytest.approx(1 + 4)
    assert float(values["as"]) == pytest.approx(2 + 3)
    assert float(values["pd"]) == pytest.approx(4 + 10)
    assert float(values["ps"]) == pytest.approx(6 + 8)


def test_other_length_stays_apart():
    merged = devices(merge(EXTRACTED))
    lengths = sorted(parameters(tokens)["l"] for tokens in merged if "l" in parameters(tokens) and tokens[-1] != "w=10")
    assert "0.5" in lengths and "0.15" in lengths


def test_shorted_dummy_dropped_and_mims_kept():
    text = merge(EXTRACTED)
    assert "vdd vdd vdd vdd" not in text
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 2


def test_wiring_capacitors_add_by_net_pair():
    capacitors = {tuple(sorted(line.split()[1:3])): float(line.split()[3])
                  for line in merge(EXTRACTED).splitlines() if line.startswith("C")}
    assert capacitors[("out", "vss")] == pytest.approx(5e-15)
    assert capacitors[("in", "out")] == pytest.approx(1e-15)


def test_schematic_names_follow_nets():
    names = schematic_names(SCHEMATIC, "cell")
    named = {tokens[0]: parameters(tokens)["l"] for tokens in devices(merge(EXTRACTED, names))}
    assert named["xpull"] == "0.15"
    assert named["xslow"] == "0.5"


def test_port_line_kept():
    assert ".subckt cell out in bias vdd vss" in merge(EXTRACTED)


def test_missing_subckt_fails():
    with pytest.raises(MergeError, match="subckt"):
        merge("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0 as=0 pd=0 ps=0\n.ends\n")


def test_missing_width_fails():
    garbled = EXTRACTED.replace(" w=5 l=0.15\nX1", " l=0.15\nX1")
    with pytest.raises(MergeError, match="without w"):
        merge(garbled)


def test_garbled_value_fails():
    with pytest.raises(MergeError, match="no number"):
        merge(EXTRACTED.replace("ad=3", "ad=three"))
    with pytest.raises(MergeError, match="capacitor without a value"):
        merge(EXTRACTED.replace("C2 in out 1f", "C2 in out one"))


HIERARCHY = """.subckt top a b vdd vss
xb a b vss blk
xc b a vss blk
xcap a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt blk in out gnd
xm1 out in mid gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ; a comment, with words
xm2 mid in gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
xplate out mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
"""

FLAT = """* top, extracted by Magic
.subckt top a b vdd vss
X0 b a xb_mid vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15
X1 a b xc_mid vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15
X2 xb_mid a vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15
X3 b xb_mid sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
"""


def test_instances_flatten_to_flat_names():
    names = schematic_names(HIERARCHY, "top")
    merged = {tokens[0]: tokens[1:] for tokens in devices(merge(FLAT, names))}
    assert merged["xb_xm1"][:3] == ["b", "a", "xb_mid"]
    assert merged["xc_xm1"][:3] == ["a", "b", "xc_mid"]
    assert merged["xb_xm2"][:3] == ["vss", "a", "xb_mid"]
    # MIMs are named by their plates' nets, and kept unmerged
    assert merged["xb_xplate"] == ["b", "xb_mid", "sky130_fd_pr__cap_mim_m3_1", "l=5", "w=5"]
    assert merged["xcap"][:2] == ["a", "vss"]


def test_instance_with_wrong_net_count_fails():
    with pytest.raises(MergeError, match="has 2 nets"):
        schematic_names(HIERARCHY.replace("xb a b vss blk", "xb a b blk"), "top")

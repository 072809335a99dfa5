import json
import math

import pytest

from wiring import (WiringError, bar_self, corner_ohms, filament_mutual, kit_parameters, line_pair, read_record,
                    resistance, resistor_line, tank_lines, wire)


def line(path, layer, length, width, times=1, distributed=0, box=None):
    entry = {"path": path, "kind": "line", "layer": layer, "length": length, "width": width, "times": times,
             "distributed": distributed}
    if box:
        entry["box"] = box
    return entry


def cuts(path, layer, count, times=1):
    return {"path": path, "kind": "cuts", "layer": layer, "count": count, "times": times}


# RESISTANCE

def test_series_path_known_answer():
    # 5 squares of m3, 12 via2 cuts, five m1 stripes 5 um x 0.29 um collecting their current evenly
    elements = [line("a", "m3", 10, 2), cuts("a", "via2", 12), line("a", "m1", 5, 0.29, times=5, distributed=1)]
    ohms, shares, tc1 = resistance(elements)
    assert ohms == pytest.approx(5 * 0.047 + 3.41 / 12 + 0.125 * 5 / 0.29 / 5 / 3, rel=1e-9)
    assert shares == pytest.approx({"m3": 5, "via2": 1 / 12, "m1": 5 / 0.29 / 5 / 3})
    assert 1.0e-3 < tc1 < 3.5e-3


def test_wider_line_and_more_cuts_halve_the_resistance():
    narrow = resistance([line("a", "m4", 20, 1)])[0]
    wide = resistance([line("a", "m4", 20, 2)])[0]
    assert wide == pytest.approx(narrow / 2)
    few = resistance([cuts("a", "via1", 4)])[0]
    many = resistance([cuts("a", "via1", 4, times=2)])[0]
    assert many == pytest.approx(few / 2)


def test_resistor_line_scales_with_the_kit_parameters():
    text = resistor_line("Rw_x", "a", "b", [line("a", "m5", 29, 1), cuts("a", "via4", 1)])
    name, node_a, node_b, value, scale, tc1 = text.split()
    assert (name, node_a, node_b) == ("Rw_x", "a", "b")
    assert float(value) == pytest.approx(29 * 0.029 + 0.38)
    assert scale == f"scale={{(1*rcvia4+29*rm5)/{float(value):.6g}}}"
    assert tc1.startswith("tc1=")


# RECORD

def test_record_reads_paths_in_order():
    text = json.dumps([line("p", "m2", 3, 1), cuts("p", "via1", 9), line("q", "m4", 1, 1)])
    paths = read_record(text)
    assert [element["kind"] for element in paths["p"]] == ["line", "cuts"]
    assert list(paths) == ["p", "q"]


@pytest.mark.parametrize("text, message", [
    ("[{\"path\": ", "not JSON"),
    ("[]", "no path"),
    (json.dumps([{"path": "p", "kind": "line", "layer": "m2", "width": 1, "times": 1}]), "lacks"),
    (json.dumps([line("p", "m2", 3, 0)]), "not positive"),
    (json.dumps([line("p", "poly", 3, 1)]), "no sheet resistance"),
    (json.dumps([cuts("p", "licon", 3)]), "no cut resistance"),
    (json.dumps([{"path": "p", "kind": "arc", "layer": "m2", "times": 1}]), "unknown kind"),
])
def test_bad_record_fails(text, message):
    with pytest.raises(WiringError, match=message):
        read_record(text)


# INDUCTANCE

def test_bar_self_inductance_close_to_grovers_bar_formula():
    # 1 mm x 10 um x 1 um: Grover's bar formula gives 0.2 nH/mm times (ln(2000/11) + 0.5 + 0.2235 * 11/1000)
    grover = 2e-10 * (math.log(2000 / 11) + 0.5 + 0.2235 * 0.011)
    assert bar_self(1e-3, 10e-6, 1e-6) == pytest.approx(grover, rel=2e-3)
    assert bar_self(1e-3, 10e-6, 1e-6) == pytest.approx(1.1411e-9, rel=2e-3)


def test_filament_mutual_known_answer():
    # 1 mm filaments side by side, 50 um apart
    expected = 2e-10 * (math.log(20 + math.sqrt(401)) - math.sqrt(1 + 1 / 400) + 1 / 20)
    assert filament_mutual((0, 1e-3), (0, 1e-3), 50e-6) == pytest.approx(expected)
    assert filament_mutual((0, 1e-3), (0, 1e-3), 50e-6) == pytest.approx(0.5477e-9, rel=1e-3)
    # closer lines couple more, and the order of the two filaments does not matter
    assert filament_mutual((0, 1e-3), (0, 1e-3), 20e-6) > filament_mutual((0, 1e-3), (0, 1e-3), 50e-6)
    assert filament_mutual((0, 1e-3), (2e-4, 5e-4), 30e-6) == pytest.approx(
        filament_mutual((2e-4, 5e-4), (0, 1e-3), 30e-6))


def test_two_halves_of_a_bar_make_the_whole_bar():
    halves = read_record(json.dumps([line("a", "m5", 50, 10, box=[-5, 0, 5, 50]),
                                     line("a", "m5", 50, 10, box=[-5, 50, 5, 100])]))
    whole = read_record(json.dumps([line("a", "m5", 100, 10, box=[-5, 0, 5, 100])]))
    from wiring import _segments, line_inductance
    assert line_inductance(_segments(halves, "a")) == pytest.approx(line_inductance(_segments(whole, "a")), rel=1e-9)
    assert line_inductance(_segments(whole, "a")) == pytest.approx(bar_self(100e-6, 10e-6, 3.375e-6))


def test_line_pair_of_single_bars():
    paths = read_record(json.dumps([line("line_p", "m5", 120, 10, box=[-30, 0, -20, 120]),
                                    line("line_n", "m5", 120, 10, box=[20, 0, 30, 120])]))
    self_h, mutual_h = line_pair(paths, "line_p", "line_n")
    assert self_h == pytest.approx(bar_self(120e-6, 10e-6, 3.375e-6))
    assert mutual_h == pytest.approx(filament_mutual((0, 120e-6), (0, 120e-6), 50e-6))
    assert line_pair(paths, "line_n", "line_p") == pytest.approx((self_h, mutual_h))


def test_wider_spacing_raises_the_loop():
    def loop(gap):
        paths = read_record(json.dumps([line("line_p", "m5", 100, 20, box=[-gap - 20, 0, -gap, 100]),
                                        line("line_n", "m5", 100, 20, box=[gap, 0, gap + 20, 100])]))
        self_h, mutual_h = line_pair(paths, "line_p", "line_n")
        return 2 * (self_h - mutual_h)
    assert loop(20) > loop(2) > 0


def test_lines_overlapping_or_missing_or_crossways_fail():
    paths = read_record(json.dumps([line("line_p", "m5", 100, 30, box=[-20, 0, 10, 100]),
                                    line("line_n", "m5", 100, 30, box=[0, 0, 30, 100]),
                                    line("line_x", "m5", 30, 100, box=[0, 0, 30, 100])]))
    with pytest.raises(WiringError, match="overlap"):
        line_pair(paths, "line_p", "line_n")
    with pytest.raises(WiringError, match="no drawn line"):
        line_pair(paths, "line_p", "line_y")
    with pytest.raises(WiringError, match="along y"):
        line_pair(paths, "line_x", "line_n")


def test_tank_lines_subcircuit_switches_between_whole_and_feed():
    paths = read_record(json.dumps([
        line("line_p", "m5", 100, 20, box=[-40, 0, -20, 100]), line("line_n", "m5", 100, 20, box=[20, 0, 40, 100]),
        line("feed_p", "m5", 10, 20, box=[-40, 90, -20, 100]), line("feed_n", "m5", 10, 20, box=[20, 90, 40, 100])]))
    text, whole, feed = tank_lines(paths)
    assert ".subckt tank_lines resp resn tankp tankn whole=1" in text
    assert feed[0] < whole[0]
    assert f"whole*{whole[1] / whole[0]:.6g}+(1-whole)*{feed[1] / feed[0]:.6g}" in text
    assert 0 < whole[1] / whole[0] < 1


# NETWORK

DAC = """* tail_dac, merged
.subckt tail_dac tail code0 code1 code2 code3 half en bias vdd vss
xmref bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=0.25 nf=32
xmbase dacout bias vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=0.25 nf=80
xmhalf dacout ghalf vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=4
xmt0 dacout gt0 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=8
xmt1 dacout gt1 vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.25 nf=16
xmt2 dacout gt2 vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=0.25 nf=32
xmt3 dacout gt3 vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=0.25 nf=64
xcdec bias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xsen dacout enb tail vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200
xut0 gt0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
C0 vdd vss 1f
.ends
"""


def dac_paths():
    return read_record(json.dumps([line("dac_vdd", "m4", 50, 5), cuts("dac_vdd", "via3", 40),
                                   line("dac_tail", "m4", 10, 2)]))


def test_dac_network_moves_the_mirror_sources_and_the_tail():
    text, edges = wire(DAC, "tail_dac", dac_paths())
    lines = {tokens[0]: tokens for tokens in (row.split() for row in text.splitlines()) if tokens}
    assert lines["xmbase"][1:5] == ["dacout", "bias", "vdd_array", "vdd_array"]
    assert lines["xmref"][1:5] == ["bias", "bias", "vdd_array", "vdd_array"]
    assert lines["xcdec"][1:3] == ["bias", "vdd_array"]
    # the gate pull-ups keep vdd, and the enable switch's drain moves to its own node
    assert lines["xut0"][3:5] == ["vdd", "vdd"]
    assert lines["xsen"][1:5] == ["dacout", "enb", "tail_out", "vdd"]
    assert lines["Rw_vdd_array"][1:3] == ["vdd", "vdd_array"]
    assert float(lines["Rw_vdd_array"][3]) == pytest.approx(10 * 0.047 + 3.41 / 40)
    assert [edge["resistor"] for edge in edges] == ["Rw_vdd_array", "Rw_tail_out"]
    assert text.rstrip().endswith(".ends")


def test_missing_path_or_device_fails():
    paths = read_record(json.dumps([line("dac_vdd", "m4", 50, 5)]))
    with pytest.raises(WiringError, match="no path dac_tail"):
        wire(DAC, "tail_dac", paths)
    with pytest.raises(WiringError, match="no device xmt3"):
        wire(DAC.replace("xmt3 ", "xmt9 "), "tail_dac", dac_paths())
    with pytest.raises(WiringError, match="has a terminal on tail"):
        wire(DAC.replace("enb tail", "enb other"), "tail_dac", dac_paths())


def test_stacked_layers_carry_the_current_side_by_side():
    alone = resistance([line("a", "m4", 10, 1)])[0]
    stacked, shares, tc1 = resistance([line("a", "m4+m5", 10, 1)])
    assert stacked == pytest.approx(10 / (1 / 0.047 + 1 / 0.029))
    assert stacked < alone
    assert shares == {"m4+m5": 10}
    assert "scale={(10*(1/(1/rm4+1/rm5)))/" in resistor_line("Rw_x", "a", "b", [line("a", "m4+m5", 10, 1)])
    assert 3.424e-3 < tc1 < 3.5e-3


def test_a_line_may_span_several_paths():
    split = read_record(json.dumps([
        line("a_p", "m5", 60, 20, box=[-40, 40, -20, 100]), line("b_p", "m5", 40, 10, box=[-30, 0, -20, 40]),
        line("a_n", "m5", 60, 20, box=[20, 40, 40, 100]), line("b_n", "m5", 40, 10, box=[20, 0, 30, 40])]))
    whole = read_record(json.dumps([
        line("p", "m5", 60, 20, box=[-40, 40, -20, 100]), line("p", "m5", 40, 10, box=[-30, 0, -20, 40]),
        line("n", "m5", 60, 20, box=[20, 40, 40, 100]), line("n", "m5", 40, 10, box=[20, 0, 30, 40])]))
    assert line_pair(split, ["a_p", "b_p"], ["a_n", "b_n"]) == pytest.approx(line_pair(whole, "p", "n"))
    assert line_pair(split, ["a_p", "b_p"], ["a_n", "b_n"])[0] > line_pair(split, "a_p", "a_n")[0]


# AT A CORNER

TYPICAL = {"rm1": 0.125, "rm2": 0.125, "rm3": 0.047, "rm4": 0.047, "rm5": 0.029, "rcl1": 9.3, "rcvia": 4.5,
           "rcvia2": 3.41, "rcvia3": 3.41, "rcvia4": 0.38, "rl1": 12.8}


def test_corner_ohms_at_typical_equals_the_network():
    elements = [line("a", "m3", 10, 2), cuts("a", "via2", 12), line("a", "m1", 5, 0.29, times=5, distributed=1),
                line("a", "m4+m5", 20, 4)]
    assert corner_ohms(elements, TYPICAL, 27) == pytest.approx(resistance(elements)[0])
    assert kit_parameters(elements) == {"rm3", "rcvia2", "rm1", "rm4", "rm5"}


def test_corner_ohms_follows_corner_and_temperature():
    elements = [cuts("a", "via1", 1)]
    assert corner_ohms(elements, dict(TYPICAL, rcvia=11.85), 27) == pytest.approx(11.85)
    assert corner_ohms(elements, TYPICAL, 127) == pytest.approx(4.5 * (1 + 1.081e-3 * 100))


def test_far_end_counts_half_a_stripe():
    elements = [line("a", "m1", 6, 0.3, distributed=1)]
    assert corner_ohms(elements, TYPICAL, 27, spread=2) == pytest.approx(corner_ohms(elements, TYPICAL, 27) * 1.5)

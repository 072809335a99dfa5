import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from core_paths import BenchError, density, edge_densities
from measure import MeasureError

TYPICAL = {"rm1": 0.125, "rm2": 0.125, "rm3": 0.047, "rm4": 0.047, "rm5": 0.029, "rcl1": 9.3, "rcvia": 4.5,
           "rcvia2": 3.41, "rcvia3": 3.41, "rcvia4": 0.38, "rl1": 12.8}


def line(layer, length, width, times=1, distributed=0):
    return {"kind": "line", "layer": layer, "length": length, "width": width, "times": times,
            "distributed": distributed}


def cuts(layer, count, times=1):
    return {"kind": "cuts", "layer": layer, "count": count, "times": times}


# DENSITY

def test_density_of_a_line_known_answer():
    # 10 mA on 2 um of metal4: 10 / (6.8 x 2) of the average limit
    assert density(line("m4", 5, 2), 10, 10) == pytest.approx(10 / 13.6)
    # an AC current meets the RMS figure
    assert density(line("m4", 5, 2), 0, 10) == pytest.approx(10 / (14.9 * 2))


def test_stacked_layers_share_by_conductance():
    m5 = (1 / 0.029) / (1 / 0.029 + 1 / 0.047)
    expected = max(m5 * 10 / (10.17 * 2), (1 - m5) * 10 / (6.8 * 2))
    assert density(line("m4+m5", 5, 2), 10, 10) == pytest.approx(expected)


def test_cuts_take_the_average_figure_for_rms_too():
    assert density(cuts("via2", 10, times=2), 0, 10) == pytest.approx(10 / (0.48 * 20))
    assert density(cuts("via2", 10, times=2), 10, 0) == pytest.approx(10 / (0.48 * 20))


def test_layer_without_a_limit_fails():
    with pytest.raises(BenchError, match="li"):
        density(line("li", 1, 1), 1, 1)


# WORST EDGE

def log(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def test_worst_edge_in_both_orders():
    light = {"resistor": "Rw_a", "elements": [line("m4", 10, 10)]}
    heavy = {"resistor": "Rw_b", "elements": [line("m4", 10, 1)]}
    text = log({"dc_Rw_a": 1e-3, "ac_Rw_a": 0, "dc_Rw_b": -1e-3, "ac_Rw_b": 0})
    for edges in ([light, heavy], [heavy, light]):
        shares = edge_densities(edges, text, TYPICAL, 27)
        assert max(shares, key=shares.get) == "Rw_b"
        assert shares["Rw_b"] == pytest.approx(1 / 6.8)
        assert shares["Rw_a"] == pytest.approx(1 / 68)


def test_ac_swing_becomes_current_through_the_edge():
    # 0.47 V across 47 squares of metal4 (2.209 ohm) is 0.2128 A peak, 150.5 mA rms on 10 um
    edge = {"resistor": "Rw_a", "elements": [line("m4", 470, 10)]}
    text = log({"dc_Rw_a": 0, "ac_Rw_a": 0.47})
    share = edge_densities([edge], text, TYPICAL, 27)["Rw_a"]
    assert share == pytest.approx(0.47 / (47 * 0.047) * 1e3 / 2 ** 0.5 / (14.9 * 10))


def test_missing_or_garbled_figure_fails():
    edge = {"resistor": "Rw_a", "elements": [line("m4", 10, 10)]}
    with pytest.raises(MeasureError):
        edge_densities([edge], "dc_Rw_a = 1e-3\n", TYPICAL, 27)
    with pytest.raises(MeasureError):
        edge_densities([edge], "dc_Rw_a = 1e-3\nac_Rw_a = nan\n", TYPICAL, 27)
    with pytest.raises(BenchError):
        edge_densities([], "", TYPICAL, 27)

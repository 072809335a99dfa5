import pytest

from feltank import (ModelError, figure_of_merit, leeson, noise_factor, parallel_resistance, resonance, search,
                     series_inductance, signal_power, swing, tank_capacitance)
from table import amplitude_table


# RESONATOR

def test_series_inductance_aiding():
    # 0.53 nH windings at k = 0.9: 1.06 nH + 2 * 0.9 * 0.53 nH
    assert series_inductance(0.53e-9, 0.53e-9, 0.9) == pytest.approx(2.014e-9, rel=1e-9)


def test_series_inductance_unequal_windings_both_orders():
    # 0.2 and 0.8 nH at k = 0.5: M = 0.5 * 0.4 nH = 0.2 nH, so 1.0 + 0.4 nH
    assert series_inductance(0.2e-9, 0.8e-9, 0.5) == pytest.approx(1.4e-9, rel=1e-9)
    assert series_inductance(0.8e-9, 0.2e-9, 0.5) == pytest.approx(1.4e-9, rel=1e-9)


def test_series_inductance_uncoupled():
    assert series_inductance(0.53e-9, 0.53e-9, 0) == pytest.approx(1.06e-9, rel=1e-9)


def test_resonance_and_capacitance_round_trip():
    # 2 nH with 2.199 pF resonates at 2.4 GHz
    assert resonance(2e-9, 2.19886e-12) == pytest.approx(2.4e9, rel=1e-4)
    assert tank_capacitance(2e-9, 2.4e9) == pytest.approx(2.19886e-12, rel=1e-4)


def test_parallel_resistance():
    # Q 10 at 2.4 GHz on 2 nH: 10 * 30.16 ohm
    assert parallel_resistance(10, 2.4e9, 2e-9) == pytest.approx(301.59, rel=1e-4)


# SWING

def test_swing_current_limited():
    # 2.6 mA into 300 ohm: (4/pi) * 0.78 V
    assert swing(2.6e-3, 300, 1.5) == pytest.approx(0.99313, rel=1e-4)


def test_swing_bounded_by_headroom():
    assert swing(5e-3, 300, 1.2) == 1.2


# SEARCH

def amplitudes_from(step_mv):
    return [step_mv * (20 + state) * 1e-3 for state in range(32)]


def test_search_keeps_the_largest_code_at_or_below_the_threshold():
    # 31.25 mV a state: code 5 is 30 * 31.25 = 0.9375 V, code 6 is 1.0 V, code 7 is 1.0625 V
    amplitudes = amplitudes_from(31.25)
    assert search(amplitudes, 1.03) == (6, pytest.approx(33 * 31.25e-3))
    assert search(amplitudes, 0.99) == (5, pytest.approx(31 * 31.25e-3))


def test_search_ends_of_range():
    amplitudes = amplitudes_from(31.25)
    assert search(amplitudes, 0.1)[0] == 0
    assert search(amplitudes, 5.0)[0] == 15


def test_search_follows_the_table_not_the_index():
    # a table that falls with code turns the search the other way
    amplitudes = list(reversed(amplitudes_from(31.25)))
    assert search(amplitudes, 1.5)[0] != search(amplitudes_from(31.25), 1.5)[0]


def test_search_refuses_a_short_table():
    with pytest.raises(ModelError):
        search([1.0] * 16, 1.0)


# PHASE NOISE

def test_leeson_known_answer():
    # F = 2, 300 K, 1 mW, 2.4 GHz, Q 10: 10 log10(1.6568e-17 * 14401) at 1 MHz
    assert leeson(2, 26.85, 1e-3, 2.4e9, 10, 1e6) == pytest.approx(-126.2234, abs=1e-3)
    # ten times closer in, 20 dB more
    assert leeson(2, 26.85, 1e-3, 2.4e9, 10, 1e5) == pytest.approx(-106.2237, abs=1e-3)


def test_leeson_doubles_with_noise_factor_and_falls_with_power():
    base = leeson(2, 27, 1e-3, 2.4e9, 10, 1e6)
    assert leeson(4, 27, 1e-3, 2.4e9, 10, 1e6) - base == pytest.approx(3.0103, abs=1e-3)
    assert leeson(2, 27, 2e-3, 2.4e9, 10, 1e6) - base == pytest.approx(-3.0103, abs=1e-3)
    assert leeson(2, 27, 1e-3, 2.4e9, 20, 1e6) - base == pytest.approx(-6.02, abs=0.01)


def test_signal_power_and_noise_factor():
    assert signal_power(1.0, 300) == pytest.approx(1.6667e-3, rel=1e-4)
    # exactly the tank's own 4 k T / Rp gives F = 1
    density = 4 * 1.380649e-23 * 300 / 300
    assert noise_factor(density, 26.85, 300) == pytest.approx(1.0, rel=1e-9)
    assert noise_factor(3 * density, 26.85, 300) == pytest.approx(3.0, rel=1e-9)


def test_figure_of_merit():
    # -120 dBc/Hz at 1 MHz from 2.4 GHz on 10 mW: 120 + 187.6 - 10
    assert figure_of_merit(-120, 2.4e9, 1e6, 10e-3) == pytest.approx(177.604, abs=1e-3)


@pytest.mark.parametrize("arguments", [
    (0, 27, 1e-3, 2.4e9, 10, 1e6),
    (2, 27, -1e-3, 2.4e9, 10, 1e6),
    (2, 27, 1e-3, 2.4e9, float("nan"), 1e6),
    (2, 27, 1e-3, 2.4e9, 10, "1e6"),
    (2, -300, 1e-3, 2.4e9, 10, 1e6),
])
def test_leeson_refuses_garbled_input(arguments):
    with pytest.raises(ModelError):
        leeson(*arguments)


def test_series_inductance_refuses_garbled_coupling():
    with pytest.raises(ModelError):
        series_inductance(0.53e-9, 0.53e-9, 1.5)
    with pytest.raises(ModelError):
        series_inductance(None, 0.53e-9, 0.9)


# AMPLITUDE TABLE

def record(currents, rp=300.0, limit=1.3):
    return {"corner": "tt", "tail_level_v": limit, "bands": [{"band": 8, "rp_ohm": rp, "currents_a": currents}]}


def test_amplitude_table_in_millivolts():
    table = amplitude_table(record([2.6e-3] * 32), 8)
    assert table == [993] * 32


def test_amplitude_table_refuses_missing_band_or_currents():
    with pytest.raises(ModelError):
        amplitude_table(record([2.6e-3] * 31), 8)
    with pytest.raises(ModelError):
        amplitude_table(record([2.6e-3] * 32), 15)
    without_limit = record([2.6e-3] * 32)
    del without_limit["tail_level_v"]
    with pytest.raises(KeyError):
        amplitude_table(without_limit, 8)

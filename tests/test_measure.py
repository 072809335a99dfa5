import math

import numpy as np
import pytest

import measure
from measure import MeasureError, amplitude, frequency, read_wrdata, slope, t90, tank_q, worst

F_OSC = 2.4e9


def jittered_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def write_wrdata(path, header, rows):
    lines = [" ".join(f"{name:<15s}" for name in header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# WRDATA FILES

@pytest.fixture
def good_rows():
    return [[0.0, 0.5, -0.25], [1e-12, 0.75, -0.5], [2e-12, 1.0, -1.5]]


def test_read_wrdata_columns(tmp_path, good_rows):
    path = write_wrdata(tmp_path / "run.txt", ["time", "v(xdut.tankp)", "v(a) - v(b)"], good_rows)
    t, first, second = read_wrdata(path, ["v(xdut.tankp)", "v(a)-v(b)"])
    assert t.tolist() == [0.0, 1e-12, 2e-12]
    assert first.tolist() == [0.5, 0.75, 1.0]
    assert second.tolist() == [-0.25, -0.5, -1.5]


def test_read_wrdata_swapped_names(tmp_path, good_rows):
    path = write_wrdata(tmp_path / "run.txt", ["time", "v(tankp)", "v(tankn)"], good_rows)
    with pytest.raises(MeasureError, match=r"run\.txt: header names"):
        read_wrdata(path, ["v(tankn)", "v(tankp)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match=r"absent\.txt: file not found"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


def test_read_wrdata_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match=r"empty\.txt: empty file"):
        read_wrdata(path, ["v(out)"])


def test_read_wrdata_header_only(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", ["time", "v(out)"], [])
    with pytest.raises(MeasureError, match="no data rows"):
        read_wrdata(path, ["v(out)"])


def test_read_wrdata_truncated_line(tmp_path, good_rows):
    path = write_wrdata(tmp_path / "run.txt", ["time", "v(tankp)", "v(tankn)"], good_rows)
    path.write_text(path.read_text() + " 3.00000000e-12  1.2500000\n")
    with pytest.raises(MeasureError, match=r"run\.txt:5: 2 columns, expected 3"):
        read_wrdata(path, ["v(tankp)", "v(tankn)"])


def test_read_wrdata_non_numeric(tmp_path, good_rows):
    path = write_wrdata(tmp_path / "run.txt", ["time", "v(tankp)", "v(tankn)"], good_rows)
    path.write_text(path.read_text().replace("7.50000000e-01", "7.5O000000e-01"))
    with pytest.raises(MeasureError, match=r"run\.txt:3: non-numeric"):
        read_wrdata(path, ["v(tankp)", "v(tankn)"])


def test_read_wrdata_nan(tmp_path, good_rows):
    good_rows[1][2] = math.nan
    path = write_wrdata(tmp_path / "run.txt", ["time", "v(tankp)", "v(tankn)"], good_rows)
    with pytest.raises(MeasureError, match=r"run\.txt:3: NaN"):
        read_wrdata(path, ["v(tankp)", "v(tankn)"])


def test_read_wrdata_paired_scale(tmp_path, good_rows):
    rows = [[row[0], row[1], row[0], row[2]] for row in good_rows]
    path = write_wrdata(tmp_path / "run.txt", ["time", "v(tankp)", "time", "v(tankn)"], rows)
    with pytest.raises(MeasureError, match="header names"):
        read_wrdata(path, ["v(tankp)", "v(tankn)"])
    path.write_text("\n".join(path.read_text().splitlines()[1:]))
    with pytest.raises(MeasureError, match="no header row"):
        read_wrdata(path, ["v(tankp)", "v(tankn)"])


def test_read_wrdata_extra_column(tmp_path, good_rows):
    rows = [row + [0.0] for row in good_rows]
    path = write_wrdata(tmp_path / "run.txt", ["time", "v(tankp)", "v(tankn)"], rows)
    with pytest.raises(MeasureError, match=r"run\.txt:2: 4 columns, expected 3"):
        read_wrdata(path, ["v(tankp)", "v(tankn)"])


# FREQUENCY

def test_frequency_of_offset_sine():
    t = jittered_time(10e-9, 10e-12)
    v = 0.2 + 0.5 * np.sin(2 * np.pi * F_OSC * t + 0.3)
    assert frequency(t, v, 2e-9, 9e-9) == pytest.approx(F_OSC, rel=1e-4)


def test_frequency_of_difference():
    t = jittered_time(10e-9, 10e-12)
    vp = 0.9 + 0.5 * np.sin(2 * np.pi * 2.25e9 * t)
    vn = 0.9 - 0.5 * np.sin(2 * np.pi * 2.25e9 * t)
    assert frequency(t, vp - vn, 1e-9, 10e-9) == pytest.approx(2.25e9, rel=1e-4)


def test_frequency_needs_three_crossings():
    t = jittered_time(10e-9, 10e-12)
    v = np.sin(2 * np.pi * F_OSC * t)
    with pytest.raises(MeasureError, match="rising crossings"):
        frequency(t, v, 1e-9, 1.6e-9)


def test_frequency_window_order():
    t = jittered_time(10e-9, 10e-12)
    v = np.sin(2 * np.pi * F_OSC * t)
    with pytest.raises(MeasureError, match="not after start"):
        frequency(t, v, 9e-9, 2e-9)


# AMPLITUDE

def test_amplitude_of_coarse_sine():
    t = jittered_time(10e-9, 1 / (16 * F_OSC))
    v = 0.3 + 0.8 * np.sin(2 * np.pi * F_OSC * t + 1.0)
    assert amplitude(t, v, 2e-9, 9e-9) == pytest.approx(0.8, rel=2e-3)


def test_amplitude_of_unequal_half_cycles():
    t = jittered_time(10e-9, 5e-12)
    wave = np.sin(2 * np.pi * F_OSC * t)
    v = 0.3 + np.where(wave > 0, 1.0 * wave, 0.6 * wave)
    assert amplitude(t, v, 2e-9, 9e-9) == pytest.approx(0.8, rel=2e-3)


def test_amplitude_needs_two_cycles():
    t = jittered_time(10e-9, 5e-12)
    v = np.sin(2 * np.pi * F_OSC * t)
    with pytest.raises(MeasureError, match="under 2 whole cycles"):
        amplitude(t, v, 2e-9, 2.7e-9)


# T90

def startup(t, t_enable, envelope):
    return np.where(t > t_enable, envelope * np.sin(2 * np.pi * F_OSC * (t - t_enable)), 0.0)


def test_t90_of_exponential_start():
    t = jittered_time(50e-9, 10e-12)
    tau = 4e-9
    envelope = 1.0 - np.exp(-np.clip(t - 2e-9, 0, None) / tau)
    v = startup(t, 2e-9, envelope)
    assert t90(t, v, 2e-9, 40e-9, 50e-9) == pytest.approx(tau * math.log(10), rel=0.01)


def test_t90_waits_for_last_rise():
    t = jittered_time(30e-9, 10e-12)
    envelope = np.interp(t, [2e-9, 4e-9, 6e-9, 7e-9, 11e-9, 13e-9], [0.0, 1.0, 1.0, 0.5, 0.5, 1.0])
    v = startup(t, 2e-9, envelope)
    assert t90(t, v, 2e-9, 20e-9, 30e-9) == pytest.approx(10.6e-9, rel=0.02)


def test_t90_collapse_at_end():
    t = jittered_time(30e-9, 10e-12)
    envelope = np.interp(t, [2e-9, 4e-9, 25e-9, 27e-9], [0.0, 1.0, 1.0, 0.5])
    v = startup(t, 2e-9, envelope)
    with pytest.raises(MeasureError, match="below 90% of the final amplitude"):
        t90(t, v, 2e-9, 20e-9, 30e-9)


def test_t90_final_window_after_enable():
    t = jittered_time(30e-9, 10e-12)
    v = startup(t, 2e-9, np.ones_like(t))
    with pytest.raises(MeasureError, match="not after enable"):
        t90(t, v, 25e-9, 20e-9, 30e-9)


# SLOPE

def test_slope_rising():
    supply = [1.7, 1.8, 1.9]
    assert slope(supply, [2.3965e9, 2.4e9, 2.4035e9]) == pytest.approx(35e6, rel=1e-6)


def test_slope_falling():
    assert slope([1.9, 1.7], [2.396e9, 2.4e9]) == pytest.approx(-20e6, rel=1e-6)


def test_slope_least_squares():
    assert slope([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 3.0]) == pytest.approx(0.9, rel=1e-9)


@pytest.mark.parametrize("x, y", [([1.8, 1.8], [2.4e9, 2.41e9]), ([1.8], [2.4e9])])
def test_slope_needs_two_supplies(x, y):
    with pytest.raises(MeasureError, match="two or more distinct x"):
        slope(x, y)


def test_slope_length_mismatch():
    with pytest.raises(MeasureError, match="equal length"):
        slope([1.7, 1.8, 1.9], [1.0, 2.0])


# TANK Q

def parallel_tank(freq, f0, q):
    inductance = 2e-9
    capacitance = 1 / ((2 * np.pi * f0) ** 2 * inductance)
    resistance = q * math.sqrt(inductance / capacitance)
    s = 2j * np.pi * freq
    return np.abs(1 / (1 / resistance + s * capacitance + 1 / (s * inductance)))


def test_tank_q_of_parallel_rlc():
    freq = np.linspace(1.5e9, 3.5e9, 2001)
    f0, q = tank_q(freq, parallel_tank(freq, F_OSC, 10.0))
    assert f0 == pytest.approx(F_OSC, rel=1e-3)
    assert q == pytest.approx(10.0, rel=5e-3)


def test_tank_q_of_low_q():
    freq = np.linspace(0.5e9, 6e9, 5501)
    f0, q = tank_q(freq, parallel_tank(freq, 2.2e9, 3.0))
    assert f0 == pytest.approx(2.2e9, rel=1e-3)
    assert q == pytest.approx(3.0, rel=5e-3)


@pytest.mark.parametrize(
    "start, stop, message",
    [(1.5e9, 2.3e9, "sweep edge"), (2.3e9, 3.5e9, "no lower -3 dB"), (1.5e9, 2.5e9, "no upper -3 dB")],
)
def test_tank_q_incomplete_sweep(start, stop, message):
    freq = np.linspace(start, stop, 801)
    with pytest.raises(MeasureError, match=message):
        tank_q(freq, parallel_tank(freq, F_OSC, 10.0))


def test_tank_q_falling_frequency():
    freq = np.linspace(3.5e9, 1.5e9, 2001)
    with pytest.raises(MeasureError, match="must rise"):
        tank_q(freq, parallel_tank(freq, F_OSC, 10.0))


# WORST CASE

@pytest.mark.parametrize("values", [[-120.5, -112.0], [-112.0, -120.5]])
def test_worst_max(values):
    assert worst(values, "max") == -112.0


@pytest.mark.parametrize("values", [[2.26, 2.21, 2.24], [2.24, 2.21, 2.26]])
def test_worst_min(values):
    assert worst(values, "min") == 2.21


@pytest.mark.parametrize(
    "values, sense, message",
    [([1.0, 2.0], "largest", "sense must be"), ([], "max", "no values"), ([1.0, math.nan], "min", "NaN")],
)
def test_worst_bad_input(values, sense, message):
    with pytest.raises(MeasureError, match=message):
        worst(values, sense)


# LOGIC EDGES AND LEVELS

def test_edges_find_rising_and_falling_times():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 3e-9, 0.0, 1.8) - np.where(t < 7e-9, 0.0, 1.8)
    rising = measure.edges(t, v, 0.9, rising=True)
    falling = measure.edges(t, v, 0.9, rising=False)
    assert len(rising) == 1 and abs(rising[0] - 3e-9) < 2e-11
    assert len(falling) == 1 and abs(falling[0] - 7e-9) < 2e-11


def test_edge_after_skips_earlier_edges_and_fails_when_none():
    t = np.linspace(0, 100e-9, 10001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 50e6 * t)
    assert abs(measure.edge_after(t, v, 0.9, 5e-9) - 20e-9) < 1e-11
    assert abs(measure.edge_after(t, v, 0.9, 5e-9, rising=False) - 10e-9) < 1e-11
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.edge_after(t, v, 0.9, 95e-9)


def test_value_at_and_average_known_answers():
    t = np.linspace(0, 1.0, 101)
    v = 2.0 * t - 0.5
    assert abs(measure.value_at(t, v, 0.25) - 0.0) < 1e-12
    assert abs(measure.average(t, v, 0.0, 1.0) - 0.5) < 1e-12
    assert abs(measure.average(t, -v, 0.0, 1.0) + 0.5) < 1e-12
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.value_at(t, v, 1.5)


def test_half_span_and_highest_of_offset_sine():
    t = np.linspace(0, 10e-9, 4001)
    v = 1.2 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    assert abs(measure.half_span(t, v, 0, 10e-9) - 0.3) < 1e-4
    assert abs(measure.highest(t, v, 0, 10e-9) - 1.5) < 1e-4
    assert abs(measure.highest(t, -v, 0, 10e-9) + 0.9) < 1e-4


def test_half_span_of_flat_trace_and_bad_window():
    t = np.linspace(0, 1e-9, 11)
    assert measure.half_span(t, np.full(11, 0.7), 0, 1e-9) == 0.0
    with pytest.raises(MeasureError, match="not after start"):
        measure.highest(t, np.zeros(11), 1e-9, 0)
    with pytest.raises(MeasureError, match="NaN"):
        measure.half_span(t, np.full(11, np.nan), 0, 1e-9)


# CROSSING LEVEL

def test_crossing_level_known_answer():
    # y = 2 - 2x is zero at x = 1
    assert measure.crossing_level([0.5, 0.9, 1.2], [1.0, 0.2, -0.4]) == pytest.approx(1.0)


def test_crossing_level_any_order():
    forward = measure.crossing_level([0.8, 1.1, 1.4], [0.03, -0.06, -0.15])
    backward = measure.crossing_level([1.4, 1.1, 0.8], [-0.15, -0.06, 0.03])
    assert forward == pytest.approx(0.9)
    assert backward == pytest.approx(0.9)


def test_crossing_level_rising():
    assert measure.crossing_level([0.0, 2.0], [-1.0, 3.0]) == pytest.approx(0.5)


def test_crossing_level_one_side():
    # every point above zero, as when no trial of a search reached the threshold
    assert measure.crossing_level([0.7, 0.8, 0.9], [0.25, 0.15, 0.05]) == pytest.approx(0.95)


def test_crossing_level_uses_points_nearest_zero():
    # a far point off the line does not move the zero found from the near ones
    level = measure.crossing_level([0.2, 0.9, 1.0, 1.1], [5.0, 0.1, 0.0, -0.1])
    assert level == pytest.approx(1.0)


def test_crossing_level_far_outside():
    with pytest.raises(MeasureError, match="far outside"):
        measure.crossing_level([0.9, 1.0], [1.0, 0.99])


def test_crossing_level_flat():
    with pytest.raises(MeasureError, match="does not change"):
        measure.crossing_level([0.9, 1.0, 1.1], [0.2, 0.2, 0.2])


def test_crossing_level_garbled():
    with pytest.raises(MeasureError):
        measure.crossing_level([0.8, float("nan")], [0.1, -0.1])
    with pytest.raises(MeasureError):
        measure.crossing_level([1.0], [0.0])


# PRINTED FIGURES

def test_printed_reads_its_own_name_only():
    text = "trial1_amp_v = 1.1054\namp_v = 1.0171\nfinal_code = 5\n"
    assert measure.printed(text, "amp_v") == 1.0171
    assert measure.printed(text, "trial1_amp_v") == 1.1054
    assert measure.printed(text, "final_code") == 5


@pytest.mark.parametrize("text", ["", "amp_v = 1.0\namp_v = 1.1\n", "amp_v = nan_volts\n", "amp_v = nan\n", "amp = 1.0\n"])
def test_printed_refuses_missing_repeated_or_garbled(text):
    with pytest.raises(MeasureError):
        measure.printed(text, "amp_v")

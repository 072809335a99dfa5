import pytest

from feltank import ModelError
from records import sample_figures, segment_split, state_currents, threshold_sigma


def currents(base, half, steps):
    result = []
    for state in range(32):
        code = state // 2
        result.append(base + (state % 2) * half + sum(step for bit, step in enumerate(steps) if code >> bit & 1))
    return result


def test_segments_round_trip():
    # unequal segments, so a swapped bit or half step shows
    states = currents(1.0e-3, 0.05e-3, [0.1e-3, 0.2e-3, 0.4e-3, 0.8e-3])
    split = segment_split(states)
    assert split["half"] == pytest.approx(0.05e-3)
    assert split["t3"] == pytest.approx(0.8e-3)
    assert state_currents(split) == pytest.approx(states)


def test_sample_figures_read_every_sample(tmp_path):
    for sample, trip in enumerate([0.99, 1.01] * 6, 1):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        (folder / "run.log").write_text(f"threshold_v = 1.0\ntrip_v = {trip}\n")
    sigma, count = threshold_sigma(tmp_path)
    assert count == 12
    assert sigma == pytest.approx(0.01044, rel=1e-3)


def test_sample_figures_refuse_a_missing_figure(tmp_path):
    for sample in range(1, 13):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        (folder / "run.log").write_text("trip_v = 1.0\n" if sample != 7 else "trip_v = garbled\n")
    with pytest.raises(ModelError):
        sample_figures(tmp_path, ["trip_v"])


def test_sample_figures_refuse_too_few_samples(tmp_path):
    with pytest.raises(ModelError):
        sample_figures(tmp_path, ["trip_v"])

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import read_wrdata, tank_q

CASES = Path(__file__).resolve().parent / "cases"

# SECTION II.B VALUES
L_TANK = 0.7e-9
R_TANK = 3.0
C_TANK = 362e-15
L_WINDING = 0.175e-9
R_WINDING = 1.5
F_DESIGN = 10e9

# The section quotes a tank Q of about 7, but its component values give
# (1/R) sqrt(L/C) = 14.66, and the simulated -3 dB bandwidth agrees with that.
Q_TANK = 14.66


def formula(inductance, resistance):
    return 1 / (2 * math.pi * math.sqrt(inductance * C_TANK)), math.sqrt(inductance / C_TANK) / resistance


def series_inductance(k):
    return 2 * L_WINDING * (1 + k)


def simulate(deck, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the known-answer decks cannot run")
    output = folder / f"{deck}.txt"
    command = [ngspice, "-b", "-D", f"zmag_file={output}", str(CASES / f"{deck}.sp")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        pytest.fail(f"ngspice {deck}.sp exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    freq, zmag = read_wrdata(output, ["zmag"])
    return tank_q(freq, zmag)


@pytest.fixture(scope="module")
def tanks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tanks")
    return {deck: simulate(deck, folder) for deck in ("tank_lc", "tank_series_k1", "tank_series_k09")}


def test_reference_values():
    f0, q = formula(L_TANK, R_TANK)
    assert f0 == pytest.approx(F_DESIGN, rel=0.01)
    assert q == pytest.approx(Q_TANK, rel=1e-3)
    assert series_inductance(1.0) == pytest.approx(L_TANK, rel=1e-12)
    assert 2 * R_WINDING == pytest.approx(R_TANK, rel=1e-12)


def test_lc_tank_matches_formula(tanks):
    f0, q = tanks["tank_lc"]
    assert f0 == pytest.approx(formula(L_TANK, R_TANK)[0], rel=0.01)
    assert q == pytest.approx(formula(L_TANK, R_TANK)[1], rel=0.01)


def test_series_windings_at_unity_coupling_match(tanks):
    f_lc, q_lc = tanks["tank_lc"]
    f0, q = tanks["tank_series_k1"]
    assert f0 == pytest.approx(f_lc, rel=0.01)
    assert q == pytest.approx(q_lc, rel=0.01)


def test_series_windings_at_k_0_9_do_not_match(tanks):
    f_lc, q_lc = tanks["tank_lc"]
    f0, q = tanks["tank_series_k09"]
    assert abs(f0 / f_lc - 1) > 0.01
    assert abs(q / q_lc - 1) > 0.01
    assert f0 == pytest.approx(formula(series_inductance(0.9), 2 * R_WINDING)[0], rel=0.01)
    assert q == pytest.approx(formula(series_inductance(0.9), 2 * R_WINDING)[1], rel=0.01)

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from measure import (MeasureError, amplitude, average, crossing_level, edge_after, edges,
                     frequency, half_span, highest, read_wrdata, slope, value_at, worst)

STEP_AT = 260e-9
END = 300e-9
TARGET_V = 1.0

run = Path(os.environ.get("SIGNOFF_DIR", "."))
nodes = [f"bank_{side}{bit}" for bit in range(4) for side in "pn"]
names = ["vd", "vout", "supply", "power", "tail", "dac_vsd", "dac_vdsat", "clk", "en", "done",
         "comp", "det_rep", "c0", "c1", "c2", "c3", "half_step", "band"] + nodes
t, *columns = read_wrdata(run / "calibrate.txt", names)
w = dict(zip(names, columns))
half = value_at(t, w["supply"], 1e-9) / 2

band = value_at(t, w["band"], 0)
if band != round(band) or not 0 <= band <= 15:
    raise MeasureError(f"band_code {band:g} is not a band code (0 to 15)")

# ENABLE TO DONE
t_en = edge_after(t, w["en"], half, 0)
t_done = edge_after(t, w["done"], half, t_en)
if t_done > STEP_AT - 20e-9:
    raise MeasureError(f"done at {t_done * 1e9:.1f} ns leaves no settled window before the supply step")
print(f"done_ns = {(t_done - t_en) * 1e9:.3f}")

# CALIBRATED STATE
# window from 20 ns after done
start, stop = t_done + 20e-9, STEP_AT - 2e-9
bits = np.array([w[f"c{i}"] > half for i in range(4)], dtype=int)
code = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3]
state = 2 * code + (w["half_step"] > half)
final_code = int(code[np.searchsorted(t, stop)])

# A tank that has stopped has no whole cycles, so its amplitude is read as half the
# peak-to-peak of the window. Under 50 mV is also taken as stopped, since the zero
# crossings are then only numerical noise.
stopped = None
try:
    amp = amplitude(t, w["vd"], start, stop)
    if amp < 0.05:
        stopped = MeasureError(f"amplitude {amp:.4f} V is under 0.05 V")
except MeasureError as error:
    amp = half_span(t, w["vd"], start, stop)
    stopped = error
print(f"amp_v = {amp:.4f}")
print(f"power_mw = {average(t, w['power'], start, stop) * 1e3:.3f}")
print(f"final_code = {final_code}")
print(f"final_half_step = {int(state[np.searchsorted(t, stop)] % 2)}")
print(f"final_dac_margin_v = {average(t, w['dac_vsd'] - w['dac_vdsat'], start, stop):.4f}")
print(f"out_swing_v = {half_span(t, w['vout'], start, stop):.4f}")

# BANK STRESS
# every switched node, from enable to the end of the run
print(f"bank_off_peak_v = {max(highest(t, w[node], t_en, END) for node in nodes):.4f}")

# The figures below need a running tank. Where one cannot be measured (a stopped or
# misbehaving tank), it and the rest are not printed, so every row on them reads as not
# measured, while the figures above still stand.
def running_figures():
    f_before = frequency(t, w["vd"], start, stop)
    print(f"freq_ghz = {f_before / 1e9:.4f}")

    # PUSHING
    f_after = frequency(t, w["vd"], STEP_AT + 15e-9, END)
    supply_before = average(t, w["supply"], start, stop)
    supply_after = average(t, w["supply"], STEP_AT + 15e-9, END)
    push = slope([supply_before, supply_after], [f_before, f_after])
    print(f"mhz_per_v = {abs(push) / 1e6:.3f}")

    # TRIALS
    # A trial ends at the clock edge that reads its decision, which is also the edge that
    # applies the next state: the next trial code, or the final code with the half step.
    clock_rises = edges(t, w["clk"], half, rising=True)
    clock_falls = edges(t, w["clk"], half, rising=False)
    after_en = t[1:] > t_en
    changes = t[1:][(np.diff(state) != 0) & after_en]
    # bits of one update land within a few hundred ps of each other
    if len(changes):
        changes = changes[np.concatenate(([True], np.diff(changes) > 2e-9))]
    if len(changes) != 4:
        raise MeasureError(f"found {len(changes)} state changes after enable, expected 4 (at {changes})")
    if t_done - changes[-1] < 15e-9:
        raise MeasureError(f"done rose {(t_done - changes[-1]) * 1e9:.1f} ns after the final code, under 15 ns")
    starts = [t_en] + list(changes[:3])
    amplitudes, differences, margins, delays = [], [], [], []
    for trial, (begin, end) in enumerate(zip(starts, changes), 1):
        read = clock_rises[clock_rises <= end + 1e-9][-1]
        evaluate = clock_falls[clock_falls < read][-1]
        trial_code = int(code[np.searchsorted(t, read - 2e-9)])
        trial_amp = amplitude(t, w["vd"], evaluate - 8e-9, evaluate)
        difference = average(t, w["det_rep"], evaluate - 2e-9, evaluate)
        headroom = average(t, w["supply"] - w["tail"], read - 3e-9, read - 1e-9)
        margin = average(t, w["dac_vsd"] - w["dac_vdsat"], read - 3e-9, read - 1e-9)
        print(f"trial{trial}_code = {trial_code}")
        print(f"trial{trial}_amp_v = {trial_amp:.4f}")
        print(f"trial{trial}_det_rep_mv = {difference * 1e3:.3f}")
        print(f"trial{trial}_headroom_v = {headroom:.4f}")
        print(f"trial{trial}_dac_margin_v = {margin:.4f}")
        print(f"trial{trial}_decision_ns = {(evaluate - begin) * 1e9:.3f}")
        amplitudes.append(trial_amp)
        differences.append(difference)
        margins.append(margin)
        delays.append(evaluate - begin)
    print(f"dac_margin_v = {worst(margins, 'min'):.4f}")
    print(f"decision_ns = {worst(delays, 'min') * 1e9:.3f}")

    # DETECTOR IN THE RUNNING CIRCUIT
    # det - rep against the settled swing of every trial and of the calibrated state,
    # with the zero taken from a line through the three points nearest it
    amplitudes.append(amp)
    differences.append(average(t, w["det_rep"], start, stop))
    threshold = crossing_level(amplitudes, differences)
    print(f"detector_threshold_v = {threshold:.4f}")
    print(f"detector_error_pct = {abs(threshold - TARGET_V) / TARGET_V * 100:.3f}")


try:
    if stopped is not None:
        raise stopped
    running_figures()
except MeasureError as error:
    print(f"no running-tank figures: {error}", file=sys.stderr)

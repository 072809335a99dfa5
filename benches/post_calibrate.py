import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from measure import (MeasureError, amplitude, average, edge_after, edges, frequency,
                     half_span, highest, read_wrdata, slope, value_at, worst)

STEP_AT = 260e-9
END = 300e-9

run = Path(os.environ.get("SIGNOFF_DIR", "."))
names = ["vd", "vout", "supply", "power", "tail", "dac_vsd", "dac_vdsat",
         "clk", "en", "done", "comp", "c0", "c1", "c2", "c3", "bank_p", "bank_n"]
t, *columns = read_wrdata(run / "calibrate.txt", names)
w = dict(zip(names, columns))
half = value_at(t, w["supply"], 1e-9) / 2

# ENABLE TO DONE
t_en = edge_after(t, w["en"], half, 0)
t_done = edge_after(t, w["done"], half, t_en)
if t_done > STEP_AT - 20e-9:
    raise MeasureError(f"done at {t_done * 1e9:.1f} ns leaves no settled window before the supply step")
print(f"done_ns = {(t_done - t_en) * 1e9:.3f}")

# CALIBRATED STATE
# window from 20 ns after done, once the last code change has settled
start, stop = t_done + 20e-9, STEP_AT - 2e-9
bits = np.array([w[f"c{i}"] > half for i in range(4)], dtype=int)
code = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3]
final_code = int(code[np.searchsorted(t, stop)])

# A tank that has stopped has no whole cycles, so its amplitude is read as half the
# peak-to-peak of the window. The frequency measurement below then fails the run.
try:
    amp = amplitude(t, w["vd"], start, stop)
except MeasureError as error:
    print(f"no oscillation after calibration ({error})", file=sys.stderr)
    amp = half_span(t, w["vd"], start, stop)
print(f"amp_v = {amp:.4f}")
print(f"power_mw = {average(t, w['power'], start, stop) * 1e3:.3f}")
print(f"final_code = {final_code}")
print(f"out_swing_v = {half_span(t, w['vout'], start, stop):.4f}")
bank_peak = max(highest(t, w["bank_p"], start, stop), highest(t, w["bank_n"], start, stop))
print(f"bank_off_peak_v = {bank_peak:.4f}")
f_before = frequency(t, w["vd"], start, stop)
print(f"freq_ghz = {f_before / 1e9:.4f}")

# PUSHING
f_after = frequency(t, w["vd"], STEP_AT + 15e-9, END)
supply_before = average(t, w["supply"], start, stop)
supply_after = average(t, w["supply"], STEP_AT + 15e-9, END)
push = slope([supply_before, supply_after], [f_before, f_after])
print(f"mhz_per_v = {abs(push) / 1e6:.3f}")

# TRIALS
# each trial ends at the clock edge that reads its decision; the code moves on that edge
# or, for the last trial, done rises on it
clock_rises = edges(t, w["clk"], half, rising=True)
clock_falls = edges(t, w["clk"], half, rising=False)
after_en = t > t_en
changes = t[1:][(np.diff(code) != 0) & after_en[1:]]
# bits of one update land within a few hundred ps of each other
changes = changes[np.concatenate(([True], np.diff(changes) > 2e-9))] if len(changes) else changes
# the code may move on the done edge too; that edge ends the last trial
changes = changes[changes < t_done - 5e-9]
ends = list(changes) + [t_done]
if len(ends) < 4:
    raise MeasureError(f"found {len(ends)} trial ends, need 4 (code changes at {changes})")
ends = ends[-4:]
starts = [t_en] + ends[:3]
margins, headrooms, delays = [], [], []
for trial, (begin, end) in enumerate(zip(starts, ends), 1):
    read = clock_rises[clock_rises <= end + 1e-9][-1]
    evaluate = clock_falls[clock_falls < read][-1]
    trial_code = int(code[np.searchsorted(t, read - 2e-9)])
    headroom = average(t, w["supply"] - w["tail"], read - 3e-9, read - 1e-9)
    margin = average(t, w["dac_vsd"] - w["dac_vdsat"], read - 3e-9, read - 1e-9)
    delay = evaluate - begin
    print(f"trial{trial}_code = {trial_code}")
    print(f"trial{trial}_headroom_v = {headroom:.4f}")
    print(f"trial{trial}_dac_margin_v = {margin:.4f}")
    print(f"trial{trial}_decision_ns = {delay * 1e9:.3f}")
    margins.append(margin)
    headrooms.append(headroom)
    delays.append(delay)
print(f"dac_margin_v = {worst(margins, 'min'):.4f}")
print(f"decision_ns = {worst(delays, 'min') * 1e9:.3f}")

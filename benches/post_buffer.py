import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from measure import MeasureError, amplitude, average, edges, half_span, read_wrdata, worst

SETTLED = 6e-9
FREQUENCIES = {"2.0g": "2g0", "2.4g": "2g4", "2.8g": "2g8"}

run = Path(os.environ.get("SIGNOFF_DIR", "."))
names = ["tank", "vout", "common", "left", "right"]


def steered(t, vout, left, right, start, stop):
    """Worst half cycle's peak share of the next stage's current on one side, in percent."""
    # Channel currents carry no charging current, so the share stays within 100%
    # as long as neither side goes negative.
    inside = (t >= start) & (t <= stop)
    t, vout, left, right = t[inside], vout[inside], left[inside], right[inside]
    if min(left.min(), right.min()) < 0:
        raise MeasureError(f"negative drain current in the next stage ({min(left.min(), right.min()):.3g} A)")
    total = left + right
    if total.min() <= 0:
        raise MeasureError("the next stage carries no current")
    share = 100 * np.abs(left - right) / total
    cuts = np.nonzero(np.diff(np.sign(vout)) != 0)[0]
    if len(cuts) < 3:
        raise MeasureError(f"under two half cycles between {start:g} and {stop:g}")
    return min(share[first + 1:last + 1].max() for first, last in zip(cuts[:-1], cuts[1:]))


swings, shares = [], []
for frequency, label in FREQUENCIES.items():
    t, tank, vout, common, left, right = read_wrdata(run / f"buffer_{frequency}", names)

    # whole cycles after the coupling has settled
    rises = edges(t, vout, 0)
    rises = rises[rises > SETTLED]
    if len(rises) < 3:
        raise MeasureError(f"{frequency}Hz: {len(rises)} output cycles after {SETTLED:g} s, need 3")
    start, stop = rises[0], rises[-1]

    swing = half_span(t, vout, start, stop)
    share = steered(t, vout, left, right, start, stop)
    print(f"tank_{label}_v = {amplitude(t, tank, start, stop):.4f}")
    print(f"swing_{label}_v = {swing:.4f}")
    print(f"common_{label}_v = {average(t, common, start, stop):.4f}")
    print(f"steered_{label}_pct = {share:.4f}")
    swings.append(swing)
    shares.append(share)

print(f"swing_v = {worst(swings, 'min'):.4f}")
print(f"steered_pct = {worst(shares, 'min'):.4f}")

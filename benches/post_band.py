import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from measure import amplitude, frequency, read_wrdata

run = Path(os.environ.get("SIGNOFF_DIR", "."))

# last 10 ns of each 30 ns run, well after start-up
for name, figure in (("band_high", "f_high_ghz"), ("band_low", "f_low_ghz")):
    t, vd = read_wrdata(run / f"{name}.txt", ["vd"])
    print(f"{figure} = {frequency(t, vd, 20e-9, 30e-9) / 1e9:.4f}")
    print(f"{name}_amp_v = {amplitude(t, vd, 20e-9, 30e-9):.4f}")

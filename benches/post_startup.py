import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from measure import amplitude, read_wrdata, t90

run = Path(os.environ.get("SIGNOFF_DIR", "."))

# en crosses mid supply at 1.05 ns; final amplitude over the last 10 ns
t, vd = read_wrdata(run / "startup.txt", ["vd"])
print(f"t90_ns = {t90(t, vd, 1.05e-9, 50e-9, 60e-9) * 1e9:.3f}")
print(f"final_amp_v = {amplitude(t, vd, 50e-9, 60e-9):.4f}")

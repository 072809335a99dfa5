import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from measure import amplitude, edge_after, read_wrdata, t90, value_at

run = Path(os.environ.get("SIGNOFF_DIR", "."))

# from en crossing mid supply; final amplitude over the last 10 ns
t, vd, en = read_wrdata(run / "startup.txt", ["vd", "en"])
t_enable = edge_after(t, en, value_at(t, en, 60e-9) / 2, 0)
print(f"kick_mv = {(value_at(t, vd, 1.12e-9) - value_at(t, vd, 1.1e-9)) * 1e3:.4f}")
print(f"t90_ns = {t90(t, vd, t_enable, 50e-9, 60e-9) * 1e9:.3f}")
print(f"final_amp_v = {amplitude(t, vd, 50e-9, 60e-9):.4f}")

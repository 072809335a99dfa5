import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
from feltank import leeson, signal_power
from measure import printed, read_wrdata

TUNING_CORNERS = ["ss_hot", "tt", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_cold": "tab:green", "ff_hot": "tab:orange"}
SIZE = (5.0, 3.2)


def figure_from(log, name):
    return printed(Path(log).read_text(), name)


def save(figure, name, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=110)
    plt.close(figure)


def tuning(models, bands, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in TUNING_CORNERS:
        record = json.loads((models / corner / "model.json").read_text())
        codes = [entry["band"] for entry in record["bands"]]
        axes.plot(codes, [entry["resonance_hz"] / 1e9 for entry in record["bands"]], "-", color=COLOURS[corner],
                  label=f"{corner}, model")
        post = bands / corner / "post.log"
        mid = models / corner / "post_calibrate.log"
        points = [(0, figure_from(post, "f_high_ghz")), (8, figure_from(mid, "freq_ghz")),
                  (15, figure_from(post, "f_low_ghz"))]
        axes.plot(*zip(*points), "o", color=COLOURS[corner], label=f"{corner}, transistors")
    axes.axhspan(2.25, 2.55, color="grey", alpha=0.15, lw=0)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(fontsize=6, ncol=2)
    save(figure, "tuning.png", run)


def startup(folder, run):
    t, vd, en = read_wrdata(folder / "startup.txt", ["vd", "en"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(t * 1e9, vd, lw=0.4, label="tankp - tankn")
    axes.plot(t * 1e9, en, lw=0.8, label="en")
    axes.set_xlim(0, 40)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=6, loc="lower right")
    save(figure, "startup.png", run)


def calibration(folder, run):
    names = ["vd", "vout", "supply", "power", "tail", "dac_vsd", "dac_vdsat", "clk", "en", "done", "comp",
             "det_rep", "c0", "c1", "c2", "c3", "half_step", "band"]
    names += [f"bank_{side}{bit}" for bit in range(4) for side in "pn"]
    t, *columns = read_wrdata(folder / "calibrate.txt", names)
    waves = dict(zip(names, columns))
    vd, done, supply, half_step = waves["vd"], waves["done"], waves["supply"], waves["half_step"]
    c0, c1, c2, c3 = (waves[f"c{bit}"] for bit in range(4))
    level = supply[0] / 2
    code = sum((bit > level).astype(int) << i for i, bit in enumerate((c0, c1, c2, c3)))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.0), sharex=True)
    upper.plot(t * 1e9, vd, lw=0.3)
    upper.axhline(1.0, color="grey", lw=0.6, ls="--")
    upper.axhline(-1.0, color="grey", lw=0.6, ls="--")
    upper.set_ylabel("tankp - tankn (V)")
    lower.step(t * 1e9, code + 0.5 * (half_step > level), where="post", label="tail code (half step as 0.5)")
    lower.plot(t * 1e9, 15 * (done > level), lw=0.8, label="done")
    lower.set_xlim(0, 260)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("code")
    lower.legend(fontsize=6)
    save(figure, "calibration.png", run)


def phase_noise(models, run):
    figure, axes = plt.subplots(figsize=SIZE)
    offsets = np.logspace(4, 8, 200)
    for corner, colour in COLOURS.items():
        record = json.loads((models / corner / "model.json").read_text())
        mid = record["bands"][8]
        power = signal_power(mid["model_amp_v"], mid["rp_ohm"])
        curve = [leeson(mid["noise_factor"], record["temp"], power, mid["resonance_hz"], mid["q"], offset)
                 for offset in offsets]
        axes.semilogx(offsets, curve, color=colour, label=corner)
    axes.plot([1e6], [-110], "kx")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz), Leeson estimate")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=6)
    save(figure, "phase_noise.png", run)


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_datasheet.py MODEL_RUNS BAND_RUNS STARTUP_RUN RUN_NAME")
    models, bands, start = (Path(argument) for argument in sys.argv[1:4])
    run = sys.argv[4]
    tuning(models, bands, run)
    startup(start, run)
    calibration(models / "tt", run)
    phase_noise(models, run)


if __name__ == "__main__":
    main()

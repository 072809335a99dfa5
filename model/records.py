import argparse
import datetime
import json
import statistics
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from feltank import ModelError, search, swings
from measure import MeasureError, printed

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SEGMENTS = ["base", "half", "t0", "t1", "t2", "t3"]
DRAWS = 1000
SEED = 1
LIMITS = (0.85, 1.15)


# INPUTS

def model_records(folder):
    records = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "model.json"
        try:
            records[corner] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"{path}: {error}") from None
        if len(records[corner]["bands"]) != 16:
            raise ModelError(f"{path}: {len(records[corner]['bands'])} band codes, not 16")
    return records


def sample_figures(folder, names):
    """Figures printed by every mismatch sample's run.log, one list per name."""
    runs = sorted(Path(folder).glob("*_sample_*/run.log"))
    if len(runs) < 10:
        raise ModelError(f"{folder}: {len(runs)} mismatch samples, need at least 10")
    figures = {name: [] for name in names}
    for run in runs:
        text = run.read_text()
        for name in names:
            try:
                figures[name].append(printed(text, name))
            except MeasureError as error:
                raise ModelError(f"{run}: {error}") from None
    return figures


def segment_sigmas(dac_folder):
    """Relative sigma of each DAC segment's current over the samples."""
    names = [f"i_code{code}_ua" for code in range(16)] + ["half_ua"]
    figures = sample_figures(dac_folder, names)
    base = np.array(figures["i_code0_ua"])
    currents = {"base": base, "half": np.array(figures["half_ua"])}
    for bit in range(4):
        currents[f"t{bit}"] = np.array(figures[f"i_code{1 << bit}_ua"]) - base
    return {name: float(np.std(value, ddof=1) / np.mean(value)) for name, value in currents.items()}, len(base)


def threshold_sigma(detector_folder):
    """Relative sigma of the swing at which the comparator first reads it as high."""
    trips = sample_figures(detector_folder, ["trip_v"])["trip_v"]
    return statistics.stdev(trips) / statistics.mean(trips), len(trips)


# MODEL

def segment_split(currents):
    """Currents of each segment from the 32 state currents (state = 2 * code + half)."""
    base = currents[0]
    split = {"base": base, "half": currents[1] - base}
    for bit in range(4):
        split[f"t{bit}"] = currents[2 * (1 << bit)] - base
    return split


def state_currents(split):
    currents = []
    for state in range(32):
        code, half = state // 2, state % 2
        current = split["base"] + half * split["half"]
        current += sum(split[f"t{bit}"] for bit in range(4) if code >> bit & 1)
        currents.append(current)
    return currents


def calibrated(record, entry, split, threshold):
    return search(swings(state_currents(split), entry["rp_ohm"], record["tail_level_v"]), threshold)


def draws(record, band, sigmas, trip_sigma, generator):
    entry = record["bands"][band]
    nominal = segment_split(entry["currents_a"])
    amplitudes = []
    for _ in range(DRAWS):
        split = {name: value * (1 + sigmas[name] * generator.standard_normal()) for name, value in nominal.items()}
        threshold = record["threshold_v"] * (1 + trip_sigma * generator.standard_normal())
        amplitudes.append(calibrated(record, entry, split, threshold)[1])
    return np.array(amplitudes)


# REPORT

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def report(records, sigmas, dac_samples, trip_sigma, detector_samples, command):
    lines = ["Model records", "=============", "",
             f"Made on {datetime.date.today().isoformat()} by `{command}`. Every figure below comes from the model,",
             "with its parameters from the model bench's block simulations at each corner (the tank's .ac, the DAC's",
             "currents, the detector bench and .noise at the calibrated state). The phase noise is the Leeson",
             "estimate at 1 MHz. The model's calibrated code is not a prediction of the transistors' code, because",
             "its Rp is the tank's own and leaves out the running pair's loss.", "",
             "Band codes", "----------", ""]
    for corner in CORNERS:
        record = records[corner]
        lines += [f"{corner} ({record['vdd']:g} V, {record['temp']:g} C)", "~" * 40, ""]
        rows = []
        for entry in record["bands"]:
            rows.append([str(entry["band"]), f"{entry['resonance_hz'] / 1e9:.4f}", f"{entry['q']:.2f}",
                         str(entry["model_code"]), f"{entry['model_amp_v']:.4f}", f"{entry['pn_1mhz_dbc']:.1f}"])
        lines += table(["band code", "f0 (GHz)", "tank Q", "calibrated code", "amplitude (V)", "L(1 MHz) (dBc/Hz)"],
                       rows)

    lines += ["Mismatch", "--------", "",
              f"{DRAWS} draws at each corner and band end, seed {SEED}. Each DAC segment's current is scaled by a",
              "normal draw with the relative sigma measured over the tail DAC's own mismatch samples, and the",
              "detector threshold by one with the sigma of the detector and comparator trip. Draws are",
              "independent, so correlation between segments is left out.", ""]
    rows = [[name, f"{sigma * 100:.3f}%"] for name, sigma in sigmas.items()]
    rows.append(["detector and comparator trip", f"{trip_sigma * 100:.3f}%"])
    lines += [f"Sigmas from {dac_samples} DAC samples and {detector_samples} detector samples at tt:", ""]
    lines += table(["figure", "relative sigma"], rows)
    generator = np.random.default_rng(SEED)
    rows = []
    for corner in CORNERS:
        for band in (0, 8, 15):
            amplitudes = draws(records[corner], band, sigmas, trip_sigma, generator)
            inside = np.mean((amplitudes >= LIMITS[0]) & (amplitudes <= LIMITS[1])) * 100
            rows.append([corner, str(band), f"{amplitudes.mean():.4f}", f"{amplitudes.std(ddof=1) * 1e3:.1f}",
                         f"{amplitudes.min():.4f}", f"{amplitudes.max():.4f}", f"{inside:.1f}%"])
    lines += table(["corner", "band code", "mean (V)", "sigma (mV)", "lowest (V)", "highest (V)",
                    "inside 0.85 to 1.15 V"], rows)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records of the feltank model")
    parser.add_argument("models", help="folder holding CORNER/model.json for every corner")
    parser.add_argument("dac", help="folder of the tail DAC's mismatch samples")
    parser.add_argument("detector", help="folder of the detector mismatch samples")
    parser.add_argument("output")
    parser.add_argument("--command", default="make model-records")
    args = parser.parse_args(argv)
    try:
        records = model_records(args.models)
        sigmas, dac_samples = segment_sigmas(args.dac)
        trip_sigma, detector_samples = threshold_sigma(args.detector)
        text = report(records, sigmas, dac_samples, trip_sigma, detector_samples, args.command)
    except (ModelError, KeyError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

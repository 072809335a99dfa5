import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
from feltank import (ModelError, figure_of_merit, leeson, noise_factor, parallel_resistance, search,
                     series_inductance, signal_power, swings, tank_capacitance)
from measure import MeasureError, printed, read_wrdata, tank_q

MID_BAND = 8
OFFSET = 1e6
KIT_CELLS = ["buf_1", "buf_2", "clkbuf_2", "clkbuf_4"]
WINDING_H = 0.53e-9
COUPLING = 0.9


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the model bench runs under signoff")
    return value


RUN = Path(environment("SIGNOFF_DIR"))
VDD = float(environment("SIGNOFF_VDD"))
TEMP = float(environment("SIGNOFF_TEMP"))
PREAMBLE = f"""\
.include {environment("SIGNOFF_HEADER")}
.include {environment("SIGNOFF_NETLIST")}
.include {RUN / "kit.spice"}
.include {ROOT / "cells/oscillator.spice"}
"""


# DECKS

def kit_cells():
    library = Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    found = []
    for cell in KIT_CELLS:
        match = re.search(rf"^\.subckt sky130_fd_sc_hd__{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{library}: no subcircuit sky130_fd_sc_hd__{cell}")
        found.append(match.group(0))
    (RUN / "kit.spice").write_text("\n".join(found) + "\n")


def bits(value, count=4):
    return [(value >> bit) & 1 for bit in range(count)]


def simulate(name, deck):
    path = RUN / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=RUN, capture_output=True, text=True,
                                timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{name}: ngspice did not run ({error})") from None
    (RUN / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    return result.stdout


def oscillator(band, state, noise=False):
    """Enabled oscillator at its DC point with a fixed tail state: tank level, tail, .ac and .noise."""
    code, half = state // 2, state % 2
    sources = "\n".join(f"vb{i} b{i} 0 {{{VDD * bit}}}" for i, bit in enumerate(bits(band)))
    sources += "\n" + "\n".join(f"vc{i} c{i} 0 {{{VDD * bit}}}" for i, bit in enumerate(bits(code)))
    analysis = ""
    if noise:
        analysis = f"""
let low = fpk - 1meg
let high = fpk + 1meg
set sqrnoise
noise v(xosc.tankp, xosc.tankn) itest lin 3 $&low $&high 1
setplot noise2
print all
"""
    return f"""model: oscillator at its DC point, band {band}, tail state {state}
{PREAMBLE}.include {ROOT / "benches/next_stage.spice"}
vdd vdd 0 {{vdd}}
iref 0 irefp {{ref_current}}
vref amp_ref 0 {{amp_ref}}
vclk clk 0 0
ven en 0 {{vdd}}
{sources}
vh h 0 {VDD * half}
xosc vdd 0 irefp amp_ref clk en b0 b1 b2 b3 c0 c1 c2 c3 h outp outn comp oscillator
xload outp outn vdd 0 next_stage
itest xosc.tankn xosc.tankp dc 0 ac 1

.control
set num_threads=1
op
let tank_level = (v(xosc.tankp) + v(xosc.tankn))/2
let tail_level = v(xosc.xcore.tail)
echo tank_level = $&tank_level
echo tail_level = $&tail_level
ac lin 401 1.5g 3.5g
let z = v(xosc.tankp) - v(xosc.tankn)
meas ac fpk when vp(z)=0 cross=1
echo resonance = $&fpk
{analysis}.endc
.end
"""


def tank():
    """Resonator and tank lines alone at 100 MHz for L, and with the disabled core at every band
    code. With en low the DAC is off, pbias at vdd holds the PMOS off and the tank sits at 0 V,
    so the NMOS are off too and the core loads the tank with its capacitance and loss alone."""
    lines = [f"model: tank with the disabled core, every band code\n{PREAMBLE}", "vdd vdd 0 {vdd}",
             "xalone rp rn resonator", "xlinesalone rp rn ap an tank_lines",
             "rap ap 0 1g", "ran an 0 1g", "ialone an ap dc 0 ac 1"]
    for band in range(16):
        lines.append(f"xres{band} rp{band} rn{band} resonator")
        lines.append(f"xlines{band} rp{band} rn{band} p{band} n{band} tank_lines")
        pins = " ".join("vdd" if bit else "0" for bit in bits(band))
        lines.append(f"xcore{band} p{band} n{band} 0 0 0 0 0 {pins} 0 vdd vdd vdd 0 core")
        lines.append(f"i{band} n{band} p{band} dc 0 ac 1")
    magnitudes = " ".join(f"z{band}" for band in range(16))
    lets = "\n".join(f"let z{band} = mag(v(p{band}) - v(n{band}))" for band in range(16))
    lines.append(f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 99meg 101meg
let inductance = imag(v(ap) - v(an))[1]/(2*pi*100meg)
echo inductance = $&inductance
ac lin 4001 1g 5g
{lets}
wrdata tank.txt {magnitudes}
.endc
.end""")
    return "\n".join(lines)


def dac(tail_level):
    """Tail current of every state (2 * code + half) at every band code, tail held at its level."""
    body = []
    for band in range(16):
        for i, bit in enumerate(bits(band)):
            body.append(f"alter vb{i} dc = {VDD * bit}")
        for state in range(32):
            for i, bit in enumerate(bits(state, 5)):
                body.append(f"alter vs{i} dc = {VDD * bit}")
            body.append("op")
            body.append("let current = i(vprobe)")
            body.append(f"echo dac_{band}_{state} = $&current")
    sources = "\n".join(f"vb{i} b{i} 0 0" for i in range(4))
    sources += "\n" + "\n".join(f"vs{i} s{i} 0 0" for i in range(5))
    newline = "\n"
    return f"""model: tail DAC current at every state and band code
{PREAMBLE}.include {ROOT / "cells/tail_dac.spice"}
vdd vdd 0 {{vdd}}
iref 0 irefp {{ref_current}}
ven en 0 {{vdd}}
{sources}
xbias irefp en b0 b1 b2 b3 pbias dacbias detbias bufbias vdd 0 bias
xdac tailpin s1 s2 s3 s4 s0 en dacbias vdd 0 tail_dac
vtail tail 0 {tail_level:.4f}
vprobe tailpin tail 0

.control
set num_threads=1
{newline.join(body)}
.endc
.end
"""


def detector():
    """The detector block bench, whose threshold_v is the swing at which det equals rep."""
    deck = (ROOT / "benches/detector.sp").read_text().split("\n", 1)
    return f"{deck[0]}\n{PREAMBLE}{deck[1]}"


def calibrate():
    """The whole-circuit calibration on transistors, as the calibrate bench runs it."""
    title, body = (ROOT / "benches/calibrate.sp").read_text().split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include"))
    body = body.replace("$ROOT", str(ROOT))
    cosim = (ROOT / "cells/sar_cal.spice").read_text().replace("$ROOT", str(ROOT))
    (RUN / "sar_cal.spice").write_text(cosim)
    return (f"{title}\n{PREAMBLE}.include {RUN / 'sar_cal.spice'}\n.include {ROOT / 'cells/feltank.spice'}\n"
            f".include {ROOT / 'benches/next_stage.spice'}\n{body}")


# NOISE SUMMARY

DEVICE_PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb",
                ".rd", ".rg", ".rs", "_1overf", "_thermal")


def noise_shares(text):
    """Total input noise over the 2 MHz window and each device's share, from noise2."""
    total = printed(text, "inoise_total")
    shares = {}
    for name, value in re.findall(r"^inoise_total[._](\S+)\s*=\s*(\S+)", text, re.M):
        if not name.endswith(DEVICE_PARTS):
            shares[name] = float(value) / total
    if not shares or abs(sum(shares.values()) - 1) > 0.01:
        raise BenchError("the device contributions to the noise do not add up to its total")
    return total, shares


# MAIN

def main():
    kit_cells()

    # operating point at the reset code for the tank's DC level and the tail's
    text = simulate("op_reset", oscillator(MID_BAND, 16))
    tank_level = printed(text, "tank_level")
    tail_level = printed(text, "tail_level")

    # tank: L, C and Q at every band code
    text = simulate("tank", tank())
    inductance = printed(text, "inductance")
    names = [f"z{band}" for band in range(16)]
    freq, *magnitudes = read_wrdata(RUN / "tank.txt", names)
    bands = []
    for band, zmag in enumerate(magnitudes):
        f0, q = tank_q(freq, zmag)
        bands.append({"band": band, "f0_hz": f0, "q": q, "capacitance_f": tank_capacitance(inductance, f0),
                      "rp_ohm": parallel_resistance(q, f0, inductance)})

    # DAC currents at every state and band
    text = simulate("dac", dac(tail_level))
    for entry in bands:
        entry["currents_a"] = [printed(text, f"dac_{entry['band']}_{state}") for state in range(32)]

    # detector threshold on sinusoids
    text = simulate("detector", detector())
    threshold = printed(text, "threshold_v")

    # model calibration and noise at every band code
    for entry in bands:
        amplitudes = swings(entry["currents_a"], entry["rp_ohm"], tail_level)
        entry["model_code"], entry["model_amp_v"] = search(amplitudes, threshold)
        text = simulate(f"noise_{entry['band']}", oscillator(entry["band"], 2 * entry["model_code"] + 1, noise=True))
        entry["resonance_hz"] = printed(text, "resonance")
        total, shares = noise_shares(text)
        entry["noise_factor"] = noise_factor(total / 2e6, TEMP, entry["rp_ohm"])
        entry["poly_noise_share"] = sum(share for name, share in shares.items()
                                        if re.match(r"r\..*\.(rbody|rhead)$", name))
        entry["pn_1mhz_dbc"] = leeson(entry["noise_factor"], TEMP, signal_power(entry["model_amp_v"], entry["rp_ohm"]),
                                      entry["resonance_hz"], entry["q"], OFFSET)
    mid = bands[MID_BAND]
    model_code, model_amp = mid["model_code"], mid["model_amp_v"]
    resonance, factor, phase_noise = mid["resonance_hz"], mid["noise_factor"], mid["pn_1mhz_dbc"]
    poly = mid["poly_noise_share"]

    # whole circuit on transistors
    simulate("calibrate", calibrate())
    post = subprocess.run([sys.executable, str(ROOT / "benches/post_calibrate.py")], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    (RUN / "post_calibrate.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise BenchError("the calibrate post script failed, see post_calibrate.log")
    transistor_amp = printed(post.stdout, "amp_v")
    if transistor_amp < 0.05:
        raise BenchError(f"the transistors' tank stopped ({transistor_amp:.4f} V), so there is no amplitude to compare")
    transistor_code = int(printed(post.stdout, "final_code"))
    power = printed(post.stdout, "power_mw") * 1e-3
    # a tank that has stopped prints its amplitude but no frequency
    transistor_freq = re.search(r"^freq_ghz = (\S+)", post.stdout, re.M)

    # RESULTS
    record = {"corner": environment("SIGNOFF_CORNER"), "vdd": VDD, "temp": TEMP, "inductance_h": inductance,
              "tank_level_v": tank_level, "tail_level_v": tail_level, "threshold_v": threshold,
              "bands": bands}
    (RUN / "model.json").write_text(json.dumps(record, indent=1))

    print(f"pn_1mhz_dbc = {phase_noise:.2f}")
    print(f"amp_error_pct = {abs(model_amp - transistor_amp) / transistor_amp * 100:.3f}")
    print(f"model_code = {model_code}")
    print(f"transistor_code = {transistor_code}")
    print(f"model_amp_v = {model_amp:.4f}")
    print(f"transistor_amp_v = {transistor_amp:.4f}")
    print(f"f0_ghz = {resonance / 1e9:.4f}")
    if transistor_freq:
        print(f"transistor_f0_ghz = {float(transistor_freq.group(1)):.4f}")
    print(f"tank_q = {mid['q']:.2f}")
    print(f"rp_ohm = {mid['rp_ohm']:.1f}")
    print(f"inductance_nh = {inductance * 1e9:.4f}")
    print(f"design_inductance_nh = {series_inductance(WINDING_H, WINDING_H, COUPLING) * 1e9:.4f}")
    print(f"threshold_v = {threshold:.4f}")
    print(f"noise_factor_db = {10 * math.log10(factor):.2f}")
    print(f"poly_noise_pct = {poly * 100:.3f}")
    print(f"fom_dbc = {figure_of_merit(phase_noise, resonance, OFFSET, power):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from measure import MeasureError, printed
from wiring import AVERAGE_LIMIT, RMS_LIMIT, SHEET, corner_ohms, kit_parameters

NETWORK = ROOT / "build/wired/network.json"
# the DAC's largest current: band 15, tail code 15 and the half step
BAND = 15
DAC_REFERENCE_A = 480e-6 + 36e-6 * BAND
# the highest calibrated differential peak the specification allows, above band 15's frequency
SWING_V = 1.15
FREQUENCY_HZ = 2.3e9
CORE_PORTS = ["tankp", "tankn", "code0", "code1", "code2", "code3", "half", "band0", "band1", "band2", "band3",
              "en", "dacbias", "pbias", "vdd", "vss"]


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the paths bench runs under signoff")
    return value


def node(name):
    """The node of a core net as the deck sees it: a port by its outer name, an inner net through xcore."""
    outer = {"tankp": "tankp", "tankn": "tankn", "vdd": "vdd", "vss": "0"}
    return outer.get(name, f"xcore.{name}")


def voltage(name):
    """A core net's voltage as a control expression; ground has none of its own."""
    return "0" if node(name) == "0" else f"v({node(name)})"


def deck(edges, parameters):
    pins = {port: "vdd" for port in CORE_PORTS}
    pins.update(tankp="tankp", tankn="tankn", dacbias="dacbias", pbias="pbias", vss="0")
    probes = "\n".join(f"rkit_{parameter} kit_{parameter} 0 {{{parameter}}}" for parameter in parameters)
    currents = "\n".join(f"let dc_{edge['resistor']} = @r.xcore.{edge['resistor'].lower()}[i]\n"
                         f"echo dc_{edge['resistor']} = $&dc_{edge['resistor']}" for edge in edges)
    swings = "\n".join(f"let ac_{edge['resistor']} = mag({voltage(edge['nodes'][0])} - {voltage(edge['nodes'][1])})\n"
                       f"echo ac_{edge['resistor']} = $&ac_{edge['resistor']}" for edge in edges)
    values = "\n".join(f"let value_{parameter} = @rkit_{parameter}[resistance]\n"
                       f"echo value_{parameter} = $&value_{parameter}" for parameter in parameters)
    return f"""core paths at band {BAND}, tail code 15 with the half step
.include {environment("SIGNOFF_HEADER")}
.include {environment("SIGNOFF_NETLIST")}
.include {ROOT / "cells/resonator.spice"}
.include {ROOT / "build/wired/tank_lines.spice"}
vsupply vdd 0 {{vdd}}
idac dacbias 0 {DAC_REFERENCE_A:.6g}
vpbias pbiassource 0 0.27
rpbias pbiassource pbias 2.7k
xres resp resn resonator
xlines resp resn tankp tankn tank_lines
vswing tankp tankn dc 0 ac {SWING_V}
xcore {" ".join(pins[port] for port in CORE_PORTS)} core
{probes}

.control
set num_threads=1
op
{currents}
let supply_drop = v(vdd) - v(xcore.xdac_vdd_array)
echo supply_drop = $&supply_drop
{values}
ac lin 1 {FREQUENCY_HZ:.6g} {FREQUENCY_HZ:.6g}
{swings}
.endc
.end
"""


def density(element, dc_ma, rms_ma):
    """The element's worst share of its density limits, average and RMS. Layers drawn on top
    of each other share the current by their conductance."""
    layers = element["layer"].split("+")
    for layer in layers:
        if layer not in AVERAGE_LIMIT:
            raise BenchError(f"no current-density limit for {layer} in the kit's technology LEF")
    if element["kind"] == "cuts":
        size = element["count"] * element["times"]
        return max(dc_ma, rms_ma) / (AVERAGE_LIMIT[layers[0]] * size)
    size = element["width"] * element["times"]
    conductance = {layer: 1 / SHEET[layer][0] for layer in layers}
    worst = 0.0
    for layer in layers:
        part = conductance[layer] / sum(conductance.values())
        worst = max(worst, part * dc_ma / (AVERAGE_LIMIT[layer] * size), part * rms_ma / (RMS_LIMIT[layer] * size))
    return worst


def edge_densities(edges, text, values, temperature):
    """{resistor: worst share of its density limits} from the run's DC currents and AC swings."""
    shares = {}
    for edge in edges:
        name = edge["resistor"]
        dc_ma = abs(printed(text, f"dc_{name}")) * 1e3
        ac_ma = printed(text, f"ac_{name}") / corner_ohms(edge["elements"], values, temperature) * 1e3
        rms_ma = math.sqrt(dc_ma ** 2 + (ac_ma / math.sqrt(2)) ** 2)
        shares[name] = max(density(element, dc_ma, rms_ma) for element in edge["elements"])
    if not shares:
        raise BenchError("the core's network has no resistor")
    return shares


def main():
    run = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))
    try:
        edges = json.loads(NETWORK.read_text())["core"]
    except (OSError, KeyError, json.JSONDecodeError) as error:
        raise BenchError(f"no network of the core in {NETWORK} ({error})") from None
    parameters = sorted(kit_parameters([element for edge in edges for element in edge["elements"]]))
    path = run / "paths.sp"
    path.write_text(deck(edges, parameters))
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=run, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"ngspice did not run ({error})") from None
    text = result.stdout + result.stderr
    (run / "paths.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M):
        raise BenchError("ngspice failed, see paths.log")

    values = {parameter: printed(text, f"value_{parameter}") for parameter in parameters}

    # SUPPLY DROP
    # to the farthest mirror source: the whole current through every piece up to it, and each
    # row's share through its own bus, counts more than the network's mean drop
    supply = next((edge for edge in edges if edge["resistor"] == "Rw_xdac_vdd_array"), None)
    if supply is None:
        raise BenchError("the core's network has no resistor Rw_xdac_vdd_array")
    current = abs(printed(text, "dc_Rw_xdac_vdd_array"))
    print(f"supply_drop_mean_mv = {printed(text, 'supply_drop') * 1e3:.3f}")
    print(f"supply_current_ma = {current * 1e3:.3f}")
    far = corner_ohms(supply["elements"], values, temperature, spread=2)
    print(f"supply_drop_mv = {current * far * 1e3:.3f}")

    # CURRENT DENSITY
    shares = edge_densities(edges, text, values, temperature)
    for name, share in shares.items():
        print(f"density_{name}_pct = {share * 100:.2f}")
    worst_name = max(shares, key=shares.get)
    print(f"density_pct = {shares[worst_name] * 100:.2f}")
    print(f"worst path: {worst_name}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"paths bench: {error}", file=sys.stderr)
        sys.exit(1)

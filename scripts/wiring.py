import json
import math
import sys
from pathlib import Path

# KIT FIGURES
# Sheet (ohm/sq) and cut (ohm) resistance at typical from Magic's sky130A technology file, the
# kit's model parameter that carries each at the corner being simulated, and that parameter's
# first-order temperature coefficient (the kit's models_resistors.spice).
SHEET = {
    "li": (12.8, "rl1", 6.045e-4),
    "m1": (0.125, "rm1", 3.179e-3),
    "m2": (0.125, "rm2", 3.161e-3),
    "m3": (0.047, "rm3", 3.424e-3),
    "m4": (0.047, "rm4", 3.424e-3),
    "m5": (0.029, "rm5", 3.5e-3),
}
CUT = {
    "mcon": (9.3, "rcl1", 1.067e-3),
    "via1": (4.5, "rcvia", 1.081e-3),
    "via2": (3.41, "rcvia2", 2.366e-3),
    "via3": (3.41, "rcvia3", 2.366e-3),
    "via4": (0.38, "rcvia4", 1.77e-3),
}

# Current-density limits of the kit's technology LEF for sky130_fd_sc_hd at 90 C: average
# mA/um (metal) or mA a cut (via), and RMS mA/um (metal). A via has no RMS figure, so its
# average figure is applied to the RMS current too.
AVERAGE_LIMIT = {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8, "m5": 10.17,
                 "mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
RMS_LIMIT = {"m1": 6.1, "m2": 6.1, "m3": 14.9, "m4": 14.9, "m5": 22.34}

# Thickness of a tank line drawn in m4 and m5 with via4 between them (the kit's metal stack,
# 0.845 + 1.27 + 1.26 um), for the lines' inductance
LINE_THICKNESS_UM = 3.375
MU0_OVER_2PI = 2e-7


class WiringError(ValueError):
    pass


# RECORD

def read_record(text):
    """The drawn current paths, {path: [element, ...]}, from the layout script's record."""
    try:
        entries = json.loads(text)
    except json.JSONDecodeError as error:
        raise WiringError(f"the wiring record is not JSON ({error})") from None
    if not isinstance(entries, list) or not entries:
        raise WiringError("the wiring record holds no path")
    paths = {}
    for number, entry in enumerate(entries, 1):
        try:
            path, kind, layer = entry["path"], entry["kind"], entry["layer"]
            times = entry["times"]
            if kind == "line":
                values = [entry["length"], entry["width"], times]
                if not all(part in SHEET for part in layer.split("+")):
                    raise WiringError(f"entry {number}: no sheet resistance for layer {layer}")
            elif kind == "cuts":
                values = [entry["count"], times]
                if layer not in CUT:
                    raise WiringError(f"entry {number}: no cut resistance for {layer}")
            else:
                raise WiringError(f"entry {number}: unknown kind {kind!r}")
        except (KeyError, TypeError) as error:
            raise WiringError(f"entry {number} lacks {error}") from None
        if not all(isinstance(value, (int, float)) and value > 0 for value in values):
            raise WiringError(f"entry {number} on {path}: a size or count that is not positive")
        paths.setdefault(path, []).append(entry)
    return paths


# RESISTANCE

def sheet(layer):
    """Sheet resistance at typical, its kit expression and tc1 of one layer, or of several
    layers drawn on top of each other and carrying the current side by side (m4+m5)."""
    parts = [SHEET[part] for part in layer.split("+")]
    if len(parts) == 1:
        return parts[0]
    typical = 1 / sum(1 / part[0] for part in parts)
    expression = "1/(" + "+".join(f"1/{part[1]}" for part in parts) + ")"
    tc1 = sum(typical / part[0] * part[2] for part in parts)
    return typical, f"({expression})", tc1


def _figure(element):
    return sheet(element["layer"]) if element["kind"] == "line" else CUT[element["layer"]]


def resistance(elements, spread=3):
    """Series resistance at typical (ohm), its squares or cuts by layer, and its tc1. A stripe
    that collects its current evenly counts a third of its length (spread = 3), or half of it
    for the drop to its far end (spread = 2)."""
    total, shares, drift = 0.0, {}, 0.0
    for element in elements:
        typical, _, tc1 = _figure(element)
        if element["kind"] == "line":
            share = element["length"] / element["width"] / element["times"]
            if element.get("distributed"):
                share /= spread
        else:
            share = 1 / (element["count"] * element["times"])
        total += typical * share
        drift += typical * share * tc1
        shares[element["layer"]] = shares.get(element["layer"], 0.0) + share
    if total <= 0:
        raise WiringError("a path with no resistance")
    return total, shares, drift / total


def kit_parameters(elements):
    """The kit's parameters that the elements' resistance scales with."""
    return {figure[1] for element in elements for part in element["layer"].split("+")
            for figure in [(SHEET if element["kind"] == "line" else CUT)[part]]}


def corner_ohms(elements, values, temperature, spread=3):
    """The resistance at a corner, given the kit's parameter values there, as ngspice takes
    the resistor that resistor_line writes."""
    ohms, shares, tc1 = resistance(elements, spread)
    scaled = 0.0
    for layer, share in shares.items():
        if layer in CUT:
            scaled += share * values[CUT[layer][1]]
        else:
            scaled += share / sum(1 / values[SHEET[part][1]] for part in layer.split("+"))
    return scaled * (1 + tc1 * (temperature - 27))


def resistor_line(name, node_a, node_b, elements):
    """A resistor of the path at typical, scaled at each corner by the kit's own parameters."""
    ohms, shares, tc1 = resistance(elements)
    weights = {}
    for layer, share in shares.items():
        parameter = CUT[layer][1] if layer in CUT else sheet(layer)[1]
        weights[parameter] = weights.get(parameter, 0.0) + share
    corner = "+".join(f"{share:.6g}*{parameter}" for parameter, share in sorted(weights.items()))
    return f"{name} {node_a} {node_b} {ohms:.6g} scale={{({corner})/{ohms:.6g}}} tc1={tc1:.4g}"


# INDUCTANCE
# Partial inductance of straight parallel segments: the mutual inductance of two parallel
# filaments from Neumann's formula in the closed form of F. W. Grover, Inductance Calculations
# (1946), and a bar's self inductance as that of two filaments at the geometric mean distance
# of its rectangular section, 0.2235 (width + thickness), also after Grover. A line of several
# segments sums every pair of its own segments, and the loop of the two tank lines, which carry
# opposite currents, is L_p + L_n - 2 M_pn. Lengths in m, inductance in H.

def _primitive(offset, distance):
    return offset * math.asinh(offset / distance) - math.sqrt(offset ** 2 + distance ** 2)


def filament_mutual(first, second, distance):
    """Mutual inductance of parallel filaments spanning first = (a1, a2) and second = (b1, b2)
    along their common direction, distance apart."""
    (a1, a2), (b1, b2) = first, second
    return MU0_OVER_2PI / 2 * (_primitive(a2 - b1, distance) - _primitive(a2 - b2, distance)
                               - _primitive(a1 - b1, distance) + _primitive(a1 - b2, distance))


def bar_self(length, width, thickness):
    return filament_mutual((0, length), (0, length), 0.2235 * (width + thickness))


def _segments(paths, names):
    """(span along y, x centre, width) of each drawn piece of a line recorded on the named paths,
    in m. Every piece of a tank line runs along y."""
    names = [names] if isinstance(names, str) else names
    name = " + ".join(names)
    pieces = [element for one in names for element in paths.get(one, []) if element["kind"] == "line"]
    if not pieces or not all("box" in piece for piece in pieces):
        raise WiringError(f"the record has no drawn line on {name}")
    found = []
    for piece in pieces:
        x1, y1, x2, y2 = (value * 1e-6 for value in piece["box"])
        if abs((y2 - y1) * 1e6 - piece["length"]) > 1e-6:
            raise WiringError(f"a piece of {name} does not run along y")
        found.append(((y1, y2), (x1 + x2) / 2, x2 - x1))
    return found


def line_inductance(segments, others=None):
    """Self inductance of one line (others None) or mutual inductance between two lines."""
    thickness = LINE_THICKNESS_UM * 1e-6
    total = 0.0
    for span, centre, width in segments:
        for other_span, other_centre, other_width in (others if others is not None else segments):
            if others is None and centre == other_centre:
                distance = 0.2235 * ((width + other_width) / 2 + thickness)
            else:
                distance = abs(centre - other_centre)
            total += filament_mutual(span, other_span, distance)
    return total


def line_pair(paths, first, second):
    """Self inductance of each tank line and their mutual inductance. Each line is one path or a
    list of paths."""
    lines = [_segments(paths, name) for name in (first, second)]
    for one in lines[0]:
        for other in lines[1]:
            if abs(one[1] - other[1]) <= (one[2] + other[2]) / 2:
                raise WiringError(f"pieces of {first} and {second} overlap across the axis")
    selfs = [line_inductance(segments) for segments in lines]
    return (selfs[0] + selfs[1]) / 2, line_inductance(lines[0], lines[1])


# NETWORK
# Each edit moves every terminal that the named devices have on one net onto a node of the
# path's own, joined to that net through the resistance of the listed paths in series.

def bank_edits(prefix):
    edits = []
    for bit in range(4):
        for side in "pn":
            mim = f"{prefix}xc{bit}{side}"
            edits.append(([f"bank_top_{side}{bit}"], [mim], f"tank{side}", f"{prefix}top_{side}{bit}"))
            edits.append(([f"bank_bottom_{side}{bit}"], [mim], f"{prefix}s{side}{bit}", f"{prefix}plate_{side}{bit}"))
    for side, other in (("p", "n"), ("n", "p")):
        mim = f"{prefix}xcfix{side}"
        edits.append(([f"bank_fixed_{side}_top"], [mim], f"tank{side}", f"{prefix}fixed_{side}_top"))
        edits.append(([f"bank_fixed_{side}_bottom"], [mim], f"tank{other}", f"{prefix}fixed_{side}_bottom"))
    return edits


def pair_edits(prefix, core):
    edits = []
    for side, number in (("p", 1), ("n", 2)):
        line = [f"line_{side}"] if core else []
        edits.append((line + [f"pair_ndrain_{side}"], [f"{prefix}xmn{number}"], f"tank{side}", f"{prefix}ndrain_{side}"))
        edits.append((line + [f"pair_pdrain_{side}"], [f"{prefix}xmp{number}"], f"tank{side}", f"{prefix}pdrain_{side}"))
    trunk = ["vss_trunk"] if core else []
    edits.append((["pair_source_n"] + trunk, [f"{prefix}xmn1", f"{prefix}xmn2"], "vss", f"{prefix}nsource"))
    edits.append((["pair_source_p"], [f"{prefix}xmp1", f"{prefix}xmp2"], "tail", f"{prefix}psource"))
    return edits


DAC_SUPPLIED = ["xmref", "xmbase", "xmhalf", "xmt0", "xmt1", "xmt2", "xmt3", "xcdec"]


def dac_edits(prefix, core):
    trunk, line = (["vdd_trunk"], ["tail_line"]) if core else ([], [])
    return [(["dac_vdd"] + trunk, [prefix + name for name in DAC_SUPPLIED], "vdd", f"{prefix}vdd_array"),
            (["dac_tail"] + line, [f"{prefix}xsen"], "tail", f"{prefix}tail_out")]


EDITS = {
    "cap_bank": lambda: bank_edits(""),
    "pair": lambda: pair_edits("", False),
    "tail_dac": lambda: dac_edits("", False),
    "core": lambda: bank_edits("xbank_") + pair_edits("xpair_", True) + dac_edits("xdac_", True),
}


def _terminals(tokens):
    """How many leading node tokens a device line has: four on a MOS, two on a MIM."""
    for count, token in enumerate(tokens[1:], 1):
        if token.startswith("sky130_fd_pr__"):
            return count - 1
    raise WiringError(f"{tokens[0]} has no kit model")


def wire(netlist, cell, paths):
    """The netlist with the cell's paths as resistors, and the network's edges for the record."""
    lines = netlist.splitlines()
    where = {}
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            where.setdefault(tokens[0].lower(), index)
    missing = sorted({name for names, _, _, _ in EDITS[cell]() for name in names} - set(paths))
    if missing:
        raise WiringError(f"the record has no path {', '.join(missing)}")
    resistors, edges = [], []
    for names, devices, net, node in EDITS[cell]():
        moved = 0
        for device in devices:
            if device.lower() not in where:
                raise WiringError(f"the netlist of {cell} has no device {device}")
            index = where[device.lower()]
            tokens = lines[index].split()
            count = _terminals(tokens)
            for position in range(1, count + 1):
                if tokens[position] == net:
                    tokens[position] = node
                    moved += 1
            lines[index] = " ".join(tokens)
        if not moved:
            raise WiringError(f"none of {', '.join(devices)} has a terminal on {net}")
        elements = [element for name in names for element in paths[name]]
        resistor = f"Rw_{node}"
        resistors += [f"* {' + '.join(names)}", resistor_line(resistor, net, node, elements)]
        edges.append({"resistor": resistor, "nodes": [net, node], "paths": names,
                      "ohms": resistance(elements)[0], "elements": elements})
    end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    text = "\n".join(lines[:end] + resistors + lines[end:]) + "\n"
    return f"* wiring resistance added by scripts/wiring.py from the layout's record\n{text}", edges


def tank_lines(paths):
    """The tank lines from the resonator's ports to the core's pins, as two coupled inductors.
    Lumped ahead of the core they overstate the inductance that the bank sees along them, so
    whole = 1 takes every drawn piece (a lower bound of the frequency) and whole = 0 only the
    feed, the part ahead of every capacitor (an upper bound)."""
    whole = line_pair(paths, ["line_p", "strip_p"], ["line_n", "strip_n"])
    feed = line_pair(paths, "feed_p", "feed_n")
    inductance = f"{{whole*{whole[0]:.6g}+(1-whole)*{feed[0]:.6g}}}"
    coupling = f"{{whole*{whole[1] / whole[0]:.6g}+(1-whole)*{feed[1] / feed[0]:.6g}}}"
    text = ("* tank lines, written by scripts/wiring.py from the layout's record\n"
            ".subckt tank_lines resp resn tankp tankn whole=1\n"
            f"lp resp tankp {inductance}\n"
            f"ln resn tankn {inductance}\n"
            f"kl lp ln {coupling}\n"
            ".ends\n")
    return text, whole, feed


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: wiring.py RECORD FOLDER CELL=NETLIST ...")
    record, folder = Path(arguments[0]), Path(arguments[1])
    try:
        paths = read_record(record.read_text())
        folder.mkdir(parents=True, exist_ok=True)
        network = {}
        for pair in arguments[2:]:
            cell, _, source = pair.partition("=")
            if cell not in EDITS:
                raise WiringError(f"no network is defined for {cell}")
            text, edges = wire(Path(source).read_text(), cell, paths)
            (folder / f"{cell}.spice").write_text(text)
            network[cell] = edges
        lines, whole, feed = tank_lines(paths)
        (folder / "tank_lines.spice").write_text(lines)
        for name, (self_h, mutual_h) in (("whole", whole), ("feed", feed)):
            network[f"lines_{name}"] = {"self_h": self_h, "mutual_h": mutual_h, "loop_h": 2 * (self_h - mutual_h)}
            print(f"tank lines, {name}: {self_h * 1e12:.1f} pH each, {mutual_h * 1e12:.1f} pH mutual, "
                  f"{2 * (self_h - mutual_h) * 1e12:.1f} pH of loop")
        (folder / "network.json").write_text(json.dumps(network, indent=1))
    except (OSError, WiringError) as error:
        raise SystemExit(f"wiring.py: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])

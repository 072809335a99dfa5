"""Merge the parallel fingers of a Magic extraction into one device each.

Magic writes every finger and every unit as a device of its own, which makes the
extracted core several times slower to simulate than its schematic. Fingers that
share all four nets, model and length are one device: their widths, junction areas
and perimeters add, and nf counts them. Wiring capacitors between the same two nets
add. MIM capacitors and resistors are kept as they are, since their value is not
linear in their size. Devices whose four terminals are one net are dropped. A merged
device or a MIM takes the instance name of the schematic's device on the same nets,
where there is exactly one, so that benches and the wiring network can find it by the
schematic's name (x1_m1 for the device m1 of the schematic's instance x1).
"""

import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_"
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def _value(text):
    """SPICE number with an optional scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lower = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * scales[suffix]
    return float(lower)


def _parameters(tokens, line_number):
    parameters = {}
    for token in tokens:
        if "=" not in token:
            raise MergeError(f"line {line_number}: expected name=value, got {token!r}")
        name, text = token.split("=", 1)
        try:
            parameters[name.lower()] = _value(text)
        except ValueError:
            raise MergeError(f"line {line_number}: {name} has no number ({text!r})") from None
    return parameters


def _subcircuits(text):
    """{name: (ports, element lines)} of every subcircuit in the text."""
    found, current = {}, None
    for line in text.splitlines():
        tokens = line.split(";")[0].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        first = tokens[0].lower()
        if first == ".subckt" and len(tokens) > 1:
            current = tokens[1]
            found[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif first.startswith(".ends"):
            current = None
        elif current and not first.startswith("."):
            found[current][1].append(tokens)
    return found


def _flat_devices(subcircuits, cell, prefix="", nets=None):
    """Device lines of a cell with its instances flattened, named and netted as in a flat
    extraction (instance x1's device m1 becomes x1_m1, its inner net n becomes x1_n)."""
    ports, elements = subcircuits[cell]
    nets = nets or {port: port for port in ports}

    def net(name):
        return nets.get(name, prefix + name)

    for tokens in elements:
        plain = [token for token in tokens[1:] if "=" not in token]
        model = plain[-1] if plain else ""
        if tokens[0][0] in "xX" and model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(inner_ports) != len(plain) - 1:
                raise MergeError(f"{tokens[0]} has {len(plain) - 1} nets, and {model} has {len(inner_ports)} ports")
            inner = {port: net(outer) for port, outer in zip(inner_ports, plain[:-1])}
            yield from _flat_devices(subcircuits, model, prefix + tokens[0] + "_", inner)
        else:
            yield [prefix + tokens[0], *[net(node) for node in plain[:-1]], model,
                   *[token for token in tokens[1:] if "=" in token]]


def schematic_names(text, cell):
    """Instance names of the MOS and MIM devices of one subcircuit, flattened through its
    instances, keyed by model, length and nets (MOS) or by the plates' nets (MIM)."""
    subcircuits = _subcircuits(text)
    if cell not in subcircuits:
        return {}
    names = {}
    for tokens in _flat_devices(subcircuits, cell):
        name, model = tokens[0], next((token for token in tokens[1:] if token.startswith("sky130_")), "")
        if model.startswith(MOS_MODELS) and len(tokens) > 5 and tokens[5] == model:
            drain, gate, source, body = tokens[1:5]
            lengths = [token.split("=", 1)[1] for token in tokens[6:] if token.lower().startswith("l=")]
            if len(lengths) != 1:
                continue
            key = (model, round(_value(lengths[0]), 6), min(drain, source), gate, max(drain, source), body)
        elif model.startswith(MIM_MODEL) and len(tokens) > 3 and tokens[3] == model:
            key = (model, tokens[1], tokens[2])
        else:
            continue
        names.setdefault(key, []).append(name)
    return {key: found[0] for key, found in names.items() if len(found) == 1}


def merge(text, names=None):
    """Return the netlist text with parallel MOS fingers and wiring capacitors merged."""
    names = names or {}
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("no .ends line")

    devices = OrderedDict()
    capacitors = OrderedDict()
    mims = {}
    kept = []
    body_start = None
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        first = tokens[0].lower()
        if first.startswith(".subckt"):
            kept.append(line)
            body_start = len(kept)
            continue
        if first.startswith(".ends"):
            continue
        if first.startswith("+"):
            raise MergeError(f"line {number}: continuation lines are not read")

        # MOS FINGERS
        if first.startswith("x") and len(tokens) > 6 and tokens[5].startswith(MOS_MODELS):
            drain, gate, source, body, model = tokens[1:6]
            parameters = _parameters(tokens[6:], number)
            for name in SUMMED + ("l",):
                if name not in parameters:
                    raise MergeError(f"line {number}: {model} without {name}")
            if drain == gate == source == body:
                continue
            if drain > source:
                drain, source = source, drain
                parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
                parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
            key = (model, parameters["l"], drain, gate, source, body)
            fingers = parameters.get("nf", 1)
            if key in devices:
                merged = devices[key]
                for name in SUMMED:
                    merged[name] += parameters[name]
                merged["nf"] += fingers
            else:
                devices[key] = {name: parameters[name] for name in SUMMED}
                devices[key]["nf"] = fingers
            continue

        # WIRING CAPACITORS
        if first.startswith("c") and len(tokens) == 4:
            first_net, second_net = sorted(tokens[1:3])
            try:
                value = _value(tokens[3])
            except ValueError:
                raise MergeError(f"line {number}: capacitor without a value ({tokens[3]!r})") from None
            if first_net != second_net:
                key = (first_net, second_net)
                capacitors[key] = capacitors.get(key, 0.0) + value
            continue

        # MIM CAPACITORS
        if first.startswith("x") and len(tokens) > 3 and tokens[3].startswith(MIM_MODEL):
            key = (tokens[3], tokens[1], tokens[2])
            mims.setdefault(key, []).append(len(kept))

        kept.append(line)

    if body_start is None:
        raise MergeError("no .subckt line")

    used = set()
    for key, places in mims.items():
        if len(places) == 1 and names.get(key):
            kept[places[0]] = " ".join([names[key], *kept[places[0]].split()[1:]])
            used.add(names[key])

    body = []
    for index, ((model, length, drain, gate, source, bulk), sizes) in enumerate(devices.items()):
        name = names.get((model, round(length, 6), drain, gate, source, bulk))
        if name is None or name in used:
            name = f"Xm{index}"
        used.add(name)
        body.append(
            f"{name} {drain} {gate} {source} {bulk} {model} w={sizes['w']:.6g} l={length:.6g} "
            f"nf={int(round(sizes['nf']))} ad={sizes['ad']:.6g} as={sizes['as']:.6g} "
            f"pd={sizes['pd']:.6g} ps={sizes['ps']:.6g}"
        )
    for index, ((first_net, second_net), value) in enumerate(capacitors.items()):
        body.append(f"Cm{index} {first_net} {second_net} {value:.6g}")
    merged = kept[:body_start] + body + kept[body_start:] + [".ends"]
    return "* merged from a Magic extraction by scripts/merge_extracted.py\n" + "\n".join(merged) + "\n"


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: merge_extracted.py EXTRACTED OUTPUT SCHEMATIC ...")
    source, target, *schematics = (Path(argument) for argument in arguments)
    try:
        text = source.read_text()
        reference = "\n".join(schematic.read_text() for schematic in schematics)
    except OSError as error:
        raise SystemExit(f"merge_extracted.py: cannot read an input ({error})")
    cells = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt ")]
    if len(cells) != 1:
        raise SystemExit(f"merge_extracted.py: {source}: expected one .subckt, found {len(cells)}")
    try:
        merged = merge(text, schematic_names(reference, cells[0]))
    except MergeError as error:
        raise SystemExit(f"merge_extracted.py: {source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)


if __name__ == "__main__":
    main(sys.argv[1:])

import numpy as np

from .model_fit import Parts
from .waveform import MeasureError

FREQUENCY = 1e6

# part: where it is drawn, its subcircuit, device, the two nodes it joins and their idle level (V)
PARTS = {
    "cf": ("netlist", "csa_core", "cap_cmim", ("INF", "OUT"), 0.42),
    "rf": ("netlist", "csa_core", "rhigh", ("INF", "OUT"), 0.42),
    "cpz": ("shaper", "shaper", "cap_cmim", ("pz", "pzo"), 0.42),
    "rpz": ("shaper", "shaper", "rhigh", ("pz", "pzo"), 0.42),
    "r1": ("shaper", "shaper", "rppd", ("pzo", "CORRI"), 0.8),
    "c1": ("shaper", "shaper", "cap_cmim", ("CORRI", "VSS"), 0.8),
    "r2": ("shaper", "shaper", "rppd", ("CORRI", "SHOUT"), 0.8),
    "r3": ("shaper", "shaper", "rppd", ("CORRI", "inm"), 0.8),
    "c2": ("shaper", "shaper", "cap_cmim", ("inm", "SHOUT"), 0.8),
}


def subckt_lines(text, name):
    """Element lines of one subcircuit, continuations joined and comments dropped."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside, found = True, True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            lines.append(line)
    if not found or inside:
        raise MeasureError(f"no complete subcircuit {name}")
    return lines


def find_devices(lines, device, nodes):
    """(name, nodes, parameters) of each device instance that joins the two nodes, in either order."""
    found = []
    for line in lines:
        words = line.split()
        lowered = [word.lower() for word in words]
        if device not in lowered:
            continue
        at = lowered.index(device)
        terminals, parameters = words[1:at], words[at + 1:]
        if any("=" not in word for word in parameters) or len(terminals) < 2:
            raise MeasureError(f"cannot read the instance line: {line}")
        if {terminals[0].lower(), terminals[1].lower()} == {node.lower() for node in nodes}:
            found.append((words[0], terminals, " ".join(parameters)))
    return found


def input_device(netlist):
    """Instance name of the preamplifier's input transistor, the nmos whose gate is ING, in lower case."""
    found = [line.split()[0].lower() for line in subckt_lines(netlist, "csa_core")
             if len(line.split()) > 5 and line.split()[5].lower() == "sg13_lv_nmos"
             and line.split()[2].upper() == "ING"]
    if len(found) != 1:
        raise MeasureError(f"expected one input transistor on ING, found {len(found)}")
    return found[0]


def collect_parts(netlist, shaper):
    """Every device instance behind each part, as {part: [(device, parameters, level), ...]}."""
    sources = {"netlist": netlist, "shaper": shaper}
    collected = {}
    for part, (source, subckt, device, nodes, level) in PARTS.items():
        devices = find_devices(subckt_lines(sources[source], subckt), device, nodes)
        if not devices:
            raise MeasureError(f"no {device} between {nodes[0]} and {nodes[1]} in {subckt}")
        collected[part] = [(device, parameters, level) for _, _, parameters in devices]
    return collected


def parts_deck(collected):
    """Control-free ngspice lines placing every device alone between a driven node and an ac ground."""
    lines, probes = [], []
    for part, devices in collected.items():
        for index, (device, parameters, level) in enumerate(devices):
            tag = f"{part}_{index}"
            body = " 0" if device != "cap_cmim" else ""
            lines += [f"va_{tag} a_{tag} 0 dc {level} ac 1",
                      f"vb_{tag} b_{tag} 0 dc {level}",
                      f"x{tag} a_{tag} b_{tag}{body} {device} {parameters}"]
            probes.append((part, device, f"vb_{tag}"))
    return "\n".join(lines), probes


def part_values(probes, admittances, frequency=FREQUENCY):
    """Parts from the current that each device passes at 1 V: capacitors in parallel add, resistors combine."""
    if len(probes) != len(admittances):
        raise MeasureError("one admittance is needed for each device")
    conductance, capacitance = {}, {}
    for (part, device, _), admittance in zip(probes, admittances):
        if not np.isfinite(admittance):
            raise MeasureError(f"the admittance of {part} is not finite")
        if device == "cap_cmim":
            value = admittance.imag / (2 * np.pi * frequency)
            if value <= 0 or abs(admittance.real) > 0.1 * abs(admittance.imag):
                raise MeasureError(f"{part} does not read as a capacitor")
            capacitance[part] = capacitance.get(part, 0.0) + value
        else:
            if admittance.real <= 0 or abs(admittance.imag) > 0.1 * admittance.real:
                raise MeasureError(f"{part} does not read as a resistor")
            conductance[part] = conductance.get(part, 0.0) + admittance.real
    values = {**capacitance, **{part: 1 / value for part, value in conductance.items()}}
    missing = set(PARTS) - set(values)
    if missing:
        raise MeasureError(f"no value for {sorted(missing)}")
    return Parts(**{part: float(values[part]) for part in PARTS})

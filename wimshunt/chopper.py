import os
import sys

import numpy as np

from wimshunt.measure import MeasureError, falling_edges, mean_over, read_wrdata, rising_edges, run_folder

# BENCH
# benches/chopper_boot.spice: both inputs on the node in, each output through TEST_OHMS to a
# node 50 mV below the input, CH_IN's phase lines from the phase generator.
TEST_OHMS = 1e3
CELL = "wimshunt_chopper_boot"
# Switch, output on which it is read, phase in which it conducts, its gate
SWITCHES = (("as", "v(ya)", 1, "v(xdut.xas.gate)"), ("bs", "v(yb)", 1, "v(xdut.xbs.gate)"),
            ("ac", "v(yb)", 2, "v(xdut.xac.gate)"), ("bc", "v(ya)", 2, "v(xdut.xbc.gate)"))
RANGE_LOW = 1.5
RANGE_TOP = 0.025  # above AVDD, the top of the variant's common mode
INPUT_TOP = 0.05  # above AVDD, the top of either input
READ_BEFORE = 200e-9  # before the end of an on-phase
GATE_OFF = 0.4  # gate drive below which a switch no longer conducts, under Vt at every corner
STILL = 1e-6  # volts the input may move from just before the on-phase to the read
BEFORE_EDGE = 20e-9
LEVEL_DIGITS = 4
LEVEL_GAP = 0.1 + 1e-3
LEVEL_TOLERANCE = 1e-3
CHOPPING_COLUMNS = ["v(in)", "v(ya)", "v(yb)", "v(test)", "v(inph1)", "v(inph1b)", "v(inph2)", "v(inph2b)",
                    "i(vboot)", "i(vavdd)"] + [gate for *_, gate in SWITCHES]
HELD_COLUMNS = ["v(ya)", "v(yb)", "v(test)"]


# NETLIST
# Terminal names of the kit's devices that the chopper may use. A device of any other kind
# stops the measurement, so that a new one is never left out of the device voltages.
MOS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
ISOLATION = {"isolbox"}  # isosub, NWell, bn
NO_JUNCTION = {"cap_cmim", "cparasitic"}  # plates on metal, no oxide or junction of a MOS


def _logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped, lower case."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing netlist {path}")
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split(";")[0].rstrip()
            stripped = text.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if not lines:
                    raise MeasureError(f"{path}: continuation line before any line")
                lines[-1] += " " + stripped[1:]
            else:
                lines.append(stripped)
    return [line.lower() for line in lines]


def read_netlist(folder):
    """Subcircuits and top-level lines of the run: run.sp with the includes that lie in the run
    folder (cells.spice). The first definition of a subcircuit wins, as in ngspice."""
    subckts, top = {}, []

    def walk(path):
        current = None
        for line in _logical_lines(path):
            fields = line.split()
            if fields[0] == ".include":
                name = fields[1].strip("\"'")
                if not os.path.isabs(name):
                    walk(os.path.join(os.path.dirname(path), name))
                continue
            if fields[0] == ".subckt":
                if current is not None:
                    raise MeasureError(f"{path}: .subckt {fields[1]} inside .subckt {current[0]}")
                ports = [field for field in fields[2:] if "=" not in field]
                current = (fields[1], ports, [])
            elif fields[0] == ".ends":
                if current is None:
                    raise MeasureError(f"{path}: .ends outside a subcircuit")
                subckts.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current is not None:
                current[2].append(fields)
            elif fields[0] == ".control":
                break
            else:
                top.append(fields)
        if current is not None:
            raise MeasureError(f"{path}: .subckt {current[0]} has no .ends")

    walk(os.path.join(folder, "run.sp"))
    return subckts, top


def _instance(fields):
    """Nodes and subcircuit of an x line."""
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) < 2:
        raise MeasureError(f"unreadable instance line: {' '.join(fields)}")
    return names[:-1], names[-1]


def flatten(subckts, top, cell=CELL, ground="0"):
    """Leaf devices under the one instance of cell in the top level, as (name, kind, nodes),
    with nodes named as ngspice names them (xdut.xas.gate) and the top level's ground as 0."""
    duts = [fields for fields in top if fields[0].startswith("x") and _instance(fields)[1] == cell]
    if len(duts) != 1:
        raise MeasureError(f"{len(duts)} instances of {cell} in the top level, not 1")
    if cell not in subckts:
        raise MeasureError(f"no .subckt {cell} in the run's netlist")
    devices = []

    def expand(prefix, kind, nodes):
        ports, body = subckts[kind]
        if len(ports) != len(nodes):
            raise MeasureError(f"{prefix}: {len(nodes)} nodes for the {len(ports)} ports of {kind}")
        mapping = dict(zip(ports, nodes))
        for fields in body:
            name = f"{prefix}.{fields[0]}"
            if not fields[0].startswith("x"):
                raise MeasureError(f"{name}: a primitive element ({fields[0][0]}) in {kind}, which the device voltages do not know")
            inner, child = _instance(fields)
            local = [mapping.get(node, ground if node == "0" else f"{prefix}.{node}") for node in inner]
            if child in subckts:
                expand(name, child, local)
            else:
                devices.append((name, child, local))

    nodes, kind = _instance(duts[0])
    expand(duts[0][0], kind, [ground if node == "0" else node for node in nodes])
    return devices


# DEVICE VOLTAGES
def read_raw(path):
    """Vectors of an ngspice ASCII raw file of one real plot."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing simulation output {path}")
    with open(path) as handle:
        lines = handle.read().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    if next((line for line in lines if line.startswith("Flags:")), "").split(":")[1].strip() != "real":
        raise MeasureError(f"{path}: not a real plot")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1].lower())
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"{path}: {len(numbers)} values for {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: unreadable value") from None
    if np.any(table[:, 0] != np.arange(points)):
        raise MeasureError(f"{path}: points out of order")
    if points < 2 or np.any(np.diff(table[:, 1]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def node_voltage(vectors, node, ground="0"):
    if node == ground:
        return np.zeros_like(vectors["time"])
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    raise MeasureError(f"node {node} is not in the simulation output")


def device_voltages(devices, vectors, ground="0"):
    """Largest magnitude of each kind of device voltage over the output, and the device that
    holds it: vgs, vgd, vgb and vds of each MOS, junction (a MOS diffusion to its body, a well
    to the substrate, an isolbox's p-well to its n-isolation) and isolation (an isolbox's
    n-isolation to the substrate)."""
    pwells, nwells = set(), set()
    for name, kind, nodes in devices:
        if kind in ISOLATION:
            if len(nodes) != 3:
                raise MeasureError(f"{name}: {len(nodes)} nodes on an isolbox, not 3")
            if nodes[2] != ground:
                raise MeasureError(f"{name}: isolbox substrate on {nodes[2]}, not on VSS")
            pwells.add(nodes[0])
            nwells.add(nodes[1])
    worst = {}

    def offer(key, values, device):
        peak = float(np.max(np.abs(values)))
        if key not in worst or peak > worst[key][0]:
            worst[key] = (peak, device)

    for name, kind, nodes in devices:
        v = [node_voltage(vectors, node, ground) for node in nodes]
        if kind in MOS:
            if len(nodes) != 4:
                raise MeasureError(f"{name}: {len(nodes)} nodes on a MOS, not 4")
            drain, gate, source, body = v
            offer("vgs", gate - source, name)
            offer("vgd", gate - drain, name)
            offer("vgb", gate - body, name)
            offer("vds", drain - source, name)
            offer("junction", drain - body, name)
            offer("junction", source - body, name)
            # A PMOS n-well on an isolbox's n-isolation is drawn over the n-buried layer, and
            # its junction to the substrate is the isolation's, which the isolbox carries.
            # Any other n-well meets the substrate. An NMOS body off VSS must be an isolbox's
            # p-well.
            if MOS[kind] == "n" and nodes[3] != ground and nodes[3] not in pwells:
                raise MeasureError(f"{name}: NMOS body on {nodes[3]}, which is neither VSS nor an isolbox's p-well")
            if MOS[kind] == "p" and nodes[3] not in nwells:
                offer("junction", body, name)
        elif kind in ISOLATION:
            offer("junction", v[0] - v[1], name)
            offer("isolation", v[1] - v[2], name)
        elif kind not in NO_JUNCTION:
            raise MeasureError(f"{name}: device {kind}, whose voltages the measurement does not know")
    missing = {"vgs", "vgd", "vgb", "vds", "junction"} - set(worst)
    if missing:
        raise MeasureError(f"no device gave {', '.join(sorted(missing))}")
    return worst


# ON-RESISTANCE
def chopping_reads(data, vdd):
    """On-resistance and gate drive (gate less input) of each switch late in each of its
    on-phases over which the input stood still from just before the phase began, as
    {switch: [(input, ohms, volts), ...]}. A phase in which the input moved is not read."""
    t = data["time"]
    vin = data["v(in)"]
    reads = {switch[0]: [] for switch in SWITCHES}
    for phase, line, other in ((1, "v(inph1)", "v(inph2)"), (2, "v(inph2)", "v(inph1)")):
        starts = rising_edges(t, data[line], vdd / 2)
        for end in falling_edges(t, data[line], vdd / 2):
            begun = starts[starts < end]
            if not len(begun):
                continue
            when = end - READ_BEFORE
            first = begun[-1] - BEFORE_EDGE
            if first < t[0]:
                continue
            if when <= begun[-1]:
                raise MeasureError(f"phase {phase} ending at {end:.4g} s is too short to read")
            if np.interp(when, t, data[line]) < 0.9 * vdd or np.interp(when, t, data[other]) > 0.1 * vdd:
                raise MeasureError(f"phase {phase} is not alone at {when:.4g} s")
            inside = (t > first) & (t < when)
            span = np.concatenate(([np.interp(first, t, vin), np.interp(when, t, vin)], vin[inside]))
            if np.ptp(span) > STILL:
                continue
            level = np.interp(when, t, vin)
            test = np.interp(when, t, data["v(test)"])
            for name, output, conducts, gate in SWITCHES:
                if conducts != phase:
                    continue
                out = np.interp(when, t, data[output])
                current = (out - test) / TEST_OHMS
                if current <= 0:
                    raise MeasureError(f"switch {name} carries no test current at {when:.4g} s")
                reads[name].append((level, (level - out) / current, np.interp(when, t, data[gate]) - level))
    return reads


def by_level(reads, vdd):
    """The last read of each input level for each switch, as sorted arrays of input, ohms and
    gate drive, with the levels checked to reach from 0 V to AVDD + 50 mV, in steps of at most
    0.1 V over the variant's range."""
    table = {}
    for name, triples in reads.items():
        levels = {}
        for level, ohms, drive in triples:
            levels[round(level, LEVEL_DIGITS)] = (ohms, drive)
        if not levels:
            raise MeasureError(f"switch {name}: no on-resistance read")
        inputs = np.array(sorted(levels))
        table[name] = (inputs, np.array([levels[level][0] for level in inputs]),
                       np.array([levels[level][1] for level in inputs]))
    for name, (inputs, _, _) in table.items():
        if abs(inputs[0]) > LEVEL_TOLERANCE or abs(inputs[-1] - (vdd + INPUT_TOP)) > LEVEL_TOLERANCE:
            raise MeasureError(f"switch {name}: inputs from {inputs[0]:g} to {inputs[-1]:g} V, not 0 V to AVDD + 50 mV")
        inside = inputs[inputs >= RANGE_LOW - LEVEL_TOLERANCE]
        if not len(inside) or inside[0] > RANGE_LOW + LEVEL_TOLERANCE:
            raise MeasureError(f"switch {name}: no input level at {RANGE_LOW:g} V")
        if np.max(np.diff(inside)) > LEVEL_GAP:
            raise MeasureError(f"switch {name}: a step of {np.max(np.diff(inside)):g} V between input levels above {RANGE_LOW:g} V")
    return table


def worst_slope(inputs, ohms, low, high):
    """Largest |dRon/dVin| between adjacent levels within [low, high]."""
    inside = (inputs >= low - 1e-9) & (inputs <= high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two input levels from {low:g} to {high:g} V")
    x, y = inputs[inside], ohms[inside]
    return float(np.max(np.abs(np.diff(y) / np.diff(x))))


def level_nearest(inputs, ohms, level):
    index = int(np.argmin(np.abs(inputs - level)))
    if abs(inputs[index] - level) > LEVEL_GAP / 2:
        raise MeasureError(f"no input level near {level:g} V")
    return float(ohms[index])


def held_ohms(data, phase):
    """On-resistance of the switches of a held phase against the swept input."""
    vin = data["time"]
    result = {}
    for name, output, conducts, _ in SWITCHES:
        if conducts != phase:
            continue
        out = data[output]
        current = (out - data["v(test)"]) / TEST_OHMS
        if np.any(current <= 0):
            raise MeasureError(f"held switch {name} carries no test current at some input")
        result[name] = (vin, (vin - out) / current)
    return result


def dead_times(data, vdd):
    """Shortest and longest dead time of CH_IN's ph lines (one falls, the other rises, at
    AVDD/2) and of its phb lines (one rises, the other falls), over every chopping edge."""
    t = data["time"]
    half = vdd / 2
    gaps = []
    for falling, rising, inverted in (("v(inph1)", "v(inph2)", False), ("v(inph2)", "v(inph1)", False),
                                       ("v(inph1b)", "v(inph2b)", True), ("v(inph2b)", "v(inph1b)", True)):
        off = rising_edges(t, data[falling], half) if inverted else falling_edges(t, data[falling], half)
        on = falling_edges(t, data[rising], half) if inverted else rising_edges(t, data[rising], half)
        for edge in off:
            later = on[on > edge]
            if len(later) and later[0] - edge < 1e-6:
                gaps.append(later[0] - edge)
    if len(gaps) < 4:
        raise MeasureError(f"{len(gaps)} dead times found on CH_IN's lines, fewer than 4")
    return min(gaps), max(gaps)


def gate_gaps(data, level=None):
    """Shortest and longest time between one switch's gate drive (gate less input) falling
    through GATE_OFF and the rising of the next switch on the same output, over every edge. A
    negative gap is an overlap."""
    level = GATE_OFF if level is None else level
    t = data["time"]
    gaps = []
    gate = {name: gate for name, *_, gate in SWITCHES}
    for first, second in (("as", "bc"), ("bc", "as"), ("bs", "ac"), ("ac", "bs")):
        off = falling_edges(t, data[gate[first]] - data["v(in)"], level)
        on = rising_edges(t, data[gate[second]] - data["v(in)"], level)
        for edge in off:
            near = on[np.abs(on - edge) < 1e-6]
            if len(near):
                gaps.append(near[0] - edge)
    if len(gaps) < 4:
        raise MeasureError(f"{len(gaps)} gate edges found, fewer than 4")
    return min(gaps), max(gaps)


def period_currents(data, vdd, column):
    """Largest mean supply current over whole chopping periods (ph1 rise to ph1 rise), the
    first one left out for the charge taken from the operating point."""
    t = data["time"]
    edges = rising_edges(t, data["v(inph1)"], vdd / 2)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges of ph1, fewer than 3")
    return max(-mean_over(t, data[column], edges[k], edges[k + 1]) for k in range(1, len(edges) - 1))


# FIGURES
def figures_chopper(folder, vdd):
    figures, notes = {}, []
    top = vdd + RANGE_TOP
    chopping = read_wrdata(os.path.join(folder, "chopping.data"), CHOPPING_COLUMNS)
    table = by_level(chopping_reads(chopping, vdd), vdd)
    middle = (RANGE_LOW + top) / 2
    slopes = {name: worst_slope(inputs, ohms, RANGE_LOW, top) for name, (inputs, ohms, _) in table.items()}
    ron = {name: float(np.max(ohms[(inputs >= RANGE_LOW - 1e-9)])) for name, (inputs, ohms, _) in table.items()}
    worst_switch = max(slopes, key=slopes.get)
    figures["ron_max_ohm"] = max(ron.values())
    figures["ron_full_max_ohm"] = max(float(np.max(ohms)) for _, ohms, _ in table.values())
    figures["ron_1p5_ohm"] = max(level_nearest(i, o, RANGE_LOW) for i, o, _ in table.values())
    figures["ron_mid_ohm"] = max(level_nearest(i, o, middle) for i, o, _ in table.values())
    figures["ron_top_ohm"] = max(level_nearest(i, o, top) for i, o, _ in table.values())
    figures["gate_drive_min_v"] = min(float(np.min(d[i >= RANGE_LOW - 1e-9])) for i, _, d in table.values())
    figures["gate_drive_max_v"] = max(float(np.max(d)) for _, _, d in table.values())
    figures["slope_ohm_per_v"] = slopes[worst_switch]
    notes.append(f"worst slope in switch {worst_switch}")

    held = {}
    for phase in (1, 2):
        data = read_wrdata(os.path.join(folder, f"held_phase{phase}.data"), HELD_COLUMNS)
        held.update(held_ohms(data, phase))
    for figure, level in (("held_ron_1p5_ohm", RANGE_LOW), ("held_ron_mid_ohm", middle), ("held_ron_top_ohm", top)):
        values = []
        for name, (inputs, ohms) in held.items():
            if not inputs[0] - 1e-9 <= level <= inputs[-1] + 1e-9:
                raise MeasureError(f"held sweep of {name} from {inputs[0]:g} to {inputs[-1]:g} V misses {level:g} V")
            values.append(float(np.interp(level, inputs, ohms)))
        figures[figure] = max(values)
    inside = [ohms[(inputs >= RANGE_LOW - 1e-9) & (inputs <= vdd + INPUT_TOP + 1e-9)] for inputs, ohms in held.values()]
    figures["held_ron_max_ohm"] = max(float(np.max(values)) for values in inside)

    shortest, longest = dead_times(chopping, vdd)
    figures["dead_min_ns"] = shortest * 1e9
    figures["dead_max_ns"] = longest * 1e9
    shortest, longest = gate_gaps(chopping)
    figures["gate_gap_min_ns"] = shortest * 1e9
    figures["gate_gap_max_ns"] = longest * 1e9
    figures["boot_current_ua"] = period_currents(chopping, vdd, "i(vboot)") * 1e6
    figures["phasegen_current_ua"] = period_currents(chopping, vdd, "i(vavdd)") * 1e6

    subckts, top_lines = read_netlist(folder)
    devices = flatten(subckts, top_lines)
    worst = device_voltages(devices, read_raw(os.path.join(folder, "stress.raw")))
    for key in ("vgs", "vgd", "vgb", "vds", "junction", "isolation"):
        if key in worst:
            figures[f"{key}_max_v"] = worst[key][0]
            notes.append(f"largest {key} in {worst[key][1]}")
    figures["device_max_v"] = max(worst[key][0] for key in ("vgs", "vgd", "vgb", "vds", "junction"))
    figures["mos_devices"] = len([1 for _, kind, _ in devices if kind in MOS])
    return figures, notes


def main(argv):
    if len(argv) > 1:
        raise MeasureError("usage: python -m wimshunt.chopper [FOLDER]")
    folder, vdd = run_folder(argv[0] if argv else None)
    figures, notes = figures_chopper(folder, vdd)
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)

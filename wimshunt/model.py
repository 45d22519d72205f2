import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np

from wimshunt import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "Vwimshunt_model")
EDGES_DECK = os.path.join(ROOT, "benches", "model_edges.spice")
TONE_DECK = os.path.join(ROOT, "benches", "model_tone.spice")
CMRR_DECK = os.path.join(ROOT, "benches", "cmrr.spice")


class ModelError(Exception):
    pass


# FIT POINTS
# Each centre is fitted from static common modes at the tone's peaks and centre, with the
# shunt at zero and at 40 mV, and with AVDD 0.1 V below and above where the supply is fitted.
CENTRES = (0.1, 1.4)
SPAN = 0.1
HELD = 0.04
EDGES = (6.25e-6, 11.25e-6, 16.25e-6, 21.25e-6)  # rising CHOP first
STOP = 26.25e-6
STATIC = 1.0e-6  # mean of the last microsecond before an edge
# The stopped-clock tone decks: CLK held low before the first chopping edge (phase 1) or
# after it (phase 2), the tone from 10 us, its second period as the window.
CLOCK_STOP = {1: 5.875e-6, 2: 6.375e-6}
TONE_START = 10e-6
TONE_FIT_WINDOW = (60e-6, 110e-6)

# Design values of the capacitances on the legs, from the drawn core's extraction and the
# OTA's schematic (design notes). The fitted charges take up what they leave out.
CAPACITANCES = {
    "c_in": 50e-15,      # ina, CH_IN's junctions and the wire
    "c_j": 1.1e-12,      # J, mostly the OTA pair's gates
    "c_string": 30e-15,  # replica string's channels
    "c_line": 49e-15,    # one rhigh unit to its body
    "c_far": 40e-15,     # far end, CH_FB's junctions and the bridge's bottom plate
    "c_bridge": 82e-15,  # C_Rf / 6
}
UNITY_GAIN_GUESS = 2 * math.pi * 8.4e6  # crossover 0.4 MHz at a feedback factor of 1/21

QUANTITIES = (
    [f"ron_in_{leg}{phase}" for leg in "ab" for phase in (1, 2)]
    + [f"rin_{leg}" for leg in "ab"]
    + [f"rrep_{leg}" for leg in "ab"]
    + [f"runit_{leg}{unit}" for leg in "ab" for unit in range(1, 11)]
    + [f"ron_fb_{leg}{phase}" for leg in "ab" for phase in (1, 2)]
    + ["vocm", "offset_1", "offset_2", "charge_rise", "charge_fall"]
)


# DECKS
def subckt_names(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def inline(path, cells, seen=None):
    """A deck's text with its includes written in, leaving out files whose cells the netlist holds."""
    seen = seen if seen is not None else set()
    lines = []
    with open(path) as handle:
        text = handle.read()
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            name = match.group(1).strip("\"'")
            target = os.path.normpath(os.path.join(os.path.dirname(path), name))
            if not os.path.isfile(target):
                lines.append(line)  # written into the run folder
                continue
            with open(target) as handle:
                inner = handle.read()
            defined = subckt_names(inner)
            if defined and defined <= cells:
                continue
            if target not in seen:
                seen.add(target)
                lines.extend(inline(target, cells, seen).splitlines())
            continue
        lines.append(line.replace("$ROOT", ROOT))
    return "\n".join(lines)


def write_deck(folder, name, deck, parameters, header, netlist):
    with open(netlist) as handle:
        cells = subckt_names(handle.read())
    with open(header) as handle:
        head = handle.read()
    body = inline(deck, cells)
    # a deck's own .param of the same name comes later and would win
    for key in parameters:
        body = re.sub(rf"^(\.param\s.*?)\b{key}=\S+", r"\1", body, flags=re.MULTILINE | re.IGNORECASE)
    # ngspice reads past a .param line with nothing on it and now and then stops with "failed
    # to parse .func" (7 runs in 400 of one deck), so a line left empty goes
    body = re.sub(r"^\.param\s*\n", "", body, flags=re.MULTILINE | re.IGNORECASE)
    body = body.splitlines()
    title, rest = body[0], body[1:]
    params = " ".join(f"{key}={value:.12g}" for key, value in parameters.items())
    text = "\n".join([title, head, f".param {params}" if params else "", f".include {netlist}"] + rest) + "\n"
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_spice(folder, name):
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    trouble = re.search(r"(timestep too small|simulation\(s\) aborted|^Error[^\n]*|error on line[^\n]*)", text,
                        re.IGNORECASE | re.MULTILINE)
    if status.returncode != 0 or trouble:
        reason = trouble.group(0) if trouble else f"exit {status.returncode}"
        raise ModelError(f"ngspice run {name} in {folder} failed: {reason}")


# EXTRACTION
def line_nodes(netlist):
    """Inner nodes of each Rf line of the core, from ra to fa and from rb to fb."""
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+wimshunt_core\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ModelError(f"{netlist}: no wimshunt_core")
    links = {}
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[0].lower().startswith("x") and fields[4].lower() == "rhigh":
            a, b = fields[1].lower(), fields[2].lower()
            links.setdefault(a, []).append(b)
            links.setdefault(b, []).append(a)
    chains = {}
    for leg in "ab":
        path, node = [f"r{leg}"], f"r{leg}"
        while node != f"f{leg}":
            ahead = [n for n in links.get(node, []) if n not in path]
            if len(ahead) != 1:
                raise ModelError(f"{netlist}: the Rf line of leg {leg} does not run from r{leg} to f{leg}")
            node = ahead[0]
            path.append(node)
        if len(path) != 11:
            raise ModelError(f"{netlist}: leg {leg} has {len(path) - 1} Rf units where 10 were drawn")
        chains[leg] = path[1:-1]
    return chains


NAMED = {
    "outp": "v(outp)", "outn": "v(outn)", "inp": "v(inp)", "inn": "v(inn)", "isense": "i(vsense)",
    "ina": "v(xdut.xloop.xcore.ina)", "inb": "v(xdut.xloop.xcore.inb)",
    "j1": "v(xdut.xloop.j1)", "j2": "v(xdut.xloop.j2)",
    "ra": "v(xdut.xloop.xcore.ra)", "rb": "v(xdut.xloop.xcore.rb)",
    "fa": "v(xdut.xloop.xcore.fa)", "fb": "v(xdut.xloop.xcore.fb)",
    "in1": "v(xdut.xloop.inph1)", "in2": "v(xdut.xloop.inph2)",
    "fb1": "v(xdut.xloop.fbph1)", "fb2": "v(xdut.xloop.fbph2)",
    "ota1": "v(xdut.xloop.c2ph1)", "ota2": "v(xdut.xloop.c2ph2)",
}


def read_edges(folder, chains):
    named = measure.read_wrdata(os.path.join(folder, "edges.data"), list(NAMED.values()))
    data = {key: named[column] for key, column in NAMED.items()}
    data["time"] = named["time"]
    columns = [f"v(xdut.xloop.xcore.{node})" for leg in "ab" for node in chains[leg]]
    lines = measure.read_wrdata(os.path.join(folder, "lines.data"), columns)
    if len(lines["time"]) != len(data["time"]) or np.any(lines["time"] != data["time"]):
        raise ModelError(f"{folder}: the line nodes were written at other times")
    for leg in "ab":
        data[f"line_{leg}"] = [lines[f"v(xdut.xloop.xcore.{node})"] for node in chains[leg]]
    return data


HALF_ENDS = EDGES[1:] + (STOP,)  # end of the half period after each edge


def settled_before(t, y, end):
    """Mean of the last microsecond of a half period."""
    return measure.mean_over(t, y, end - STATIC, end - 50e-9)


def static_value(t, y, phase):
    """Settled value of a phase, over the ends of its half periods."""
    ends = (EDGES[0], EDGES[2], STOP) if phase == 1 else (EDGES[1], EDGES[3])
    return float(np.mean([settled_before(t, y, end) for end in ends]))


def edge_integrals(t, y):
    """Integral over each half period after an edge of the output less its settled value."""
    rise, fall = [], []
    for index, (edge, end) in enumerate(zip(EDGES, HALF_ENDS)):
        integral = (measure.mean_over(t, y, edge, end) - settled_before(t, y, end)) * (end - edge)
        (rise if index % 2 == 0 else fall).append(integral)
    return float(np.mean(rise)), float(np.mean(fall))


def outputs(t, y):
    """Settled output in phases 1 and 2, and the edge integrals, rising CHOP first."""
    return static_value(t, y, 1), static_value(t, y, 2), edge_integrals(t, y)


def leg_statics(data, phase):
    """Node voltages of both legs and the outputs, settled in one phase."""
    t = data["time"]
    nodes = ("outp", "outn", "inp", "inn", "isense", "ina", "inb", "j1", "j2", "ra", "rb", "fa", "fb")
    values = {key: static_value(t, data[key], phase) for key in nodes}
    for leg in "ab":
        values[f"line_{leg}"] = [static_value(t, node, phase) for node in data[f"line_{leg}"]]
    return values


def leg_resistances(statics):
    """Every resistance of both legs in both phases, from the drops along each leg.

    The sense source measures INP's current, which flows in leg a in phase 1 and in leg b in
    phase 2. That sets each Rf line's value, and the line's drop then gives the leg's current
    in the other phase."""
    values = {}
    for phase in (1, 2):
        s = statics[phase]
        for leg, source_inp in (("a", phase == 1), ("b", phase == 2)):
            nodes = [s[f"r{leg}"]] + s[f"line_{leg}"] + [s[f"f{leg}"]]
            drops = -np.diff(nodes)
            if source_inp:
                current = s["isense"]
                if abs(current) < 1e-9:
                    raise ModelError(f"leg {leg} carries {current:g} A, too little to read its resistances")
                values[f"current_{leg}"] = current
                values[f"line_{leg}_drops"] = drops
    for phase in (1, 2):
        s = statics[phase]
        for leg in "ab":
            nodes = [s[f"r{leg}"]] + s[f"line_{leg}"] + [s[f"f{leg}"]]
            drops = -np.diff(nodes)
            reference = values[f"line_{leg}_drops"]
            current = values[f"current_{leg}"] * np.sum(drops) / np.sum(reference)
            source = s["inp"] if (leg == "a") == (phase == 1) else s["inn"]
            out = s["outn"] if (leg == "a") == (phase == 1) else s["outp"]
            values[f"ron_in_{leg}{phase}"] = (source - s[f"in{leg}"]) / current
            values[f"ron_fb_{leg}{phase}"] = (s[f"f{leg}"] - out) / current
            if phase == 1:
                values[f"rin_{leg}"] = (s[f"in{leg}"] - s[f"j{1 if leg == 'a' else 2}"]) / current
                values[f"rrep_{leg}"] = (s[f"j{1 if leg == 'a' else 2}"] - s[f"r{leg}"]) / current
                for unit, drop in enumerate(drops, start=1):
                    values[f"runit_{leg}{unit}"] = drop / current
    return values


def phase_timing(data, vdd):
    """Delays from each chopping edge to each chopper's old phase opening and new phase closing."""
    t = data["time"]
    timing = {}
    for chopper in ("in", "fb", "ota"):
        for direction, edges, old, new in (("rise", EDGES[0::2], 1, 2), ("fall", EDGES[1::2], 2, 1)):
            off, on = [], []
            for edge in edges:
                falls = measure.falling_edges(t, data[f"{chopper}{old}"], vdd / 2, edge - 5e-9, edge + 100e-9)
                rises = measure.rising_edges(t, data[f"{chopper}{new}"], vdd / 2, edge - 5e-9, edge + 100e-9)
                if len(falls) != 1 or len(rises) != 1:
                    raise ModelError(f"{chopper} phase lines do not switch once at the edge of {edge * 1e6:g} us")
                off.append(falls[0] - edge)
                on.append(rises[0] - edge)
            timing[f"{chopper}_off_{direction}"] = float(np.mean(off))
            timing[f"{chopper}_on_{direction}"] = float(np.mean(on))
    return timing


def settling_time(t, y):
    """Time constant of the loop, from the tail of the output after each edge."""
    taus = []
    for edge, end in zip(EDGES, HALF_ENDS):
        inside = (t > edge + 0.8e-6) & (t < edge + 2.0e-6)
        deviation = np.abs(y[inside] - settled_before(t, y, end))
        if np.count_nonzero(inside) < 5 or np.min(deviation) <= 0:
            continue
        slope = np.polyfit(t[inside], np.log(deviation), 1)[0]
        if slope < 0:
            taus.append(-1.0 / slope)
    if not taus:
        raise ModelError("no edge settles into an exponential tail")
    return float(np.median(taus))


# COEFFICIENTS
def coefficients(points, values, centre_supply_slope=0.0):
    """c0 c1 c2 d0 d1 d2 ca from values at three x for each shunt voltage (0 and HELD)."""
    rows = {}
    for (x, vd), value in zip(points, values):
        rows.setdefault(vd, []).append((x, value))
    if sorted(rows) != [0.0, HELD] or any(len(rows[vd]) != 3 for vd in rows):
        raise ModelError(f"fit points {points} are not three common modes at two shunt voltages")
    polynomial = {}
    for vd, pairs in rows.items():
        xs, ys = zip(*sorted(pairs))
        polynomial[vd] = np.polyfit(xs, ys, 2)[::-1]  # c0 c1 c2
    base = polynomial[0.0]
    slope = (polynomial[HELD] - polynomial[0.0]) / HELD
    return [base[0], base[1], base[2], slope[0], slope[1], slope[2], centre_supply_slope]


# THE MODEL
def write_values(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            numbers = list(value) if isinstance(value, (list, tuple, np.ndarray)) else [value]
            numbers += [0.0] * (7 - len(numbers))
            handle.write(name + " " + " ".join(f"{number:.15e}" for number in numbers) + "\n")


def launch(folder, name, params, settings):
    """One run of the model binary; its printed lines."""
    if not os.path.isfile(MODEL):
        raise ModelError(f"missing {MODEL}: run make model")
    paths = [os.path.join(folder, f"{name}.{ending}") for ending in ("params", "run", "data")]
    write_values(paths[0], params)
    write_values(paths[1], settings)
    status = subprocess.run([MODEL, f"+params={paths[0]}", f"+run={paths[1]}", f"+out={paths[2]}"],
                            capture_output=True, text=True)
    if status.returncode != 0 or "model error" in status.stdout:
        raise ModelError(f"model run {name} failed: {status.stdout.strip()} {status.stderr.strip()}")
    return status.stdout


def run_model(folder, name, params, settings):
    launch(folder, name, params, settings)
    return measure.read_wrdata(os.path.join(folder, f"{name}.data"), measure.TRANSIENT_COLUMNS)


def differential(data):
    """OUTP - OUTN of a model run."""
    return data["v(outp)"] - data["v(outn)"]


def static_settings(vcm, vd, supply, vdd):
    return {"vcm": vcm, "avdd": vdd + supply, "tone": 0.0, "supply_tone": 0.0, "frequency": 20e3,
            "vd_held": vd, "vd_step": vd, "step_at": 1.0, "stop": STOP, "print_step": 10e-9, "divcode": 2,
            "window_start": EDGES[0], "window_stop": STOP, "tone_start": 0.0, "clock_stop": 1.0}


def tone_settings(vcm, phase, kind, vdd):
    settings = static_settings(vcm, 0.0, 0.0, vdd)
    settings.update({"tone": measure.TONE_PEAK if kind == "cm" else 0.0,
                     "supply_tone": measure.TONE_PEAK if kind == "supply" else 0.0,
                     "tone_start": TONE_START, "clock_stop": CLOCK_STOP[phase], "stop": TONE_FIT_WINDOW[1],
                     "window_start": TONE_FIT_WINDOW[0], "window_stop": TONE_FIT_WINDOW[1]})
    return settings


def tone_phasor(t, y):
    """Complex 20 kHz line of y over the fit window, against a sine that starts at TONE_START."""
    shift = np.exp(2j * math.pi * measure.TONE_HZ * TONE_START)
    return measure.line_phasor(t, y, measure.TONE_HZ, *TONE_FIT_WINDOW) * shift


def model_outputs(folder, name, params, settings):
    data = run_model(folder, name, params, settings)
    return outputs(data["time"], differential(data))


def fit_centre(folder, centre, runs, tones, vdd, with_supply):
    """Parameters of one centre from the transistor runs: {(dx, vd, supply): data} through the
    edges and {(kind, phase): phasor} with the clock stopped."""
    tone_kinds = ("cm", "supply") if with_supply else ("cm",)
    points = [(dx, vd) for dx in (-SPAN, 0.0, SPAN) for vd in (0.0, HELD)]
    statics = {key: {phase: leg_statics(data, phase) for phase in (1, 2)} for key, data in runs.items()}
    resistances = {key: leg_resistances(value) for key, value in statics.items()}

    params = {"vcm0": centre, "avdd0": vdd, "supply_fitted": 1.0 if with_supply else 0.0}
    params.update(CAPACITANCES)
    params.update(phase_timing(runs[(0.0, 0.0, 0.0)], vdd))

    def supply_slope(getter):
        if not with_supply:
            return 0.0
        return (getter((0.0, 0.0, SPAN)) - getter((0.0, 0.0, -SPAN))) / (2 * SPAN)

    # RESISTANCES
    for name in QUANTITIES:
        if not name.startswith(("ron_in", "ron_fb", "rin_", "rrep_", "runit_")):
            continue
        if name.startswith("ron_in"):
            leg, phase = name[-2], int(name[-1])
            # x of CH_IN is its own source voltage: INP carries the shunt voltage
            on_inp = (leg == "a") == (phase == 1)
            xs = [(dx + (vd if on_inp else 0.0), vd) for dx, vd in points]
        else:
            xs = points
        values = [resistances[(dx, vd, 0.0)][name] for dx, vd in points]
        params[name] = coefficients(xs, values, supply_slope(lambda key, n=name: resistances[key][n]))

    def output_cm(key):
        s = statics[key]
        return np.mean([(s[phase]["outp"] + s[phase]["outn"]) / 2 for phase in (1, 2)])

    params["vocm"] = coefficients(points, [output_cm((dx, vd, 0.0)) for dx, vd in points], supply_slope(output_cm))

    # OPEN-LOOP GAIN
    # J1 - J2 = offset + sign * y / A0, sign +1 in phase 1, so the 40 mV step gives A0.
    gains = []
    for dx in (-SPAN, 0.0, SPAN):
        for phase, sign in ((1, 1.0), (2, -1.0)):
            low, high = statics[(dx, 0.0, 0.0)][phase], statics[(dx, HELD, 0.0)][phase]
            dy = (high["outp"] - high["outn"]) - (low["outp"] - low["outn"])
            dj = (high["j1"] - high["j2"]) - (low["j1"] - low["j2"])
            gains.append(sign * dy / dj)
    params["open_loop_gain"] = float(np.median(gains))

    # UNITY-GAIN FREQUENCY
    # The model's loop time constant is matched to the transistors' after the edges with 40 mV held.
    loaded = runs[(0.0, HELD, 0.0)]
    measured_tau = settling_time(loaded["time"], loaded["outp"] - loaded["outn"])
    params["unity_gain"] = UNITY_GAIN_GUESS
    for name in ("offset_1", "offset_2", "charge_rise", "charge_fall"):
        params[name] = [0.0] * 7
    for name in ("offset_rate_1", "offset_rate_2", "supply_rate_1", "supply_rate_2"):
        params[name] = 0.0
    for iteration in range(2):
        data = run_model(folder, f"tau_{iteration}", params, static_settings(centre, HELD, 0.0, vdd))
        model_tau = settling_time(data["time"], differential(data))
        params["unity_gain"] *= model_tau / measured_tau

    # OFFSETS AND CHARGES
    # Both enter the outputs linearly. Each is corrected from the model's error at every fit
    # point and its sensitivity at the centre, three times over, so that the model's settled
    # outputs and edge integrals equal the transistors'.
    keys = [(dx, vd, 0.0) for dx, vd in points] + ([(0.0, 0.0, -SPAN), (0.0, 0.0, SPAN)] if with_supply else [])
    measured = {key: outputs(data["time"], data["outp"] - data["outn"]) for key, data in runs.items()}
    units = {"offset": 1e-4, "charge": 1e-15}
    names = {"offset": ("offset_1", "offset_2"), "charge": ("charge_rise", "charge_fall")}

    def figures_of(result, stage):
        return [result[0], result[1]] if stage == "offset" else list(result[2])

    for iteration in range(3):
        for stage in ("offset", "charge"):
            base = {key: model_outputs(folder, f"{stage}_base", params, static_settings(centre + key[0], key[1], key[2], vdd))
                    for key in keys}
            trial = dict(params)
            for name in names[stage]:
                trial[name] = [params[name][0] + units[stage]] + list(params[name][1:])
            moved = model_outputs(folder, f"{stage}_unit", trial, static_settings(centre, 0.0, 0.0, vdd))
            gain = [(a - b) / units[stage] for a, b in zip(figures_of(moved, stage), figures_of(base[(0.0, 0.0, 0.0)], stage))]
            wanted = {key: figures_of(measured[key], stage) for key in keys}
            for index, name in enumerate(names[stage]):
                change = {key: (wanted[key][index] - figures_of(base[key], stage)[index]) / gain[index] for key in keys}
                slope = (change[(0.0, 0.0, SPAN)] - change[(0.0, 0.0, -SPAN)]) / (2 * SPAN) if with_supply else 0.0
                step = coefficients(points, [change[(dx, vd, 0.0)] for dx, vd in points], slope)
                params[name] = [a + b for a, b in zip(params[name], step)]

    # RATES
    # With the clock stopped in one phase, the output's 20 kHz line holds a part in quadrature
    # with the tone that the settled outputs cannot show, mostly from capacitances around the
    # OTA, half of which the chopping does not remove. The input error's rate terms take it up.
    quadrature = {}
    for kind in tone_kinds:
        for phase in (1, 2):
            name = f"{'offset' if kind == 'cm' else 'supply'}_rate_{phase}"
            settings = tone_settings(centre, phase, kind, vdd)

            def phasor(values, run):
                data = run_model(folder, run, values, settings)
                return tone_phasor(data["time"], differential(data))

            base = phasor(params, "tone_base")
            unit = phasor(dict(params, **{name: 1e-9}), "tone_unit") - base
            wanted = tones[(kind, phase)] - base
            params[name] = 1e-9 * float(np.real(np.conj(unit) * wanted) / abs(unit) ** 2)
            quadrature[(kind, phase)] = abs(phasor(params, "tone_check") - tones[(kind, phase)])

    # RESIDUE
    # The fitted model run once more at every fit point, against the transistors.
    static_error, edge_error = 0.0, 0.0
    for key in keys:
        dx, vd, supply = key
        result = model_outputs(folder, "check", params, static_settings(centre + dx, vd, supply, vdd))
        static_error = max(static_error, abs(result[0] - measured[key][0]), abs(result[1] - measured[key][1]))
        edge_error = max(edge_error, *(abs(result[2][k] - measured[key][2][k]) for k in (0, 1)))
    return params, {"static_error_uv": static_error * 1e6, "edge_error_fvs": edge_error * 1e15,
                    "tone_error_uv": max(quadrature.values()) * 1e6}


# TRANSISTOR RUNS
def edge_runs(folder, header, netlist, centre, with_supply, workers):
    chains = line_nodes(netlist)
    keys = [(dx, vd, 0.0) for dx in (-SPAN, 0.0, SPAN) for vd in (0.0, HELD)]
    if with_supply:
        keys += [(0.0, 0.0, -SPAN), (0.0, 0.0, SPAN)]
    nodes = " ".join(f"v(xdut.xloop.xcore.{node})" for leg in "ab" for node in chains[leg])
    jobs = []
    for dx, vd, supply in keys:
        name = f"edges_{centre + dx:.2f}_{vd:.2f}_{supply:+.2f}"
        run_folder = os.path.join(folder, name)
        os.makedirs(run_folder, exist_ok=True)
        with open(os.path.join(run_folder, "model_lines.spice"), "w") as handle:
            handle.write(f"save {nodes}\n")
        with open(os.path.join(run_folder, "model_lines_write.spice"), "w") as handle:
            handle.write(f"wrdata lines.data {nodes}\n")
        write_deck(run_folder, "edges", EDGES_DECK, {"vcm": centre + dx, "vshunt": vd, "supply": supply}, header, netlist)
        jobs.append(((dx, vd, supply), run_folder))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: run_spice(job[1], "edges"), jobs))
    return {key: read_edges(run_folder, chains) for key, run_folder in jobs}


def tone_runs(folder, header, netlist, centre, with_supply, workers):
    """Phasors of the 20 kHz line with the clock stopped in each phase: {(kind, phase): phasor}."""
    jobs = []
    for kind in ("cm", "supply") if with_supply else ("cm",):
        for phase in (1, 2):
            run_folder = os.path.join(folder, f"tone_{centre:.2f}_{kind}_{phase}")
            os.makedirs(run_folder, exist_ok=True)
            parameters = {"vcm": centre, "clockstop": CLOCK_STOP[phase],
                          "tone": measure.TONE_PEAK if kind == "cm" else 0.0,
                          "supplytone": measure.TONE_PEAK if kind == "supply" else 0.0}
            write_deck(run_folder, "tone", TONE_DECK, parameters, header, netlist)
            jobs.append(((kind, phase), run_folder))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: run_spice(job[1], "tone"), jobs))
    phasors = {}
    for key, run_folder in jobs:
        data = measure.read_wrdata(os.path.join(run_folder, "tone.data"), measure.TRANSIENT_COLUMNS)
        held = data["ph1"][data["time"] > TONE_START]
        if key[1] == 1 and np.min(held) < 0.9 * np.max(held) or key[1] == 2 and np.max(held) > 0.1 * np.max(data["ph1"]):
            raise ModelError(f"{run_folder}: the phase did not hold with the clock stopped")
        phasors[key] = tone_phasor(data["time"], differential(data))
    return phasors


def case_tag(divcode, frequency):
    """Name of a cmrr case: its ratio N and tone frequency, n20_20k at the bench's defaults."""
    return f"n{measure.chop_period(divcode) / measure.CLOCK_PERIOD:.0f}_{frequency / 1e3:g}k"


def transistor_cmrr(folder, header, netlist, centre, vdd, held=0.0, divcode=measure.DIVCODE, frequency=measure.TONE_HZ):
    """The cmrr deck on the top cell at a DIV code and tone frequency, read by measure's own line."""
    run_folder = os.path.join(folder, f"cmrr_{centre:.2f}_{held:.2f}_{case_tag(divcode, frequency)}")
    os.makedirs(run_folder, exist_ok=True)
    parameters = {"vcm": centre, "vshunt": held, "divcode": divcode, "frequency": frequency}
    write_deck(run_folder, "cmrr", CMRR_DECK, parameters, header, netlist)
    run_spice(run_folder, "cmrr")
    data = measure.read_wrdata(os.path.join(run_folder, "cmrr.data"), measure.TRANSIENT_COLUMNS)
    return cmrr_of(data, vdd, divcode, frequency)


def cmrr_of(data, vdd, divcode=measure.DIVCODE, frequency=measure.TONE_HZ):
    figures, failures = measure.figures_rejection(data, vdd, "cmrr", measure.chop_period(divcode), frequency)
    if failures:
        raise ModelError(f"cmrr run failed its checks: {', '.join(failures)}")
    return figures["cmrr_db"], figures["gain_vv"]


def model_cmrr(folder, params, centre, vdd, held=0.0, divcode=measure.DIVCODE, frequency=measure.TONE_HZ):
    """The cmrr bench's run in the model at a DIV code and tone frequency: the shunt voltage held
    through the tone window, then moved by 40 mV, up from zero or down from a held 40 mV."""
    period = measure.chop_period(divcode)
    window = measure.tone_window(period, frequency)
    settings = static_settings(centre, held, 0.0, vdd)
    settings.update({"tone": measure.TONE_PEAK, "frequency": frequency, "divcode": divcode, "vd_step": HELD - held,
                     "step_at": window[1], "stop": measure.step_times("cmrr", period, frequency)[1],
                     "window_start": window[0], "window_stop": window[1]})
    name = f"model_cmrr_{centre:.2f}_{held:.2f}_{case_tag(divcode, frequency)}"
    return cmrr_of(run_model(folder, name, params, settings), vdd, divcode, frequency)


# SWEEPS
# Rejection over 20 Hz to 20 kHz at every N, as the spectral line of the output over whole
# tone and chopping periods, and after the host's decimation filters: the mean of each
# chopping period's N converter samples (sinc1), and the third-order sinc of N samples (sinc3),
# each decimated to one value a chopping period.
SWEEP_RATIOS = tuple(range(16, 33, 2))
SWEEP_FREQUENCIES = (20.0, 63.2, 200.0, 632.0, 2000.0, 6320.0, 20000.0)
SWEEP_CASES = (("cmrr", 0.1), ("cmrr", 1.4), ("psrr", 0.1))


def sweep_window(freq, ratio):
    """Chopping periods L and tone periods m of the window, and the tone frequency m / (L T)."""
    period = ratio * measure.CLOCK_PERIOD
    best = None
    for tones in range(1, 21):
        periods = max(1, round(tones / (freq * period)))
        actual = tones / (periods * period)
        error = abs(actual / freq - 1)
        if best is None or error < best[0] - 1e-12:
            best = (error, periods, tones, actual)
        if error < 2e-3:
            break
    return best[1], best[2], best[3]


def decimated_line(samples, ratio, start, periods, freq, order):
    """20 kHz line of the converter's samples after a sinc filter of N taps and its order,
    decimated by N, over the periods from start."""
    kernel = np.ones(ratio) / ratio
    taps = kernel
    for _ in range(order - 1):
        taps = np.convolve(taps, kernel)
    filtered = np.convolve(samples, taps)[: len(samples)]
    ends = start + ratio * np.arange(1, periods + 1) - 1  # last sample of each period
    if ends[-1] >= len(samples) or start - len(taps) + ratio < 0:
        raise ModelError("too few converter samples for the decimation filter")
    values = filtered[ends]
    phase = np.exp(-2j * math.pi * freq * ends * measure.CLOCK_PERIOD)
    return abs(2.0 * np.mean(values * phase))


def sinc_gain(freq, ratio):
    """Gain at freq of the mean of N converter samples."""
    x = math.pi * freq * measure.CLOCK_PERIOD
    return abs(math.sin(ratio * x) / (ratio * math.sin(x)))


def model_gain(folder, params, ratio, centre, vdd):
    """Gain of the model at a ratio, from two settled runs 40 mV apart."""
    period = ratio * measure.CLOCK_PERIOD
    start = measure.first_edge(period) + 2 * period
    means = []
    for vd in (0.0, HELD):
        settings = static_settings(centre, vd, 0.0, vdd)
        settings.update({"divcode": (ratio - 16) // 2, "stop": start + 2 * period, "print_step": 10e-9,
                         "window_start": start, "window_stop": start + 2 * period})
        data = run_model(folder, f"gain_{ratio}_{centre:.2f}", params, settings)
        means.append(measure.mean_over(data["time"], differential(data), start, start + 2 * period))
    return (means[1] - means[0]) / HELD


def sweep_point(folder, params, bench, centre, ratio, freq, gain, vdd):
    period = ratio * measure.CLOCK_PERIOD
    periods, tones, actual = sweep_window(freq, ratio)
    first = measure.first_edge(period)
    window = periods * period
    # two more periods ahead of the decimated window fill the sinc3 filter
    stop = first + 2 * period + window
    settings = static_settings(centre, 0.0, 0.0, vdd)
    settings.update({"tone": measure.TONE_PEAK if bench == "cmrr" else 0.0,
                     "supply_tone": measure.TONE_PEAK if bench == "psrr" else 0.0, "frequency": actual,
                     "stop": stop, "print_step": measure.CLOCK_PERIOD, "divcode": (ratio - 16) // 2,
                     "window_start": first, "window_stop": first + window})
    name = f"sweep_{bench}_{centre:.2f}_{ratio}_{freq:g}"
    line = run_model_line(folder, name, params, settings)
    data = measure.read_wrdata(os.path.join(folder, f"{name}.data"), measure.TRANSIENT_COLUMNS)
    samples = differential(data)
    # samples at the rising CLK edges; the first after the decimated window's start
    start = int(round((first + 2 * period) / measure.CLOCK_PERIOD + 0.5))
    rows = {"bench": bench, "vcm": centre, "ratio": ratio, "frequency": freq, "tone_hz": actual,
            "window_us": window * 1e6, "gain_vv": gain}
    # a differential signal at the tone's frequency passes the same filter
    passes = {"line": 1.0, "sinc1": sinc_gain(actual, ratio), "sinc3": sinc_gain(actual, ratio) ** 3}
    for label, value in (("line", line), ("sinc1", decimated_line(samples, ratio, start, periods, actual, 1)),
                         ("sinc3", decimated_line(samples, ratio, start, periods, actual, 3))):
        rows[f"{label}_db"] = 20 * math.log10(abs(gain) * passes[label] * measure.TONE_PEAK / max(value, 1e-15))
    os.remove(os.path.join(folder, f"{name}.data"))
    return rows


def run_model_line(folder, name, params, settings):
    """A model run whose printed line over its window is returned, as a peak amplitude."""
    printed = launch(folder, name, params, settings)
    parts = dict(re.findall(r"^(line_real|line_imag) = (\S+)$", printed, re.MULTILINE))
    if set(parts) != {"line_real", "line_imag"}:
        raise ModelError(f"model run {name} printed no line")
    for ending in ("params", "run"):
        os.remove(os.path.join(folder, f"{name}.{ending}"))
    return abs(complex(float(parts["line_real"]), float(parts["line_imag"])))


def sweeps(workers=4):
    """The sweeps at one corner and sample: fit with AVDD, then every case, ratio and frequency."""
    folder, header, netlist, vdd = sign_off_run()
    params = {}
    for centre in sorted({centre for _, centre in SWEEP_CASES}):
        with_supply = any(bench == "psrr" and c == centre for bench, c in SWEEP_CASES)
        runs = edge_runs(folder, header, netlist, centre, with_supply, workers)
        tones = tone_runs(folder, header, netlist, centre, with_supply, workers)
        params[centre], _ = fit_centre(folder, centre, runs, tones, vdd, with_supply)
        write_values(os.path.join(folder, f"fit_{centre:.2f}.params"), params[centre])
    gains = {(ratio, centre): model_gain(folder, params[centre], ratio, centre, vdd)
             for ratio in SWEEP_RATIOS for centre in params}
    jobs = [(bench, centre, ratio, freq) for bench, centre in SWEEP_CASES for ratio in SWEEP_RATIOS
            for freq in SWEEP_FREQUENCIES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(lambda job: sweep_point(folder, params[job[1]], job[0], job[1], job[2], job[3],
                                                     gains[(job[2], job[1])], vdd), jobs))
    columns = list(rows[0])
    with open(os.path.join(folder, "sweeps.csv"), "w") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{row[c]:.6g}" if isinstance(row[c], float) else str(row[c]) for c in columns) + "\n")
    figures = {}
    for bench, centre in SWEEP_CASES:
        chosen = [row for row in rows if row["bench"] == bench and row["vcm"] == centre]
        tag = f"{bench}_{centre:.1f}".replace(".", "p")
        for label in ("line", "sinc1", "sinc3"):
            figures[f"{tag}_{label}_worst_db"] = min(row[f"{label}_db"] for row in chosen)
    return figures


# BENCH
def sign_off_run():
    folder = os.environ.get("SIGNOFF_DIR") or ""
    header = os.environ.get("SIGNOFF_HEADER") or ""
    netlist = os.environ.get("SIGNOFF_NETLIST") or ""
    vdd = float(os.environ.get("SIGNOFF_VDD") or "nan")
    if not folder or not os.path.isfile(header) or not os.path.isfile(netlist) or math.isnan(vdd):
        raise ModelError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    return folder, header, netlist, vdd


def bench(workers=2):
    """The model bench: fit at each centre, then the model's and the transistors' CMRR."""
    folder, header, netlist, vdd = sign_off_run()
    figures = {}
    deltas = []
    for centre in CENTRES:
        runs = edge_runs(folder, header, netlist, centre, False, workers)
        tones = tone_runs(folder, header, netlist, centre, False, workers)
        params, residue = fit_centre(folder, centre, runs, tones, vdd, False)
        write_values(os.path.join(folder, f"fit_{centre:.2f}.params"), params)
        model_db, model_vv = model_cmrr(folder, params, centre, vdd)
        spice_db, spice_vv = transistor_cmrr(folder, header, netlist, centre, vdd)
        tag = f"{centre:.1f}".replace(".", "p")
        figures[f"cmrr_model_db_{tag}"] = model_db
        figures[f"cmrr_transistor_db_{tag}"] = spice_db
        figures[f"gain_model_vv_{tag}"] = model_vv
        figures[f"gain_transistor_vv_{tag}"] = spice_vv
        figures[f"ron_in_ohm_{tag}"] = float(np.mean([params[f"ron_in_{leg}{phase}"][0] for leg in "ab" for phase in (1, 2)]))
        figures[f"fit_static_uv_{tag}"] = residue["static_error_uv"]
        figures[f"fit_tone_uv_{tag}"] = residue["tone_error_uv"]
        deltas.append(abs(model_db - spice_db))
        # With 40 mV held at the higher common mode, CH_IN's on-resistance against the common
        # mode sets the figure; printed beside the judged figure, and not judged.
        if centre == max(CENTRES):
            loaded_model, _ = model_cmrr(folder, params, centre, vdd, HELD)
            loaded_spice, _ = transistor_cmrr(folder, header, netlist, centre, vdd, HELD)
            figures[f"cmrr_loaded_model_db_{tag}"] = loaded_model
            figures[f"cmrr_loaded_transistor_db_{tag}"] = loaded_spice
    figures["cmrr_delta_db"] = max(deltas)
    return figures


# HELD-ASIDE CASES
# Cases that no fit run uses. The fit's decks run at N = 20 with the 20 kHz tone, and the model
# bench compares the same line, so its agreement could come from the fit itself. Here the model
# is fitted at vcm 1.4 V as the sweeps fit it, and compared at another ratio and another tone.
HOLDOUT_CENTRE = 1.4
HOLDOUT_CASES = ((7, 20e3), (2, 10e3))  # N = 30 with 20 kHz, N = 20 with 10 kHz


def holdout(workers=3):
    """The model's and the transistors' CMRR at the held-aside cases, at one corner and sample."""
    folder, header, netlist, vdd = sign_off_run()
    centre = HOLDOUT_CENTRE
    runs = edge_runs(folder, header, netlist, centre, False, workers)
    tones = tone_runs(folder, header, netlist, centre, False, workers)
    params, residue = fit_centre(folder, centre, runs, tones, vdd, False)
    write_values(os.path.join(folder, f"fit_{centre:.2f}.params"), params)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        spice = list(pool.map(lambda case: transistor_cmrr(folder, header, netlist, centre, vdd, 0.0, *case),
                              HOLDOUT_CASES))
    figures = {}
    for (divcode, frequency), (spice_db, spice_vv) in zip(HOLDOUT_CASES, spice):
        model_db, model_vv = model_cmrr(folder, params, centre, vdd, 0.0, divcode, frequency)
        tag = case_tag(divcode, frequency)
        figures[f"cmrr_model_db_{tag}"] = model_db
        figures[f"cmrr_transistor_db_{tag}"] = spice_db
        figures[f"delta_db_{tag}"] = model_db - spice_db
        figures[f"gain_model_vv_{tag}"] = model_vv
        figures[f"gain_transistor_vv_{tag}"] = spice_vv
    figures["fit_static_uv"] = residue["static_error_uv"]
    figures["fit_tone_uv"] = residue["tone_error_uv"]
    figures["holdout_delta_db"] = max(abs(figures[f"delta_db_{case_tag(*case)}"]) for case in HOLDOUT_CASES)
    return figures


def main(argv):
    commands = {"bench": bench, "sweeps": sweeps, "holdout": holdout}
    if len(argv) != 1 or argv[0] not in commands:
        raise ModelError("usage: python -m wimshunt.model bench|sweeps|holdout")
    for name, value in commands[argv[0]]().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, measure.MeasureError) as error:
        print(f"model error: {error}", file=sys.stderr)
        sys.exit(1)

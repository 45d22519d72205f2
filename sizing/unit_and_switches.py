import argparse
from pathlib import Path

import numpy as np

from tables import ROOT, NOTICE, run_ngspice

RESULTS = ROOT / "sizing" / "results"

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", avdd=3.3, temp=27),
    "slow_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", avdd=3.0, temp=-40),
    "fast_hot": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", avdd=3.6, temp=125),
}

# RHIGH UNIT
UNIT_OHMS = 100e3
SHEET_OHMS = 1360.0
HEAD_OHM_METRES = 80e-6       # rzspec of the kit's rhigh, one head at each end
WIDTH_LOSS = 0.08             # drawn minus electrical width, um, from the kit's r_dc
UNIT_WIDTHS = [1.0, 1.5, 2.0, 2.5, 3.0, 4.0]
UNIT_SEEDS = [11, 12]
UNIT_COPIES = 200
UNIT_TARGET = 0.25            # percent

# SWITCHES
SWITCH_WIDTHS = np.round(0.3 * 1.2 ** np.arange(33), 2)
PROBE = 1e-3
INPUT_RANGE = (0.0, 1.55)          # 1.5 V common mode plus the 50 mV full scale
OUTPUT_SWING = 0.55
RIN_OHMS = 50e3
RON_TRACK_LIMIT = 100.0            # the plan's 50 Ohm asks for a 71 um CH_IN, see the design notes
RON_INPUT_LIMIT = 250.0
RATIO = 20


def unit_length(width):
    """Drawn length in um of a 100 kOhm rhigh unit of the given drawn width in um."""
    heads = 2 * HEAD_OHM_METRES / (width * 1e-6)
    return (UNIT_OHMS - heads) * (width - WIDTH_LOSS) / SHEET_OHMS


def unit_deck(seed):
    lines = ["* rhigh unit mismatch", ".lib cornerRES.lib res_typ_mismatch", ".temp 27",
             f".option seed={seed}"]
    probes = []
    for i, width in enumerate(UNIT_WIDTHS):
        length = unit_length(width)
        for k in range(UNIT_COPIES):
            name = f"{i}_{k}"
            lines += [f"v{name} a{name} 0 1", f"xr{name} a{name} 0 0 rhigh w={width}u l={length:.3f}u"]
            probes.append(f"i(v{name})")
    saves = [p[2:-1] + "#branch" for p in probes]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves), "op", "wrdata DATAFILE " + " ".join(probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_sigmas(resistance):
    """Relative sigma in percent of each row of resistances (width by copy)."""
    resistance = np.asarray(resistance, dtype=float)
    if resistance.ndim != 2 or resistance.shape[1] < 10 or not np.all(resistance > 0):
        raise ValueError("need positive resistances, at least 10 copies a width")
    return 100 * np.std(resistance, axis=1, ddof=1) / np.mean(resistance, axis=1)


def pelgrom(widths, lengths, sigmas):
    """Least-squares A in sigma = A / sqrt(W L), percent um."""
    inverse_root_area = 1 / np.sqrt(np.asarray(widths) * np.asarray(lengths))
    return float(np.dot(inverse_root_area, sigmas) / np.dot(inverse_root_area, inverse_root_area))


def size_unit(scratch):
    resistance = np.zeros((len(UNIT_WIDTHS), 0))
    for seed in UNIT_SEEDS:
        data = run_ngspice(scratch, f"unit_seed{seed}", unit_deck(seed))
        draw = np.array([[1 / abs(data[f"i(v{i}_{k})"][0]) for k in range(UNIT_COPIES)]
                         for i in range(len(UNIT_WIDTHS))])
        resistance = np.hstack([resistance, draw])
    if np.ptp(resistance[0]) == 0:
        raise RuntimeError("rhigh mismatch not applied, every copy is equal")
    lengths = [unit_length(w) for w in UNIT_WIDTHS]
    sigmas = unit_sigmas(resistance)
    coefficient = pelgrom(UNIT_WIDTHS, lengths, sigmas)
    rows = [(w, l, w * l, np.mean(r) / 1e3, s, r.size)
            for w, l, r, s in zip(UNIT_WIDTHS, lengths, resistance, sigmas)]
    write_csv("rhigh_unit_mc.csv",
              f"rhigh 100 kOhm unit, res_typ_mismatch, 27 C, seeds {UNIT_SEEDS}, "
              f"fit sigma = {coefficient:.3f} % um / sqrt(W L)",
              ["w_um", "l_um", "area_um2", "r_kohm", "sigma_percent", "samples"],
              rows, ["%.2f", "%.2f", "%.1f", "%.3f", "%.4f", "%d"])

    # smallest width on a 0.25 um grid whose fitted sigma meets the target
    for width in np.arange(1.0, 6.01, 0.25):
        if coefficient / np.sqrt(width * unit_length(width)) <= UNIT_TARGET:
            break
    return coefficient, width, unit_length(width)


def capacitance_deck(corner, width, length):
    settings = CORNERS[corner]
    lines = [f"* rhigh unit capacitance {corner}", f".lib cornerRES.lib {settings['res']}",
             f".temp {settings['temp']}", "vt t 0 dc 0 ac 1",
             f"xr t t 0 rhigh w={width}u l={length:.3f}u",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save vt#branch", "ac lin 1 1e5 1e5", "let c = -imag(vt#branch) / (2 * pi * 1e5)",
             "wrdata DATAFILE c", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_capacitance(scratch, width, length):
    """Capacitance of one unit to its body at each corner, F."""
    return {corner: float(run_ngspice(scratch, f"unit_cap_{corner}",
                                      capacitance_deck(corner, width, length))["c"][0])
            for corner in CORNERS}


# SWITCH CONDUCTANCE
def conductance_deck(corner):
    settings = CORNERS[corner]
    avdd = settings["avdd"]
    lines = [f"* switch conductance {corner}", f".lib cornerMOShv.lib {settings['mos']}",
             f".temp {settings['temp']}", f"vdd avdd 0 {avdd}", "vx x 0 0"]
    probes = []
    for i, width in enumerate(SWITCH_WIDTHS):
        lines += [f"vpn{i} dn{i} x {PROBE}", f"xn{i} dn{i} avdd x 0 sg13_hv_nmos w={width}u l=0.45u",
                  f"vpp{i} dp{i} x {PROBE}", f"xp{i} dp{i} 0 x avdd sg13_hv_pmos w={width}u l=0.4u"]
        probes += [f"i(vpn{i})", f"i(vpp{i})"]
    saves = [p[2:-1] + "#branch" for p in probes]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves), f"dc vx 0 {avdd} 0.01",
              "wrdata DATAFILE " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_conductance(scratch, corner):
    data = run_ngspice(scratch, f"switch_{corner}", conductance_deck(corner))
    voltage = data["v-sweep"]
    nmos = np.array([np.abs(data[f"i(vpn{i})"]) / PROBE for i in range(len(SWITCH_WIDTHS))])
    pmos = np.array([np.abs(data[f"i(vpp{i})"]) / PROBE for i in range(len(SWITCH_WIDTHS))])
    return voltage, nmos, pmos


def ron_extremes(voltage, nmos, pmos, low, high):
    """Largest and smallest Ron over [low, high] of every (wn, wp) pair of the width grid."""
    keep = (voltage >= low - 1e-9) & (voltage <= high + 1e-9)
    ron = 1 / (nmos[:, None, keep] + pmos[None, :, keep])
    return ron.max(axis=2), ron.min(axis=2)


def tracking_error(input_max, input_min, feedback_max, feedback_min, ratio=RATIO):
    """Worst |Ron_in(v) - Ron_fb(v')/ratio| over both ranges, from each switch's extremes."""
    return np.maximum(np.abs(input_max - feedback_min / ratio), np.abs(feedback_max / ratio - input_min))


def size_switches(conductance, input_top=INPUT_RANGE[1], track_limit=RON_TRACK_LIMIT):
    """Smallest CH_IN, then smallest CH_FB, on the width grid that meet both Ron limits."""
    area = 0.45 * SWITCH_WIDTHS[:, None] + 0.4 * SWITCH_WIDTHS[None, :]
    feasible = np.ones((len(SWITCH_WIDTHS),) * 4, dtype=bool)
    for corner, (voltage, nmos, pmos) in conductance.items():
        vocm = CORNERS[corner]["avdd"] / 2
        in_max, in_min = ron_extremes(voltage, nmos, pmos, INPUT_RANGE[0], input_top)
        fb_max, fb_min = ron_extremes(voltage, nmos, pmos, vocm - OUTPUT_SWING, vocm + OUTPUT_SWING)
        error = tracking_error(in_max[:, :, None, None], in_min[:, :, None, None],
                               fb_max[None, None], fb_min[None, None])
        feasible &= (error <= track_limit) & (in_max[:, :, None, None] <= RON_INPUT_LIMIT)
    if not feasible.any():
        return None
    cost = (area[:, :, None, None] * 1e3 + area[None, None]).astype(float)
    cost[~feasible] = np.inf
    i, j, k, m = np.unravel_index(np.argmin(cost), cost.shape)
    return tuple(float(SWITCH_WIDTHS[n]) for n in (i, j, k, m))


# CHOPPER CHECK
def chopper_deck(corner, sizes):
    settings = CORNERS[corner]
    avdd = settings["avdd"]
    vocm = avdd / 2
    wn_in, wp_in, wn_fb, wp_fb = sizes
    chopper = ROOT / "spice" / "wimshunt_chopper.spice"
    lines = [f"* chopper on-resistance {corner}", f".lib cornerMOShv.lib {settings['mos']}",
             f".include {chopper}", f".temp {settings['temp']}", f"vdd avdd 0 {avdd}",
             "vx x 0 0", f"bfb f 0 v = {vocm - OUTPUT_SWING} + v(x) * {2 * OUTPUT_SWING / INPUT_RANGE[1]}",
             "vpi yi x 1m", "vpf yf f 1m",
             f"xin x x yi x avdd 0 0 avdd avdd 0 wimshunt_chopper wn={wn_in}u wp={wp_in}u",
             f"xfb f f yf f avdd 0 0 avdd avdd 0 wimshunt_chopper wn={wn_fb}u wp={wp_fb}u",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save x f vpi#branch vpf#branch", f"dc vx {INPUT_RANGE[0]} {INPUT_RANGE[1]} 0.02",
             "wrdata DATAFILE v(x) v(f) i(vpi) i(vpf)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_chopper(scratch, sizes):
    rows, summary = [], []
    for corner in CORNERS:
        data = run_ngspice(scratch, f"chopper_{corner}", chopper_deck(corner, sizes))
        ron_in = PROBE / np.abs(data["i(vpi)"])
        ron_fb = PROBE / np.abs(data["i(vpf)"])
        error = tracking_error(ron_in.max(), ron_in.min(), ron_fb.max(), ron_fb.min())
        summary.append((corner, ron_in.min(), ron_in.max(), ron_fb.min(), ron_fb.max(), error))
        rows += [(corner, a, b, c, d) for a, b, c, d in zip(data["v(x)"], ron_in, data["v(f)"], ron_fb)]
    write_csv("chopper_ron.csv",
              f"wimshunt_chopper on-resistance, CH_IN wn {sizes[0]} wp {sizes[1]}, "
              f"CH_FB wn {sizes[2]} wp {sizes[3]} um",
              ["corner", "v_in", "ron_in_ohm", "v_fb", "ron_fb_ohm"],
              rows, ["%s", "%.3f", "%.2f", "%.3f", "%.1f"])
    return summary


def mismatch_deck(sizes, seed, copies):
    wn_in, wp_in, wn_fb, wp_fb = sizes
    vocm = CORNERS["tt"]["avdd"] / 2
    lines = ["* switch on-resistance mismatch", ".lib cornerMOShv.lib mos_tt_mismatch", ".temp 27",
             f".option seed={seed}", "vdd avdd 0 3.3", f"vm m 0 {vocm}", "vl l 0 0", f"vh h 0 {INPUT_RANGE[1]}"]
    probes = []
    for k in range(copies):
        for name, node, wn, wp in (("l", "l", wn_in, wp_in), ("h", "h", wn_in, wp_in), ("f", "m", wn_fb, wp_fb)):
            lines += [f"vp{name}{k} y{name}{k} {node} {PROBE}",
                      f"xn{name}{k} y{name}{k} avdd {node} 0 sg13_hv_nmos w={wn}u l=0.45u",
                      f"xp{name}{k} y{name}{k} 0 {node} avdd sg13_hv_pmos w={wp}u l=0.4u"]
            probes.append(f"i(vp{name}{k})")
    saves = [p[2:-1] + "#branch" for p in probes]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves), "op", "wrdata DATAFILE " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_mismatch(scratch, sizes, seed=21, copies=100):
    """Relative sigma of Ron: CH_IN at both ends of the input range, CH_FB at VOCM, tt."""
    data = run_ngspice(scratch, "switch_mismatch", mismatch_deck(sizes, seed, copies))
    sigmas = {}
    for name in ("l", "h", "f"):
        ron = np.array([PROBE / abs(data[f"i(vp{name}{k})"][0]) for k in range(copies)])
        if np.ptp(ron) == 0:
            raise RuntimeError("MOS mismatch not applied, every copy is equal")
        sigmas[name] = (float(np.mean(ron)), float(np.std(ron, ddof=1) / np.mean(ron)))
    return sigmas


def write_csv(name, conditions, header, rows, formats):
    RESULTS.mkdir(parents=True, exist_ok=True)
    with open(RESULTS / name, "w") as table:
        table.write(NOTICE.replace("tables.py", "unit_and_switches.py") + "\n")
        table.write(f"# {conditions}\n")
        table.write(",".join(header) + "\n")
        for row in rows:
            table.write(",".join(f % v for f, v in zip(formats, row)) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--scratch", default=str(ROOT / "build" / "sizing_unit"))
    scratch = Path(parser.parse_args().scratch)

    coefficient, width, length = size_unit(scratch)
    print(f"rhigh unit: sigma = {coefficient:.3f} % um / sqrt(W L), "
          f"chosen w = {width:.2f} um, l = {length:.2f} um, "
          f"sigma {coefficient / np.sqrt(width * length):.3f} %")
    capacitance = unit_capacitance(scratch, width, length)
    print("unit capacitance to body, fF: " +
          ", ".join(f"{corner} {value * 1e15:.2f}" for corner, value in capacitance.items()))

    conductance = {corner: gate_conductance(scratch, corner) for corner in CORNERS}
    sizes = size_switches(conductance)
    if sizes is None:
        raise SystemExit("no switch sizes on the grid meet the Ron limits")
    print("CH_IN wn {} wp {} um, CH_FB wn {} wp {} um".format(*sizes))
    print(f"{'corner':10s} {'Ron_in min':>10s} {'max':>7s} {'Ron_fb min':>10s} {'max':>7s} {'track':>7s}")
    for corner, a, b, c, d, e in check_chopper(scratch, sizes):
        print(f"{corner:10s} {a:10.1f} {b:7.1f} {c:10.0f} {d:7.0f} {e:7.1f}")

    sigmas = switch_mismatch(scratch, sizes)
    for label, name in (("CH_IN at 0 V", "l"), ("CH_IN at 1.55 V", "h"), ("CH_FB at VOCM", "f")):
        print(f"Ron mismatch {label}: mean {sigmas[name][0]:.1f} Ohm, sigma {sigmas[name][1] * 100:.2f} %")

    # trade of CH_IN size against the tracking limit and the input range
    print("trade: input top V, tracking limit Ohm, CH_IN wn wp, CH_FB wn wp (um)")
    for input_top in (1.5, 1.55, 1.6):
        for limit in (50, 75, 100, 150):
            print(f"  {input_top:.2f} {limit:4d}", size_switches(conductance, input_top, limit))

import math
import os
import sys

import numpy as np

class MeasureError(Exception):
    pass


# TIMELINES
# The decks in benches/ release reset at 0.25 us, midway between two rising CLK edges. The
# divider's synchroniser takes two CLK periods and its count half a chopping period, so the
# first chopping edge falls at 6.25 us for N = 20. Every window starts on that edge, so that
# each holds whole half periods with their edges, and none the static phase before it.
# Windows are one chopping period, the first ending at the step and the second at the end
# of the run. The rejection window is the shortest that holds whole tone periods and whole
# chopping periods (one tone period of five chopping periods at N = 20 and 20 kHz), and the
# gain's first window is its last chopping period.
CLOCK_PERIOD = 500e-9
CHOP_PERIOD = 20 * CLOCK_PERIOD
DIVCODE = 2
TONE_HZ = 20e3
TONE_PEAK = 0.1
STEP_VOLTS = 0.04
RAIL_MARGIN = 0.3

RESET_RELEASE = 0.25e-6
STEP_RAMP = 1e-6
STEP_SETTLED = 3e-6  # after the ramp, gain within 1e-5
STARTUP_RELEASE = 20e-6
# The rejection decks' chain of tone periods stops at the same count.
MOST_TONE_PERIODS = 8
WHOLE = 1e-6  # relative


def first_edge(period=CHOP_PERIOD):
    """First chopping edge after the reset release: synchroniser, then half a period of count."""
    return RESET_RELEASE + 2 * CLOCK_PERIOD + period / 2


def tone_window(period=CHOP_PERIOD, frequency=TONE_HZ, settling=0):
    """Rejection window from the first chopping edge, or settling whole chopping periods after
    it: the fewest tone periods that hold a whole number of chopping periods."""
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(period) and period > 0):
        raise MeasureError(f"no rejection window for a tone of {frequency:g} Hz and a chopping period of {period:g} s")
    cycles = 1 / (frequency * period)
    for tones in range(1, MOST_TONE_PERIODS + 1):
        if abs(tones * cycles - round(tones * cycles)) < WHOLE * tones * cycles and round(tones * cycles) >= 1:
            start = first_edge(period) + settling * period
            return start, start + tones / frequency
    raise MeasureError(f"{frequency:g} Hz and a chopping period of {period * 1e6:g} us share no whole window "
                       f"within {MOST_TONE_PERIODS} tone periods")


FIRST_EDGE = first_edge()
CURRENT_WINDOW = (FIRST_EDGE, FIRST_EDGE + 2 * CHOP_PERIOD)


def step_times(bench, period=CHOP_PERIOD, frequency=TONE_HZ, settling=0):
    """Step time and end of run of a bench at a chopping period and, for rejection, a tone."""
    step = tone_window(period, frequency, settling)[1] if bench in ("cmrr", "psrr") else first_edge(period) + period
    return step, step + STEP_RAMP + STEP_SETTLED + period


def chop_period(code):
    """Chopping period for a DIV code: N = 16 + 2 DIV, codes 9 to 15 give 32."""
    if code != int(code) or not 0 <= code <= 15:
        raise MeasureError(f"DIV code {code} is not an integer from 0 to 15")
    return min(16 + 2 * int(code), 32) * CLOCK_PERIOD


def step_windows(bench, period=CHOP_PERIOD, frequency=TONE_HZ, settling=0):
    step, stop = step_times(bench, period, frequency, settling)
    return (step - period, step), (stop - period, stop)


def run_case(environ):
    """DIV code and tone frequency of a run, from SIGNOFF_DIVCODE and SIGNOFF_FREQUENCY.

    signoff sets them for --at divcode and --at frequency. Either one unset takes the deck's own
    default (DIV = 2 and 20 kHz, as every deck in benches/ has it). One that is set must read as
    a plain number: "10k" is a number to ngspice but not here, and fails."""
    case = []
    for name, default in (("SIGNOFF_DIVCODE", DIVCODE), ("SIGNOFF_FREQUENCY", TONE_HZ)):
        text = environ.get(name, "")
        try:
            value = float(text) if text else default
        except ValueError:
            raise MeasureError(f"{name} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {text!r}, not a finite number")
        case.append(value)
    chop_period(case[0])
    if case[1] <= 0:
        raise MeasureError(f"SIGNOFF_FREQUENCY is {case[1]:g}, not a tone")
    return case[0], case[1]


def run_settling(environ):
    """Whole chopping periods between the first chopping edge and the rejection window, from
    SIGNOFF_SETTLING (the high-side variant's corners set it), 0 where it is unset."""
    text = environ.get("SIGNOFF_SETTLING", "")
    try:
        value = float(text) if text else 0.0
    except ValueError:
        raise MeasureError(f"SIGNOFF_SETTLING is {text!r}, not a number") from None
    if not (math.isfinite(value) and value == int(value) and 0 <= value <= 4):
        raise MeasureError(f"SIGNOFF_SETTLING is {text!r}, not a whole number of periods from 0 to 4")
    return int(value)


# Printed where a check fails, so that a dead or latched circuit never passes a row.
FAILING = {"offset_uv": 1000.0, "cmrr_db": 0.0, "psrr_db": 0.0, "gain_vv": 0.0, "settle_us": 1000.0, "sample_error_pct": 100.0,
           "recovery_us": 1000.0}


# READING
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing simulation output {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line") from None
    if not header or not rows:
        raise MeasureError(f"{path}: no data")
    widths = {len(row) for row in rows}
    if widths != {len(header)}:
        raise MeasureError(f"{path}: rows of {sorted(widths)} columns under a header of {len(header)}")
    table = np.array(rows)
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    result = {"time": table[:, 0]}
    for name in names:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name}")
        result[name] = columns[name.lower()]
    if np.any(np.diff(result["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return result


# SIGNAL MEASURES
def _window(t, y, t0, t1):
    # wrdata prints times to 11 digits, so a run's last point can read a few parts in 1e11
    # short of the stop time that the deck computed, and the last window ends there
    if t[-1] < t1 <= t[-1] * (1 + 1e-10):
        t1 = t[-1]
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"window {t0:g} to {t1:g} s outside the run, {t[0]:g} to {t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return tw, yw


def mean_over(t, y, t0, t1):
    """Time average over [t0, t1], trapezoidal on the simulator's own time points."""
    tw, yw = _window(t, y, t0, t1)
    return np.trapezoid(yw, tw) / (t1 - t0)


def line_phasor(t, y, freq, t0, t1):
    """Complex peak amplitude of the component at freq over [t0, t1], phase against t = 0."""
    tw, yw = _window(t, y, t0, t1)
    return 2.0 * np.trapezoid(yw * np.exp(-2j * math.pi * freq * tw), tw) / (t1 - t0)


def line_amplitude(t, y, freq, t0, t1):
    """Peak amplitude of the component at freq over [t0, t1], as a spectrum analyser's line."""
    return abs(line_phasor(t, y, freq, t0, t1))


def rising_edges(t, y, level, t0=None, t1=None):
    """Times at which y crosses level upwards, interpolated between time points."""
    below = y[:-1] < level
    above = y[1:] >= level
    index = np.nonzero(below & above)[0]
    times = t[index] + (level - y[index]) * (t[index + 1] - t[index]) / (y[index + 1] - y[index])
    if t0 is not None:
        times = times[times >= t0]
    if t1 is not None:
        times = times[times <= t1]
    return times


def rails_kept(t, outputs, vdd, t0, t1, margin=RAIL_MARGIN):
    inside = (t >= t0) & (t <= t1)
    return all(np.min(y[inside]) >= margin and np.max(y[inside]) <= vdd - margin for y in outputs)


def period_means(t, y, t_start, t_end, period=CHOP_PERIOD, step=None):
    """Running mean over one period, evaluated every step from t_start + period to t_end."""
    step = step or period / 20
    ends = np.arange(t_start + period, t_end + step / 2, step)
    ends = ends[ends <= t[-1]]
    means = np.array([mean_over(t, y, end - period, end) for end in ends])
    return ends, means


def settled_from(ends, good):
    """First end time from which every later sample is good, or None."""
    if len(good) == 0 or not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    return ends[first]


# BENCH FIGURES
def _differential(data):
    return data["v(outp)"] - data["v(outn)"]


def _shunt(data):
    return data["v(shp)"] - data["v(shn)"]


def step_input(data, bench, period=CHOP_PERIOD, frequency=TONE_HZ, settling=0):
    """Input step between the bench's two windows, the divisor of every gain."""
    (a0, a1), (b0, b1) = step_windows(bench, period, frequency, settling)
    t = data["time"]
    vin = _shunt(data)
    d_in = mean_over(t, vin, b0, b1) - mean_over(t, vin, a0, a1)
    if abs(d_in) < 1e-3:
        raise MeasureError(f"input step of {d_in:g} V is too small to measure a gain")
    return d_in


def step_gain(data, bench, period=CHOP_PERIOD, frequency=TONE_HZ, settling=0):
    (a0, a1), (b0, b1) = step_windows(bench, period, frequency, settling)
    t = data["time"]
    out = _differential(data)
    d_out = mean_over(t, out, b0, b1) - mean_over(t, out, a0, a1)
    return d_out / step_input(data, bench, period, frequency, settling)


def loop_checks(data, bench, vdd, gain, period=CHOP_PERIOD, frequency=TONE_HZ, settling=0):
    """The checks that every rejection and offset run must pass before its figure counts."""
    t = data["time"]
    start = (step_windows(bench, period)[0][0] if bench not in ("cmrr", "psrr")
             else tone_window(period, frequency, settling)[0])
    end = t[-1]
    edges = rising_edges(t, data["ph1"], vdd / 2, start, end)
    # a window of k whole periods holds k rising edges, or k - 1 where two fall on its ends
    expected = int((end - start) / period) - 1
    failures = []
    if not 0.9 * 20 <= gain <= 1.1 * 20:
        failures.append(f"gain {gain:.4g}")
    if not rails_kept(t, (data["v(outp)"], data["v(outn)"]), vdd, start, end):
        failures.append("an output within 0.3 V of a rail")
    if len(edges) < expected:
        failures.append(f"{len(edges)} ph1 edges where {expected} were due")
    return failures, len(edges)


def figures_dc(data, vdd, period=CHOP_PERIOD):
    gain = step_gain(data, "dc", period)
    failures, edges = loop_checks(data, "dc", vdd, gain, period)
    (a0, a1), _ = step_windows("dc", period)
    t = data["time"]
    out_zero = mean_over(t, _differential(data), a0, a1)
    in_zero = mean_over(t, _shunt(data), a0, a1)
    offset = out_zero / gain - in_zero
    figures = {"gain_vv": gain, "offset_uv": offset * 1e6, "ph1_edges": edges}
    if failures:
        figures["offset_uv"] = FAILING["offset_uv"]
    return figures, failures


def figures_rejection(data, vdd, bench, period=CHOP_PERIOD, frequency=TONE_HZ, settling=0):
    gain = step_gain(data, bench, period, frequency, settling)
    failures, edges = loop_checks(data, bench, vdd, gain, period, frequency, settling)
    t = data["time"]
    line = line_amplitude(t, _differential(data), frequency, *tone_window(period, frequency, settling))
    name = f"{bench}_db"
    rejection = 20 * math.log10(abs(gain) * TONE_PEAK / max(line, 1e-15))
    figures = {name: rejection, "gain_vv": gain, "line_uv": line * 1e6, "ph1_edges": edges}
    if failures:
        figures[name] = FAILING[name]
    return figures, failures


def figures_function(data, vdd):
    t = data["time"]
    gain = step_gain(data, "function")
    failures, edges = loop_checks(data, "function", vdd, gain)
    # edges from the first measurement window on, after power-up and reset
    start = step_windows("function")[0][0]
    ph1 = rising_edges(t, data["ph1"], vdd / 2, start)
    clock = rising_edges(t, data["v(clk)"], data["dvdd"] / 2, start)
    if len(ph1) < 2:
        raise MeasureError(f"only {len(ph1)} rising ph1 edges, no chopping period to count")
    per_period = [np.count_nonzero((clock > a) & (clock <= b)) for a, b in zip(ph1[:-1], ph1[1:])]
    # every chopper's ph1 must toggle as often as CH_FB's
    switching = 1 + sum(len(rising_edges(t, data[line], vdd / 2, start)) == len(ph1) for line in OTHER_CHOPPERS)
    if switching < 1 + len(OTHER_CHOPPERS):
        failures.append(f"{switching} of {1 + len(OTHER_CHOPPERS)} choppers switch with CH_FB")
    figures = {"gain_vv": gain, "sampled_gain_vv": sampled_gain(data, "function"),
               "ph1_edges": len(ph1), "chop_ratio": min(per_period), "chop_ratio_max": max(per_period),
               "choppers_switching": switching}
    figures.update(sample_figures(sample_errors(data, "function", vdd)))
    figures.update(phase_timing(data, vdd, step_windows("function")))
    if failures:
        figures["gain_vv"] = FAILING["gain_vv"]
        figures["sampled_gain_vv"] = FAILING["gain_vv"]
        figures["sample_error_pct"] = FAILING["sample_error_pct"]
    return figures, failures


# PHASE TIMING
def falling_edges(t, y, level, t0=None, t1=None):
    """Times at which y crosses level downwards, interpolated between time points."""
    return rising_edges(t, -y, -level, t0, t1)


def high_fraction(t, y, level, t0, t1):
    """Share of [t0, t1] in which y is above level, with linear interpolation between time points."""
    tw, yw = _window(t, y, t0, t1)
    d = yw - level
    a, b, dt = d[:-1], d[1:], np.diff(tw)
    above = np.where((a >= 0) & (b >= 0), dt, 0.0)
    with np.errstate(divide="ignore", invalid="ignore"):
        leaving = np.where((a >= 0) & (b < 0), dt * a / (a - b), 0.0)
        entering = np.where((a < 0) & (b >= 0), dt * b / (b - a), 0.0)
    return float(np.sum(above + leaving + entering)) / (t1 - t0)


def duty_error(data, lines, level, windows):
    """Worst |high time / period - 0.5| of the lines over windows of whole chopping periods."""
    worst = 0.0
    for line in lines:
        for t0, t1 in windows:
            # a line that never switches reads 0.5
            worst = max(worst, abs(high_fraction(data["time"], data[line], level, t0, t1) - 0.5))
    return worst


def _edges(data, line, direction, level, t0=None, t1=None):
    find = rising_edges if direction == "rise" else falling_edges
    return find(data["time"], data[line], level, t0, t1)


def edge_skew(data, first, second, level, windows):
    """Largest time between each edge of a first line and the nearest edge of the same
    direction on its second line, for the edges inside the windows."""
    worst = 0.0
    for line_a, line_b in zip(first, second):
        for direction in ("rise", "fall"):
            partners = _edges(data, line_b, direction, level)
            for t0, t1 in windows:
                edges = _edges(data, line_a, direction, level, t0, t1)
                if len(edges) == 0 or len(partners) == 0:
                    raise MeasureError(f"no {direction} edges of {line_a} or {line_b} from {t0:g} to {t1:g} s")
                nearest = np.min(np.abs(edges[:, None] - partners[None, :]), axis=1)
                worst = max(worst, float(np.max(nearest)))
    return worst


def dead_times(data, lines, level, windows):
    """Time from each edge that ends a phase to the nearest edge that starts the other, for
    the edges inside the windows; negative where the phases overlap. A phase ends where ph
    falls and phb rises, and starts where ph rises and phb falls."""
    ph1, ph1b, ph2, ph2b = lines
    pairs = [(ph1, "fall", ph2, "rise"), (ph2, "fall", ph1, "rise"), (ph1b, "rise", ph2b, "fall"), (ph2b, "rise", ph1b, "fall")]
    times = []
    for off_line, off_direction, on_line, on_direction in pairs:
        starts = _edges(data, on_line, on_direction, level)
        for t0, t1 in windows:
            ends = _edges(data, off_line, off_direction, level, t0, t1)
            if len(ends) == 0 or len(starts) == 0:
                raise MeasureError(f"no edges of {off_line} or {on_line} from {t0:g} to {t1:g} s")
            gaps = starts[None, :] - ends[:, None]
            times.extend(gaps[np.arange(len(ends)), np.argmin(np.abs(gaps), axis=1)])
    return np.array(times)


def phase_timing(data, vdd, windows):
    """Duty-cycle error of every saved phase line, CH_IN to CH_FB skew and the dead time of
    both, at AVDD/2 over windows of whole chopping periods."""
    level = vdd / 2
    lines = PHASE_LINES["in"] + PHASE_LINES["fb"] + OTHER_CHOPPERS
    for line in lines:
        if not np.all(np.isfinite(data[line])):
            raise MeasureError(f"{line} holds values that are not numbers")
    dead = np.concatenate([dead_times(data, PHASE_LINES[switch], level, windows) for switch in ("in", "fb")])
    return {
        "duty_error": duty_error(data, lines, level, windows),
        "skew_ns": edge_skew(data, PHASE_LINES["in"], PHASE_LINES["fb"], level, windows) * 1e9,
        "dead_min_ns": float(np.min(dead)) * 1e9,
        "dead_max_ns": float(np.max(dead)) * 1e9,
    }


def clock_level(data):
    """CLK threshold, half of the run's DVDD."""
    level = data["dvdd"] / 2
    if not math.isfinite(level) or level <= 0:
        raise MeasureError(f"DVDD of {data['dvdd']:g} V gives no clock threshold")
    return level


def sampled_gain(data, bench, period=CHOP_PERIOD):
    """Gain seen by a converter that samples the differential output at each rising CLK edge,
    its samples averaged over the bench's windows."""
    t = data["time"]
    level = clock_level(data)
    out = _differential(data)
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(data["v(clk)"]))):
        raise MeasureError("the outputs or CLK hold values that are not numbers")
    means = []
    for t0, t1 in step_windows(bench, period):
        instants = rising_edges(t, data["v(clk)"], level, t0, t1)
        # one sample for each clock period of the window
        instants = instants[instants < t1]
        due = int(round((t1 - t0) / CLOCK_PERIOD))
        if len(instants) != due:
            raise MeasureError(f"{len(instants)} rising CLK edges from {t0:g} to {t1:g} s where {due} were due")
        means.append(np.mean(np.interp(instants, t, out)))
    return (means[1] - means[0]) / step_input(data, bench, period)


def sample_errors(data, bench, vdd, period=CHOP_PERIOD):
    """Signed sample / settled mean - 1 of a converter that samples the differential output at
    each rising CLK edge of a half chopping period, one array (half periods by samples) for
    each of the bench's windows. The settled mean is that of the half period's last four
    samples. Half periods are those whose two chopping edges lie inside the window."""
    t = data["time"]
    level = clock_level(data)
    out = _differential(data)
    edges = np.sort(np.concatenate((rising_edges(t, data["ph1"], vdd / 2), falling_edges(t, data["ph1"], vdd / 2))))
    clock = rising_edges(t, data["v(clk)"], level)
    due = int(round(period / 2 / CLOCK_PERIOD))
    errors = []
    for t0, t1 in step_windows(bench, period):
        inside = edges[(edges >= t0) & (edges <= t1)]
        rows = []
        for start, end in zip(inside[:-1], inside[1:]):
            instants = clock[(clock > start) & (clock < end)]
            if len(instants) != due:
                raise MeasureError(f"{len(instants)} rising CLK edges from {start:g} to {end:g} s where {due} were due")
            samples = np.interp(instants, t, out)
            settled = np.mean(samples[-4:])
            if abs(settled) < 1e-3:
                raise MeasureError(f"settled output of {settled:g} V from {start:g} to {end:g} s is too small to compare")
            rows.append(samples / settled - 1.0)
        if not rows:
            raise MeasureError(f"no half chopping period lies inside the window from {t0:g} to {t1:g} s")
        errors.append(np.array(rows))
    return errors


# Samples after each chopping edge that the datasheet tables, and the limit that a host's
# single samples are held to.
TABLED_SAMPLES = ("first", "second", "third")
SAMPLE_WINDOWS = ("low", "high")  # before and after the step
SAMPLE_LIMIT = 0.01


def sample_figures(errors):
    """Figures of the samples from sample_errors, in percent: the worst |error| of any sample,
    the first three samples after the chopping edges, each the signed error of largest size
    over the half periods of a window (low before the step, high after it), and samples_off,
    how many samples from each chopping edge on must be discarded so that every later one lies
    within SAMPLE_LIMIT of the settled mean."""
    worst = np.max(np.abs(np.vstack(errors)), axis=0)
    figures = {"sample_error_pct": float(np.max(worst)) * 100}
    for label, window in zip(SAMPLE_WINDOWS, errors):
        for position, name in enumerate(TABLED_SAMPLES):
            column = window[:, position]
            figures[f"{name}_sample_{label}_pct"] = float(column[np.argmax(np.abs(column))]) * 100
    off = np.nonzero(worst > SAMPLE_LIMIT)[0]
    figures["samples_off"] = 0 if len(off) == 0 else int(off[-1]) + 1
    return figures


def sample_error(data, bench, vdd, period=CHOP_PERIOD):
    """Worst |sample / settled mean - 1|, in percent, over every half period of the windows."""
    return sample_figures(sample_errors(data, bench, vdd, period))["sample_error_pct"]


def figures_current(data, vdd):
    t = data["time"]
    total = -(data["i(vavdd)"] + data["i(vdvdd)"] + data["i(vibias)"])
    figures = {
        "supply_ua": mean_over(t, total, *CURRENT_WINDOW) * 1e6,
        "avdd_ua": -mean_over(t, data["i(vavdd)"], *CURRENT_WINDOW) * 1e6,
        "dvdd_ua": -mean_over(t, data["i(vdvdd)"], *CURRENT_WINDOW) * 1e6,
    }
    return figures, []


def startup_time(data, vdd, target=20 * STEP_VOLTS):
    """First time from which the period mean stays within 1 % of target, the output common
    mode within 50 mV of AVDD/2 and ph1 toggles; None if the run never gets there."""
    t = data["time"]
    ends, diff = period_means(t, _differential(data), STARTUP_RELEASE, t[-1])
    _, common = period_means(t, (data["v(outp)"] + data["v(outn)"]) / 2, STARTUP_RELEASE, t[-1])
    edges = rising_edges(t, data["ph1"], vdd / 2)
    toggling = np.array([np.count_nonzero((edges > end - CHOP_PERIOD * 1.5) & (edges <= end)) >= 1 for end in ends])
    good = (np.abs(diff - target) <= 0.01 * target) & (np.abs(common - vdd / 2) <= 0.05) & toggling
    return settled_from(ends, good)


def figures_startup(runs, vdd):
    times = []
    failures = []
    for label, data in runs:
        settled = startup_time(data, vdd)
        if settled is None:
            failures.append(f"{label} never settled")
        else:
            times.append(settled)
    figures = {"settle_us": FAILING["settle_us"] if failures else max(times) * 1e6}
    return figures, failures


# OVER-RANGE
# The overrange deck holds +40 mV, ramps to its over-range level from the third chopping edge
# over 1 us, holds it for 20 us and ramps back over 1 us. The mean before is that of the
# chopping period before the ramp, and recovery is timed from the end of the return. The
# running mean spans one chopping period, so a loop that recovered at once still reads
# about one period. It is evaluated every 0.1 us.
OVERRANGE_START = FIRST_EDGE + 2 * CHOP_PERIOD
OVERRANGE_LENGTH = 20e-6
OVERRANGE_RETURN = OVERRANGE_START + 2 * STEP_RAMP + OVERRANGE_LENGTH
OVERRANGE_BEFORE = (OVERRANGE_START - CHOP_PERIOD, OVERRANGE_START)
RECOVERY_BAND = 0.01
# A loop node whose period mean at the end lies more than 10 mV from its mean before, or
# within 50 mV of a rail, is latched. The settled nodes return to well under 1 mV.
LATCH_TOLERANCE = 0.01
LATCH_RAIL = 0.05
LOOP_NODES = ["j1", "j2", "g1", "g2", "f1", "f2", "o1", "o2", "x1", "x2", "sense", "cmc"]


def recovery_time(t, y, target, t_return, t_end, band=RECOVERY_BAND, period=CHOP_PERIOD):
    """Time from t_return until the running period mean stays within band of target; None
    unless it has stayed there for at least the last period before t_end."""
    # a finer grid than the running means elsewhere, since recovery is a time
    ends, means = period_means(t, y, t_return - period, t_end, period, period / 100)
    settled = settled_from(ends, np.abs(means - target) <= band * abs(target))
    if settled is None or settled > t_end - period:
        return None
    return settled - t_return


def latched_nodes(data, vdd, before, end):
    """Shift of each loop node's period mean from before to the end, and the nodes that are
    latched: shifted by more than the tolerance, or at a rail at the end."""
    t = data["time"]
    shifts = {}
    latched = []
    for node in LOOP_NODES:
        if not np.all(np.isfinite(data[node])):
            raise MeasureError(f"{node} holds values that are not numbers")
        at_end = mean_over(t, data[node], *end)
        shifts[node] = at_end - mean_over(t, data[node], *before)
        if abs(shifts[node]) > LATCH_TOLERANCE or not LATCH_RAIL <= at_end <= vdd - LATCH_RAIL:
            latched.append(node)
    return shifts, latched


def figures_overrange(data, vdd):
    t = data["time"]
    out = _differential(data)
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(data["ph1"]))):
        raise MeasureError("the outputs or ph1 hold values that are not numbers")
    end = (t[-1] - CHOP_PERIOD, t[-1])
    if end[0] < OVERRANGE_RETURN:
        raise MeasureError(f"the run ends at {t[-1]:g} s, less than a chopping period after the return")
    vin = _shunt(data)
    in_before = mean_over(t, vin, *OVERRANGE_BEFORE)
    if abs(in_before) < 1e-3:
        raise MeasureError(f"shunt voltage of {in_before:g} V before the over-range is too small to measure a gain")
    before = mean_over(t, out, *OVERRANGE_BEFORE)
    gain = before / in_before
    held = mean_over(t, vin, OVERRANGE_START + STEP_RAMP, OVERRANGE_START + STEP_RAMP + OVERRANGE_LENGTH)
    failures = []
    if not 0.9 * 20 <= gain <= 1.1 * 20:
        failures.append(f"gain {gain:.4g} before the over-range")
    if not rails_kept(t, (data["v(outp)"], data["v(outn)"]), vdd, *OVERRANGE_BEFORE):
        failures.append("an output within 0.3 V of a rail before the over-range")
    # ph1 rises once a period from the first chopping edge to the end
    edges = rising_edges(t, data["ph1"], vdd / 2, FIRST_EDGE)
    gaps = np.diff(np.concatenate(([FIRST_EDGE], edges, [t[-1]])))
    if np.max(gaps) > 1.1 * CHOP_PERIOD:
        failures.append(f"ph1 stopped toggling for {np.max(gaps) * 1e6:.3g} us")
    recovery = recovery_time(t, out, before, OVERRANGE_RETURN, t[-1])
    if recovery is None:
        failures.append("the period mean of OUTP - OUTN is not back within 1 % by the end of the run")
    shifts, latched = latched_nodes(data, vdd, OVERRANGE_BEFORE, end)
    if latched:
        failures.append(f"latched: {', '.join(latched)}")
    figures = {
        "recovery_us": FAILING["recovery_us"] if failures else recovery * 1e6,
        "mean_before_v": before,
        "mean_end_v": mean_over(t, out, *end),
        "gain_before_vv": gain,
        "overrange_mv": held * 1e3,
        "latch_mv": max(abs(shift) for shift in shifts.values()) * 1e3,
        "latched_nodes": len(latched),
        "ph1_edges": len(edges),
    }
    return figures, failures


# STABILITY
def loop_margins(freq, loop):
    """Phase margin at the worst unity crossing, crossover, DC loop gain and the largest
    loop gain above 1.5 times the first crossover, from complex loop gain samples."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    falling = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if magnitude[0] < 1.0 or len(falling) == 0:
        raise MeasureError("the loop gain never falls through 1")
    margins = []
    crossings = []
    for index in falling:
        m0, m1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = m0 / (m0 - m1)
        log_freq = np.log(freq[index]) + share * (np.log(freq[index + 1]) - np.log(freq[index]))
        crossings.append(math.exp(log_freq))
        margin = 180.0 + phase[index] + share * (phase[index + 1] - phase[index])
        # a loop that starts inverted lands above 180 degrees, and reads as a negative margin
        margins.append((margin + 180.0) % 360.0 - 180.0)
    above = freq > 1.5 * crossings[0]
    peak = float(np.max(magnitude[above])) if np.any(above) else 0.0
    return {"margin": min(margins), "crossover": crossings[0], "dc_db": 20 * math.log10(magnitude[0]), "peak": peak}


def figures_stability(data):
    freq = data["frequency"]
    figures = {}
    for mode in ("dm", "cm"):
        result = loop_margins(freq, data[f"{mode}_real"] + 1j * data[f"{mode}_imag"])
        figures[f"pm_{mode}_deg"] = result["margin"]
        figures[f"crossover_{mode}_khz"] = result["crossover"] / 1e3
        figures[f"loop_gain_{mode}_db"] = result["dc_db"]
        figures[f"peak_above_{mode}"] = result["peak"]
    return figures, []


# NOISE
def figures_noise(values, rin_units):
    """values: name to density at 50 kHz from the noise plot (V/rtHz); rin_units: the core's
    instance names of the four Rin units."""
    if "inoise_spectrum" not in values or "onoise_spectrum" not in values:
        raise MeasureError("noise output lacks inoise_spectrum or onoise_spectrum")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    rin = [value for name, value in values.items()
           if name.endswith(".nr1") and name.split(".")[-3:-1] in [["xcore", unit] for unit in rin_units]]
    if len(rin) != 4:
        raise MeasureError(f"found {len(rin)} input resistor units in the noise output, not 4")
    rin_input = math.sqrt(sum(value**2 for value in rin)) / gain
    return {"noise_nv": values["inoise_spectrum"] * 1e9, "rin_nv": rin_input * 1e9}, []


def figures_noise_density(data):
    """Input-referred density at three frequencies of a .noise sweep, interpolated in log f."""
    frequency, density = data["time"], data["inoise_spectrum"]
    if len(frequency) < 2 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("no usable noise spectrum")
    figures = {}
    for name, at in (("density_1k_nv", 1e3), ("density_50k_nv", 50e3), ("density_1meg_nv", 1e6)):
        if not frequency[0] <= at <= frequency[-1]:
            raise MeasureError(f"the spectrum does not reach {at:g} Hz")
        figures[name] = 1e9 * float(np.interp(math.log10(at), np.log10(frequency), density))
    return figures, []


def input_units(path):
    """Instance names of the rhigh units between ina and j1 or inb and j2 in the core that the
    run simulated, schematic or extraction, of either variant, from the cells file of the run
    folder."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing cells file {path}")
    units = []
    inside = False
    with open(path) as handle:
        for line in handle:
            fields = line.lower().split()
            if fields[:1] == [".subckt"] and fields[1:2] in (["wimshunt_core"], ["wimshunt_core_high"]):
                inside = True
            elif inside and fields[:1] == [".ends"]:
                break
            elif inside and len(fields) >= 5 and fields[4] == "rhigh" and set(fields[1:3]) in ({"ina", "j1"}, {"inb", "j2"}):
                units.append(fields[0])
    if len(units) != 4:
        raise MeasureError(f"{path}: found {len(units)} input resistor units in the core, not 4")
    return units


def read_noise(path):
    values = {}
    if not os.path.isfile(path):
        raise MeasureError(f"missing noise output {path}")
    with open(path) as handle:
        for line in handle:
            if " = " not in line:
                continue
            name, _, value = line.rpartition(" = ")
            try:
                values[name.strip().lower()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: unreadable value in {line.strip()}") from None
    return values


# COMMAND
def run_folder(given=None):
    """The run folder (given, else SIGNOFF_DIR) and the corner's AVDD (SIGNOFF_VDD) of a post
    command."""
    folder = given or os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    vdd = float(os.environ.get("SIGNOFF_VDD") or "nan")
    if math.isnan(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")
    return folder, vdd


TRANSIENT_COLUMNS = ["v(outp)", "v(outn)", "v(shp)", "v(shn)", "ph1"]
OTHER_CHOPPERS = ["in_ph1", "vg_ph1", "c1_ph1", "c2_ph1"]
# ph1, ph1b, ph2, ph2b of CH_IN and CH_FB, as the function deck writes them
PHASE_LINES = {
    "in": ["in_ph1", "v(xdut.xloop.inph1b)", "v(xdut.xloop.inph2)", "v(xdut.xloop.inph2b)"],
    "fb": ["ph1", "v(xdut.xloop.fbph1b)", "v(xdut.xloop.fbph2)", "v(xdut.xloop.fbph2b)"],
}


def main(argv):
    if len(argv) not in (1, 2):
        raise MeasureError("usage: python -m wimshunt.measure BENCH [FOLDER]")
    bench = argv[0]
    folder, vdd = run_folder(argv[1] if len(argv) == 2 else None)
    path = os.path.join(folder, f"{bench}.data")
    if bench == "dc":
        divcode, _ = run_case(os.environ)
        figures, failures = figures_dc(read_wrdata(path, TRANSIENT_COLUMNS), vdd, chop_period(divcode))
    elif bench in ("cmrr", "psrr"):
        divcode, frequency = run_case(os.environ)
        data = read_wrdata(path, TRANSIENT_COLUMNS)
        figures, failures = figures_rejection(data, vdd, bench, chop_period(divcode), frequency, run_settling(os.environ))
    elif bench == "function":
        extra = [line for line in PHASE_LINES["in"] + PHASE_LINES["fb"] if line not in TRANSIENT_COLUMNS + OTHER_CHOPPERS]
        data = read_wrdata(path, TRANSIENT_COLUMNS + ["v(clk)"] + OTHER_CHOPPERS + extra)
        data["dvdd"] = float(os.environ.get("SIGNOFF_DVDD") or "nan")
        figures, failures = figures_function(data, vdd)
    elif bench == "current":
        figures, failures = figures_current(read_wrdata(path, ["i(vavdd)", "i(vdvdd)", "i(vibias)"]), vdd)
    elif bench == "startup":
        figures, failures = figures_startup([(bench, read_wrdata(path, TRANSIENT_COLUMNS))], vdd)
    elif bench == "overrange":
        figures, failures = figures_overrange(read_wrdata(path, TRANSIENT_COLUMNS + LOOP_NODES), vdd)
    elif bench == "stability":
        data = read_wrdata(path, ["dm_real", "dm_imag", "cm_real", "cm_imag"])
        data["frequency"] = data["time"]
        figures, failures = figures_stability(data)
    elif bench == "noise_density":
        figures, failures = figures_noise_density(read_wrdata(os.path.join(folder, "noise_density.data"), ["inoise_spectrum"]))
    elif bench == "noise":
        units = input_units(os.path.join(folder, "cells.spice"))
        figures, failures = figures_noise(read_noise(os.path.join(folder, "noise.data")), units)
    else:
        raise MeasureError(f"unknown bench {bench}")
    for failure in failures:
        print(f"check failed: {failure}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)

import math
import os
import subprocess

import numpy as np
import pytest

from wimshunt import measure

VDD = 3.3


def time_axis(stop=100e-6, points=40001, jitter=True):
    t = np.linspace(0.0, stop, points)
    if jitter:
        # uneven steps, as the simulator takes them
        rng = np.random.default_rng(7)
        t[1:-1] += rng.uniform(-0.3, 0.3, points - 2) * (t[1] - t[0])
    return t


def chopping(t, vdd=VDD, period=measure.CHOP_PERIOD):
    return np.where((t % period) < period / 2, vdd, 0.0)


def amplifier_run(gain=20.0, offset=0.0, line=0.0, bench="cmrr", step_at=None, swap=False,
                  period=measure.CHOP_PERIOD, frequency=measure.TONE_HZ):
    """Outputs of an ideal amplifier with a line at the tone's frequency, chopping ripple and a
    gain step just after the bench's step time."""
    step, stop = measure.step_times(bench, period, frequency)
    step_at = step + 0.5e-6 if step_at is None else step_at
    t = time_axis(stop)
    vin = np.where(t >= step_at, measure.STEP_VOLTS, 0.0)
    ripple = 0.03 * np.sin(2 * math.pi * t / period) + 0.01 * np.sin(6 * math.pi * t / period)
    dm = gain * (vin + offset) + line * np.sin(2 * math.pi * frequency * t) + ripple
    outp, outn = 1.65 + dm / 2, 1.65 - dm / 2
    if swap:
        outp, outn = outn, outp
    return {
        "time": t,
        "v(outp)": outp,
        "v(outn)": outn,
        "v(shp)": 0.1 + vin,
        "v(shn)": np.full_like(t, 0.1),
        "ph1": chopping(t, period=period),
    }


# READING
def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.data"
    write_table(path, ["time", "v(outp)", "ph1"], [[0, 1.0, 0.0], [1e-9, 1.5, 3.3]])
    data = measure.read_wrdata(str(path), ["v(outp)", "ph1"])
    assert data["v(outp)"].tolist() == [1.0, 1.5]
    assert data["time"][1] == pytest.approx(1e-9)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.data"), ["v(outp)"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "run.data"
    path.write_text("time v(outp)\n0 1.0\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["v(outp)"])


def test_read_wrdata_short_row(tmp_path):
    path = tmp_path / "run.data"
    path.write_text("time v(outp) ph1\n0 1.0 0\n1e-9 1.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["v(outp)"])


def test_read_wrdata_missing_column(tmp_path):
    path = tmp_path / "run.data"
    write_table(path, ["time", "v(outp)"], [[0, 1.0], [1e-9, 1.5]])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["v(outn)"])


# SIGNAL MEASURES
def test_mean_over_uneven_steps():
    t = time_axis()
    y = 0.25 + np.sin(2 * math.pi * 100e3 * t)
    assert measure.mean_over(t, y, 20e-6, 50e-6) == pytest.approx(0.25, abs=1e-5)


def test_mean_over_to_a_stop_printed_short():
    # the stop at N = 20 and 10 kHz, as Python sums it, lies above the 1.2025000000e-04 of wrdata
    stop = measure.step_times("cmrr", measure.CHOP_PERIOD, 10e3)[1]
    t = np.linspace(0.0, 1.2025e-4, 1001)
    assert stop > t[-1]
    assert measure.mean_over(t, np.ones_like(t), 1.1025e-4, stop) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(t, np.ones_like(t), 1.1025e-4, 1.2025e-4 * (1 + 1e-8))


def test_mean_over_outside_run():
    t = time_axis()
    with pytest.raises(measure.MeasureError):
        measure.mean_over(t, t, 90e-6, 110e-6)


def test_line_amplitude_beside_ripple():
    t = time_axis()
    y = 1.0 + 63e-6 * np.sin(2 * math.pi * 20e3 * t + 0.4) + 0.05 * np.sin(2 * math.pi * 100e3 * t) + 0.02 * np.cos(2 * math.pi * 300e3 * t)
    assert measure.line_amplitude(t, y, 20e3, 20e-6, 70e-6) == pytest.approx(63e-6, rel=0.01)


def test_rising_edges():
    t = time_axis()
    edges = measure.rising_edges(t, chopping(t), VDD / 2, 0.0, 95e-6)
    assert len(edges) == 9
    assert edges[0] == pytest.approx(10e-6, abs=20e-9)


def test_settled_from():
    ends = np.arange(10)
    assert measure.settled_from(ends, np.array([0, 1, 0, 1, 1, 1, 1, 1, 1, 1], bool)) == 3
    assert measure.settled_from(ends, np.array([1] * 9 + [0], bool)) is None


# BENCH FIGURES
def test_dc_gain_and_offset():
    figures, failures = measure.figures_dc(amplifier_run(gain=20.1, offset=12e-6, bench="dc"), VDD)
    assert failures == []
    assert figures["gain_vv"] == pytest.approx(20.1, rel=1e-4)
    assert figures["offset_uv"] == pytest.approx(12.0, abs=0.2)


def test_dc_negative_offset():
    figures, _ = measure.figures_dc(amplifier_run(offset=-7e-6, bench="dc"), VDD)
    assert figures["offset_uv"] == pytest.approx(-7.0, abs=0.2)


def test_swapped_outputs_fail():
    figures, failures = measure.figures_dc(amplifier_run(swap=True, bench="dc"), VDD)
    assert failures
    assert figures["offset_uv"] == measure.FAILING["offset_uv"]


def test_cmrr_known_line():
    # 90 dB: 20 * 0.1 V / 31623 = 63 uV at the output
    figures, failures = measure.figures_rejection(amplifier_run(line=63.25e-6), VDD, "cmrr")
    assert failures == []
    assert figures["cmrr_db"] == pytest.approx(90.0, abs=0.1)


def test_cmrr_half_line_reads_6db_better():
    full, _ = measure.figures_rejection(amplifier_run(line=100e-6), VDD, "cmrr")
    half, _ = measure.figures_rejection(amplifier_run(line=50e-6), VDD, "cmrr")
    assert half["cmrr_db"] - full["cmrr_db"] == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("side", ["v(outp)", "v(outn)"])
def test_output_at_a_rail_fails_either_side(side):
    data = amplifier_run(line=10e-6)
    data[side] = np.where(data["time"] > 30e-6, 0.1, data[side])
    figures, failures = measure.figures_rejection(data, VDD, "psrr")
    assert failures
    assert figures["psrr_db"] == measure.FAILING["psrr_db"]


def test_stopped_chopping_fails():
    data = amplifier_run(line=10e-6)
    data["ph1"] = np.full_like(data["time"], VDD)
    figures, failures = measure.figures_rejection(data, VDD, "cmrr")
    assert any("ph1" in failure for failure in failures)
    assert figures["cmrr_db"] == 0.0


def function_run():
    """A function-bench run with a 2 MHz clock and all five choppers switching together."""
    data = amplifier_run(bench="function")
    t = data["time"]
    # 1 A in the shunt before the step, as in the bench
    data["v(shp)"] = data["v(shp)"] + 0.01
    data["v(outp)"], data["v(outn)"] = data["v(outp)"] + 0.1, data["v(outn)"] - 0.1
    # rising edges a quarter clock period after the window ends, as in the bench
    data["v(clk)"] = np.where(((t - measure.CLOCK_PERIOD / 4) % measure.CLOCK_PERIOD) < measure.CLOCK_PERIOD / 2, 1.2, 0.0)
    data["dvdd"] = 1.2
    for line in measure.OTHER_CHOPPERS:
        data[line] = data["ph1"]
    # phb the complement, phase 2 the other half period
    for lines in measure.PHASE_LINES.values():
        data[lines[1]] = VDD - data["ph1"]
        data[lines[2]] = VDD - data["ph1"]
        data[lines[3]] = data["ph1"]
    return data


def test_function_chop_ratio():
    figures, failures = measure.figures_function(function_run(), VDD)
    assert failures == []
    assert figures["chop_ratio"] == 20
    assert figures["chop_ratio_max"] == 20
    assert figures["choppers_switching"] == 5


def test_function_stopped_chopper_fails():
    data = function_run()
    data["c2_ph1"] = np.full_like(data["time"], VDD)
    figures, failures = measure.figures_function(data, VDD)
    assert figures["choppers_switching"] == 4
    assert figures["gain_vv"] == measure.FAILING["gain_vv"]
    assert figures["sampled_gain_vv"] == measure.FAILING["gain_vv"]
    assert figures["duty_error"] == 0.5


# PHASE TIMING
SKEW_LINES = ("ph1", "ph1b", "ph2", "ph2b")


# The phase generator switches a few ns after the falling CLK edge that moves CHOP.
PHASE_DELAY = 6e-9


def timed_run(dead_in=3e-9, dead_fb=3e-9, shift=None, stretch=None, span=(0.0, math.inf), sampled=0.0, lead=0.2e-9, base=0.01):
    """A function-bench run on piecewise-linear lines whose mid-level crossings fall exactly
    on the given times. Phase 1 ends PHASE_DELAY after the first chopping edge and every
    chopping period after it. Each chopper's phb lines lead its ph lines by lead, shift delays single lines, as
    {("fb", "ph2b"): 1e-9}, and stretch moves their rising edges earlier, both only for
    the chopping edges inside span. CH2 follows CH_IN and may be stretched as "c2". The output carries a 2 MHz ripple of sampled times the input
    step that peaks on the rising CLK edges and averages to zero between them, and the input
    holds base before the step."""
    shift, stretch = shift or {}, stretch or {}
    period, clock, ramp = measure.CHOP_PERIOD, measure.CLOCK_PERIOD, 0.4e-9
    step, stop = measure.step_times("function")
    step_at = step + 0.5e-6
    ends = np.array([measure.FIRST_EDGE + PHASE_DELAY + k * period for k in range(int(stop / period) + 1)])
    starts = ends + period / 2
    inside = {"ends": (ends >= span[0]) & (ends < span[1]), "starts": (starts >= span[0]) & (starts < span[1])}
    events = {}
    for switch, dead in (("in", dead_in), ("fb", dead_fb), ("c2", dead_in)):
        delay = {(name, k): inside[k] * shift.get((switch, name), 0.0) for name in SKEW_LINES for k in inside}
        early = {(name, k): delay[(name, k)] - inside[k] * stretch.get((switch, name), 0.0) for name in SKEW_LINES for k in inside}
        # (times of falls, times of rises, starting level)
        events[(switch, "ph1")] = (list(ends + delay[("ph1", "ends")]), list(starts + dead + early[("ph1", "starts")]), 1)
        events[(switch, "ph2")] = (list(starts + delay[("ph2", "starts")]), list(ends + dead + early[("ph2", "ends")]), 0)
        events[(switch, "ph1b")] = (list(starts + dead - lead + delay[("ph1b", "starts")]), list(ends - lead + early[("ph1b", "ends")]), 0)
        events[(switch, "ph2b")] = (list(ends + dead - lead + delay[("ph2b", "ends")]), list(starts - lead + early[("ph2b", "starts")]), 1)
    # the kit buffer delays every CLK edge, so none falls on a window boundary
    instants = list(np.arange(1, math.ceil(stop / clock)) * clock + 1e-9)
    events["clk"] = ([i + clock / 2 for i in instants], instants, 0)
    corners = [np.linspace(0.0, stop, 13001)]
    for falls, rises, _ in events.values():
        edges = np.array(falls + rises)
        corners += [edges - ramp / 2, edges, edges + ramp / 2]
    t = np.unique(np.clip(np.round(np.concatenate(corners), 13), 0.0, stop))

    def line(falls, rises, start, high=VDD):
        points = [(0.0, high * start)]
        for edge, new in sorted([(f, 0.0) for f in falls] + [(r, high) for r in rises]):
            points += [(edge - ramp / 2, points[-1][1]), (edge + ramp / 2, new)]
        times, values = zip(*points)
        return np.interp(t, times, values)

    vin = base + np.where(t >= step_at, measure.STEP_VOLTS, 0.0)
    dm = 20.0 * vin + sampled * vin * np.cos(2 * math.pi * t / clock)
    data = {"time": t, "v(outp)": 1.65 + dm / 2, "v(outn)": 1.65 - dm / 2, "v(shp)": 0.1 + vin, "v(shn)": np.full_like(t, 0.1)}
    data["v(clk)"] = line(*events.pop("clk"), high=1.2)
    data["dvdd"] = 1.2
    for switch, key in (("in", "in"), ("fb", "fb")):
        for name, column in zip(SKEW_LINES, measure.PHASE_LINES[key]):
            data[column] = line(*events[(switch, name)])
    for column in measure.OTHER_CHOPPERS:
        data[column] = data["in_ph1"]
    data["c2_ph1"] = line(*events[("c2", "ph1")])
    return data


def timing(data):
    return measure.phase_timing(data, VDD, measure.step_windows("function"))


def test_timing_known_run():
    figures = timing(timed_run(dead_in=3e-9, dead_fb=3e-9))
    assert figures["dead_min_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["dead_max_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["skew_ns"] == pytest.approx(0.0, abs=0.01)
    # ph is high for half a period less the dead time, phb for half a period more
    assert figures["duty_error"] == pytest.approx(3e-9 / measure.CHOP_PERIOD, rel=0.01)


@pytest.mark.parametrize("dead_in, dead_fb", [(2e-9, 4e-9), (4e-9, 2e-9)])
def test_dead_time_worst_either_switch(dead_in, dead_fb):
    figures = timing(timed_run(dead_in=dead_in, dead_fb=dead_fb))
    assert figures["dead_min_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["dead_max_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["duty_error"] == pytest.approx(4e-9 / measure.CHOP_PERIOD, rel=0.01)


def test_overlap_reads_negative_dead_time():
    figures = timing(timed_run(dead_in=-1.5e-9))
    assert figures["dead_min_ns"] == pytest.approx(-1.5, abs=0.01)
    assert figures["dead_max_ns"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("switch", ["in", "fb"])
@pytest.mark.parametrize("delay", [1.2e-9, -1.2e-9])
@pytest.mark.parametrize("late, other", [("ph2b", "ph1"), ("ph1", "ph2b")])
def test_skew_of_one_late_line_either_switch(switch, delay, late, other):
    figures = timing(timed_run(shift={(switch, late): delay, ("fb", other): 0.3e-9}))
    assert figures["skew_ns"] == pytest.approx(1.2, abs=0.01)


@pytest.mark.parametrize("before", [True, False])
def test_timing_worst_of_either_window(before):
    step = measure.step_times("function")[0]
    span = (0.0, step) if before else (step, math.inf)
    figures = timing(timed_run(shift={("fb", "ph2"): 0.9e-9}, stretch={("c2", "ph1"): 30e-9}, span=span))
    assert figures["skew_ns"] == pytest.approx(0.9, abs=0.01)
    assert figures["duty_error"] == pytest.approx((30e-9 - 3e-9) / measure.CHOP_PERIOD, rel=0.01)


def test_skew_of_a_whole_late_switch():
    shift = {("fb", name): 0.7e-9 for name in SKEW_LINES}
    figures = timing(timed_run(shift=shift))
    assert figures["skew_ns"] == pytest.approx(0.7, abs=0.01)
    # the dead time moves with the switch and stays the same
    assert figures["dead_min_ns"] == pytest.approx(3.0, abs=0.01)


def test_swapped_phases_read_half_a_period_of_skew():
    data = timed_run()
    ph1, _, ph2, _ = measure.PHASE_LINES["fb"]
    data[ph1], data[ph2] = data[ph2].copy(), data[ph1].copy()
    figures = timing(data)
    assert figures["skew_ns"] == pytest.approx(measure.CHOP_PERIOD / 2 * 1e9, rel=0.01)


@pytest.mark.parametrize("line, error", [(("c2", "ph1"), 20e-9 - 3e-9), (("fb", "ph2b"), 20e-9 + 3e-9)])
def test_duty_error_of_any_line(line, error):
    figures = timing(timed_run(stretch={line: 20e-9}))
    assert figures["duty_error"] == pytest.approx(error / measure.CHOP_PERIOD, rel=0.01)


def test_stopped_feedback_chopper_cannot_be_timed():
    data = timed_run()
    for column in measure.PHASE_LINES["fb"]:
        data[column] = np.full_like(data["time"], VDD)
    with pytest.raises(measure.MeasureError):
        timing(data)


def test_garbled_phase_line_fails():
    data = timed_run()
    data["v(xdut.xloop.inph2)"][5000] = np.nan
    with pytest.raises(measure.MeasureError):
        timing(data)


@pytest.mark.parametrize("ripple", [0.06, -0.06])
def test_sampled_gain_sees_the_ripple_at_the_clock_edges(ripple):
    data = timed_run(sampled=ripple)
    assert measure.step_gain(data, "function") == pytest.approx(20.0, abs=1e-3)
    assert measure.sampled_gain(data, "function") == pytest.approx(20.0 + ripple, abs=1e-3)


# SAMPLES AFTER EACH CHOPPING EDGE
def bumped_run(sizes, which):
    """timed_run with the differential output raised by sizes[k] of itself at the which-th
    rising CLK edge after each chopping edge of window k, in a triangle 200 ns wide."""
    data = timed_run()
    t = data["time"]
    period, clock = measure.CHOP_PERIOD, measure.CLOCK_PERIOD
    windows = measure.step_windows("function")
    chopping = [measure.FIRST_EDGE + PHASE_DELAY + k * period / 2 + (k % 2) * 3e-9 for k in range(7)]
    scale = np.ones_like(t)
    for edge in chopping:
        for (t0, t1), size in zip(windows, sizes):
            if t0 <= edge <= t1:
                instant = (math.floor(edge / clock) + which) * clock + 1e-9
                scale += size * np.clip(1 - np.abs(t - instant) / 100e-9, 0.0, None)
    middle = (data["v(outp)"] + data["v(outn)"]) / 2
    dm = (data["v(outp)"] - data["v(outn)"]) * scale
    data["v(outp)"], data["v(outn)"] = middle + dm / 2, middle - dm / 2
    return data


@pytest.mark.parametrize("which", [1, 2, 6])
@pytest.mark.parametrize("size", [0.03, -0.012])
def test_sample_error_of_one_sample(which, size):
    error = measure.sample_error(bumped_run((size, size), which), "function", VDD)
    assert error == pytest.approx(abs(size) * 100, abs=0.01)


@pytest.mark.parametrize("sizes", [(0.03, 0.01), (0.01, 0.03)])
def test_sample_error_worst_of_either_window(sizes):
    assert measure.sample_error(bumped_run(sizes, 2), "function", VDD) == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("sizes", [(0.03, -0.012), (-0.012, 0.03)])
def test_sample_positions_signed_in_each_window(sizes):
    figures = measure.sample_figures(measure.sample_errors(bumped_run(sizes, 2), "function", VDD))
    assert figures["second_sample_low_pct"] == pytest.approx(sizes[0] * 100, abs=0.01)
    assert figures["second_sample_high_pct"] == pytest.approx(sizes[1] * 100, abs=0.01)
    assert figures["first_sample_low_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["third_sample_high_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["samples_off"] == 2


@pytest.mark.parametrize("which, size, off", [(1, 0.03, 1), (3, -0.02, 3), (2, 0.009, 0), (6, 0.02, 6)])
def test_samples_off_counts_to_the_last_sample_off(which, size, off):
    errors = measure.sample_errors(bumped_run((size, 0.0), which), "function", VDD)
    assert measure.sample_figures(errors)["samples_off"] == off


def test_sample_error_of_settled_samples():
    assert measure.sample_error(timed_run(), "function", VDD) == pytest.approx(0.0, abs=1e-3)


def test_sample_error_without_clock_fails():
    data = bumped_run((0.03, 0.03), 2)
    data["v(clk)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.sample_error(data, "function", VDD)


def test_sample_error_of_zero_output_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample_error(timed_run(base=0.0), "function", VDD)


def test_sampled_gain_without_dvdd_fails():
    data = timed_run()
    data["dvdd"] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.sampled_gain(data, "function")


def test_sampled_gain_without_clock_fails():
    data = timed_run()
    data["v(clk)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.sampled_gain(data, "function")


def test_startup_never_settles_prints_failing_figure():
    data = amplifier_run(step_at=0.0)
    data["v(outp)"] = np.full_like(data["time"], 0.05)
    figures, failures = measure.figures_startup([("low", data)], VDD)
    assert failures
    assert figures["settle_us"] == measure.FAILING["settle_us"]


def test_startup_time_after_late_step():
    data = amplifier_run(step_at=45e-6)
    figures, failures = measure.figures_startup([("low", data), ("high", amplifier_run(step_at=35e-6))], VDD)
    assert failures == []
    # the period mean reaches 0.8 V within 1 % some 9.9 us after the later step
    assert 54.0 <= figures["settle_us"] <= 56.0


def test_current_sign():
    t = time_axis(70e-6)
    data = {"time": t, "i(vavdd)": np.full_like(t, -50e-6), "i(vdvdd)": np.full_like(t, -1e-6), "i(vibias)": np.full_like(t, -1e-6)}
    figures, _ = measure.figures_current(data, VDD)
    assert figures["supply_ua"] == pytest.approx(52.0)


EXTRACTED_CORE = """.subckt wimshunt_core inp inn j1 j2 outp outn avdd vss
X0 net_a net_b vss rhigh l=0.17783m w=2.5u b=0
X11 inb j2 vss rhigh l=0.17783m w=2.5u b=0
X17 j2 inb vss rhigh l=0.17783m w=2.5u b=0
X22 ina j1 vss rhigh l=0.17783m w=2.5u b=0
X25 j2 avdd rb vss sg13_hv_nmos w=1.43u l=0.45u
X32 ina j1 vss rhigh l=0.17783m w=2.5u b=0
X40 j1 fa1 vss rhigh l=0.17783m w=2.5u b=0
.ends
.subckt wimshunt_ota j1 j2
X22 ina j1 vss rhigh l=1u w=1u
.ends
"""


def test_input_units_from_extraction(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED_CORE)
    assert measure.input_units(str(path)) == ["x11", "x17", "x22", "x32"]


def test_input_units_of_the_high_side_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED_CORE.replace("wimshunt_core ", "wimshunt_core_high ", 1))
    assert measure.input_units(str(path)) == ["x11", "x17", "x22", "x32"]


def test_input_units_of_another_cell_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED_CORE.replace("wimshunt_core ", "wimshunt_core_spare ", 1))
    with pytest.raises(measure.MeasureError):
        measure.input_units(str(path))


def test_input_units_missing_unit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED_CORE.replace("X17 j2 inb", "X17 j2 inc"))
    with pytest.raises(measure.MeasureError):
        measure.input_units(str(path))


def test_noise_rin_contribution():
    values = {"inoise_spectrum": 70e-9, "onoise_spectrum": 1.4e-6}
    for name in ("x11", "x17", "x22", "x32"):
        values[f"onoise_n.xdut.xloop.xcore.{name}.nr1"] = 0.5e-6
    # a unit of another block with the same name, and an Rf unit of the core
    values["onoise_n.xdut.xloop.xota.x22.nr1"] = 5e-6
    values["onoise_n.xdut.xloop.xcore.x40.nr1"] = 5e-6
    figures, _ = measure.figures_noise(values, ["x11", "x17", "x22", "x32"])
    assert figures["noise_nv"] == pytest.approx(70.0)
    assert figures["rin_nv"] == pytest.approx(50.0)


def test_noise_missing_resistors_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures_noise({"inoise_spectrum": 70e-9, "onoise_spectrum": 1.4e-6}, ["x11", "x17", "x22", "x32"])


def test_chop_period_codes():
    assert measure.chop_period(0) == pytest.approx(8e-6)
    assert measure.chop_period(2) == pytest.approx(10e-6)
    assert measure.chop_period(8) == pytest.approx(16e-6)
    assert measure.chop_period(15) == pytest.approx(16e-6)
    with pytest.raises(measure.MeasureError):
        measure.chop_period(16)


def test_step_windows_whole_periods():
    for code in (0, 2, 8):
        period = measure.chop_period(code)
        for start, stop in measure.step_windows("dc", period):
            periods = (stop - start) / period
            assert periods == pytest.approx(round(periods)) and round(periods) >= 1


# REJECTION CASES
# (DIV code, tone frequency, window): the defaults, N = 30 with 20 kHz, N = 20 with 10 kHz
CASES = [(2, 20e3, 50e-6), (7, 20e3, 150e-6), (2, 10e3, 100e-6)]


@pytest.mark.parametrize("code, frequency, length", CASES)
def test_tone_window_of_each_case(code, frequency, length):
    period = measure.chop_period(code)
    start, stop = measure.tone_window(period, frequency)
    assert start == pytest.approx(1.25e-6 + period / 2, abs=1e-15)
    assert stop - start == pytest.approx(length, abs=1e-15)


def test_default_timeline_is_the_signed_off_one():
    assert measure.tone_window() == (measure.FIRST_EDGE, measure.FIRST_EDGE + 50e-6)
    for bench in ("cmrr", "psrr"):
        step, stop = measure.step_times(bench)
        assert step == pytest.approx(56.25e-6, abs=1e-15) and stop == pytest.approx(70.25e-6, abs=1e-15)


def test_step_times_follow_the_case():
    step, stop = measure.step_times("cmrr", measure.chop_period(7), 20e3)
    assert step == pytest.approx(158.75e-6, abs=1e-15) and stop == pytest.approx(177.75e-6, abs=1e-15)
    step, stop = measure.step_times("cmrr", measure.chop_period(2), 10e3)
    assert step == pytest.approx(106.25e-6, abs=1e-15) and stop == pytest.approx(120.25e-6, abs=1e-15)


@pytest.mark.parametrize("frequency", [17.3e3, 20e3 * 1.001, 0.0, -20e3, math.nan])
def test_tone_window_without_whole_periods_fails(frequency):
    with pytest.raises(measure.MeasureError):
        measure.tone_window(measure.CHOP_PERIOD, frequency)


@pytest.mark.parametrize("code, frequency, length", CASES)
def test_cmrr_known_line_at_each_case(code, frequency, length):
    period = measure.chop_period(code)
    data = amplifier_run(line=63.25e-6, period=period, frequency=frequency)
    figures, failures = measure.figures_rejection(data, VDD, "cmrr", period, frequency)
    assert failures == []
    assert figures["cmrr_db"] == pytest.approx(90.0, abs=0.1)
    assert figures["gain_vv"] == pytest.approx(20.0, rel=1e-4)


def test_cmrr_of_another_case_read_at_the_defaults_fails():
    data = amplifier_run(line=63.25e-6, period=measure.chop_period(7))
    with pytest.raises(measure.MeasureError):
        measure.figures_rejection(data, VDD, "cmrr")


def test_cmrr_line_read_at_twice_the_tone_is_lost():
    # the 10 kHz line read at 20 kHz, over the same 100 us window, holds nothing
    data = amplifier_run(line=63.25e-6, frequency=10e3)
    line = measure.line_amplitude(data["time"], data["v(outp)"] - data["v(outn)"], 20e3,
                                  *measure.tone_window(measure.CHOP_PERIOD, 10e3))
    assert line < 1e-6


# RUN CASE FROM THE ENVIRONMENT
def test_settling_moves_the_window_by_whole_periods():
    start, stop = measure.tone_window(measure.CHOP_PERIOD, 20e3, 1)
    assert start == pytest.approx(measure.FIRST_EDGE + measure.CHOP_PERIOD, rel=1e-12)
    assert stop - start == pytest.approx(50e-6, rel=1e-12)
    assert measure.step_times("cmrr", settling=1)[0] == pytest.approx(measure.step_times("cmrr")[0] + 10e-6)
    assert measure.step_times("dc", settling=1) == measure.step_times("dc")


def test_run_settling_reads_signoff():
    assert measure.run_settling({}) == 0
    assert measure.run_settling({"SIGNOFF_SETTLING": "1.0"}) == 1
    assert measure.run_settling({"SIGNOFF_SETTLING": "2"}) == 2


@pytest.mark.parametrize("text", ["one", "0.5", "-1", "9", "nan"])
def test_run_settling_refuses_a_wrong_value(text):
    with pytest.raises(measure.MeasureError):
        measure.run_settling({"SIGNOFF_SETTLING": text})


def test_run_case_defaults_when_unset():
    assert measure.run_case({}) == (2, 20e3)
    assert measure.run_case({"SIGNOFF_DIVCODE": "", "SIGNOFF_FREQUENCY": ""}) == (2, 20e3)


def test_run_case_as_signoff_writes_it():
    assert measure.run_case({"SIGNOFF_DIVCODE": "7.0", "SIGNOFF_FREQUENCY": "10000.0"}) == (7.0, 10e3)
    assert measure.run_case({"SIGNOFF_FREQUENCY": "10e3"}) == (2, 10e3)


@pytest.mark.parametrize("name, text", [("SIGNOFF_FREQUENCY", "10k"), ("SIGNOFF_FREQUENCY", "nan"),
                                        ("SIGNOFF_FREQUENCY", "0"), ("SIGNOFF_FREQUENCY", "-20e3"),
                                        ("SIGNOFF_DIVCODE", "two"), ("SIGNOFF_DIVCODE", "2.5"),
                                        ("SIGNOFF_DIVCODE", "16"), ("SIGNOFF_DIVCODE", "inf")])
def test_run_case_refuses_a_garbled_value(name, text):
    with pytest.raises(measure.MeasureError):
        measure.run_case({name: text})


def write_rejection_run(folder, data, bench="cmrr"):
    columns = measure.TRANSIENT_COLUMNS
    write_table(folder / f"{bench}.data", ["time"] + columns, np.column_stack([data["time"]] + [data[c] for c in columns]))


def test_cmrr_main_reads_the_case(tmp_path, monkeypatch, capsys):
    write_rejection_run(tmp_path, amplifier_run(line=63.25e-6, period=measure.chop_period(7)))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIVCODE", "7.0")
    monkeypatch.setenv("SIGNOFF_FREQUENCY", "20000.0")
    measure.main(["cmrr", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["cmrr_db"]) == pytest.approx(90.0, abs=0.1)
    assert int(printed["ph1_edges"]) >= 9


def test_cmrr_main_without_the_case_reads_the_defaults(tmp_path, monkeypatch):
    # an N = 30 run read on the default timeline has no gain step in its windows
    write_rejection_run(tmp_path, amplifier_run(line=63.25e-6, period=measure.chop_period(7)))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_DIVCODE", raising=False)
    monkeypatch.delenv("SIGNOFF_FREQUENCY", raising=False)
    with pytest.raises(measure.MeasureError):
        measure.main(["cmrr", str(tmp_path)])


def test_cmrr_main_with_a_garbled_frequency_fails(tmp_path, monkeypatch):
    write_rejection_run(tmp_path, amplifier_run(line=63.25e-6))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_FREQUENCY", "20k")
    with pytest.raises(measure.MeasureError):
        measure.main(["cmrr", str(tmp_path)])


# THE REJECTION DECKS' TIMELINE
BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
DECKS = [os.path.join(BENCHES, "wimshunt_amplifier.spice"), os.path.join(BENCHES, "wimshunt_rejection.spice")]


def deck_timeline(folder, code, frequency, settling=0):
    """Step and stop of the rejection decks at a case, from their own lines in ngspice."""
    wanted = (".param frequency=", ".param period=", ".param settling=", ".param cycles=", ".func whole(",
              ".param tones=", ".param step=", ".csparam stop=")
    lines = [line for deck in DECKS for line in open(deck).read().splitlines() if line.startswith(wanted)]
    if len(lines) != len(wanted):
        raise AssertionError(f"{DECKS}: {len(lines)} of the {len(wanted)} timeline lines")
    deck = folder / "timeline.sp"
    deck.write_text("\n".join(["timeline"] + lines + [f".param frequency={frequency!r} divcode={code} settling={settling}",
                                ".csparam step={step}", "v1 a 0 1", "r1 a 0 1", ".control",
                                "echo timeline $&step $&stop", ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    found = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("timeline ")]
    if len(found) != 1:
        raise AssertionError(f"ngspice printed no timeline: {done.stdout[-500:]} {done.stderr[-500:]}")
    return float(found[0][0]), float(found[0][1])


@pytest.mark.parametrize("code, frequency, settling", [(2, 20e3, 0), (7, 20e3, 0), (2, 10e3, 0), (0, 20e3, 0),
                                                       (8, 10e3, 0), (2, 20e3, 1), (7, 10e3, 2)])
def test_deck_timeline_is_measures(tmp_path, code, frequency, settling):
    step, stop = deck_timeline(tmp_path, code, frequency, settling)
    expected = measure.step_times("cmrr", measure.chop_period(code), frequency, settling)
    assert step == pytest.approx(expected[0], rel=1e-9) and stop == pytest.approx(expected[1], rel=1e-9)


def test_deck_without_a_whole_window_stops(tmp_path):
    _, stop = deck_timeline(tmp_path, 2, 17.3e3)
    assert stop < 0


# STABILITY
def two_pole_loop(freq, dc_gain=1e4, first=40.0, second=1.2e6):
    s = 1j * freq
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_margin():
    freq = np.logspace(1, 8, 2000)
    result = measure.loop_margins(freq, two_pole_loop(freq))
    # crossover near 400 kHz; margin 90 - atan(fc / 1.2 MHz)
    crossover = result["crossover"]
    assert crossover == pytest.approx(3.8e5, rel=0.05)
    assert result["margin"] == pytest.approx(90 - math.degrees(math.atan(crossover / 1.2e6)), abs=0.5)
    assert result["dc_db"] == pytest.approx(20 * math.log10(abs(two_pole_loop(10.0))), abs=0.01)
    assert result["peak"] < 0.7


def test_inverted_loop_reads_no_margin():
    freq = np.logspace(1, 8, 2000)
    result = measure.loop_margins(freq, -two_pole_loop(freq))
    assert result["margin"] == pytest.approx(72.4 - 180, abs=0.5)


def test_loop_below_one_fails():
    freq = np.logspace(1, 8, 200)
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(freq, two_pole_loop(freq, dc_gain=0.5))


def test_peak_above_crossover():
    freq = np.logspace(1, 8, 4000)
    loop = two_pole_loop(freq) + 1.5 * np.exp(-((np.log10(freq) - 7) ** 2) / 0.01)
    assert measure.loop_margins(freq, loop)["peak"] > 1.0


def write_function_run(folder, data, drop=None):
    columns = [name for name in data if name not in ("time", "dvdd", drop)]
    table = np.column_stack([data["time"]] + [data[name] for name in columns])
    write_table(folder / "function.data", ["time"] + columns, table)


def test_function_main_prints_timing(tmp_path, monkeypatch, capsys):
    write_function_run(tmp_path, timed_run(sampled=0.04))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    measure.main(["function", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["sampled_gain_vv"]) == pytest.approx(20.04, abs=1e-3)
    assert float(printed["dead_min_ns"]) == pytest.approx(3.0, abs=0.01)
    assert float(printed["skew_ns"]) == pytest.approx(0.0, abs=0.01)
    assert float(printed["sample_error_pct"]) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("drop", ["v(xdut.xloop.fbph2b)", "v(xdut.xloop.inph2)", "v(clk)"])
def test_function_main_missing_line_fails(tmp_path, monkeypatch, drop):
    write_function_run(tmp_path, timed_run(), drop=drop)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    with pytest.raises(measure.MeasureError):
        measure.main(["function", str(tmp_path)])


def test_function_main_without_dvdd_fails(tmp_path, monkeypatch):
    write_function_run(tmp_path, timed_run())
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    with pytest.raises(measure.MeasureError):
        measure.main(["function", str(tmp_path)])


def test_noise_density_known_answer():
    frequency = np.logspace(3, 7, 41)
    # 40 nV/rtHz white with a 1/f corner at 10 kHz
    density = 40e-9 * np.sqrt(1 + 1e4 / frequency)
    figures, failures = measure.figures_noise_density({"time": frequency, "inoise_spectrum": density})
    assert not failures
    assert figures["density_50k_nv"] == pytest.approx(40 * math.sqrt(1.2), rel=2e-3)
    assert figures["density_1k_nv"] == pytest.approx(40 * math.sqrt(11), rel=1e-6)
    assert figures["density_1meg_nv"] == pytest.approx(40 * math.sqrt(1.01), rel=1e-6)


def test_noise_density_refuses_a_short_or_empty_spectrum():
    with pytest.raises(measure.MeasureError):
        measure.figures_noise_density({"time": np.array([1e4, 1e5]), "inoise_spectrum": np.array([1e-8, 1e-8])})
    with pytest.raises(measure.MeasureError):
        measure.figures_noise_density({"time": np.logspace(3, 7, 5), "inoise_spectrum": np.zeros(5)})


# OVER-RANGE
NODE_LEVELS = {"j1": 0.17, "j2": 0.17, "g1": 0.17, "g2": 0.17, "f1": 0.25, "f2": 0.25, "o1": 0.76, "o2": 0.76,
               "x1": 0.76, "x2": 0.76, "sense": 1.65, "cmc": 2.3}


def overrange_run(level=0.5, stuck=2e-6, shifts=None, ph1_held=None, stop=None, gain=20.0):
    """An amplifier that rails at +/-3 V, stays at its over-range output until stuck after the
    return and then steps back, with chopping ripple on every line; shifts moves loop nodes
    after the over-range."""
    stop = measure.OVERRANGE_RETURN + 80e-6 if stop is None else stop
    t = time_axis(stop, 51301)
    start, ramp, length = measure.OVERRANGE_START, measure.STEP_RAMP, measure.OVERRANGE_LENGTH
    vin = np.interp(t, [0, start, start + ramp, start + ramp + length, start + 2 * ramp + length],
                    [0.04, 0.04, level, level, 0.04])
    dm = np.clip(gain * vin, -3.0, 3.0)
    held = (t >= start + ramp + length) & (t < measure.OVERRANGE_RETURN + stuck)
    dm[held] = np.clip(gain * level, -3.0, 3.0)
    square = chopping(t) / VDD - 0.5
    dm = dm + 0.04 * square
    data = {"time": t, "v(outp)": 1.65 + dm / 2, "v(outn)": 1.65 - dm / 2, "v(shp)": 0.1 + vin,
            "v(shn)": np.full_like(t, 0.1), "ph1": chopping(t)}
    if ph1_held is not None:
        inside = (t >= ph1_held[0]) & (t < ph1_held[1])
        data["ph1"] = np.where(inside, VDD, data["ph1"])
    after = t >= measure.OVERRANGE_START
    for node, value in NODE_LEVELS.items():
        moved = value + (shifts or {}).get(node, 0.0)
        data[node] = np.where(after, moved, value) + 0.01 * square
    return data


@pytest.mark.parametrize("level", [0.5, -0.1])
@pytest.mark.parametrize("stuck, expected", [(2e-6, 12.0), (7e-6, 17.0)])
def test_overrange_recovery_of_known_time(level, stuck, expected):
    # the mean is back once its period holds under 36 ns of the railed output, on a 0.5 us grid
    figures, failures = measure.figures_overrange(overrange_run(level, stuck), VDD)
    assert failures == []
    assert figures["recovery_us"] == pytest.approx(expected, abs=1e-6)
    assert figures["mean_before_v"] == pytest.approx(0.8, abs=1e-4)
    assert figures["mean_end_v"] == pytest.approx(0.8, abs=1e-4)
    assert figures["overrange_mv"] == pytest.approx(level * 1e3, rel=1e-3)
    assert figures["latched_nodes"] == 0
    assert figures["latch_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("stuck", [200e-6, 75e-6])
def test_overrange_never_or_too_late_recovered_fails(stuck):
    # 75 us recovers inside the last chopping period, too late to count
    figures, failures = measure.figures_overrange(overrange_run(stuck=stuck), VDD)
    assert any("not back within 1 %" in failure for failure in failures)
    assert figures["recovery_us"] == measure.FAILING["recovery_us"]


def test_overrange_node_at_a_rail_is_latched():
    figures, failures = measure.figures_overrange(overrange_run(shifts={"cmc": VDD - 2.3}), VDD)
    assert figures["latched_nodes"] == 1
    assert "latched: cmc" in failures
    assert figures["recovery_us"] == measure.FAILING["recovery_us"]


@pytest.mark.parametrize("first, second", [(0.02, 0.005), (0.005, 0.02), (-0.02, 0.005), (0.005, -0.02)])
def test_overrange_latch_worst_of_either_node(first, second):
    figures, failures = measure.figures_overrange(overrange_run(shifts={"o1": first, "x2": second}), VDD)
    assert figures["latch_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["latched_nodes"] == 1
    assert any(failure.startswith("latched: ") for failure in failures)


def test_overrange_small_shift_is_not_latched():
    figures, failures = measure.figures_overrange(overrange_run(shifts={"j2": -0.005}), VDD)
    assert failures == []
    assert figures["latch_mv"] == pytest.approx(5.0, abs=0.01)


def test_overrange_stopped_chopping_fails():
    figures, failures = measure.figures_overrange(overrange_run(ph1_held=(30e-6, 60e-6)), VDD)
    assert any("ph1 stopped toggling" in failure for failure in failures)
    assert figures["recovery_us"] == measure.FAILING["recovery_us"]


def test_overrange_dead_amplifier_fails():
    figures, failures = measure.figures_overrange(overrange_run(gain=0.0), VDD)
    assert any("gain" in failure for failure in failures)
    assert figures["recovery_us"] == measure.FAILING["recovery_us"]


def test_overrange_run_too_short_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures_overrange(overrange_run(stop=measure.OVERRANGE_RETURN + 5e-6), VDD)


def write_overrange_run(folder, data, drop=None):
    columns = [name for name in data if name not in ("time", drop)]
    table = np.column_stack([data["time"]] + [data[name] for name in columns])
    write_table(folder / "overrange.data", ["time"] + columns, table)


def test_overrange_main_prints_recovery(tmp_path, monkeypatch, capsys):
    write_overrange_run(tmp_path, overrange_run(-0.1, 7e-6))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    measure.main(["overrange", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["recovery_us"]) == pytest.approx(17.0, abs=1e-6)
    assert float(printed["latched_nodes"]) == 0


@pytest.mark.parametrize("drop", ["cmc", "j1", "ph1"])
def test_overrange_main_missing_column_fails(tmp_path, monkeypatch, drop):
    write_overrange_run(tmp_path, overrange_run(), drop=drop)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(measure.MeasureError):
        measure.main(["overrange", str(tmp_path)])


def test_overrange_main_garbled_fails(tmp_path, monkeypatch):
    write_overrange_run(tmp_path, overrange_run())
    with open(tmp_path / "overrange.data", "a") as handle:
        handle.write("1.3e-4 nan? 0\n")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(measure.MeasureError):
        measure.main(["overrange", str(tmp_path)])

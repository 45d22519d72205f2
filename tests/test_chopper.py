import os

import numpy as np
import pytest

from wimshunt import chopper
from wimshunt.measure import MeasureError

CASE = os.path.join(os.path.dirname(__file__), "cases", "chopper_boot")
VDD = 3.3
PERIOD = 10e-6


# NETLIST
def case_devices():
    return chopper.flatten(*chopper.read_netlist(CASE))


def test_flatten_names_nodes_as_ngspice_does():
    devices = {name: (kind, nodes) for name, kind, nodes in case_devices()}
    assert devices["xdut.xone.xn"] == ("sg13_hv_nmos", ["ya", "xdut.xone.gate", "in", "in"])
    assert devices["xdut.xone.xbox"] == ("isolbox", ["in", "in", "0"])
    assert devices["xdut.xone.xq"] == ("sg13_hv_pmos", ["avdd", "xdut.xone.gate", "xdut.xone.well", "xdut.xone.well"])
    assert devices["xdut.xwire"] == ("cparasitic", ["p1", "0"])
    # the first definition wins, and nothing after .control is read
    assert "xdut.xone.xignored" not in devices
    assert len(devices) == 6


def test_flatten_needs_one_instance(tmp_path):
    (tmp_path / "run.sp").write_text("* no chopper\n.include cells.spice\nvin in 0 1\n.end\n")
    (tmp_path / "cells.spice").write_text(open(os.path.join(CASE, "cells.spice")).read())
    with pytest.raises(MeasureError, match="0 instances"):
        chopper.flatten(*chopper.read_netlist(tmp_path))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing netlist"):
        chopper.read_netlist(tmp_path)


def test_port_count_mismatch_fails(tmp_path):
    text = open(os.path.join(CASE, "run.sp")).read().replace("avdd 0 wimshunt_chopper_boot", "0 wimshunt_chopper_boot")
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / "cells.spice").write_text(open(os.path.join(CASE, "cells.spice")).read())
    with pytest.raises(MeasureError, match="ports"):
        chopper.flatten(*chopper.read_netlist(tmp_path))


# DEVICE VOLTAGES
def case_vectors(gate_peak):
    return {"time": np.array([0.0, 1.0, 2.0]), "v(in)": np.full(3, 3.0), "v(ya)": np.array([3.0, 2.9, 3.0]),
            "v(xdut.xone.gate)": np.array([0.0, gate_peak, 3.0]), "v(p1b)": np.array([3.3, 0.0, 3.3]),
            "v(p1)": np.array([0.0, 3.3, 0.0]), "v(avdd)": np.full(3, 3.3),
            "v(xdut.xone.well)": np.array([3.3, 6.0, 3.3])}


def test_device_voltages_known_case():
    worst = chopper.device_voltages(case_devices(), case_vectors(5.5))
    assert worst["vgs"] == pytest.approx((3.3, "xdut.xone.xq"))
    assert worst["vgd"] == pytest.approx((3.3, "xdut.xone.xq"))
    assert worst["vds"] == pytest.approx((2.7, "xdut.xone.xq"))
    # the PMOS n-well on a node with no isolbox meets the substrate at 6 V
    assert worst["junction"] == pytest.approx((6.0, "xdut.xone.xq"))
    assert worst["isolation"] == pytest.approx((3.0, "xdut.xone.xbox"))


def test_device_voltages_worst_in_either_device():
    worst = chopper.device_voltages(case_devices(), case_vectors(7.5))
    assert worst["vgs"] == pytest.approx((4.5, "xdut.xone.xn"))
    assert worst["vgb"] == pytest.approx((4.5, "xdut.xone.xn"))
    assert worst["vgd"] == pytest.approx((4.6, "xdut.xone.xn"))


def test_well_over_isolation_is_no_substrate_junction():
    devices = case_devices() + [("xdut.xone.xwell", "isolbox", ["xdut.xone.well", "xdut.xone.well", "0"])]
    worst = chopper.device_voltages(devices, case_vectors(5.5))
    assert worst["junction"] == pytest.approx((2.7, "xdut.xone.xq"))
    assert worst["isolation"] == pytest.approx((6.0, "xdut.xone.xwell"))


@pytest.mark.parametrize("extra, message", [
    (("xdut.xr", "rhigh", ["in", "ya", "0"]), "does not know"),
    (("xdut.xm", "sg13_hv_nmos", ["ya", "in", "ya", "xdut.xone.well"]), "neither VSS nor"),
    (("xdut.xb", "isolbox", ["in", "in", "avdd"]), "not on VSS"),
    (("xdut.xm", "sg13_hv_nmos", ["ya", "nowhere", "in", "0"]), "not in the simulation output"),
])
def test_device_voltages_refuses_what_it_cannot_judge(extra, message):
    with pytest.raises(MeasureError, match=message):
        chopper.device_voltages(case_devices() + [extra], case_vectors(5.5))


def write_raw(path, names, rows, points=None, flags="real"):
    lines = ["Title: case", "Date: now", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.10e}")
        lines += [f"\t{value:.10e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_read_raw_known_values(tmp_path):
    write_raw(tmp_path / "s.raw", ["time", "v(a)", "v(xdut.b)"], [[0, 1, 2], [1e-9, 3, 4]])
    vectors = chopper.read_raw(tmp_path / "s.raw")
    assert vectors["v(a)"].tolist() == [1, 3]
    assert vectors["v(xdut.b)"].tolist() == [2, 4]


@pytest.mark.parametrize("points, rows, flags, message", [
    (3, [[0, 1], [1e-9, 2]], "real", "values for 3 points"),
    (None, [[0, 1], [0, 2]], "real", "does not increase"),
    (None, [[0, 1], [1e-9, 2]], "complex", "not a real plot"),
])
def test_read_raw_garbled_fails(tmp_path, points, rows, flags, message):
    write_raw(tmp_path / "s.raw", ["time", "v(a)"], rows, points, flags)
    with pytest.raises(MeasureError, match=message):
        chopper.read_raw(tmp_path / "s.raw")


def test_read_raw_missing_or_not_raw(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        chopper.read_raw(tmp_path / "none.raw")
    (tmp_path / "s.raw").write_text("time v(a)\n0 1\n")
    with pytest.raises(MeasureError, match="not an ASCII raw"):
        chopper.read_raw(tmp_path / "s.raw")


# CHOPPING
def levels_for(vdd):
    return [0.0, 0.3, 0.6, 0.9, 1.2] + [round(1.5 + 0.1 * k, 6) for k in range(int(round((vdd - 1.5) / 0.1)) + 1)] \
        + [vdd + 0.025, vdd + 0.05]


def chopping_case(slopes, vdd=VDD, dead=(3e-9, 3e-9), levels=None, ramp=1e-9):
    """Phases of N = 20 with the given dead times (1 to 2, 2 to 1), the input stepping at mid
    phase 2 every two periods, and each switch's on-resistance 50 + slope * input."""
    levels = levels_for(vdd) if levels is None else levels
    periods = 2 * len(levels) + 1
    marks = []
    for k in range(periods + 1):
        start = k * PERIOD
        marks += [start + dead[1] / 2, start + PERIOD / 2 - dead[0] / 2, start + PERIOD / 2 + dead[0] / 2,
                  start + PERIOD - dead[1] / 2]
    steps = [PERIOD * (1.75 + 2 * j) for j in range(len(levels) - 1)]
    grid = np.arange(0, periods * PERIOD, 50e-9)
    t = np.unique(np.concatenate([grid] + [[m - ramp / 2, m + ramp / 2] for m in marks]
                                 + [[s, s + 100e-9] for s in steps]))
    t = t[t <= periods * PERIOD]
    ph1 = np.zeros_like(t)
    ph2 = np.zeros_like(t)
    for k in range(periods + 1):
        start = k * PERIOD
        ph1 += np.interp(t, [start + dead[1] / 2 - ramp / 2, start + dead[1] / 2 + ramp / 2,
                             start + PERIOD / 2 - dead[0] / 2 - ramp / 2, start + PERIOD / 2 - dead[0] / 2 + ramp / 2],
                         [0, vdd, vdd, 0], left=0, right=0)
        ph2 += np.interp(t, [start + PERIOD / 2 + dead[0] / 2 - ramp / 2, start + PERIOD / 2 + dead[0] / 2 + ramp / 2,
                             start + PERIOD - dead[1] / 2 - ramp / 2, start + PERIOD - dead[1] / 2 + ramp / 2],
                         [0, vdd, vdd, 0], left=0, right=0)
    vin = np.full_like(t, levels[0])
    for step, before, after in zip(steps, levels, levels[1:]):
        vin = np.where(t >= step, np.interp(t, [step, step + 100e-9], [before, after]), vin)
    test = vin - 0.05
    ron = {name: 50 + slope * vin for name, slope in slopes.items()}
    on1, on2 = ph1 > vdd / 2, ph2 > vdd / 2

    def output(straight, crossed):
        r = np.where(on1, ron[straight], ron[crossed])
        divided = (vin * chopper.TEST_OHMS + test * r) / (chopper.TEST_OHMS + r)
        return np.where(on1 | on2, divided, test)

    data = {"time": t, "v(in)": vin, "v(test)": test, "v(inph1)": ph1, "v(inph2)": ph2,
            "v(inph1b)": vdd - ph1, "v(inph2b)": vdd - ph2, "v(ya)": output("as", "bc"), "v(yb)": output("bs", "ac"),
            "i(vboot)": np.full_like(t, -0.4e-6), "i(vavdd)": np.full_like(t, -2e-6)}
    for name, *_, gate in chopper.SWITCHES:
        data[gate] = vin + 3.0
    return data


def slopes_of(data, vdd=VDD):
    table = chopper.by_level(chopper.chopping_reads(data, vdd), vdd)
    return {name: chopper.worst_slope(inputs, ohms, 1.5, vdd + 0.025) for name, (inputs, ohms, _) in table.items()}, table


def test_chopping_reads_known_slopes():
    slopes, table = slopes_of(chopping_case({"as": 5.0, "bs": 4.0, "ac": 3.0, "bc": 2.0}))
    assert slopes == pytest.approx({"as": 5.0, "bs": 4.0, "ac": 3.0, "bc": 2.0}, rel=1e-6)
    inputs, ohms, drive = table["ac"]
    assert inputs[0] == 0 and inputs[-1] == pytest.approx(VDD + 0.05)
    assert np.interp(1.5, inputs, ohms) == pytest.approx(54.5, rel=1e-6)
    assert drive == pytest.approx(3.0)


def test_chopping_reads_each_phase_its_own_switches():
    # ph1 reads as and bs on ya and yb, ph2 reads ac on yb and bc on ya
    slopes, _ = slopes_of(chopping_case({"as": 1.0, "bs": 2.0, "ac": 6.0, "bc": 3.0}))
    assert max(slopes, key=slopes.get) == "ac"
    assert slopes == pytest.approx({"as": 1.0, "bs": 2.0, "ac": 6.0, "bc": 3.0}, rel=1e-6)


def test_chopping_reads_skip_a_phase_in_which_the_input_moved():
    data = chopping_case({"as": 5.0, "bs": 5.0, "ac": 5.0, "bc": 5.0})
    reads = chopper.chopping_reads(data, VDD)
    # two periods a level and one more; the first phase 1 began with the run, and each step
    # falls in a phase 2, which is not read
    levels = len(levels_for(VDD))
    assert len(reads["as"]) == 2 * levels
    assert len(reads["ac"]) == 2 * levels + 1 - (levels - 1)


def test_by_level_needs_the_whole_range():
    short = levels_for(VDD)[:-1]
    with pytest.raises(MeasureError, match="not 0 V to AVDD"):
        chopper.by_level(chopper.chopping_reads(chopping_case({"as": 1, "bs": 1, "ac": 1, "bc": 1}, levels=short), VDD), VDD)
    gap = [level for level in levels_for(VDD) if abs(level - 2.0) > 1e-9]
    with pytest.raises(MeasureError, match="a step of 0.2"):
        chopper.by_level(chopper.chopping_reads(chopping_case({"as": 1, "bs": 1, "ac": 1, "bc": 1}, levels=gap), VDD), VDD)


def test_worst_slope_picks_the_steepest_step_in_the_range():
    inputs = np.array([0.0, 1.5, 1.6, 1.7, 3.3, 3.325])
    assert chopper.worst_slope(inputs, np.array([0, 50, 50.2, 51.0, 52, 52.1]), 1.5, 3.325) == pytest.approx(8.0)
    assert chopper.worst_slope(inputs, np.array([0, 50, 50.8, 51.0, 52, 52.1]), 1.5, 3.325) == pytest.approx(8.0)
    # the step below the range is not judged, a falling step counts by its size
    assert chopper.worst_slope(inputs, np.array([0, 50, 50.1, 50.2, 50.36, 50.1]), 1.5, 3.325) == pytest.approx(10.4)


def test_dead_times_both_edges():
    data = chopping_case({"as": 1, "bs": 1, "ac": 1, "bc": 1}, dead=(2e-9, 4e-9))
    shortest, longest = chopper.dead_times(data, VDD)
    assert shortest == pytest.approx(2e-9, rel=1e-3)
    assert longest == pytest.approx(4e-9, rel=1e-3)
    data = chopping_case({"as": 1, "bs": 1, "ac": 1, "bc": 1}, dead=(4e-9, 2e-9))
    assert chopper.dead_times(data, VDD) == pytest.approx((2e-9, 4e-9), rel=1e-3)


def gate_case(gap_12, gap_21, edges=6):
    """Gate drives of the four switches, 0 or 3 V with 0.1 ns ramps, each switch on for half of
    a 10 us period; the phase 2 gates rise gap_12 after the phase 1 gates fall, and the
    phase 1 gates gap_21 after the phase 2 gates fall."""
    marks, phase1, phase2 = [0.0], [3.0], [0.0]
    for k in range(edges):
        edge = (k + 0.5) * PERIOD / 2
        gap = gap_12 if k % 2 == 0 else gap_21
        falling, rising = (phase1, phase2) if k % 2 == 0 else (phase2, phase1)
        for when, down, up in ((edge, 3.0, 0.0), (edge + 0.1e-9, 0.0, 0.0), (edge + gap, 0.0, 0.0),
                               (edge + gap + 0.1e-9, 0.0, 3.0)):
            marks.append(when)
            falling.append(down if when == edge else 0.0)
            rising.append(up)
    t = np.array(marks)
    order = np.argsort(t)
    data = {"time": t[order], "v(in)": np.zeros(len(t))}
    for name, *_, gate in chopper.SWITCHES:
        data[gate] = np.array(phase1 if name in ("as", "bs") else phase2)[order]
    return data


# the 0.4 V crossings lie 2.6/3 of a ramp into a fall and 0.4/3 into a rise
RAMP_SHIFT = (2.6 - 0.4) / 3 * 0.1e-9


def test_gate_gaps_both_orders():
    assert chopper.gate_gaps(gate_case(2e-9, 4e-9)) == pytest.approx((2e-9 - RAMP_SHIFT, 4e-9 - RAMP_SHIFT), abs=1e-12)
    assert chopper.gate_gaps(gate_case(4e-9, 2e-9)) == pytest.approx((2e-9 - RAMP_SHIFT, 4e-9 - RAMP_SHIFT), abs=1e-12)
    # the next gate up before the last one is down is an overlap
    assert chopper.gate_gaps(gate_case(-1e-9, 3e-9))[0] == pytest.approx(-1e-9 - RAMP_SHIFT, abs=1e-12)


def test_period_currents_are_supply_currents():
    data = chopping_case({"as": 1, "bs": 1, "ac": 1, "bc": 1})
    data["i(vboot)"] = np.where(data["time"] > 0.6 * data["time"][-1], -0.9e-6, -0.4e-6)
    assert chopper.period_currents(data, VDD, "i(vboot)") == pytest.approx(0.9e-6, rel=1e-6)
    assert chopper.period_currents(data, VDD, "i(vavdd)") == pytest.approx(2e-6, rel=1e-6)


def test_held_ohms_known_values():
    vin = np.arange(0, VDD + 0.05 + 1e-9, 0.025)
    test = vin - 0.05
    ya = (vin * chopper.TEST_OHMS + test * (1000 + 100 * vin)) / (chopper.TEST_OHMS + 1000 + 100 * vin)
    yb = (vin * chopper.TEST_OHMS + test * (2000 - 100 * vin)) / (chopper.TEST_OHMS + 2000 - 100 * vin)
    held = chopper.held_ohms({"time": vin, "v(ya)": ya, "v(yb)": yb, "v(test)": test}, 1)
    assert np.interp(1.5, *held["as"]) == pytest.approx(1150)
    assert np.interp(1.5, *held["bs"]) == pytest.approx(1850)
    held = chopper.held_ohms({"time": vin, "v(ya)": ya, "v(yb)": yb, "v(test)": test}, 2)
    assert np.interp(1.5, *held["bc"]) == pytest.approx(1150)
    assert np.interp(1.5, *held["ac"]) == pytest.approx(1850)


def test_held_ohms_without_current_fails():
    vin = np.arange(0, 1, 0.1)
    with pytest.raises(MeasureError, match="no test current"):
        chopper.held_ohms({"time": vin, "v(ya)": vin - 0.05, "v(yb)": vin - 0.05, "v(test)": vin - 0.05}, 1)


def test_main_needs_its_folder_and_supply(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="no run folder"):
        chopper.main([])
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        chopper.main([str(tmp_path)])
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(MeasureError, match="missing simulation output"):
        chopper.main([str(tmp_path)])

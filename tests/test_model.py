import math
import os

import numpy as np
import pytest

from wimshunt import measure, model

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 3.3


# NETLIST AND DECKS
def test_line_nodes_follow_each_rf_line():
    chains = model.line_nodes(os.path.join(CASES, "model_core.spice"))
    assert chains["a"] == [f"la{k}" for k in range(1, 10)]
    # leg b is written backwards and out of order in the case
    assert chains["b"] == [f"lb{k}" for k in range(1, 10)]


def test_line_nodes_refuse_a_broken_line(tmp_path):
    text = open(os.path.join(CASES, "model_core.spice")).read().replace("xa5 la4 la5", "xa5 la4 cut")
    path = tmp_path / "broken.spice"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.line_nodes(str(path))


def test_inline_leaves_out_the_netlists_cells(tmp_path):
    (tmp_path / "block.spice").write_text(".subckt wimshunt_core a b\n.ends\n")
    (tmp_path / "top.spice").write_text(".include block.spice\n.subckt top a\n.ends\n")
    (tmp_path / "deck.spice").write_text("title\n.include top.spice\n.include written_later.spice\nv1 a 0 $ROOT\n")
    text = model.inline(str(tmp_path / "deck.spice"), {"wimshunt_core"})
    assert ".subckt top" in text and "wimshunt_core" not in text
    assert ".include written_later.spice" in text
    assert model.ROOT in text and "$ROOT" not in text


def test_deck_parameters_override_the_decks_own(tmp_path):
    (tmp_path / "deck.spice").write_text("title\n.param vshunt=0 tolerance=1e-4\nv1 a 0 {vshunt}\n.end\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    path = model.write_deck(str(tmp_path), "run", str(tmp_path / "deck.spice"), {"vshunt": 0.04},
                            str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))
    text = open(path).read()
    assert text.splitlines()[0] == "title"
    assert ".param vshunt=0.04" in text and "vshunt=0 " not in text and "tolerance=1e-4" in text


def test_a_param_line_left_empty_is_dropped(tmp_path):
    (tmp_path / "deck.spice").write_text("title\n.param frequency=20e3 divcode=2\n.param vshunt=0\n"
                                         ".param tone=0.1\nv1 a 0 {vshunt}\n.end\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    parameters = {"vshunt": 0.04, "divcode": 7, "frequency": 10e3}
    path = model.write_deck(str(tmp_path), "run", str(tmp_path / "deck.spice"), parameters,
                            str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))
    params = [line.strip() for line in open(path) if line.lower().startswith(".param")]
    assert params == [".param vshunt=0.04 divcode=7 frequency=10000", ".param tone=0.1"]


# EDGE MEASURES
def edge_run(settled=(0.3e-3, -0.2e-3), kick=(2e-3, -5e-3), tau=0.4e-6):
    """Settled output in each phase with an exponential kick after each edge."""
    t = np.linspace(0.0, model.STOP, 200001)
    y = np.full_like(t, settled[0])
    for index, edge in enumerate(model.EDGES):
        after = t >= edge
        level = settled[1] if index % 2 == 0 else settled[0]
        y[after] = level + kick[index % 2] * np.exp(-(t[after] - edge) / tau)
    return t, y


def test_edge_integrals_known_answer():
    tau = 0.4e-6
    t, y = edge_run(tau=tau)
    rise, fall = model.edge_integrals(t, y)
    # the kick's integral over a half period, less its tiny share in the settled window
    assert rise == pytest.approx(2e-3 * tau, rel=1e-3)
    assert fall == pytest.approx(-5e-3 * tau, rel=1e-3)


def test_static_values_of_each_phase():
    t, y = edge_run(settled=(0.3e-3, -0.2e-3))
    assert model.static_value(t, y, 1) == pytest.approx(0.3e-3, abs=1e-7)
    assert model.static_value(t, y, 2) == pytest.approx(-0.2e-3, abs=1e-7)
    t, y = edge_run(settled=(-0.2e-3, 0.3e-3))
    assert model.static_value(t, y, 1) == pytest.approx(-0.2e-3, abs=1e-7)


def test_settling_time_known_answer():
    t, y = edge_run(tau=0.35e-6)
    assert model.settling_time(t, y) == pytest.approx(0.35e-6, rel=1e-3)


def test_settling_time_of_a_flat_output_fails():
    t = np.linspace(0.0, model.STOP, 1001)
    with pytest.raises(model.ModelError):
        model.settling_time(t, np.zeros_like(t))


def phase_lines(delays):
    t = np.linspace(0.0, model.STOP, 2000001)
    lines = {}
    for chopper, (off, on) in delays.items():
        high1 = np.ones_like(t, dtype=bool)
        high2 = np.zeros_like(t, dtype=bool)
        for index, edge in enumerate(model.EDGES):
            old, new = (high1, high2) if index % 2 == 0 else (high2, high1)
            old[t >= edge + off] = False
            new[t >= edge + on] = True
        lines[f"{chopper}1"] = np.where(high1, VDD, 0.0)
        lines[f"{chopper}2"] = np.where(high2, VDD, 0.0)
    lines["time"] = t
    return lines


def test_phase_timing_known_answer():
    delays = {"in": (8.4e-9, 11.6e-9), "fb": (8.0e-9, 11.0e-9), "ota": (7.5e-9, 12.5e-9)}
    timing = model.phase_timing(phase_lines(delays), VDD)
    for chopper, (off, on) in delays.items():
        for direction in ("rise", "fall"):
            assert timing[f"{chopper}_off_{direction}"] == pytest.approx(off, abs=2e-11)
            assert timing[f"{chopper}_on_{direction}"] == pytest.approx(on, abs=2e-11)


def test_phase_timing_refuses_a_line_that_never_switches():
    lines = phase_lines({"in": (8e-9, 11e-9), "fb": (8e-9, 11e-9), "ota": (8e-9, 11e-9)})
    lines["fb2"] = np.zeros_like(lines["time"])
    with pytest.raises(model.ModelError):
        model.phase_timing(lines, VDD)


# NETWORK FROM THE DROPS
def leg_statics(rf, ron_in, current):
    """Settled node voltages of both legs in both phases for known resistances."""
    statics = {}
    for phase in (1, 2):
        s = {"outp": 2.05, "outn": 1.25, "inp": 0.14, "inn": 0.10}
        for leg, j in (("a", "j1"), ("b", "j2")):
            i = current[leg][phase - 1]
            on_inp = (leg == "a") == (phase == 1)
            source = s["inp"] if on_inp else s["inn"]
            s[f"in{leg}"] = source - i * ron_in[leg][phase - 1]
            s[j] = s[f"in{leg}"] - i * 50e3
            s[f"r{leg}"] = s[j] - i * 1070.0
            nodes = [s[f"r{leg}"]]
            for unit in rf[leg]:
                nodes.append(nodes[-1] - i * unit)
            s[f"line_{leg}"] = nodes[1:-1]
            s[f"f{leg}"] = nodes[-1]
            # CH_FB ends leg a on OUTN in phase 1, leg b on OUTP
            s["outn" if on_inp else "outp"] = nodes[-1] - i * 350.0
            if on_inp:
                s["isense"] = i
        statics[phase] = s
    return statics


def test_leg_resistances_known_answer():
    rf = {"a": [100e3 + 100 * k for k in range(10)], "b": [99e3 + 50 * k for k in range(10)]}
    ron_in = {"a": (50.0, 52.0), "b": (49.0, 51.5)}
    current = {"a": (-1.5e-6, -1.4e-6), "b": (-1.3e-6, -1.6e-6)}
    values = model.leg_resistances(leg_statics(rf, ron_in, current))
    for leg in "ab":
        for phase in (1, 2):
            assert values[f"ron_in_{leg}{phase}"] == pytest.approx(ron_in[leg][phase - 1], rel=1e-6)
            assert values[f"ron_fb_{leg}{phase}"] == pytest.approx(350.0, rel=1e-6)
        assert values[f"rin_{leg}"] == pytest.approx(50e3, rel=1e-9)
        assert values[f"rrep_{leg}"] == pytest.approx(1070.0, rel=1e-9)
        assert values[f"runit_{leg}4"] == pytest.approx(rf[leg][3], rel=1e-9)


def test_leg_resistances_refuse_a_dead_leg():
    rf = {"a": [100e3] * 10, "b": [100e3] * 10}
    statics = leg_statics(rf, {"a": (50.0, 50.0), "b": (50.0, 50.0)}, {"a": (0.0, 0.0), "b": (0.0, 0.0)})
    with pytest.raises(model.ModelError):
        model.leg_resistances(statics)


# COEFFICIENTS
def test_coefficients_recover_a_known_surface():
    def surface(x, vd):
        return 1.0 + 2.0 * x + 3.0 * x * x + vd * (4.0 + 5.0 * x + 6.0 * x * x)

    points = [(x, vd) for x in (-0.1, 0.0, 0.1) for vd in (0.0, model.HELD)]
    found = model.coefficients(points, [surface(*p) for p in points], 0.5)
    assert found == pytest.approx([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 0.5], rel=1e-9)
    # points in another order give the same fit
    shuffled = points[::-1]
    assert model.coefficients(shuffled, [surface(*p) for p in shuffled]) == pytest.approx(found[:6] + [0.0], rel=1e-9)


def test_coefficients_refuse_missing_points():
    with pytest.raises(model.ModelError):
        model.coefficients([(0.0, 0.0), (0.1, 0.0)], [1.0, 2.0])


# SWEEPS
def test_sweep_window_whole_periods():
    assert model.sweep_window(20e3, 20) == (5, 1, 20e3)
    assert model.sweep_window(20e3, 16) == (25, 4, 20e3)
    periods, tones, actual = model.sweep_window(20.0, 18)
    assert tones == 1 and actual == pytest.approx(20.0, rel=2e-4)


def test_decimated_line_of_the_period_mean():
    ratio = 20
    period = ratio * measure.CLOCK_PERIOD
    freq = 1 / (5 * period)
    k = np.arange(4000)
    samples = np.sin(2 * math.pi * freq * k * measure.CLOCK_PERIOD)
    # the mean of N samples passes a sine by |sin(pi f N Ts) / (N sin(pi f Ts))|
    expected = abs(math.sin(math.pi * freq * period) / (ratio * math.sin(math.pi * freq * measure.CLOCK_PERIOD)))
    assert model.decimated_line(samples, ratio, 200, 100, freq, 1) == pytest.approx(expected, rel=1e-9)
    assert model.decimated_line(samples, ratio, 200, 100, freq, 3) == pytest.approx(expected ** 3, rel=1e-9)


def test_decimated_line_folds_the_chopping_residue():
    # a residue at f_chop - f comes back onto f after decimation by N
    ratio = 20
    period = ratio * measure.CLOCK_PERIOD
    freq = 1 / (5 * period)
    residue = 1 / period - freq
    k = np.arange(4000)
    samples = np.sin(2 * math.pi * residue * k * measure.CLOCK_PERIOD)
    gain = abs(math.sin(math.pi * residue * period) / (ratio * math.sin(math.pi * residue * measure.CLOCK_PERIOD)))
    assert model.decimated_line(samples, ratio, 200, 100, freq, 1) == pytest.approx(gain, rel=1e-9)


def test_decimated_line_needs_its_samples():
    with pytest.raises(model.ModelError):
        model.decimated_line(np.zeros(100), 20, 0, 10, 20e3, 3)


# THE MODEL
def test_model_run_without_the_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL", str(tmp_path / "missing"))
    with pytest.raises(model.ModelError):
        model.run_model(str(tmp_path), "run", {}, {})


def test_values_file_pads_every_line(tmp_path):
    path = tmp_path / "values"
    model.write_values(str(path), {"vcm0": 0.1, "rin_a": [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]})
    lines = path.read_text().splitlines()
    assert [len(line.split()) for line in lines] == [8, 8]
    assert lines[0].split()[0] == "vcm0" and float(lines[1].split()[7]) == 7.0


def test_sinc_gain_known_answer():
    # N = 20 samples at 2 MHz pass 20 kHz by sin(0.2 pi) / (20 sin(0.01 pi))
    assert model.sinc_gain(20e3, 20) == pytest.approx(0.93564, rel=1e-4)
    assert model.sinc_gain(1 / (20 * measure.CLOCK_PERIOD), 20) == pytest.approx(0.0, abs=1e-12)


# HELD-ASIDE CASES
def cmrr_run(settings, line=63.25e-6, gain=20.0):
    """An ideal amplifier on a model run's timeline: chopping from its DIV code, its tone, and
    its gain step at step_at."""
    period = measure.chop_period(settings["divcode"])
    t = np.linspace(0.0, settings["stop"], 60001)
    vin = np.where(t >= settings["step_at"] + 0.5e-6, measure.STEP_VOLTS, 0.0)
    dm = gain * vin + line * np.sin(2 * math.pi * settings["frequency"] * t) + 0.03 * np.sin(2 * math.pi * t / period)
    return {"time": t, "v(outp)": 1.65 + dm / 2, "v(outn)": 1.65 - dm / 2, "v(shp)": 1.4 + vin,
            "v(shn)": np.full_like(t, 1.4), "ph1": np.where((t % period) < period / 2, VDD, 0.0)}


def test_case_tags():
    assert model.case_tag(2, 20e3) == "n20_20k"
    assert model.case_tag(7, 20e3) == "n30_20k"
    assert model.case_tag(2, 10e3) == "n20_10k"


@pytest.mark.parametrize("code, frequency, step, stop", [(7, 20e3, 158.75e-6, 177.75e-6), (2, 10e3, 106.25e-6, 120.25e-6),
                                                        (2, 20e3, 56.25e-6, 70.25e-6)])
def test_model_cmrr_runs_the_case(tmp_path, monkeypatch, code, frequency, step, stop):
    seen = {}

    def fake_run(folder, name, params, settings):
        seen.update(settings)
        return cmrr_run(settings)

    monkeypatch.setattr(model, "run_model", fake_run)
    cmrr_db, gain = model.model_cmrr(str(tmp_path), {}, 1.4, VDD, 0.0, code, frequency)
    assert seen["divcode"] == code and seen["frequency"] == frequency
    assert seen["step_at"] == pytest.approx(step, abs=1e-15) and seen["stop"] == pytest.approx(stop, abs=1e-15)
    assert seen["window_start"] == pytest.approx(1.25e-6 + measure.chop_period(code) / 2, abs=1e-15)
    assert cmrr_db == pytest.approx(90.0, abs=0.1) and gain == pytest.approx(20.0, rel=1e-4)


def test_model_cmrr_of_a_run_on_another_timeline_fails(tmp_path, monkeypatch):
    # the model's run ends at the default timeline's stop, too early for N = 30
    monkeypatch.setattr(model, "run_model", lambda folder, name, params, settings:
                        cmrr_run(dict(settings, stop=70.25e-6, step_at=56.25e-6)))
    with pytest.raises(measure.MeasureError):
        model.model_cmrr(str(tmp_path), {}, 1.4, VDD, 0.0, 7, 20e3)


def test_transistor_cmrr_sets_the_case_in_the_deck(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")

    def fake_spice(folder, name):
        text = open(os.path.join(folder, f"{name}.sp")).read()
        assert ".param vcm=1.4 vshunt=0 divcode=2 frequency=10000" in text
        assert "frequency=20e3" not in text and "divcode=2\n" not in text
        data = cmrr_run({"divcode": 2, "frequency": 10e3, "step_at": 106.25e-6, "stop": 120.25e-6})
        columns = measure.TRANSIENT_COLUMNS
        np.savetxt(os.path.join(folder, "cmrr.data"), np.column_stack([data["time"]] + [data[c] for c in columns]),
                   header=" ".join(["time"] + columns), comments="")

    monkeypatch.setattr(model, "run_spice", fake_spice)
    cmrr_db, _ = model.transistor_cmrr(str(tmp_path), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"),
                                       1.4, VDD, 0.0, 2, 10e3)
    assert cmrr_db == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("spice_db, model_db, worst", [((120.0, 125.0), (121.0, 125.5), 1.0),
                                                       ((120.0, 125.0), (120.5, 123.0), 2.0),
                                                       ((120.0, 125.0), (117.0, 125.0), 3.0)])
def test_holdout_prints_the_worst_difference(tmp_path, monkeypatch, spice_db, model_db, worst):
    cases = {case: index for index, case in enumerate(model.HOLDOUT_CASES)}
    monkeypatch.setattr(model, "sign_off_run", lambda: (str(tmp_path), "header", "cells", VDD))
    monkeypatch.setattr(model, "edge_runs", lambda *args: {})
    monkeypatch.setattr(model, "tone_runs", lambda *args: {})
    monkeypatch.setattr(model, "fit_centre", lambda folder, centre, runs, tones, vdd, with_supply:
                        ({"vcm0": centre}, {"static_error_uv": 0.0, "tone_error_uv": 0.0}))
    monkeypatch.setattr(model, "transistor_cmrr", lambda folder, header, netlist, centre, vdd, held, code, frequency:
                        (spice_db[cases[(code, frequency)]], 20.0))
    monkeypatch.setattr(model, "model_cmrr", lambda folder, params, centre, vdd, held, code, frequency:
                        (model_db[cases[(code, frequency)]], 20.0))
    figures = model.holdout()
    assert figures["cmrr_transistor_db_n30_20k"] == spice_db[0] and figures["cmrr_model_db_n20_10k"] == model_db[1]
    assert figures["delta_db_n30_20k"] == pytest.approx(model_db[0] - spice_db[0])
    assert figures["holdout_delta_db"] == pytest.approx(worst)


def test_holdout_cases_are_not_the_fits():
    # the fit's decks and the model bench run at DIV = 2 and 20 kHz alone
    assert (measure.DIVCODE, measure.TONE_HZ) not in model.HOLDOUT_CASES
    assert set(model.HOLDOUT_CASES) == {(7, 20e3), (2, 10e3)}

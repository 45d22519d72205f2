import math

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


def chopping(t, vdd=VDD):
    return np.where((t % measure.CHOP_PERIOD) < measure.CHOP_PERIOD / 2, vdd, 0.0)


def amplifier_run(gain=20.0, offset=0.0, line=0.0, bench="cmrr", step_at=None, swap=False):
    """Outputs of an ideal amplifier with a 20 kHz line, chopping ripple and a gain step just
    after the bench's step time."""
    step, stop, _ = measure.STEP_TIMES[bench]
    step_at = step + 0.5e-6 if step_at is None else step_at
    t = time_axis(stop)
    vin = np.where(t >= step_at, measure.STEP_VOLTS, 0.0)
    ripple = 0.03 * np.sin(2 * math.pi * t / measure.CHOP_PERIOD) + 0.01 * np.sin(6 * math.pi * t / measure.CHOP_PERIOD)
    dm = gain * (vin + offset) + line * np.sin(2 * math.pi * measure.TONE_HZ * t) + ripple
    outp, outn = 1.65 + dm / 2, 1.65 - dm / 2
    if swap:
        outp, outn = outn, outp
    return {
        "time": t,
        "v(outp)": outp,
        "v(outn)": outn,
        "v(shp)": 0.1 + vin,
        "v(shn)": np.full_like(t, 0.1),
        "ph1": chopping(t),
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
    data["v(clk)"] = np.where((t % measure.CLOCK_PERIOD) < measure.CLOCK_PERIOD / 2, 1.2, 0.0)
    data["dvdd"] = 1.2
    for line in measure.OTHER_CHOPPERS:
        data[line] = data["ph1"]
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


def test_noise_rin_contribution():
    values = {"inoise_spectrum": 70e-9, "onoise_spectrum": 1.4e-6}
    for name in ("xria1", "xria2", "xrib1", "xrib2"):
        values[f"onoise_n.xdut.xcore.{name}.nr1"] = 0.5e-6
    figures, _ = measure.figures_noise(values)
    assert figures["noise_nv"] == pytest.approx(70.0)
    assert figures["rin_nv"] == pytest.approx(50.0)


def test_noise_missing_resistors_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures_noise({"inoise_spectrum": 70e-9, "onoise_spectrum": 1.4e-6})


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

import sys
from pathlib import Path

import numpy as np
import pytest

from wimshunt.budget import (Network, chopped_transfers, line_conductance, line_gain_error,
                             ron_gain_error, state_transfers)

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
from tables import crossing, read_wrdata  # noqa: E402
from unit_and_switches import pelgrom, tracking_error, unit_sigmas  # noqa: E402

RIN, RF = 50e3, 1e6


def mismatched(leg):
    """Rf of one leg 1 % high, everything else nominal."""
    rf = [RF, RF]
    rf[leg] = 1.01e6
    return Network([RIN, RIN], rf)


# NETWORK
def test_matched_gain_is_twenty():
    transfers = state_transfers(Network([RIN, RIN], [RF, RF]), 1, 1)
    assert transfers[0] == pytest.approx(20.0, rel=1e-12)
    assert abs(transfers[1]) < 1e-12


def test_common_mode_gain_hand_worked():
    # beta_A = 50k / 1.06M, beta_B = 50k / 1.05M, Vd/Vcm = 2 (beta_B - beta_A) / (beta_A + beta_B)
    beta_a, beta_b = 50 / 1060, 50 / 1050
    expected = 2 * (beta_b - beta_a) / (beta_a + beta_b)
    assert expected == pytest.approx(0.0094787, rel=1e-4)
    assert state_transfers(mismatched(0), 1, 1)[1] == pytest.approx(expected, rel=1e-9)
    assert state_transfers(mismatched(0), 2, 2)[1] == pytest.approx(-expected, rel=1e-9)


def test_common_mode_gain_both_orders():
    error_a = state_transfers(mismatched(0), 1, 1)[1]
    error_b = state_transfers(mismatched(1), 1, 1)[1]
    assert error_a == pytest.approx(-error_b, rel=1e-9)
    assert abs(error_a) > 1e-3


def test_vocm_transfer_opposes_common_mode():
    transfers = state_transfers(mismatched(0), 1, 1)
    assert transfers[2] == pytest.approx(-transfers[1], rel=1e-9)


def test_dem_cancels_resistor_mismatch():
    for leg in (0, 1):
        transfers = chopped_transfers(mismatched(leg))
        assert abs(transfers[1]) < 1e-15
        assert transfers[0] == pytest.approx(np.mean([state_transfers(mismatched(leg), k, k)[0]
                                                      for k in (1, 2)]), rel=1e-12)


def test_duty_error_leaves_twice_its_share():
    delta = 1e-3
    for leg in (0, 1):
        phase = state_transfers(mismatched(leg), 1, 1)[1]
        residue = chopped_transfers(mismatched(leg), 0.5 + delta)[1]
        assert residue == pytest.approx(2 * delta * phase, rel=1e-9)


def test_switch_mismatch_survives_dem():
    ron_fb = np.array([[1000.0, 1000.0], [1000.0, 1020.0]])
    swapped = ron_fb[:, ::-1].copy()
    first = chopped_transfers(Network([RIN, RIN], [RF, RF], ron_fb=ron_fb))[1]
    second = chopped_transfers(Network([RIN, RIN], [RF, RF], ron_fb=swapped))[1]
    # 20 Ohm in one leg of phase 2 only: Vd/Vcm = dbeta/beta = 20 / (Rin + Rf + Ron), halved
    assert abs(first) == pytest.approx(abs(second), rel=1e-6)
    assert abs(first) == pytest.approx(0.5 * 20 / 1.051e6, rel=1e-3)


def test_skew_costs_four_times_its_fraction_of_gain():
    skew = 2e-4
    gain = chopped_transfers(Network([RIN, RIN], [RF, RF]), 0.5, skew)[0]
    assert gain == pytest.approx(20 * (1 - 4 * skew), rel=1e-9)
    assert chopped_transfers(Network([RIN, RIN], [RF, RF]), 0.5, -skew)[0] == pytest.approx(gain)


# SWAPPED LINE
def test_line_without_bridge_raises_gain():
    conductance = line_conductance(0.37e-12, 0.0, 100e3)
    assert conductance == pytest.approx(-2 * 100e3 * 0.37e-12 / 3, rel=1e-12)
    assert line_gain_error(0.37e-12, 0.0, 100e3, RF) == pytest.approx(0.02467, rel=1e-3)
    network = Network([RIN, RIN], [RF, RF], line=[conductance, conductance])
    assert chopped_transfers(network)[0] == pytest.approx(20 * 1.02467, rel=2e-3)


def test_bridge_cancels_and_residue_follows_mismatch():
    assert line_gain_error(0.37e-12, 0.37e-12 / 6, 100e3) == pytest.approx(0.0, abs=1e-15)
    over = line_gain_error(0.37e-12, 1.1 * 0.37e-12 / 6, 100e3)
    under = line_gain_error(0.37e-12, 0.9 * 0.37e-12 / 6, 100e3)
    assert over == pytest.approx(-0.1 * 0.02467, rel=1e-3)
    assert under == pytest.approx(-over, rel=1e-9)


# ON-RESISTANCE TRACKING
def test_ron_gain_error_hand_worked_both_orders():
    # pairs (Ron_fb/20 - Ron_in) / 50k: 30, 45, -50, -35 Ohm, so -50 Ohm is the worst
    assert ron_gain_error([20, 100], [1000, 1300]) == pytest.approx(-1e-3, rel=1e-12)
    assert ron_gain_error([100, 20], [1300, 1000]) == pytest.approx(-1e-3, rel=1e-12)
    assert ron_gain_error([20, 40], [2000, 1000]) == pytest.approx(1.6e-3, rel=1e-12)


def test_tracking_error_both_orders():
    assert tracking_error(100, 20, 1300, 1000) == pytest.approx(50.0)
    assert tracking_error(60, 20, 3000, 1000) == pytest.approx(130.0)


# SIZING HELPERS
def test_unit_sigma_and_pelgrom():
    rows = np.array([[99.0, 101.0] * 10, [98.0, 102.0] * 10])
    sigmas = unit_sigmas(rows)
    assert sigmas == pytest.approx([1.0 * np.sqrt(20 / 19), 2.0 * np.sqrt(20 / 19)], rel=1e-9)
    assert pelgrom([1, 4], [100, 100], [0.5, 0.25]) == pytest.approx(5.0, rel=1e-12)


def test_crossing_interpolates_edges():
    time = np.linspace(0, 4, 5)
    signal = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert crossing(time, signal, 1.0, True, 0) == pytest.approx(0.5)
    assert crossing(time, signal, 1.0, False, 0.6) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        crossing(time, signal, 3.0, True, 0)


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("v-sweep x\n0 1\n1 2\n")
    assert read_wrdata(good)["x"] == pytest.approx([1, 2])
    for name, text in (("empty", ""), ("ragged", "a b\n1 2\n3\n"), ("words", "a b\n1 nan\n"),
                       ("text", "a b\n1 x\n")):
        path = tmp_path / f"{name}.dat"
        path.write_text(text)
        with pytest.raises(ValueError):
            read_wrdata(path)


# GARBLED INPUT
@pytest.mark.parametrize("arguments", [
    dict(rin=[RIN], rf=[RF, RF]),
    dict(rin=[RIN, np.nan], rf=[RF, RF]),
    dict(rin=[RIN, -RIN], rf=[RF, RF]),
    dict(rin=["fifty", RIN], rf=[RF, RF]),
    dict(rin=[RIN, RIN], rf=[RF, RF], ron_in=[1.0, 2.0]),
    dict(rin=[RIN, RIN], rf=[RF, RF], ron_fb=[[1.0, -2.0], [1.0, 1.0]]),
])
def test_garbled_network_raises(arguments):
    with pytest.raises(ValueError):
        Network(**arguments)


def test_garbled_settings_raise():
    network = Network([RIN, RIN], [RF, RF])
    with pytest.raises(ValueError):
        chopped_transfers(network, 1.2)
    with pytest.raises(ValueError):
        chopped_transfers(network, 0.5, 0.6)
    with pytest.raises(ValueError):
        state_transfers(network, 3, 1)
    with pytest.raises(ValueError):
        line_conductance(-1e-12, 0.0, 100e3)
    with pytest.raises(ValueError):
        ron_gain_error([], [1000])
    with pytest.raises(ValueError):
        unit_sigmas([[100.0, 101.0]])

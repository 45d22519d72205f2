from dataclasses import dataclass, field

import numpy as np

# MEASURED VALUES
# rhigh unit, from `python sizing/unit_and_switches.py` (sizing/results/rhigh_unit_mc.csv)
UNIT_WIDTH = 2.5e-6
UNIT_LENGTH = 177.83e-6
UNIT_SIGMA = 0.244e-2            # sigma(dR/R) of one unit, res_typ_mismatch
UNIT_PELGROM = 5.141e-2 * 1e-6   # sigma times sqrt(W L), m
UNIT_CAPACITANCE = 49.26e-15     # to body, equal at every res corner

# chopper on-resistance, from the same run (sizing/results/chopper_ron.csv), Ohm
CH_IN_SIZE = (28.62e-6, 0.3e-6)    # wn, wp
CH_FB_SIZE = (0.9e-6, 4.62e-6)
RON_IN = {"tt": (48.3, 113.9), "slow_cold": (42.4, 186.6), "fast_hot": (58.1, 109.5)}     # min, max over 0 to 1.55 V
RON_FB = {"tt": (1742, 2685), "slow_cold": (2109, 2835), "fast_hot": (1550, 2832)}        # min, max over VOCM +/- 0.55 V

# switch mismatch at tt, mos_tt_mismatch, seed 21, 100 copies, same run
RON_IN_NOMINAL, RON_IN_SIGMA = 115.5, 1.17e-2     # CH_IN at 1.55 V, the worse end
RON_FB_NOMINAL, RON_FB_SIGMA = 2115.7, 1.22e-2    # CH_FB at VOCM

# rhigh sheet resistance and temperature coefficients of the kit, and the corners
SHEET = {"tt": 1360.0, "slow_cold": 1700.0, "fast_hot": 1020.0}
TEMPERATURE = {"tt": 27.0, "slow_cold": -40.0, "fast_hot": 125.0}
CMIM_SCALE = {"tt": 1.0, "slow_cold": 1.1, "fast_hot": 0.9}   # cap_wcs and cap_bcs
TC1, TC2 = -2300e-6, 2.1e-6

# NOMINAL DESIGN
UNIT = 100e3
RIN = UNIT / 2
RF = 10 * UNIT
F_CHOP = 100e3
DUTY_ERROR = 5e-4
SKEW = 2e-9
SEED = 20261219
SAMPLES = 4000


# NETWORK
def _vector(value, shape, name):
    array = np.asarray(value, dtype=float)
    if array.shape != shape or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite with shape {shape}, got {value!r}")
    return array


@dataclass
class Network:
    """Per-device values of the DEM network. Index 0 is leg A, 1 is leg B; ron arrays are [phase, leg]."""
    rin: np.ndarray
    rf: np.ndarray
    ron_in: np.ndarray = field(default_factory=lambda: np.zeros((2, 2)))
    ron_fb: np.ndarray = field(default_factory=lambda: np.zeros((2, 2)))
    line: np.ndarray = field(default_factory=lambda: np.zeros(2))

    def __post_init__(self):
        self.rin = _vector(self.rin, (2,), "rin")
        self.rf = _vector(self.rf, (2,), "rf")
        self.ron_in = _vector(self.ron_in, (2, 2), "ron_in")
        self.ron_fb = _vector(self.ron_fb, (2, 2), "ron_fb")
        self.line = _vector(self.line, (2,), "line")
        if np.any(self.rin <= 0) or np.any(self.rf <= 0):
            raise ValueError("resistors must be positive")
        if np.any(self.ron_in < 0) or np.any(self.ron_fb < 0):
            raise ValueError("on-resistances must not be negative")


def solve_state(network, input_phase, feedback_phase, vinp, vinn, vocm):
    """Differential output of one switch state with the OTA as an ideal virtual ground.

    Phase 1 routes INP through leg A to OUTN, phase 2 through leg B. With J1 = J2 = X and
    OUTP, OUTN = VOCM +/- Vd/2, KCL at each junction reads
    X (gi + gf) - s gf Vd/2 = gi u + gf VOCM, with s = -1 for OUTN and +1 for OUTP.
    """
    if input_phase not in (1, 2) or feedback_phase not in (1, 2):
        raise ValueError("phases are 1 or 2")
    inputs = (vinp, vinn) if input_phase == 1 else (vinn, vinp)
    sides = (-1.0, 1.0) if feedback_phase == 1 else (1.0, -1.0)
    matrix, vector = np.zeros((2, 2)), np.zeros(2)
    for leg in range(2):
        gi = 1 / (network.rin[leg] + network.ron_in[input_phase - 1, leg])
        gf = 1 / (network.rf[leg] + network.ron_fb[feedback_phase - 1, leg]) + network.line[leg]
        matrix[leg] = (gi + gf, -sides[leg] * gf / 2)
        vector[leg] = gi * inputs[leg] + gf * vocm
    return np.linalg.solve(matrix, vector)[1]


def state_transfers(network, input_phase, feedback_phase):
    """Vd per unit differential input, input common mode and VOCM."""
    return np.array([solve_state(network, input_phase, feedback_phase, 0.5, -0.5, 0.0),
                     solve_state(network, input_phase, feedback_phase, 1.0, 1.0, 0.0),
                     solve_state(network, input_phase, feedback_phase, 0.0, 0.0, 1.0)])


def chopped_transfers(network, duty=0.5, skew=0.0):
    """Average over one chopping period.

    duty is the fraction of the period in phase 1 and skew the delay of CH_FB (with CH_VG)
    behind CH_IN as a fraction of the period, either sign. Each edge leaves |skew| in a mixed
    state with CH_IN already switched.
    """
    skew = abs(skew)
    if not (0 < duty < 1) or not np.isfinite(skew) or skew >= min(duty, 1 - duty):
        raise ValueError(f"bad duty {duty} or skew {skew}")
    weights = {(1, 1): duty - skew, (2, 2): 1 - duty - skew, (2, 1): skew, (1, 2): skew}
    return sum(w * state_transfers(network, *state) for state, w in weights.items() if w > 0)


def rejection(transfers):
    """Gain, CMRR in dB, and supply rejection in V/V input-referred with VOCM = AVDD/2."""
    gain, common, reference = transfers
    cmrr = np.inf if common == 0 else 20 * np.log10(abs(gain / common))
    return gain, cmrr, 0.5 * reference / gain


# SWAPPED LINE CAPACITANCE
def line_conductance(line_capacitance, bridge_capacitance, f_chop):
    """Equivalent conductance across Rf of a swapped line and its bridge.

    Each swap returns C/6 dV late through J and the bridge C_b dV at once, twice a period,
    so the pair acts as -4 f (C/6 - C_b), which is -2 f C / 3 without a bridge.
    """
    values = np.array([line_capacitance, bridge_capacitance, f_chop], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("capacitances and frequency must be finite and not negative")
    return -4 * f_chop * (line_capacitance / 6 - bridge_capacitance)


def line_gain_error(line_capacitance, bridge_capacitance, f_chop, rf=RF):
    """Relative gain error of the swapped line, first order."""
    return -line_conductance(line_capacitance, bridge_capacitance, f_chop) * rf


# ON-RESISTANCE TRACKING
def ron_gain_error(ron_in, ron_fb, rin=RIN, rf=RF):
    """Worst signed gain error Ron_fb/Rf - Ron_in/Rin over every pair of the two ranges."""
    ron_in = np.atleast_1d(np.asarray(ron_in, dtype=float))
    ron_fb = np.atleast_1d(np.asarray(ron_fb, dtype=float))
    if ron_in.size == 0 or ron_fb.size == 0 or not np.all(np.isfinite(np.r_[ron_in, ron_fb])):
        raise ValueError("on-resistance ranges must be finite and not empty")
    errors = ron_fb[None, :] / rf - ron_in[:, None] / rin
    return float(errors.flat[np.argmax(np.abs(errors))])


# MISMATCH SAMPLES
def sample_network(rng, unit_sigma=UNIT_SIGMA, switches=True):
    """One mismatch sample, each rhigh unit and each switch drawn on its own."""
    units = UNIT * (1 + unit_sigma * rng.standard_normal((2, 12)))
    rin = 1 / np.sum(1 / units[:, :2], axis=1)
    rf = np.sum(units[:, 2:], axis=1)
    if not switches:
        return Network(rin, rf)
    return Network(rin, rf,
                   RON_IN_NOMINAL * (1 + RON_IN_SIGMA * rng.standard_normal((2, 2))),
                   RON_FB_NOMINAL * (1 + RON_FB_SIGMA * rng.standard_normal((2, 2))))


def corner_rf(corner):
    """Rf at a corner from the sheet resistance and the kit's temperature coefficients."""
    delta = TEMPERATURE[corner] - 27.0
    return RF * SHEET[corner] / SHEET["tt"] * (1 + TC1 * delta + TC2 * delta ** 2)


# BUDGET PRINTOUT
def mismatch_table(rng, samples=SAMPLES, switches=True):
    """3 sigma (3 times rms) of the CMRR, VOCM and gain terms over fixed-seed samples."""
    duty = 0.5 + DUTY_ERROR
    skew = SKEW * F_CHOP
    matched = Network([RIN, RIN], [RF, RF], np.full((2, 2), RON_IN_NOMINAL), np.full((2, 2), RON_FB_NOMINAL))
    reference = chopped_transfers(matched)[0]
    rows = []
    for _ in range(samples):
        network = sample_network(rng, switches=switches)
        phase = state_transfers(network, 1, 1)
        chopped = chopped_transfers(network, duty, skew)
        ideal = chopped_transfers(network)
        rows.append([phase[1] / phase[0], chopped[1] / chopped[0],
                     0.5 * phase[2] / phase[0], 0.5 * chopped[2] / chopped[0], ideal[0] / reference - 1])
    return 3 * np.sqrt(np.mean(np.square(rows), axis=0))


def main():
    rng = np.random.default_rng(SEED)
    line = 10 * UNIT_CAPACITANCE
    print("SIZES")
    print(f"  rhigh unit            w {UNIT_WIDTH * 1e6:.2f} um, l {UNIT_LENGTH * 1e6:.2f} um, "
          f"sigma {UNIT_SIGMA * 100:.3f} %")
    print(f"  Rin, two in parallel  sigma {UNIT_SIGMA / np.sqrt(2) * 100:.3f} %")
    print(f"  Rf, ten in series     sigma {UNIT_SIGMA / np.sqrt(10) * 100:.3f} %, "
          f"C to body {line * 1e12:.3f} pF, bridge C_Rf/6 = {line / 6 * 1e15:.1f} fF")
    print(f"  CH_IN                 wn {CH_IN_SIZE[0] * 1e6:.2f} um, wp {CH_IN_SIZE[1] * 1e6:.2f} um")
    print(f"  CH_FB                 wn {CH_FB_SIZE[0] * 1e6:.2f} um, wp {CH_FB_SIZE[1] * 1e6:.2f} um")

    cm_phase, cm_dem, ps_phase, ps_dem, gain_random = mismatch_table(rng)
    resistors_only = mismatch_table(np.random.default_rng(SEED), switches=False)
    print(f"\nMISMATCH, 3 sigma of {SAMPLES} samples, seed {SEED}, duty error {DUTY_ERROR:g}, "
          f"skew {SKEW * 1e9:g} ns at {F_CHOP / 1e3:g} kHz")
    print(f"  {'term':34s} {'unchopped':>12s} {'after DEM':>12s} {'allocation':>11s}")
    print(f"  {'CMRR, uV/V input-referred':34s} {cm_phase * 1e6:12.1f} {cm_dem * 1e6:12.4f} {1.0:11.1f}")
    print(f"  {'  in dB':34s} {-20 * np.log10(cm_phase):12.1f} {-20 * np.log10(cm_dem):12.1f} {120.0:11.1f}")
    print(f"  {'CMRR, resistors only, uV/V':34s} {resistors_only[0] * 1e6:12.1f} {resistors_only[1] * 1e6:12.4f}")
    print(f"  {'PSRR via VOCM, uV/V':34s} {ps_phase * 1e6:12.1f} {ps_dem * 1e6:12.4f} {1.0:11.1f}")
    print(f"  {'gain, random ratio, %':34s} {'':12s} {gain_random * 100:12.3f} {0.35:11.2f}")
    matched = Network([RIN, RIN], [RF, RF])
    skew_loss = chopped_transfers(matched, 0.5, SKEW * F_CHOP)[0] / 20 - 1
    print(f"  {'gain, skew CH_IN to CH_FB, %':34s} {'':12s} {skew_loss * 100:12.3f}")
    print(f"\nSWAPPED LINE, C_Rf {line * 1e12:.3f} pF, {F_CHOP / 1e3:g} kHz, gain error in %")
    print(f"  {'corner':10s} {'Rf, MOhm':>9s} {'no bridge':>10s} {'bridge C/6':>11s} {'bridge 0.96 C/6':>16s}")
    for corner in SHEET:
        rf = corner_rf(corner)
        plain = line_gain_error(line, 0.0, F_CHOP, rf)
        exact = line_gain_error(line, line / 6 * CMIM_SCALE[corner], F_CHOP, rf)
        trimmed = line_gain_error(line, 0.96 * line / 6 * CMIM_SCALE[corner], F_CHOP, rf)
        print(f"  {corner:10s} {rf / 1e6:9.3f} {plain * 100:10.2f} {exact * 100:11.3f} {trimmed * 100:16.3f}")
    print("  residue per unit bridge mismatch m: gain error = -(2 f C_Rf Rf / 3) m")

    print("\nON-RESISTANCE TRACKING, gain error in % (allocation 0.1 %)")
    for corner in RON_IN:
        error = ron_gain_error(RON_IN[corner], RON_FB[corner])
        print(f"  {corner:10s} Ron_in {RON_IN[corner][0]:6.1f} to {RON_IN[corner][1]:6.1f}, "
              f"Ron_fb/20 {RON_FB[corner][0] / 20:6.1f} to {RON_FB[corner][1] / 20:6.1f}, "
              f"worst {error * 100:+.3f}")


if __name__ == "__main__":
    main()

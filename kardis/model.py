# Behavioural model fit

import cmath
import math
from dataclasses import dataclass

import numpy as np

CENTRE = 7.5e9
DEGREE = 7
# A branch ahead of GATE in phase is given this pole, which leaves it no lag in band.
FAR_POLE = 1e13


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Cubic:
    c1: float
    c2: float
    c3: float

    def compose(self, inner, gain=1.0):
        """Taylor terms of self(gain * inner(u)) to third order."""
        k = gain
        return Cubic(
            self.c1 * k * inner.c1,
            self.c1 * k * inner.c2 + self.c2 * k ** 2 * inner.c1 ** 2,
            self.c1 * k * inner.c3 + 2 * self.c2 * k ** 2 * inner.c1 * inner.c2 + self.c3 * k ** 3 * inner.c1 ** 3)

    def scaled(self, factor):
        """Terms of self(factor * u)."""
        return Cubic(self.c1 * factor, self.c2 * factor ** 2, self.c3 * factor ** 3)


@dataclass(frozen=True)
class Branch:
    a1: float
    a2: float
    a3: float
    pole_hz: float


def taylor(sweep, values, degree=DEGREE):
    """First three Taylor terms at zero of a transfer swept about its operating point."""
    try:
        sweep = np.asarray(sweep, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError("the sweep or its values are not numbers") from None
    if sweep.ndim != 1 or values.shape != sweep.shape:
        raise FitError(f"sweep and values must be matching 1-D arrays, not {sweep.shape} and {values.shape}")
    if len(sweep) < degree + 4:
        raise FitError(f"{len(sweep)} points cannot fit a polynomial of degree {degree}")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(values))):
        raise FitError("the sweep holds NaN or infinite points")
    if np.any(np.diff(sweep) <= 0):
        raise FitError("the sweep must rise at every point")
    span = min(-sweep[0], sweep[-1])
    if span <= 0 or span < 0.5 * max(-sweep[0], sweep[-1]):
        raise FitError(f"the sweep from {sweep[0]:g} to {sweep[-1]:g} does not straddle its operating point")

    # fit on a unit domain, then take derivatives at zero
    scale = max(-sweep[0], sweep[-1])
    coefficients = np.polynomial.polynomial.polyfit(sweep / scale, values, degree)
    residual = values - np.polynomial.polynomial.polyval(sweep / scale, coefficients)
    swing = np.ptp(values)
    if swing == 0:
        raise FitError("the swept transfer is flat")
    if np.max(np.abs(residual)) > 1e-2 * swing:
        raise FitError(f"a polynomial of degree {degree} leaves {np.max(np.abs(residual)) / swing:.1e} of the swing")
    return Cubic(coefficients[1] / scale, coefficients[2] / scale ** 2, coefficients[3] / scale ** 3)


def lag_pole(phase, frequency=CENTRE):
    """Pole frequency of a first-order section with this phase, in radians (a lag is negative)."""
    if not -math.pi / 2 < phase <= 0:
        raise FitError(f"a phase of {math.degrees(phase):.1f} degrees is no first-order lag")
    if phase == 0:
        return FAR_POLE
    return frequency / math.tan(-phase)


def pole_response(pole_hz, frequency=CENTRE):
    return 1 / (1 + 1j * frequency / pole_hz)


def wrap(phase):
    return (phase + math.pi) % (2 * math.pi) - math.pi


@dataclass(frozen=True)
class Paths:
    """In-band phasors at one frequency, each per volt of the 50 ohm source's available wave."""
    gate: complex        # GATE
    vgs: complex         # gate-source voltage of M1
    stage1_in: complex   # mean of N1G and FBI
    s1: complex          # stage-1 output
    pair_in: complex     # mean of N2G and P2G
    z_x: complex         # output per ampere sunk from X
    z_d: complex         # output per ampere across the channel of M1


@dataclass(frozen=True)
class Fit:
    gin: float
    main: Branch
    cds: Branch
    rt: float
    output_pole_hz: float
    main_im3: complex
    cds_im3: complex
    main_a1: complex
    cds_a1: complex
    stage1_dc_gain: float
    stage1_ac_gain: float
    stage1_lag_deg: float
    feedback: complex
    main_scale: complex
    main_first: float
    cds_scale: complex
    # S1 over the stage-1 inputs in the whole circuit, lag divided out, which also holds what
    # the main path feeds into S1; printed beside the stage's own gain
    stage1_circuit_gain: float = math.nan

    @property
    def cancelled_ratio(self):
        return abs(self.cds_im3 / self.main_im3)

    @property
    def residual_ratio(self):
        return abs((self.main_im3 + self.cds_im3) / self.main_im3)

    @property
    def stage1_error(self):
        return self.stage1_dc_gain / self.stage1_ac_gain - 1

    def iip3_dbm(self, resistance=50.0):
        """Intercept of the fitted phasors, for a check of the model's own two-tone."""
        a1 = self.main_a1 + self.cds_a1
        a3 = self.main_im3 + self.cds_im3
        amplitude2 = abs(a1 / a3)
        return 10 * math.log10(amplitude2 / (2 * resistance) / 1e-3)

    def parameters(self, nf_db=0.0):
        return {
            "gin": self.gin, "rt": self.rt, "fpo": self.output_pole_hz, "nf": nf_db,
            "a1m": self.main.a1, "a2m": self.main.a2, "a3m": self.main.a3, "fpm": self.main.pole_hz,
            "a1c": self.cds.a1, "a2c": self.cds.a2, "a3c": self.cds.a3, "fpc": self.cds.pole_hz,
        }


def branch(first, second, cubic, common_lag):
    """Branch of the model, a pole and then a cubic, from in-band phasors per volt at GATE.

    first: the branch's fundamental current. second: its a2 times the squared filter gain.
    cubic: 3/4 of its a3 times the cubed filter, which sets the pole.
    """
    phase = wrap(cmath.phase(cubic) - common_lag)
    sign = 1.0
    if phase > 1e-12 or phase <= -math.pi / 2:
        phase = wrap(phase + math.pi)
        sign = -1.0
    pole = lag_pole(min(max(phase, -math.radians(89)), 0.0))
    response = pole_response(pole) * cmath.exp(1j * common_lag)
    a1 = abs(first) / abs(response)
    if (first / response).real < 0:
        a1 = -a1
    a3 = sign * abs(cubic) / 0.75 / abs(response) ** 3
    return Branch(a1, second / abs(response) ** 2, a3, pole)


def principal(phase):
    """Phase folded into (-90, 90] degrees, since a sign takes the rest."""
    phase = wrap(phase)
    if phase > math.pi / 2:
        return phase - math.pi
    if phase <= -math.pi / 2:
        return phase + math.pi
    return phase


def fit(main, stage1, pair, stage1_load, paths, main_im3=None, gain_ac=None, cds_im3=None, frequency=CENTRE,
        stage1_own=None):
    """Model parameters from the DC transfers and the in-band phasors of one run.

    main: drain current of M1 against its vgs, drain held. stage1: current that stage 1 sinks
    from S1 against N1G and FBI together, S1 held. stage1_load: in-band impedance at S1 with
    N1G and FBI held. pair: current that the pair sinks from X against both its gates, X held.
    main_im3: in-band third-order phasor of the circuit with the pair cut off, per cubed volt of
    available wave, which scales the main branch; without it the branch keeps its DC cubic.
    gain_ac: in-band gain of the whole circuit, which scales the main branch's a1 so that the
    branches add up to it; without it the branch keeps its DC a1. cds_im3: in-band cubic of the
    current that the pair sinks from X, per cubed volt at GATE, which scales the CDS branch.
    stage1_own: S1 per volt driven at N1G and FBI together with GATE held, the stage's own in-band
    gain, which the DC gain is checked against with the load's phase divided out; without it the
    whole circuit's S1 over the stage-1 inputs stands in, with its whole lag divided out, and
    that ratio also holds what the main path feeds into S1.
    """
    for name in ("gate", "vgs", "stage1_in", "s1", "pair_in", "z_x", "z_d"):
        value = getattr(paths, name)
        if not (cmath.isfinite(value) and abs(value) > 0):
            raise FitError(f"the in-band phasor {name} is {value}")
    if not (cmath.isfinite(stage1_load) and (1 / stage1_load).real > 0):
        raise FitError(f"the in-band load of stage 1 is {stage1_load} ohm")

    # stage 1 as a voltage transfer into its in-band load
    load = 1 / (1 / stage1_load).real
    stage = Cubic(-stage1.c1 * load, -stage1.c2 * load, -stage1.c3 * load)
    a1_ac = paths.s1 / paths.stage1_in

    def unlagged(transfer):
        lag = cmath.phase(-transfer)
        return (abs(transfer) / math.cos(lag) if abs(lag) < math.pi / 2 else math.inf), lag

    circuit_gain, lag = unlagged(a1_ac)
    ac_gain = circuit_gain
    if stage1_own is not None:
        # The DC gain into the in-band load is gm times the load's resistance, so the stage's
        # own gain is taken back through the load's measured phase alone; the rest of its lag
        # (gm's own phase in band) moves no magnitude.
        if not (cmath.isfinite(stage1_own) and abs(stage1_own) > 0):
            raise FitError(f"stage 1's own in-band gain is {stage1_own}")
        lag = cmath.phase(-stage1_own)
        ac_gain = abs(stage1_own) / math.cos(cmath.phase(stage1_load))

    # the divider, the stage-1 pole and the pair coupling go ahead of the composed cubic
    pair_coupling = paths.pair_in / paths.s1
    cds_poly = pair.compose(stage, abs(pair_coupling))
    cds_filter = (paths.stage1_in / paths.gate) * (a1_ac / stage.c1) * cmath.exp(1j * cmath.phase(pair_coupling))

    # M1's cubic leaves the degeneration loop through z_d, its fundamental through z_x
    feedback = paths.z_d / paths.z_x
    vgs = paths.vgs / paths.gate
    gain = paths.z_x * paths.gate
    predicted = gain * abs(paths.gate) ** 2 * 0.75 * main.c3 * abs(vgs) ** 2 * vgs * feedback
    scale = 1.0 if main_im3 is None else main_im3 / predicted
    if not (cmath.isfinite(scale) and abs(scale) > 0):
        raise FitError(f"the in-band cubic of the main path scales its DC cubic by {scale}")
    first = 1.0
    if gain_ac is not None:
        first = abs(gain_ac - gain * cds_poly.c1 * cds_filter) / abs(gain * main.c1 * vgs)
        if not (math.isfinite(first) and first > 0):
            raise FitError(f"the in-band gain scales the main branch's a1 by {first}")

    # phasors of each branch's current at X, per volt at GATE
    main_first = main.c1 * first * vgs
    main_cubic = 0.75 * main.c3 * abs(vgs) ** 2 * vgs * feedback * scale
    cds_first = cds_poly.c1 * cds_filter
    cds_cubic = 0.75 * cds_poly.c3 * abs(cds_filter) ** 2 * cds_filter
    cds_scale = 1.0 if cds_im3 is None else cds_im3 / cds_cubic
    if not (cmath.isfinite(cds_scale) and abs(cds_scale) > 0):
        raise FitError(f"the in-band cubic of the CDS path scales its DC cubic by {cds_scale}")
    cds_cubic = cds_cubic * cds_scale

    # Only the lag between the branches sets the cancellation, so the phase advance of the less
    # lagging one is taken off both.
    common = max(principal(cmath.phase(main_cubic)), principal(cmath.phase(cds_cubic)))
    main_branch = branch(main_first, main.c2 * abs(vgs) ** 2, main_cubic, common)
    cds_branch = branch(cds_first, cds_poly.c2 * abs(cds_filter) ** 2, cds_cubic, common)

    # output transimpedance from X, with its lag where it has one
    output_phase = cmath.phase(paths.z_x)
    output_pole = lag_pole(output_phase, frequency) if -math.pi / 2 < output_phase < 0 else FAR_POLE
    rt = abs(paths.z_x) / abs(pole_response(output_pole, frequency))

    # phasors at the output, per volt of available wave
    return Fit(
        gin=abs(paths.gate), main=main_branch, cds=cds_branch, rt=rt, output_pole_hz=output_pole,
        main_im3=gain * abs(paths.gate) ** 2 * main_cubic, cds_im3=gain * abs(paths.gate) ** 2 * cds_cubic,
        main_a1=gain * main_first, cds_a1=gain * cds_first,
        stage1_dc_gain=abs(stage.c1), stage1_ac_gain=ac_gain, stage1_lag_deg=math.degrees(lag),
        feedback=feedback, main_scale=scale, main_first=first, cds_scale=cds_scale,
        stage1_circuit_gain=circuit_gain)

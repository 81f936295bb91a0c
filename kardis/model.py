# Behavioural model fit

import cmath
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

CENTRE = 7.5e9
DEGREE = 7

# the grid that a pole pair's shape is first searched on, before the least-squares step
POLE_GRID = np.geomspace(3e9, 30e9, 31)
Q_GRID = np.geomspace(0.2, 12.0, 25)
# the CDS pole pair is moved no further than this to set the branches' relative phase
TURN_RANGE = (0.7, 1.4)
# The main pole pair follows GATE's magnitude first, since the band's IIP3 follows its square; its
# phase moves the two products of a two-tone little. GATE, the input match's output, follows the
# main path's IIP3 across the band more closely than M1's vgs: within 0.7 dB at 6.3 and 8.9 GHz at
# the four corners, against 0.9 dB (doc/design_notes.rst). The CDS pole pair follows magnitude and phase
# alike, since its phase against the main branch's sets the cancellation. The output pole pair
# follows the gain's magnitude alone: a phase that both branches share moves no intercept.
MAIN_PHASE_WEIGHT = 0.3
# weights of the worse product's size and of the turn between the products against the other
# product's size, when the CDS branch is held to both products of the nominal two-tone
HELD_WEIGHT = 10.0
TURN_WEIGHT = 0.3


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


# pole pairs

@dataclass(frozen=True)
class PolePair:
    """A pole pair in the form of a tank: H = (s / (w0 q)) / (1 + s / (w0 q) + (s / w0)^2).

    It resonates at hz with quality q, with a gain of one there and none at DC, as a parallel LC
    does. Each filter of the model is one: the input match at GATE, stage 1's tank at the pair's
    gates, and the drain's tank at the output.
    """
    hz: float
    q: float

    def response(self, frequency):
        ratio = np.asarray(frequency, dtype=float) / self.hz
        return (1j * ratio / self.q) / (1 - ratio ** 2 + 1j * ratio / self.q)


def log_shape(response, phasors):
    """ln(response / phasors) across the band, less its mean: the error of the shape alone.

    Its real part is the magnitude's error in nepers, its imaginary part the phase's in radians.
    """
    ratio = np.asarray(response) / np.asarray(phasors)
    logged = np.log(np.abs(ratio)) + 1j * np.unwrap(np.angle(ratio))
    return logged - logged.mean()


def fit_pole_pair(frequency, phasors, name, phase_weight=1.0):
    """Pole pair whose shape follows these phasors across the band, in magnitude and, weighed by
    phase_weight (one radian against one neper), in phase.

    The scale and the phase at the centre are left free, since a branch's a1 and a3 take them.
    The pair is searched on a fixed grid, then refined by least squares, so the same phasors
    always give the same pair.
    """
    frequency = np.asarray(frequency, dtype=float)
    phasors = np.asarray(phasors, dtype=complex)
    if frequency.ndim != 1 or phasors.shape != frequency.shape or len(frequency) < 5:
        raise FitError(f"the band phasors of {name} are no matching arrays of five points or more")
    if not (np.all(np.isfinite(phasors)) and np.all(np.abs(phasors) > 0)):
        raise FitError(f"the band phasors of {name} hold a zero or a NaN")

    def residual(logs):
        error = log_shape(PolePair(math.exp(logs[0]), math.exp(logs[1])).response(frequency), phasors)
        return np.concatenate([error.real, phase_weight * error.imag])

    start = min(((math.log(hz), math.log(q)) for hz in POLE_GRID for q in Q_GRID),
                key=lambda logs: float(np.sum(residual(logs) ** 2)))
    bounds = ([math.log(POLE_GRID[0] / 3), math.log(Q_GRID[0] / 2)], [math.log(POLE_GRID[-1] * 3), math.log(Q_GRID[-1] * 2)])
    found = least_squares(residual, start, bounds=bounds, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    return PolePair(math.exp(found.x[0]), math.exp(found.x[1]))


def shape_error_db(pair, frequency, phasors):
    """Largest distance in dB between the pair's magnitude and the phasors', at the best scale."""
    error = log_shape(pair.response(frequency), phasors).real
    return float(20 / math.log(10) * np.max(np.abs(error)))


def wrap_half(phase):
    """Phase folded into [-90, 90) degrees, since the sign of a3 takes the rest."""
    return (phase + math.pi / 2) % math.pi - math.pi / 2


# phasors of the circuit

@dataclass(frozen=True)
class Paths:
    """In-band phasors at the centre, each per volt of the 50 ohm source's available wave."""
    gate: complex        # GATE
    vgs: complex         # gate-source voltage of M1
    stage1_in: complex   # mean of N1G and FBI
    s1: complex          # stage-1 output
    pair_in: complex     # mean of N2G and P2G
    z_x: complex         # output per ampere sunk from X


@dataclass(frozen=True)
class Band:
    """Small-signal phasors of the whole circuit across the band, per volt of available wave.

    gain is the output per volt of available wave, that is S21.
    """
    frequency: np.ndarray
    gate: np.ndarray
    pair_in: np.ndarray
    gain: np.ndarray

    def index(self, frequency):
        index = int(np.argmin(np.abs(self.frequency - frequency)))
        if abs(self.frequency[index] - frequency) > 1:
            raise FitError(f"the band phasors miss {frequency / 1e9:g} GHz")
        return index


@dataclass(frozen=True)
class TwoTone:
    """Output phasors of one two-tone at the port: the tones per volt of available wave and the
    third-order products (2 f1 - f2, then 2 f2 - f1) per cubed volt."""
    tones: tuple
    fundamental: tuple
    products: tuple

    def product_frequencies(self):
        low, high = self.tones
        return (2 * low - high, 2 * high - low)


def product_unit(response, tones, side):
    """H(fa)^2 conj(H(fb)), the filters' part of a cubic's product on one side, for a response
    H(frequency) ahead of the cubic. side 0 is 2 f1 - f2, side 1 is 2 f2 - f1."""
    low, high = tones
    near, far = (low, high) if side == 0 else (high, low)
    return complex(response(near) ** 2 * np.conj(response(far)))


def turned_pole(pair, ahead, tones, side, target):
    """The CDS pole pair, of the same q, moved in frequency so that the CDS branch's product on
    this side stands at target radians, modulo pi, from the main branch's; the nearest such
    frequency is taken. ahead is the main branch's pole pair, which the CDS branch sits behind."""
    def error(hz):
        turned = PolePair(hz, pair.q)
        return wrap_half(cmath.phase(product_unit(lambda f: ahead.response(f) * turned.response(f), tones, side)
                                     / product_unit(ahead.response, tones, side)) - target)

    grid = pair.hz * np.geomspace(*TURN_RANGE, 561)
    values = [error(hz) for hz in grid]
    roots = []
    for k in range(len(grid) - 1):
        a, b = values[k], values[k + 1]
        # a sign change across the fold at +-90 degrees is no root
        if a == 0:
            roots.append(grid[k])
        elif a * b < 0 and abs(a - b) < math.pi / 2:
            roots.append(brentq(error, grid[k], grid[k + 1], xtol=1e-3))
    if not roots:
        raise FitError(f"no pole pair within {TURN_RANGE[0]:g} to {TURN_RANGE[1]:g} times {pair.hz / 1e9:.2f} GHz "
                       f"turns the CDS branch's cubic to {math.degrees(target):.1f} degrees from the main branch's")
    return PolePair(min(roots, key=lambda hz: abs(math.log(hz / pair.hz))), pair.q)


# the model

@dataclass(frozen=True)
class Branch:
    a1: float
    a2: float
    a3: float
    pole: PolePair


@dataclass(frozen=True)
class Fit:
    gin: float
    main: Branch
    cds: Branch
    rt: float
    output: PolePair
    tones: tuple
    side: int
    stage1_dc_gain: float
    stage1_ac_gain: float
    stage1_lag_deg: float
    # in-band a1 and a3 of each branch over the DC transfer's, at the branch's own input
    main_first: float
    main_scale: float
    cds_first: float
    cds_scale: float
    # the CDS pole pair's move from the band shape's fit, to set the branches' relative phase
    cds_turn: float
    # largest magnitude error in dB of each pole pair against what it follows across the band
    shape_error_db: dict
    # S1 over the stage-1 inputs in the whole circuit, lag divided out, which also holds what
    # the main path feeds into S1; printed beside the stage's own gain
    stage1_circuit_gain: float = math.nan

    def cds_response(self, frequency):
        """The CDS branch's input per volt at GATE: behind the main branch's pole pair, its own."""
        return self.main.pole.response(frequency) * self.cds.pole.response(frequency)

    def fundamental(self, frequency, cds=True):
        """Small-signal output per volt of available wave."""
        current = self.main.a1 * self.main.pole.response(frequency)
        if cds:
            current = current + self.cds.a1 * self.cds_response(frequency)
        return self.gin * self.rt * self.output.response(frequency) * current

    def products(self, tones=None, cds=True):
        """The two third-order products per cubed volt of available wave, each branch apart."""
        tones = self.tones if tones is None else tones
        low, high = tones
        found = []
        for side, frequency in enumerate((2 * low - high, 2 * high - low)):
            scale = 0.75 * self.gin ** 3 * self.rt * complex(self.output.response(frequency))
            main = scale * self.main.a3 * product_unit(self.main.pole.response, tones, side)
            other = scale * self.cds.a3 * product_unit(self.cds_response, tones, side) if cds else 0j
            found.append((main, other))
        return found

    @property
    def main_im3(self):
        return self.products()[self.side][0]

    @property
    def cds_im3(self):
        return self.products()[self.side][1]

    @property
    def cancelled_ratio(self):
        return abs(self.cds_im3 / self.main_im3)

    @property
    def residual_ratio(self):
        return abs((self.main_im3 + self.cds_im3) / self.main_im3)

    @property
    def stage1_error(self):
        return self.stage1_dc_gain / self.stage1_ac_gain - 1

    def iip3_dbm(self, tones=None, cds=True, resistance=50.0):
        """Intercept of the fitted phasors on the worse product, as the two-tone bench reads it."""
        tones = self.tones if tones is None else tones
        fundamental = float(np.mean(np.abs(self.fundamental(np.asarray(tones), cds))))
        worst = max(abs(main + other) for main, other in self.products(tones, cds))
        return 10 * math.log10(fundamental / worst / (2 * resistance) / 1e-3)

    def parameters(self, nf_db=0.0):
        return {
            "gin": self.gin, "rt": self.rt, "fpo": self.output.hz, "qo": self.output.q, "nf": nf_db,
            "a1m": self.main.a1, "a2m": self.main.a2, "a3m": self.main.a3, "fpm": self.main.pole.hz,
            "qm": self.main.pole.q,
            "a1c": self.cds.a1, "a2c": self.cds.a2, "a3c": self.cds.a3, "fpc": self.cds.pole.hz,
            "qc": self.cds.pole.q,
        }


def stage1_gains(stage1, stage1_load, paths, stage1_own):
    """Stage 1 as a voltage cubic into its in-band load, its DC and AC gains and its lag."""
    if not (cmath.isfinite(stage1_load) and (1 / stage1_load).real > 0):
        raise FitError(f"the in-band load of stage 1 is {stage1_load} ohm")
    load = 1 / (1 / stage1_load).real
    stage = Cubic(-stage1.c1 * load, -stage1.c2 * load, -stage1.c3 * load)
    a1_ac = paths.s1 / paths.stage1_in
    lag = cmath.phase(-a1_ac)
    circuit_gain = abs(a1_ac) / math.cos(lag) if abs(lag) < math.pi / 2 else math.inf
    ac_gain = circuit_gain
    if stage1_own is not None:
        # The DC gain into the in-band load is gm times the load's resistance, so the stage's
        # own gain is taken back through the load's measured phase alone; the rest of its lag
        # (gm's own phase in band) moves no magnitude.
        if not (cmath.isfinite(stage1_own) and abs(stage1_own) > 0):
            raise FitError(f"stage 1's own in-band gain is {stage1_own}")
        lag = cmath.phase(-stage1_own)
        ac_gain = abs(stage1_own) / math.cos(cmath.phase(stage1_load))
    return stage, ac_gain, lag, circuit_gain


def fit(main, stage1, pair, stage1_load, paths, band, code0, nominal, stage1_own=None):
    """Model parameters from the DC transfers, the band's phasors and two whole-circuit two-tones.

    main: drain current of M1 against its vgs, drain held. stage1: current that stage 1 sinks
    from S1 against N1G and FBI together, S1 held. stage1_load: in-band impedance at S1 with
    N1G and FBI held. pair: current that the pair sinks from X against both its gates, X held.
    paths: the in-band phasors at the centre. band: the whole circuit's small-signal phasors from
    6 to 9 GHz. code0: the whole circuit's two-tone at the port with the CDS pair cut off at code
    0, which sets the main branch, the buffer's cubic riding on it. nominal: the same at the
    nominal code; what it adds to code0 at the port sets the CDS branch. stage1_own: S1 per volt
    driven at N1G and FBI together with GATE held, which the DC gain is checked against.

    The main branch's pole pair follows the band shape of GATE, the input match; the CDS branch
    sits behind it, and its own pole pair follows the pair's gates over GATE, stage 1's tank. The
    output pole pair follows what the gain needs beyond them. The main branch's a3 is scaled so
    that its product on the worse side of the code-0 two-tone is the circuit's. The CDS pole pair
    is first moved so that the two branches' products on the nominal two-tone's worse side stand at
    the circuit's relative phase, and then its frequency, its q and the CDS branch's a3 are set so
    that both nominal products match the circuit's in size and in their turn between the sides.
    """
    for name in ("gate", "vgs", "stage1_in", "s1", "pair_in", "z_x"):
        value = getattr(paths, name)
        if not (cmath.isfinite(value) and abs(value) > 0):
            raise FitError(f"the in-band phasor {name} is {value}")
    if tuple(code0.tones) != tuple(nominal.tones):
        raise FitError(f"the two-tones ran at {code0.tones} and {nominal.tones} Hz, not the same tones")
    tones = tuple(nominal.tones)
    for name, value in (("code-0", code0), ("nominal", nominal)):
        for phasor in (*value.fundamental, *value.products):
            if not (cmath.isfinite(phasor) and abs(phasor) > 0):
                raise FitError(f"the {name} two-tone gives a phasor of {phasor}")
    stage, ac_gain, lag, circuit_gain = stage1_gains(stage1, stage1_load, paths, stage1_own)
    for frequency in (CENTRE, *tones, *nominal.product_frequencies()):
        band.index(frequency)

    gin = abs(paths.gate)
    main_pole = fit_pole_pair(band.frequency, band.gate, "GATE", MAIN_PHASE_WEIGHT)
    stage1_shape = band.pair_in / band.gate
    cds_shape = fit_pole_pair(band.frequency, stage1_shape, "the pair's gates over GATE")

    # the worse side of the nominal two-tone, and each path's part of it at the port
    side = int(np.argmax(np.abs(nominal.products)))
    main_product = code0.products[side]
    cds_product = nominal.products[side] - code0.products[side]
    turned = turned_pole(cds_shape, main_pole, tones, side, cmath.phase(cds_product / main_product))
    low, high = tones
    near, far = (low, high) if side == 0 else (high, low)

    def assemble(cds_pole, cds_factor=1.0):
        """Both branches for one CDS pole pair, each a3 from its part of the worse product."""
        # the CDS branch's a1 against the main branch's, from what it takes off each tone
        ratio = np.array([(on - off) / off for on, off in zip(nominal.fundamental, code0.fundamental)])
        shape = np.array([cds_pole.response(f) for f in tones])
        kappa = float(np.sum((np.conj(shape) * ratio).real) / np.sum(np.abs(shape) ** 2))

        # the output pole pair takes the rest of the gain's shape, and its scale sets a1m
        branches = main_pole.response(band.frequency) * (1 + kappa * cds_pole.response(band.frequency))
        through = band.gain / branches
        output = fit_pole_pair(band.frequency, through, "the output", phase_weight=0.0)
        level = float(np.exp(np.mean(np.log(np.abs(through / output.response(band.frequency))))))
        rt = abs(paths.z_x) / abs(complex(output.response(CENTRE)))
        a1m = level / (gin * rt)

        units = []
        for index, frequency in enumerate(nominal.product_frequencies()):
            scale = 0.75 * gin ** 3 * rt * complex(output.response(frequency))
            units.append((scale * product_unit(main_pole.response, tones, index),
                          scale * product_unit(lambda f: main_pole.response(f) * cds_pole.response(f), tones, index)))
        main_unit, cds_unit = units[side]

        # M1's sign: the product against the cube of the tones is the circuit's to within 90 degrees
        def main_tone(frequency):
            return gin * rt * a1m * complex(output.response(frequency) * main_pole.response(frequency))

        wanted = main_product / (code0.fundamental[tones.index(near)] ** 2 * np.conj(code0.fundamental[tones.index(far)]))
        unit = main_unit / (main_tone(near) ** 2 * np.conj(main_tone(far)))
        a3m = math.copysign(abs(main_product) / abs(main_unit), (wanted / unit).real)
        a3c = cds_factor * math.copysign(abs(cds_product) / abs(cds_unit),
                                         (cds_product / main_product / (cds_unit / (a3m * main_unit))).real)
        totals = [a3m * main + a3c * cds for main, cds in units]
        return dict(kappa=kappa, output=output, through=through, rt=rt, a1m=a1m, a3m=a3m, a3c=a3c, totals=totals)

    # Hold the CDS branch to both products, since a design that cancels well leaves them about
    # equal, and the one that was not fitted would otherwise set the model's intercept. The CDS
    # pole pair's frequency and q and the CDS branch's a3 are moved so that the worse product's
    # size is the circuit's, and the other product's size and the turn between them come as
    # near as the branch can hold.
    measured = [complex(value) for value in nominal.products]

    def mismatch(values):
        shift, sharpen, factor = values
        built = assemble(PolePair(turned.hz * math.exp(shift), turned.q * math.exp(sharpen)), factor)
        errors = [cmath.log(total / target) for total, target in zip(built["totals"], measured)]
        turn = math.remainder(errors[1].imag - errors[0].imag, 2 * math.pi)
        return [HELD_WEIGHT * errors[side].real, errors[1 - side].real, TURN_WEIGHT * turn]

    limit = math.log(TURN_RANGE[1])
    solved = least_squares(mismatch, [0.0, 0.0, 1.0], bounds=([-limit, -limit, 0.5], [limit, limit, 2.0]),
                           x_scale=[0.05, 0.2, 0.2])
    shift, sharpen, factor = solved.x
    cds_pole = PolePair(turned.hz * math.exp(shift), turned.q * math.exp(sharpen))
    built = assemble(cds_pole, factor)
    kappa, output, through, rt = built["kappa"], built["output"], built["through"], built["rt"]
    a1m, a3m, a3c = built["a1m"], built["a3m"], built["a3c"]
    a1c = kappa * a1m

    # a2 and the scales against the DC transfers, each at its branch's own input
    main_gain = abs(paths.vgs) / (gin * abs(complex(main_pole.response(CENTRE))))
    pair_coupling = abs(paths.pair_in / paths.s1)
    cds_poly = pair.compose(stage, pair_coupling)
    cds_gain = abs(paths.stage1_in) / (gin * abs(complex(main_pole.response(CENTRE) * cds_pole.response(CENTRE))))
    main_first = a1m / (main.c1 * main_gain)
    cds_first = a1c / (cds_poly.c1 * cds_gain)
    for name, value in (("main", main_first), ("CDS", cds_first)):
        if not (math.isfinite(value) and value != 0):
            raise FitError(f"the {name} branch's in-band a1 is {value} times its DC one")
    a2m = main.c2 * main_gain ** 2 * abs(main_first)
    a2c = cds_poly.c2 * cds_gain ** 2 * abs(cds_first)

    errors = {"main": shape_error_db(main_pole, band.frequency, band.gate),
              "cds": shape_error_db(cds_pole, band.frequency, stage1_shape),
              "output": shape_error_db(output, band.frequency, through)}
    return Fit(
        gin=gin, main=Branch(a1m, a2m, a3m, main_pole), cds=Branch(a1c, a2c, a3c, cds_pole), rt=rt, output=output,
        tones=tones, side=side, stage1_dc_gain=abs(stage.c1), stage1_ac_gain=ac_gain,
        stage1_lag_deg=math.degrees(lag), main_first=main_first,
        main_scale=a3m / (main.c3 * main_gain ** 3), cds_first=cds_first,
        cds_scale=a3c / (cds_poly.c3 * cds_gain ** 3), cds_turn=cds_pole.hz / cds_shape.hz - 1,
        shape_error_db=errors, stage1_circuit_gain=circuit_gain)

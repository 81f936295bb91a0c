# Two-tone intercept

import math

import numpy as np

from kardis.spectrum import tone_amplitudes

# A tone of peak amplitude A carries A**2 / (2 R) into R = 50 ohm. A tone of available power P
# from a 50 ohm source therefore reaches a matched 50 ohm input with amplitude sqrt(2 R P).
RESISTANCE = 50.0
SLOPE_LIMITS = (2.7, 3.3)
TONES = (7.4e9, 7.6e9)
LEVELS = (-30.0, -25.0)
# Window of the two-tone transients (benches/twotone.inc runs to its end): 2 ns lets the
# coils and tanks settle, and 5 ns puts the tones and their products on 0.2 GHz bins.
WINDOW = (2e-9, 7e-9)


class IIP3Error(ValueError):
    pass


def dbm(amplitude, resistance=RESISTANCE):
    power = abs(amplitude) ** 2 / (2 * resistance)
    if power == 0:
        return -math.inf
    return 10 * math.log10(power / 1e-3)


def amplitude(power_dbm, resistance=RESISTANCE):
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def two_tone_powers(time, value, t0, t1, f1=TONES[0], f2=TONES[1], resistance=RESISTANCE):
    if not 0 < f1 < f2 < 2 * f1:
        raise IIP3Error(f"tones at {f1:g} and {f2:g} Hz do not make a two-tone test")
    frequencies = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    powers = [dbm(level, resistance) for level in tone_amplitudes(time, value, t0, t1, frequencies)]
    return powers[:2], powers[2:]


def intercept(pin_dbm, fundamental_dbm, im3_dbm):
    fundamental = sum(fundamental_dbm) / len(fundamental_dbm)
    return pin_dbm + (fundamental - max(im3_dbm)) / 2


def product_intercepts(pin_dbm, fundamental_dbm, im3_dbm):
    """Intercept of each IM3 product on its own, lower (2 f1 - f2) first."""
    fundamental = sum(fundamental_dbm) / len(fundamental_dbm)
    return [pin_dbm + (fundamental - level) / 2 for level in im3_dbm]


def im3_slope(pin_low, im3_low, pin_high, im3_high):
    if not pin_high > pin_low:
        raise IIP3Error(f"input levels {pin_low} and {pin_high} dBm must rise")
    slope = (im3_high - im3_low) / (pin_high - pin_low)
    low, high = SLOPE_LIMITS
    if not low <= slope <= high:
        raise IIP3Error(
            f"IM3 grows {slope:.2f} dB per dB of input, outside {low} to {high}, "
            "so it is no third-order product and gives no intercept")
    return slope


def iip3_two_levels(low, high, t0, t1, pin_low=LEVELS[0], pin_high=LEVELS[1], f1=TONES[0], f2=TONES[1]):
    _, im3_low = two_tone_powers(*low, t0, t1, f1, f2)
    fundamental_high, im3_high = two_tone_powers(*high, t0, t1, f1, f2)

    # fit the slope on the side that sets the intercept
    side = int(np.argmax(im3_high))
    slope = im3_slope(pin_low, im3_low[side], pin_high, im3_high[side])
    return intercept(pin_high, fundamental_high, im3_high), slope

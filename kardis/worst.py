# Worst-case pick

import numpy as np

SENSES = ("min", "max")


class WorstCaseError(ValueError):
    pass


def worst(values, sense, frequencies=None, band=None):
    if sense not in SENSES:
        raise WorstCaseError(f"sense must be 'min' or 'max', not {sense!r}")
    values = np.asarray(values, dtype=float).ravel()
    if len(values) == 0:
        raise WorstCaseError("no values to pick from")
    if np.any(np.isnan(values)):
        raise WorstCaseError(f"{int(np.sum(np.isnan(values)))} of {len(values)} values are NaN")

    # keep the band
    if band is not None:
        if frequencies is None:
            raise WorstCaseError("a band needs the frequencies of the values")
        frequencies = np.asarray(frequencies, dtype=float).ravel()
        if frequencies.shape != values.shape:
            raise WorstCaseError(f"{len(frequencies)} frequencies for {len(values)} values")
        if np.any(np.isnan(frequencies)):
            raise WorstCaseError("a frequency is NaN")
        low, high = band
        if not low < high:
            raise WorstCaseError(f"band {low:g} to {high:g} Hz is empty")
        values = values[(frequencies >= low) & (frequencies <= high)]
        if len(values) == 0:
            raise WorstCaseError(f"no point lies from {low:g} to {high:g} Hz")

    # take the lowest value of a min-bounded figure
    return float(values.min() if sense == "min" else values.max())

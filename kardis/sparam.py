# Two-port S-parameter figures

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from kardis.worst import worst

GAIN_BAND = (6e9, 9e9)
STABILITY_BAND = (1e9, 20e9)
REFERENCE = 50.0


class TouchstoneError(ValueError):
    pass


@dataclass(frozen=True)
class SParameters:
    frequency: np.ndarray
    s: np.ndarray
    s21_db: np.ndarray
    s11_db: np.ndarray
    k: np.ndarray
    delta: np.ndarray


def rollett(s):
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * np.abs(s12 * s21))
    return k, delta


def read_touchstone(path):
    path = Path(path)
    points = _check_layout(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: scikit-rf cannot read it ({str(error).strip()})") from None

    # compare with the layout check
    if network.nports != 2 or len(network.f) != points:
        raise TouchstoneError(
            f"{path}: read {network.nports} ports and {len(network.f)} points, expected 2 and {points}")
    if not np.allclose(network.z0, REFERENCE, rtol=0, atol=1e-9):
        raise TouchstoneError(f"{path}: reference impedance is not {REFERENCE:g} ohm")
    if not (np.all(np.isfinite(network.s)) and np.all(np.isfinite(network.f))):
        raise TouchstoneError(f"{path}: holds NaN or infinite values")
    if np.any(np.diff(network.f) <= 0):
        raise TouchstoneError(f"{path}: frequencies do not rise")

    s = network.s.copy()
    k, delta = rollett(s)
    with np.errstate(divide="ignore"):
        s21_db = 20 * np.log10(np.abs(s[:, 1, 0]))
        s11_db = 20 * np.log10(np.abs(s[:, 0, 0]))
    return SParameters(network.f.copy(), s, s21_db, s11_db, k, delta)


def _check_layout(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TouchstoneError(f"{path}: no such Touchstone file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"{path}: cannot be read ({error})") from None
    if not text.endswith("\n"):
        raise TouchstoneError(f"{path}: truncated, the file ends inside a line")

    # expect one option line and rows of nine numbers
    options = 0
    frequencies = []
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            options += 1
            if frequencies:
                raise TouchstoneError(f"{path}:{number}: option line after the data")
            continue
        fields = content.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise TouchstoneError(f"{path}:{number}: garbled line '{content[:40]}'") from None
        if len(row) != 9:
            raise TouchstoneError(f"{path}:{number}: {len(row)} numbers where a two-port row has 9")
        if frequencies and row[0] <= frequencies[-1]:
            raise TouchstoneError(f"{path}:{number}: frequency {row[0]:g} does not rise")
        frequencies.append(row[0])
    if options != 1:
        raise TouchstoneError(f"{path}: {options} option lines, expected one")
    if not frequencies:
        raise TouchstoneError(f"{path}: no data")
    return len(frequencies)


def _covered(sparameters, band):
    low, high = band
    if not low < high:
        raise TouchstoneError(f"band {low:g} to {high:g} Hz is empty")
    frequency = sparameters.frequency
    if frequency[0] > low or frequency[-1] < high:
        raise TouchstoneError(
            f"data from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band {low:g} to {high:g} Hz")
    return band


def band_figures(sparameters, gain_band=GAIN_BAND, stability_band=STABILITY_BAND):
    gain_band = _covered(sparameters, gain_band)
    stability_band = _covered(sparameters, stability_band)
    frequency = sparameters.frequency
    s21_min = worst(sparameters.s21_db, "min", frequency, gain_band)
    with np.errstate(divide="ignore"):
        s22_db = 20 * np.log10(np.abs(sparameters.s[:, 1, 1]))
    return {
        "s21_min_db": s21_min,
        "s21_ripple_db": worst(sparameters.s21_db, "max", frequency, gain_band) - s21_min,
        "s11_max_db": worst(sparameters.s11_db, "max", frequency, gain_band),
        "s22_max_db": worst(s22_db, "max", frequency, gain_band),
        "k_min": worst(sparameters.k, "min", frequency, stability_band),
        "delta_max": worst(sparameters.delta, "max", frequency, stability_band),
    }

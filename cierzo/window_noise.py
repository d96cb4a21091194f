"""Noise of the difference between two counting windows, from a .noise spectrum.

Calibration compares the mean charge current of two windows of length T whose
starts lie D apart.  For a one-sided current spectrum S(f) the variance of that
difference is the integral of S(f) sinc^2(f T) 4 sin^2(pi f D) over f.
"""

import math
import sys

import numpy as np


def difference_variance(frequency, density, window, spacing):
    """Variance (A^2) of mean(window 2) - mean(window 1) for a one-sided PSD in A^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be matching vectors")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the spectrum must have rising frequencies and finite, non-negative density")
    if window <= 0 or spacing < window:
        raise ValueError("windows must have a positive length and must not overlap")

    # resample on a log grid fine enough for the sinc ripple
    grid = np.geomspace(frequency[0], frequency[-1], 200000)
    spectrum = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-60))))
    transfer = np.sinc(grid * window) ** 2 * 4.0 * np.sin(math.pi * grid * spacing) ** 2
    return float(np.trapezoid(spectrum * transfer, grid))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        sys.stderr.write("usage: python3 -m cierzo.window_noise WRDATA WINDOW_S SPACING_S\n")
        return 2
    data = np.loadtxt(argv[0], ndmin=2)
    sigma = math.sqrt(difference_variance(data[:, 0], data[:, 1] ** 2, float(argv[1]), float(argv[2])))
    print(f"window_diff_sigma_na = {sigma * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

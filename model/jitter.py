import numpy as np

LOW = 10e3  # integration band of the 3.2 GHz clock, Hz
HIGH = 100e6


def integrated_jitter(freq, dbc, carrier, low=LOW, high=HIGH):
    """RMS jitter (s) of a carrier whose single-sideband phase noise (dBc/Hz) is given at freq.

    The spectrum is taken as a power law between points, so each segment is integrated exactly, and the
    phase variance is twice the integral of L(f) over [low, high].
    """
    freq, dbc = np.asarray(freq, dtype=float), np.asarray(dbc, dtype=float)
    if freq.ndim != 1 or freq.shape != dbc.shape or freq.size < 2:
        raise ValueError("frequency and phase noise must be equal-length lists of two or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(dbc))):
        raise ValueError("the spectrum holds a non-finite value")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("offset frequencies must be positive and increasing")
    if not 0 < low < high:
        raise ValueError("the band must satisfy 0 < low < high")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum spans {freq[0]:.3g} to {freq[-1]:.3g} Hz, short of {low:.3g} to {high:.3g} Hz")
    if not np.isfinite(carrier) or carrier <= 0:
        raise ValueError("the carrier must be a positive frequency")

    # CLIP TO THE BAND
    log_f, log_l = np.log(freq), dbc / 10 * np.log(10)
    inside = (freq > low) & (freq < high)
    edges = np.concatenate([[np.log(low)], log_f[inside], [np.log(high)]])
    levels = np.interp(edges, log_f, log_l)

    # POWER-LAW SEGMENTS
    f1, f2 = np.exp(edges[:-1]), np.exp(edges[1:])
    l1 = np.exp(levels[:-1])
    slope = np.diff(levels) / np.diff(edges)
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    ratio = f2 / f1
    area = np.where(flat, l1 * f1 * np.log(ratio),
                    l1 * f1 / np.where(flat, 1.0, exponent) * (ratio ** exponent - 1))
    variance = 2 * np.sum(area)
    return float(np.sqrt(variance) / (2 * np.pi * carrier))


def to_dbc(phase_psd):
    """Single-sideband phase noise (dBc/Hz) from a one-sided phase spectrum (rad^2/Hz)."""
    phase_psd = np.asarray(phase_psd, dtype=float)
    if np.any(phase_psd <= 0) or not np.all(np.isfinite(phase_psd)):
        raise ValueError("a phase spectrum must be positive and finite")
    return 10 * np.log10(phase_psd / 2)

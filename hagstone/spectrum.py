import numpy as np


def _power_spectrum(samples, cycles):
    record = np.asarray(samples, dtype=float)
    points = len(record)
    if points < 8:
        raise ValueError(f"{points} samples are too few for a spectrum")
    if not 0 < cycles < points / 2:
        raise ValueError(f"{cycles} cycles do not fit a {points}-point record")
    if np.gcd(int(cycles), points) != 1:
        raise ValueError(f"{cycles} cycles in {points} points is not coherent")
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    spectrum[0] = 0.0
    if spectrum[cycles] <= 1e-9 * spectrum.sum():
        raise ValueError("no signal in the tone's bin")
    return spectrum


def sndr_db(samples, cycles):
    """Signal to noise and distortion of a coherent record, no window."""
    spectrum = _power_spectrum(samples, cycles)
    signal = spectrum[cycles]
    rest = spectrum.sum() - signal
    if rest <= 0.0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def sfdr_db(samples, cycles):
    """Tone over the largest other bin of a coherent record, no window."""
    spectrum = _power_spectrum(samples, cycles)
    signal = spectrum[cycles]
    others = np.delete(spectrum, cycles)
    spur = others.max()
    if spur <= 0.0:
        return float("inf")
    return float(10 * np.log10(signal / spur))

import numpy as np

COMPARATORS = 15
LSB = 0.040
FULL_SCALE = 8 * LSB  # peak of the differential input


def ideal_thresholds():
    """Threshold of comparator k is (k - 8) LSB, k = 1..15."""
    return (np.arange(1, COMPARATORS + 1) - 8) * LSB


def thresholds(errors, offsets):
    """Thresholds moved by the static errors (kick residual) and the comparators' offsets."""
    return ideal_thresholds() + np.asarray(errors, dtype=float) + np.asarray(offsets, dtype=float)


def draw_offsets(sigma, seed):
    """One fixed-seed draw of the fifteen comparator offsets."""
    if not np.isfinite(sigma) or sigma < 0:
        raise ValueError(f"offset sigma must be zero or positive, not {sigma!r}")
    return np.random.default_rng(seed).normal(0.0, sigma, COMPARATORS)


def thermometer(samples, levels, noise_sigma=0.0, seed=0):
    """Comparator decisions: bit k-1 is set when the sample exceeds threshold k plus its noise."""
    samples = np.asarray(samples, dtype=float)
    noise = np.random.default_rng(seed).normal(0.0, noise_sigma, (samples.size, COMPARATORS)) if noise_sigma > 0 else 0.0
    return (samples[:, None] > np.asarray(levels)[None, :] + noise).astype(int)


def correct(words):
    """Three-input majority on each bit, ones below the bottom and zeros above the top."""
    words = np.asarray(words, dtype=int)
    below = np.hstack([np.ones((len(words), 1), dtype=int), words[:, :-1]])
    above = np.hstack([words[:, 1:], np.zeros((len(words), 1), dtype=int)])
    return ((below + words + above) >= 2).astype(int)


def codes(words):
    """Bubble-corrected thermometer words to codes 0..15, as the encoder does."""
    return correct(words).sum(axis=1)


def coherent_sine(count, cycles, amplitude, phase=0.3):
    """count samples of a sine with a whole, odd number of cycles in the record."""
    if cycles % 2 == 0 or cycles >= count / 2:
        raise ValueError("a coherent record needs an odd number of cycles below count / 2")
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * n / count + phase)


def sndr_db(code_list, cycles):
    """Signal to noise and distortion of the reconstructed codes, from one coherent record."""
    values = (np.asarray(code_list, dtype=float) - 7.5) * LSB
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    if cycles <= 0 or cycles >= spectrum.size:
        raise ValueError("the signal bin lies outside the spectrum")
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        raise ValueError("no noise in the record, the SNDR is undefined")
    return float(10 * np.log10(signal / rest))

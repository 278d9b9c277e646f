import math

import numpy as np

from model import ModelError

RATE_HZ = 16e6
SIGNAL_HZ = 0.6e6
SPACING_HZ = 1e6
CHANNEL_HZ = 1e6
SEGMENT = 4096


def rayleigh(count, papr_db, seed, rate=RATE_HZ, bandwidth=SIGNAL_HZ):
    """A band-limited complex Gaussian record, clipped so that its peak-to-average power ratio is
    exactly papr_db. Returns (A / Amax, carrier phase)."""
    if count < 4 * SEGMENT or not papr_db > 0:
        raise ModelError(f"a record of {count} samples at {papr_db} dB cannot be made")
    generator = np.random.default_rng(seed)
    noise = generator.standard_normal(count) + 1j * generator.standard_normal(count)
    spectrum = np.fft.fft(noise)
    spectrum[np.abs(np.fft.fftfreq(count, 1 / rate)) > bandwidth / 2] = 0
    signal = np.fft.ifft(spectrum)
    magnitude = np.abs(signal)

    # the clip level whose clipped record has the wanted ratio; the ratio falls as the level falls
    target = 10 ** (papr_db / 10)
    low, high = 0.0, magnitude.max()
    for _ in range(100):
        level = (low + high) / 2
        if level ** 2 / np.mean(np.minimum(magnitude, level) ** 2) > target:
            high = level
        else:
            low = level
    level = (low + high) / 2
    return np.minimum(magnitude, level) / level, np.angle(signal)


def papr_db(amplitude):
    amplitude = np.asarray(amplitude, float)
    return 10 * math.log10(np.max(amplitude ** 2) / np.mean(amplitude ** 2))


def outphasing(amplitude):
    """phi = acos(A / Amax)."""
    amplitude = np.asarray(amplitude, float)
    if np.any(amplitude < 0) or np.any(amplitude > 1 + 1e-12):
        raise ModelError("an envelope sample lies outside 0 to Amax")
    return np.arccos(np.clip(amplitude, 0.0, 1.0))


def spectrum(record, rate=RATE_HZ, segment=SEGMENT):
    """Averaged periodogram with a Hann window: (frequencies, power density), centred on 0."""
    record = np.asarray(record, complex)
    count = len(record) // segment
    if count < 2:
        raise ModelError("the record is shorter than two segments")
    window = np.hanning(segment)
    parts = record[:count * segment].reshape(count, segment) * window
    density = np.mean(np.abs(np.fft.fft(parts, axis=1)) ** 2, axis=0) / (rate * np.sum(window ** 2))
    return np.fft.fftshift(np.fft.fftfreq(segment, 1 / rate)), np.fft.fftshift(density)


def adjacent_dbc(record, rate=RATE_HZ, spacing=SPACING_HZ, channel=CHANNEL_HZ):
    """The larger adjacent channel's power against the wanted channel's, in dB."""
    frequency, density = spectrum(record, rate)

    def power(centre):
        inside = np.abs(frequency - centre) <= channel / 2
        return np.sum(density[inside])

    wanted = power(0.0)
    if not wanted > 0:
        raise ModelError("the wanted channel holds no power")
    return 10 * math.log10(max(power(spacing), power(-spacing)) / wanted)

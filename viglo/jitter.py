import numpy as np


def rms_jitter_ps(frequency, phase_noise, carrier, low=10e3, high=50e6):
    """RMS jitter (ps) of a carrier (Hz) from single-sideband phase noise L(f) (dBc/Hz) at FREQUENCY (Hz).

    sigma_t = sqrt(2 * integral of 10^(L/10) df from LOW to HIGH) / (2 pi f0).

    L is interpolated linearly in log frequency between the given points, so each segment is a
    power law and is integrated exactly. The points must cover LOW to HIGH.
    """
    frequency = np.asarray(frequency, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase_noise.shape or frequency.size < 2:
        raise ValueError("frequency and phase noise must be 1-D, of one length, with two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(phase_noise))):
        raise ValueError("phase noise data hold NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and increase strictly")
    if not 0 < low < high:
        raise ValueError(f"integration band {low} to {high} Hz is empty")
    if low < frequency[0] or high > frequency[-1]:
        raise ValueError(
            f"phase noise given from {frequency[0]:g} to {frequency[-1]:g} Hz, "
            f"integration needs {low:g} to {high:g} Hz")
    if carrier <= 0:
        raise ValueError(f"carrier {carrier} Hz must be positive")

    # band edges as points of their own
    edges = np.concatenate(([low], frequency[(frequency > low) & (frequency < high)], [high]))
    levels = np.interp(np.log(edges), np.log(frequency), phase_noise)

    # power law per segment, integrated exactly
    density = 10 ** (levels / 10)
    span = np.log(edges[1:] / edges[:-1])
    growth = np.log(density[1:] / density[:-1]) + span  # ln of f*S from segment start to end
    factor = np.ones_like(growth)
    curved = growth != 0
    factor[curved] = np.expm1(growth[curved]) / growth[curved]
    variance = 2 * np.sum(density[:-1] * edges[:-1] * span * factor)
    return np.sqrt(variance) / (2 * np.pi * carrier) * 1e12

import numpy as np
from scipy.optimize import brentq

FS = 400e3
CARRIER = FS / 4
BAND = 4e3
OSR = FS / (2 * BAND)


def synthesize_ntf(osr=OSR, gain=1.55):
    """Second-order low-pass NTF with an optimized zero pair and the given out-of-band gain."""
    angle = np.pi / osr / np.sqrt(3)
    zeros = np.exp([1j * angle, -1j * angle])

    # maximally flat pole pair, widened until |NTF(-1)| reaches the gain
    def poles(x):
        m = 1 - 0.5 * x * np.exp(1j * np.pi * np.array([1.5, 2.5]))
        p = m - np.sqrt(m * m - 1)
        return np.where(abs(p) > 1, 1 / p, p)

    x = brentq(lambda x: abs(ntf(-1, zeros, poles(x))) - gain, 1e-6, 10)
    return zeros, poles(x)


def ntf(z, zeros, poles):
    z = np.asarray(z, dtype=complex)
    return np.prod([z - q for q in zeros], axis=0) / np.prod([z - p for p in poles], axis=0)


def out_of_band_gain(zeros, poles, points=20001):
    return abs(ntf(np.exp(1j * np.linspace(0, np.pi, points)), zeros, poles)).max()


def to_bandpass(roots):
    """Roots in z of the map z^-1 -> -z^-2, upper and lower half plane."""
    half = np.sqrt(-np.asarray(roots, dtype=complex))
    return np.concatenate([half, -half])


def prototype(zeros, poles):
    """a1, a2, g of the low-pass prototype with two delaying integrators.

    With delaying integrators the resonator gives zeros at 1 +- j sqrt(g), so g is
    chosen to put them at the synthesized angle (their radius is sqrt(1 + g), not 1).
    The denominator is then matched exactly.
    """
    g = np.tan(np.angle(zeros[0])) ** 2
    d1, d2 = np.real(np.poly(poles))[1:]
    a1 = 2 + d1
    a2 = d2 - 1 - g + a1
    return a1, a2, g


def realized_ntf(k1, k2, b1, b2, gp):
    """Low-pass zeros and poles of the NTF that the scaled loop realizes."""
    a1, a2, g = b1 * k1, b2 * k1 * k2, gp * k1 * k2
    zeros = np.array([1 + 1j * np.sqrt(g), 1 - 1j * np.sqrt(g)])
    return zeros, np.roots([1, a1 - 2, 1 + g - a1 + a2])


def inband_ntf_power(k1, k2, b1, b2, gp, leak1=0.0, leak2=0.0, points=2001):
    """Mean |NTF|^2 over the band, linear model with leaky resonators."""
    a1, a2, g = b1 * k1, b2 * k1 * k2, gp * k1 * k2
    f = np.linspace(CARRIER - BAND / 2, CARRIER + BAND / 2, points)
    zinv = -np.exp(-4j * np.pi * f / FS)
    i1 = (1 - leak1) * zinv / (1 - (1 - leak1) * zinv)
    i2 = (1 - leak2) * zinv / (1 - (1 - leak2) * zinv)
    coupled = 1 + g * i1 * i2
    return np.mean(abs(coupled / (coupled + a1 * i1 + a2 * i1 * i2)) ** 2)


def simulate(u, k1, k2, b1, b2, gp, leak1=0.0, leak2=0.0):
    """Realized band-pass loop, one row of u per clock period (columns run in parallel).

    u, v, y1 and y2 are in units of full scale. A leak is the fraction of a stored
    resonator value lost per use of a capacitor pair.
    """
    u = np.asarray(u, dtype=float)
    w1 = np.zeros((2,) + u.shape[1:])
    w2 = np.zeros_like(w1)
    v, y1, y2 = np.empty_like(u), np.empty_like(u), np.empty_like(u)
    for n in range(len(u)):
        # pair reconnected crossed in p1
        y1[n] = -(1 - leak1) * w1[n % 2]
        y2[n] = -(1 - leak2) * w2[n % 2]
        v[n] = np.where(u[n] + b1 * y1[n] + b2 * y2[n] >= 0, 1.0, -1.0)

        # charge added in p2
        w1[n % 2] = y1[n] + k1 * (u[n] - v[n] - gp * y2[n])
        w2[n % 2] = y2[n] + k2 * y1[n]
    return v, y1, y2


def tone_bins(samples, offsets=(500, 1000, 1500)):
    """Odd FFT bins near fs/4 plus the given offsets in Hz."""
    return [samples // 4 + (int(offset * samples / FS) | 1) for offset in offsets]


def hann(samples):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(samples) / samples)


def sweep(coefficients, samples, dbfs, leak=(0.0, 0.0)):
    """SQNR in the band and peak resonator swings per amplitude, averaged over three tones."""
    bins = tone_bins(samples)
    amplitudes = np.repeat(10 ** (np.asarray(dbfs) / 20), len(bins))
    tones = np.tile(bins, len(dbfs))
    n = np.arange(samples)[:, None]
    u = amplitudes * np.cos(2 * np.pi * n * tones / samples)
    v, y1, y2 = simulate(u, *coefficients, *leak)

    power = abs(np.fft.fft(v * hann(samples)[:, None], axis=0)) ** 2
    low = int(round((CARRIER - BAND / 2) / FS * samples))
    high = int(round((CARRIER + BAND / 2) / FS * samples))
    signal = np.array([power[k - 2:k + 3, i].sum() for i, k in enumerate(tones)])
    noise = power[low:high + 1].sum(axis=0) - signal
    ratio = (noise / signal).reshape(len(dbfs), len(bins)).mean(axis=1)

    def peak(y):
        return abs(y).max(axis=0).reshape(len(dbfs), len(bins)).max(axis=1)

    return -10 * np.log10(ratio), peak(y1), peak(y2)

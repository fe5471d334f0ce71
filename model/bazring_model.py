"""Bazring behavioural model: the window code from three parts (plan of record, Model).

1. Frequency curve, fitted at each corner (model/fit.py):
       f(VIN) = c0 + c1 x + c2 x^2 + c3 x^3,   x = VIN - 0.35 V
2. Counter quantisation: the ring's phase in cycles is the integral of f over time,
       phi(t) = phi0 + integral_0^t f(VIN(s) + vn(s)) ds,
   the counter holds floor(phi), the logic samples it every TW = 2 us and returns
       code[k] = floor(phi((k + 1) TW)) - floor(phi(k TW)).
3. Noise: vn(t) is a seeded Gaussian noise whose one-sided PSD S_v(f) (V^2/Hz) is the
   input-referred estimate from .noise (model/bench.py): the V-to-I and mirror output
   current noise seen at the legs' gate line, referred through the DC gain (df/dI i_n
   in input volts), plus one ring stage's jitter (v_n over the slope at its switching
   point) as white frequency noise. Added to VIN under the integral, it is accumulated
   as phase noise.

The SNDR is that of the codes of a coherent tone, with no window [R5]: signal bin
against every other bin from the first to Nyquist (250 kHz at 500 kS/s), DC left out.
"""
import numpy as np
from scipy.integrate import cumulative_trapezoid

TW = 2e-6                      # conversion window, s (40 REFCLK cycles at 20 MHz)
X0 = 0.35                      # centre of the fit, V
VIN_LO, VIN_HI = 0.15, 0.55    # full scale, V
N_CODES = 4096                 # codes in an SNDR record
TONE_CYCLES = 83               # coherent: prime, 83 cycles in 4096 windows (10.13 kHz) [R5]
TONE_DBFS = -1.0
SUB = 16                       # integration steps a window (phase, noise grid: 8 MHz)
SEED = 7                       # fixed seed of noise and starting phase


def frequency(vin, coef):
    """Ring frequency (Hz) from the corner's cubic in x = VIN - X0; coef = [c0, c1, c2, c3]."""
    return np.polynomial.polynomial.polyval(np.asarray(vin) - X0, coef)


def slope(vin, coef):
    """df/dVIN (Hz/V) of the fitted curve."""
    return np.polynomial.polynomial.polyval(np.asarray(vin) - X0,
                                            np.polynomial.polynomial.polyder(coef))


def codes_from_phase(phi_at_edges):
    """Counter quantisation: floor(phi) sampled at each window edge, differenced."""
    return np.diff(np.floor(phi_at_edges)).astype(int)


def convert(vin_of_t, coef, n_windows, noise_v=None, phi0=0.0, sub=SUB):
    """Codes of n_windows windows for an input VIN(t) (volts, a function of time in s).

    noise_v, when given, is the input-referred noise on the integration grid
    (n_windows * sub + 1 points, step TW / sub), added to VIN before f(VIN)."""
    t = np.arange(n_windows * sub + 1) * (TW / sub)
    vin = np.asarray(vin_of_t(t), dtype=float) * np.ones_like(t)
    if noise_v is not None:
        vin = vin + noise_v
    phi = phi0 + cumulative_trapezoid(frequency(vin, coef), t, initial=0.0)
    return codes_from_phase(phi[::sub])


def shaped_noise(psd, n, dt, rng):
    """n samples (step dt) of Gaussian noise with one-sided PSD psd(f) in V^2/Hz.

    Built in the frequency domain: bin k of rfft has E|X_k|^2 = n psd(f_k) / (2 dt);
    DC carries none (no bin below the record's 1 / (n dt))."""
    f = np.fft.rfftfreq(n, dt)
    amp = np.zeros_like(f)
    amp[1:] = np.sqrt(n * psd(f[1:]) / (2.0 * dt))
    spec = amp * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size)) / np.sqrt(2.0)
    if n % 2 == 0:
        spec[-1] = amp[-1] * rng.standard_normal()   # the Nyquist bin is real
    return np.fft.irfft(spec, n)


def tone(amplitude_dbfs=TONE_DBFS, cycles=TONE_CYCLES, n_codes=N_CODES):
    """VIN(t) of a sine at amplitude_dbfs of full scale (0.15..0.55 V), coherent in the record."""
    centre = 0.5 * (VIN_LO + VIN_HI)
    amplitude = 0.5 * (VIN_HI - VIN_LO) * 10 ** (amplitude_dbfs / 20)
    f_in = cycles / (n_codes * TW)
    return lambda t: centre + amplitude * np.sin(2 * np.pi * f_in * t)


def spectrum(codes):
    """One-sided power of each bin (count^2), no window: bins 0..N/2."""
    n = len(codes)
    power = np.abs(np.fft.rfft(codes)) ** 2 / n ** 2
    power[1:] *= 2
    if n % 2 == 0:
        power[-1] /= 2          # the Nyquist bin has no mirror image
    return power


def sndr_db(codes, signal_bin=TONE_CYCLES):
    """SNDR (dB) of a coherent record: the signal bin over every other bin but DC, up to
    Nyquist (at 500 kS/s the whole 250 kHz band)."""
    power = spectrum(np.asarray(codes, dtype=float))
    rest = power[1:].sum() - power[signal_bin]
    return 10 * np.log10(power[signal_bin] / rest)


def sndr_record(coef, psd=None, seed=SEED, n_codes=N_CODES, cycles=TONE_CYCLES):
    """Codes of the -1 dBFS coherent tone through the model, and their SNDR (dB)."""
    rng = np.random.default_rng(seed)
    phi0 = rng.uniform()
    noise = None
    if psd is not None:
        noise = shaped_noise(psd, n_codes * SUB + 1, TW / SUB, rng)
    codes = convert(tone(cycles=cycles, n_codes=n_codes), coef, n_codes, noise, phi0)
    return codes, sndr_db(codes, cycles)


def band_rms(psd, f_lo, f_hi, points=2000):
    """rms (V) of a one-sided PSD between f_lo and f_hi, integrated on a log grid."""
    f = np.geomspace(f_lo, f_hi, points)
    return float(np.sqrt(np.trapezoid(psd(f), f)))


def loglog_psd(freq, density):
    """A PSD function interpolated in log-log between .noise points (V^2/Hz), held flat
    beyond the swept range."""
    lf, ld = np.log(np.asarray(freq)), np.log(np.asarray(density))
    return lambda f: np.exp(np.interp(np.log(f), lf, ld))

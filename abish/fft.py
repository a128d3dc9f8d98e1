"""SFDR and SNDR of a coherent record.

A coherent record of N held samples holds exactly M cycles of the input tone
(M and N coprime), so the tone falls in bin M with no leakage and needs no
window.  Harmonics alias back into the bins 1..N/2.

    SFDR = P(bin M) / max P(bin k),      k in 1..N/2, k != M
    SNDR = P(bin M) / sum P(bin k),      k in 1..N/2, k != M

DC (bin 0) is neither signal nor distortion.  Powers are one-sided: bins
1..N/2-1 count twice against bin N/2, which cancels in both ratios except for
the Nyquist bin, which is weighted once as it should be.
"""
import math
import sys

import numpy as np

from abish import WaveformError
from abish.waveform import held_times, record_cli, sample_at


def bin_powers(samples):
    """One-sided power of bins 0..N/2 of a real record."""
    x = np.asarray(samples, dtype=float)
    n = x.size
    spec = np.fft.rfft(x) / n
    p = np.abs(spec) ** 2
    p[1:(n + 1) // 2] *= 2.0          # fold negative frequencies; DC and Nyquist once
    return p


def _check(samples, cycles):
    x = np.asarray(samples, dtype=float)
    n = x.size
    if n < 8:
        raise WaveformError(f"record of {n} samples is too short")
    if not np.all(np.isfinite(x)):
        raise WaveformError("record holds a non-finite sample")
    if not 0 < cycles < n / 2:
        raise WaveformError(f"{cycles} cycles do not fit a {n}-point record below Nyquist")
    if math.gcd(int(cycles), n) != 1:
        raise WaveformError(f"{cycles} cycles in {n} points is not coherent (common factor)")
    return x, n


def sfdr_db(samples, cycles):
    """SFDR in dB of a coherent record holding `cycles` cycles of the tone."""
    x, n = _check(samples, cycles)
    p = bin_powers(x)
    spurs = np.delete(p[1:], cycles - 1)
    return 10 * math.log10(p[cycles] / max(spurs.max(), 1e-300))


def sndr_db(samples, cycles):
    """SNDR in dB of a coherent record holding `cycles` cycles of the tone."""
    x, n = _check(samples, cycles)
    p = bin_powers(x)
    rest = np.delete(p[1:], cycles - 1)
    return 10 * math.log10(p[cycles] / max(rest.sum(), 1e-300))


def worst_spur_bin(samples, cycles):
    """Bin index of the largest spur (for reports)."""
    x, n = _check(samples, cycles)
    p = bin_powers(x)
    bins = [k for k in range(1, n // 2 + 1) if k != cycles]
    return max(bins, key=lambda k: p[k])


def held_samples(t, v, t0, period, n):
    """The held value at t0 + k*period, k = 0..n-1 (t0: a time late in the first hold)."""
    return sample_at(t, v, held_times(t0, period, n))


def _args(ap):
    ap.add_argument("--t0", type=float, required=True, help="time of the first held sample, s")
    ap.add_argument("--period", type=float, required=True, help="sample period, s")
    ap.add_argument("--n", type=int, required=True, help="points in the record")
    ap.add_argument("--cycles", type=int, required=True, help="tone cycles in the record")


def _report(t, v, a):
    x = held_samples(t, v, a.t0, a.period, a.n)
    yield f"sfdr_db = {sfdr_db(x, a.cycles):.3f}"
    yield f"sndr_db = {sndr_db(x, a.cycles):.3f}"
    yield (f"# worst spur in bin {worst_spur_bin(x, a.cycles)}; held samples (V): "
           + " ".join(f"{s:.5f}" for s in x))


def main(argv=None):
    return record_cli("abish.fft", "SFDR and SNDR of the held samples of a coherent record",
                      _args, _report, argv)


if __name__ == "__main__":
    sys.exit(main())

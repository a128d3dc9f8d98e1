"""Differential output offset including pedestal.

With zero differential input every held value is offset: the mean of the
held samples at the ends of several holds, signed, in mV.  The spread of
those samples is printed as a note (it shows whether the run had settled).
"""
import sys

import numpy as np

from abish import WaveformError
from abish.waveform import held_times, record_cli, sample_at


def offset_v(t, v, times):
    """Mean held value at the given times, and its peak-to-peak spread."""
    if len(times) < 1:
        raise WaveformError("no sample time given")
    x = sample_at(t, v, times)
    return float(np.mean(x)), float(np.ptp(x))


def _args(ap):
    ap.add_argument("--t0", type=float, required=True, help="first held sample, s")
    ap.add_argument("--period", type=float, required=True, help="sample period, s")
    ap.add_argument("--n", type=int, required=True, help="number of holds averaged")


def _report(t, v, a):
    mean, spread = offset_v(t, v, held_times(a.t0, a.period, a.n))
    yield f"offset_mv = {mean * 1e3:.4f}"
    yield f"# spread of the {a.n} held samples: {spread * 1e3:.4f} mV peak to peak"


def main(argv=None):
    return record_cli("abish.offset", "differential offset of held samples", _args, _report, argv)


if __name__ == "__main__":
    sys.exit(main())

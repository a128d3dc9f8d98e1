"""Differential output offset including pedestal.

With zero differential input every held value is offset: the mean of the
held samples at the ends of several holds, signed, in mV.  The spread of
those samples is printed as a note (it shows whether the run had settled).
"""
import argparse
import sys

import numpy as np

from abish import WaveformError
from abish.waveform import read_wrdata, sample_at


def offset_v(t, v, times):
    """Mean held value at the given times, and its peak-to-peak spread."""
    if len(times) < 1:
        raise WaveformError("no sample time given")
    x = sample_at(t, v, times)
    return float(np.mean(x)), float(np.ptp(x))


def main(argv=None):
    ap = argparse.ArgumentParser(description="differential offset of held samples")
    ap.add_argument("table", help="ngspice wrdata file: time and the differential output")
    ap.add_argument("--t0", type=float, required=True, help="first held sample, s")
    ap.add_argument("--period", type=float, required=True, help="sample period, s")
    ap.add_argument("--n", type=int, required=True, help="number of holds averaged")
    a = ap.parse_args(argv)
    try:
        t, (v,) = read_wrdata(a.table, nvec=1)
        mean, spread = offset_v(t, v, a.t0 + a.period * np.arange(a.n))
        print(f"offset_mv = {mean * 1e3:.4f}")
        print(f"# spread of the {a.n} held samples: {spread * 1e3:.4f} mV peak to peak")
    except WaveformError as e:
        print(f"abish.offset: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

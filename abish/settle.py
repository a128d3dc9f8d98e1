"""Held-value settling error against a longer hold.

The step bench samples the same full-scale input twice after the same
previous sample: once with a normal hold, once with a hold three times as
long.  The longer hold's final value stands for the settled value, so

    err = |v(end of normal hold) - v(end of long hold)|

for each step direction, and the figure is the worse of the two.
"""
import argparse
import sys

from abish import WaveformError
from abish.waveform import read_wrdata, sample_at


def settle_error(t, v, pairs):
    """Worst |v(t_normal) - v(t_long)| over (t_normal, t_long) pairs; returns (err, index)."""
    if not pairs:
        raise WaveformError("no (normal, long) hold pair given")
    errs = []
    for t_norm, t_long in pairs:
        a, b = sample_at(t, v, [t_norm, t_long])
        errs.append(abs(a - b))
    k = max(range(len(errs)), key=lambda i: errs[i])
    return errs[k], k


def main(argv=None):
    ap = argparse.ArgumentParser(description="settling error of held values")
    ap.add_argument("table", help="ngspice wrdata file: time and the differential output")
    ap.add_argument("--pair", nargs=2, type=float, action="append", required=True,
                    metavar=("T_NORMAL", "T_LONG"), help="end of a normal hold and of its long twin, s")
    a = ap.parse_args(argv)
    try:
        t, (v,) = read_wrdata(a.table, nvec=1)
        err, k = settle_error(t, v, a.pair)
        print(f"settle_err_mv = {err * 1e3:.4f}")
        print(f"# worst of {len(a.pair)} directions: pair {k + 1}")
    except WaveformError as e:
        print(f"abish.settle: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

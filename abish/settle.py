"""Held-value settling error against a longer hold.

The step bench samples the same full-scale input twice after the same
previous sample: once with a normal hold, once with a hold three times as
long.  The longer hold's final value stands for the settled value, so

    err = |v(end of normal hold) - v(end of long hold)|

for each step direction, and the figure is the worse of the two.
"""
import sys

from abish import WaveformError
from abish.waveform import record_cli, sample_at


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


def _args(ap):
    ap.add_argument("--pair", nargs=2, type=float, action="append", required=True,
                    metavar=("T_NORMAL", "T_LONG"), help="end of a normal hold and of its long twin, s")


def _report(t, v, a):
    err, k = settle_error(t, v, a.pair)
    yield f"settle_err_mv = {err * 1e3:.4f}"
    yield f"# worst of {len(a.pair)} directions: pair {k + 1}"


def main(argv=None):
    return record_cli("abish.settle", "settling error of held values", _args, _report, argv)


if __name__ == "__main__":
    sys.exit(main())

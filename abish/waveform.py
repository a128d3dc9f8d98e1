"""Readers for ngspice output.

wrdata writes one row a time point: for each vector a pair (time, value), so
a table of k vectors has 2k columns.  `write` writes a raw file: a header (Variables:,
No. Points:) and then the points, as text (filetype=ascii: an index line and
one value a line) or as little-endian doubles (binary).  Both readers refuse a file that is missing,
empty, truncated, non-numeric, not UTF-8 text (binary data apart) or whose time does not increase.
A text table or ASCII raw file must end with a complete line: newline-terminated, with its full
count of columns or values; a file cut inside its last number (0.3 written, 3.0 read) fails.
"""
import argparse
import math
import os
import sys

import numpy as np

from abish import WaveformError


def _check_time(t, path):
    if len(t) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(t)):
        raise WaveformError(f"{path}: time column has a non-finite value")
    if np.any(np.diff(t) < 0):
        raise WaveformError(f"{path}: time does not increase")


def _ends_with_newline(blob, path):
    if not blob.endswith(b"\n"):
        raise WaveformError(f"{path}: the last line has no newline (truncated?)")


def _text(blob, path, what="file"):
    try:
        return blob.decode("utf-8")
    except UnicodeDecodeError as e:
        raise WaveformError(f"{path}: {what} is not UTF-8 text (byte {e.start})")


def _count(line, path):
    """The number after the colon of a raw header line such as 'No. Points: 1201'."""
    try:
        return int(line.split(":", 1)[1])
    except ValueError:
        raise WaveformError(f"{path}: garbled count in {line.strip()[:60]!r}")


def read_wrdata(path, nvec=None):
    """Read an ngspice wrdata table; return (time, [vector, ...]).

    nvec: the number of vectors expected (columns / 2); a mismatch fails.
    """
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    rows = []
    ncol = None
    with open(path, "rb") as fh:
        blob = fh.read()
    if blob:
        _ends_with_newline(blob, path)
    for lineno, line in enumerate(_text(blob, path).split("\n"), 1):
        words = line.split()
        if not words:
            continue
        try:
            vals = [float(w) for w in words]
        except ValueError:
            raise WaveformError(f"{path}:{lineno}: not a number in {line.strip()[:60]!r}")
        if ncol is None:
            ncol = len(vals)
            if ncol % 2:
                raise WaveformError(f"{path}:{lineno}: odd column count {ncol}")
        elif len(vals) != ncol:
            raise WaveformError(f"{path}:{lineno}: {len(vals)} columns where {ncol} were")
        if not all(math.isfinite(v) for v in vals):
            raise WaveformError(f"{path}:{lineno}: non-finite value")
        rows.append(vals)
    if not rows:
        raise WaveformError(f"{path}: empty")
    data = np.array(rows)
    if nvec is not None and data.shape[1] != 2 * nvec:
        raise WaveformError(f"{path}: {data.shape[1] // 2} vectors where {nvec} were expected")
    t = data[:, 0]
    _check_time(t, path)
    for k in range(1, data.shape[1] // 2):
        if not np.array_equal(data[:, 2 * k], t):
            raise WaveformError(f"{path}: vector {k} has its own time column")
    return t, [data[:, 2 * k + 1] for k in range(data.shape[1] // 2)]


def read_raw(path):
    """Read an ngspice raw file of a transient (ASCII or binary, real); return {name: array}.

    Names are lower case as ngspice writes them, v(node) and i(source), with 'time' among them.
    """
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    with open(path, "rb") as fh:
        blob = fh.read()
    nvars = npoints = None
    names = []
    pos = 0
    kind = None
    while pos < len(blob):
        end = blob.find(b"\n", pos)
        if end < 0:
            break
        try:
            line = blob[pos:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise WaveformError(f"{path}: garbled header (a line that is not ASCII text)")
        pos = end + 1
        if line.startswith("No. Variables:"):
            nvars = _count(line, path)
        elif line.startswith("No. Points:"):
            npoints = _count(line, path)
        elif line.startswith("Flags:") and "complex" in line:
            raise WaveformError(f"{path}: complex data; a transient was expected")
        elif line.startswith("Variables:"):
            if nvars is None:
                raise WaveformError(f"{path}: Variables before No. Variables")
            for k in range(nvars):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise WaveformError(f"{path}: truncated in the variable list")
                parts = _text(blob[pos:end], path, "the variable list").split()
                pos = end + 1
                if len(parts) < 3 or parts[0] != str(k):
                    raise WaveformError(f"{path}: garbled variable line {parts!r}")
                names.append(parts[1].lower())
        elif line.startswith("Values:"):
            kind = "ascii"
            break
        elif line.startswith("Binary:"):
            kind = "binary"
            break
    if kind is None:
        raise WaveformError(f"{path}: no Values or Binary section")
    if nvars is None or npoints is None or len(names) != nvars:
        raise WaveformError(f"{path}: header lacks variables or point count")
    if kind == "binary":
        need = npoints * nvars * 8
        have = len(blob) - pos
        if have != need:
            raise WaveformError(f"{path}: {have} bytes of data where {need} were expected (truncated?)")
        arr = np.frombuffer(blob, dtype="<f8", count=npoints * nvars, offset=pos).reshape(npoints, nvars)
    else:
        _ends_with_newline(blob, path)
        body = _text(blob[pos:], path, "the Values section").split()
        need = npoints * (nvars + 1)
        if len(body) != need:
            raise WaveformError(f"{path}: {len(body)} numbers where {need} were expected (truncated?)")
        try:
            full = np.array(body, dtype=float).reshape(npoints, nvars + 1)
        except ValueError:
            raise WaveformError(f"{path}: a value is not a number")
        if not np.array_equal(full[:, 0], np.arange(npoints)):
            raise WaveformError(f"{path}: point indices out of order")
        arr = full[:, 1:]
    if not np.all(np.isfinite(arr)):
        raise WaveformError(f"{path}: non-finite value")
    data = {name: arr[:, k] for k, name in enumerate(names)}
    if "time" not in data:
        raise WaveformError(f"{path}: no time vector")
    _check_time(data["time"], path)
    return data


def sample_at(t, v, times):
    """Values of v at the given times, by linear interpolation; times must lie inside t."""
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise WaveformError(
            f"sample time outside the record ({times.min():.4g}..{times.max():.4g} s "
            f"against {t[0]:.4g}..{t[-1]:.4g} s)")
    return np.interp(times, t, v)


def held_times(t0, period, n):
    """The instants t0 + k*period, k = 0..n-1, at which held values are read."""
    return t0 + period * np.arange(n)


def record_cli(prog, description, add_args, report, argv=None):
    """The shape every post script shares: parse the arguments, read the table of the
    differential output (one wrdata vector), print report(t, v, args) line by line.
    A missing, truncated or garbled table prints the reason and returns 2."""
    ap = argparse.ArgumentParser(prog=prog, description=description)
    ap.add_argument("table", help="ngspice wrdata file: time and the differential output")
    add_args(ap)
    a = ap.parse_args(argv)
    try:
        t, (v,) = read_wrdata(a.table, nvec=1)
        for line in report(t, v, a):
            print(line)
    except WaveformError as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 2
    return 0

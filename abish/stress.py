"""Device stress: the largest gate-source, gate-drain and drain-source voltage
of every MOS over a saved transient.

The devices and their terminals come from ngspice's expanded listing
(`listing expand`, printed into the run's log): each kit MOS is a line

    511 : n.x1.xmp.nsg13_lv_pmos d g s b x1.xmp:sg13g2_lv_pmos_psp w=... l=...

and the node voltages from the raw file that the same run wrote.  Junctions
and the gate-to-bulk voltage are not judged (the specification excepts them).
"""
import argparse
import re
import sys

import numpy as np

from abish import WaveformError
from abish.waveform import read_raw

_DEVICE = re.compile(
    r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+_(?:nmos|pmos)_psp)\b", re.I)

PAIRS = (("vgs", 1, 2), ("vgd", 1, 0), ("vds", 0, 2))   # (name, plus terminal, minus terminal): d=0 g=1 s=2


def read_devices(listing_path):
    """[(device, (d, g, s))] from an expanded ngspice listing; at least one or it fails."""
    try:
        with open(listing_path, errors="replace") as fh:
            text = fh.read()
    except OSError as e:
        raise WaveformError(f"{listing_path}: {e.strerror}")
    devices = []
    for line in text.splitlines():
        m = _DEVICE.match(line)
        if m:
            inst = m.group(1)
            name = re.sub(r"^n\.", "", inst)
            name = re.sub(r"\.nsg13_\w+$", "", name)
            devices.append((name, (m.group(2).lower(), m.group(3).lower(), m.group(4).lower())))
    if not devices:
        raise WaveformError(f"{listing_path}: no MOS device in the expanded listing")
    return devices


def _node(data, node):
    if node in ("0", "gnd"):
        return np.zeros_like(data["time"])
    key = f"v({node})"
    if key not in data:
        raise WaveformError(f"node {node} is not in the raw file")
    return data[key]


def stress(devices, data):
    """Every device's worst pair: [(vmax, device, pair, t_at)], largest first."""
    out = []
    t = data["time"]
    for name, nodes in devices:
        v = [_node(data, n) for n in nodes]
        best = None
        for pair, a, b in PAIRS:
            x = np.abs(v[a] - v[b])
            k = int(np.argmax(x))
            if best is None or x[k] > best[0]:
                best = (float(x[k]), name, pair, float(t[k]))
        out.append(best)
    out.sort(key=lambda r: -r[0])
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="largest |Vgs|, |Vgd|, |Vds| of every MOS")
    ap.add_argument("raw", help="ngspice raw file of the transient")
    ap.add_argument("listing", help="file holding ngspice's expanded listing (the run's log)")
    ap.add_argument("--top", type=int, default=5, help="worst devices to name")
    a = ap.parse_args(argv)
    try:
        rows = stress(read_devices(a.listing), read_raw(a.raw))
    except WaveformError as e:
        print(f"abish.stress: {e}", file=sys.stderr)
        return 2
    print(f"vmax_v = {rows[0][0]:.4f}")
    for vmax, name, pair, t in rows[:a.top]:
        print(f"# stress {vmax:.4f} V {pair} of {name} at {t * 1e9:.2f} ns")
    print(f"# {len(rows)} MOS devices judged")
    return 0


if __name__ == "__main__":
    sys.exit(main())

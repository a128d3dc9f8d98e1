"""Device stress: the largest gate-source, gate-drain and drain-source voltage
of every MOS over a saved transient.

The devices and their terminals come from ngspice's expanded listing
(`listing expand`, printed into the run's log): each kit MOS is a line

    511 : n.x1.xmp.nsg13_lv_pmos d g s b x1.xmp:sg13g2_lv_pmos_psp w=... l=...

and the node voltages from the raw file that the same run wrote.  Junctions
and the gate-to-bulk voltage are not judged (the specification excepts them).

Every MOS model of the kit is read: sg13g2_{lv,hv}_{nmos,pmos}_psp and their _psp_rf
twins (models/sg13g2_moslv_mod.lib, sg13g2_moshv_mod.lib) and the ESD clamp's
nmoscl_psp(_rf).  A card that looks like a MOS but does not read as one fails the run:
an M card, a card naming a kit MOS subcircuit, its element (n.PATH.nsg13_lv_nmos) or a
kit MOS model, or one naming a model whose .model card in the listing is a MOS type.
The device's name is its instance path, whatever the instance names are (xm1, x0, xm$3,
xa/b from an extraction).
"""
import argparse
import re
import sys

import numpy as np

from abish import WaveformError
from abish.waveform import read_raw

_KIT_MOS = r"(?:sg13g2_[lh]v_[np]mos|nmoscl)_psp(?:_rf)?"          # the kit's ten MOS models
_CARD = re.compile(r"^\s*(\d+)\s*:\s*(\S.*?)\s*$")                 # "  511 : card"
_DEVICE = re.compile(                                                # instance d g s b [path:]model
    rf"^([mn]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(?:\S+:)?{_KIT_MOS}(?:\s|$)", re.I)
_KIT_NAME = re.compile(                                              # a kit MOS model, subcircuit
    rf"(?:^|[\s:.]){_KIT_MOS}(?:\s|$)|(?:^|\s|\.n)sg13_[lh]v_[np]mos(?:\s|$)", re.I)  # or its element
_MOS_TYPES = {"psp103va", "pspnqs103va", "nmos", "pmos"}

PAIRS = (("vgs", 1, 2), ("vgd", 1, 0), ("vds", 0, 2))   # (name, plus terminal, minus terminal): d=0 g=1 s=2


def read_devices(listing_path):
    """[(device, (d, g, s))] from an expanded ngspice listing; at least one or it fails.

    Card 1, when it comes first, is the deck's title.  A card that looks like a MOS (see
    above) and does not read as `instance d g s b model` with a kit MOS model fails.
    """
    try:
        with open(listing_path, "rb") as fh:
            text = fh.read().decode("utf-8")
    except OSError as e:
        raise WaveformError(f"{listing_path}: {e.strerror}")
    except UnicodeDecodeError as e:
        raise WaveformError(f"{listing_path}: byte {e.start} is not UTF-8 text")
    cards = [(n, m.group(1), m.group(2)) for n, line in enumerate(text.splitlines(), 1)
             if (m := _CARD.match(line))]
    if cards and cards[0][1] == "1":
        cards = cards[1:]                                   # the title
    mos_models = {w[1].lower() for _, _, c in cards if (w := c.split())[0].lower() == ".model"
                  and len(w) > 2 and w[2].lower() in _MOS_TYPES}
    devices = []
    for lineno, _, card in cards:
        if card[0] in ".*":
            continue
        m = _DEVICE.match(card)
        if m:
            inst = m.group(1).lower()
            name = re.sub(r"^[mn]\.(.+)\.[^.]+$", r"\1", inst)   # n.x1.xm1.nsg13_lv_nmos -> x1.xm1
            devices.append((name, (m.group(2).lower(), m.group(3).lower(), m.group(4).lower())))
        elif (card[0] in "mM" or _KIT_NAME.search(card)
              or any(w.lower() in mos_models for w in card.split()[1:])):
            raise WaveformError(f"{listing_path}:{lineno}: a MOS card that does not read as "
                                f"'instance d g s b model' with a kit MOS model: {card[:100]!r}")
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
    ap.add_argument("--under", metavar="PATH.", default="",
                    help="judge only the devices whose instance path starts with this (xdut.xcore.)")
    a = ap.parse_args(argv)
    try:
        devices = read_devices(a.listing)
        if a.under:
            devices = [d for d in devices if d[0].startswith(a.under.lower())]
            if not devices:
                raise WaveformError(f"{a.listing}: no MOS device under {a.under}")
        rows = stress(devices, read_raw(a.raw))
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

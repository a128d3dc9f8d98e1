"""The planted faults in tests/faults/ must still apply to the tree as it is: a patch whose
context has drifted makes signoff's fault check an error, not a catch. Each patch is applied
with `patch --dry-run` to a copy of the files it touches."""
import glob
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def touched(patch):
    with open(patch) as fh:
        return [line.split()[1][2:] for line in fh if line.startswith("+++ b/")]


def dry_run(patch, cwd):
    with open(patch) as fh:
        return subprocess.run(["patch", "-p1", "--dry-run", "--batch"], stdin=fh, cwd=cwd,
                              capture_output=True, text=True)


def test_there_are_planted_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=os.path.basename)
def test_planted_fault_applies(patch, tmp_path):
    files = touched(patch)
    assert files, "patch names no file"
    for rel in files:
        os.makedirs(tmp_path / os.path.dirname(rel), exist_ok=True)
        shutil.copy(os.path.join(ROOT, rel), tmp_path / rel)
    p = dry_run(patch, tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr


def test_a_drifted_patch_is_seen(tmp_path):
    # the same check on a copy of the channel top with the faulted line already changed
    patch = os.path.join(ROOT, "tests", "faults", "swapped_summing_nodes.patch")
    os.makedirs(tmp_path / "cells")
    with open(os.path.join(ROOT, "cells", "abish_th.sp")) as fh:
        text = fh.read().replace("Xota xn xp", "Xota xn  xp")
    (tmp_path / "cells" / "abish_th.sp").write_text(text)
    assert dry_run(patch, tmp_path).returncode != 0

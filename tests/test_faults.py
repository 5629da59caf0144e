# ----------------------------------------------------------------------
# test_faults.py  planted fault patches still apply
# ----------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_patches_exist():
    assert PATCHES, "no planted fault patches found"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_a_copy(patch, tmp_path):
    text = patch.read_text()
    assert text.lower().startswith("deliberate test bug"), "first line must say it is a deliberate test bug"
    for folder in ("spice", "rtl", "bench", "layout"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

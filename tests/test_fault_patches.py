import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_fault_patches_are_there():
    assert len(PATCHES) >= 5


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies_to_the_design(patch):
    # a design change that moves a patch's context leaves the fault check unable to plant it
    assert shutil.which("patch"), "missing tool: patch"
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "--silent", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_a_stale_patch_is_refused(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/cells/bias.spice\n+++ b/cells/bias.spice\n@@ -1,1 +1,1 @@\n"
                     "-.subckt bias stale_port\n+.subckt bias other_port\n")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "--silent", "-i", str(stale)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0

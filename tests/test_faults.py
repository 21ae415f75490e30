import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert PATCHES, "no patch in tests/faults"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies_and_says_what_it_is(patch):
    # signoff plants each patch in a copy, so one that no longer applies is caught only there, minutes later
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    run = subprocess.run([shutil.which("patch") or "patch", "-p1", "--dry-run", "--force", "-i", str(patch)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

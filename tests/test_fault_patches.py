"""Every planted bug in tests/faults still applies to the design as it is."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_bugs():
    assert len(PATCHES) >= 6


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_cleanly(patch):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    text = patch.read_text()
    assert text.splitlines()[0].startswith("This is a deliberate test bug") \
        or "deliberate test bug" in text.splitlines()[0].lower()
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


# Every planted patch applies to the project as it is, without offset or fuzz, and says first what it is.
@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_applies_exactly_and_says_it_is_a_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


def test_every_patch_is_a_fault_of_the_configuration():
    listed = (ROOT / "signoff" / "relevo.toml").read_text()
    assert all(f'patch = "tests/faults/{path.name}"' in listed for path in PATCHES)

import shutil
import subprocess

import pytest

from benches import tools

PATCHES = sorted((tools.ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies_to_the_tree(patch):
    # A moved context line in the layout script once left a fault unplanted
    if shutil.which("patch") is None:
        pytest.fail("the patch program is not installed")
    first = patch.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=tools.ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_there_are_patches():
    assert len(PATCHES) >= 4

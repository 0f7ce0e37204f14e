import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def entries():
    return tomllib.loads((ROOT / "signoff" / "efset_hd.toml").read_text()).get("fault", [])


def test_every_patch_is_a_fault_entry_and_every_entry_has_its_patch():
    named = {entry["patch"] for entry in entries() if "patch" in entry}
    assert named == {str(path.relative_to(ROOT)) for path in PATCHES}


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_test_bug(path):
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_exactly(path):
    # patch keeps a .orig copy of a file whose hunk needed an offset or fuzz, and a .rej where one failed,
    # so a fault run on a copy of the tree would leave them behind
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "offset" not in output and "fuzz" not in output, output

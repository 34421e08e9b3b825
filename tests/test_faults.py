# ------------------------------------------------------------------------------------------------
# test_faults.py: every planted fault's patch applies to the tree
# ------------------------------------------------------------------------------------------------
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = tomllib.loads((ROOT / "signoff/channel.cells.toml").read_text())["fault"]


def applies(patch, cwd=ROOT):
    """Whether git would apply the patch to the tree at cwd, with its output."""
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=cwd, capture_output=True, text=True)
    return done.returncode == 0, done.stderr


# ---------------------------------------------------------------- the listed faults

@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_fault_patch_applies_and_says_what_it_is(fault):
    """A patch whose context has moved would leave signoff an error run, not a caught fault."""
    patch = ROOT / fault["patch"]
    assert patch.is_file(), patch
    assert patch.read_text().startswith("Deliberate test bug"), patch
    ok, why = applies(patch)
    assert ok, why


# ---------------------------------------------------------------- the check itself

def test_a_patch_with_moved_context_does_not_apply(tmp_path):
    moved = (ROOT / "tests/faults/mim_spacing_cut.patch").read_text().replace(
        '                                 under=getattr(module, "UNDER", ()))', '                                 under=())')
    (tmp_path / "moved.patch").write_text(moved)
    ok, _ = applies(tmp_path / "moved.patch")
    assert not ok


def test_a_missing_patch_does_not_apply(tmp_path):
    ok, _ = applies(tmp_path / "absent.patch")
    assert not ok

# ------------------------------------------------------------------------------------------------
# conftest.py: fixtures shared by the tests
# ------------------------------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session", autouse=True)
def device_cache(tmp_path_factory):
    """Devices drawn once per test session into a folder of its own, never the project's build/."""
    folder = tmp_path_factory.mktemp("devices")
    mp = pytest.MonkeyPatch()
    mp.setenv("BLUEPRINT_DEVICES", str(folder))
    yield folder
    mp.undo()


@pytest.fixture
def no_magic(monkeypatch):
    """Magic missing from PATH for the generators."""
    real = shutil.which
    monkeypatch.setattr("blueprint_cells.magic.shutil.which", lambda name, *a, **k: None if name == "magic" else real(name, *a, **k))


@pytest.fixture
def copy(tmp_path):
    """A project root holding only a copy of rtl/, so planted faults never touch the tree."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path

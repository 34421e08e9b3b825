"""Shared fixtures of the tests: a private device cache per session, and a Magic-less PATH."""
import shutil

import pytest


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

import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from metherm import kit  # noqa: E402


@pytest.fixture(scope="session")
def kit_folder(tmp_path_factory):
    """build/kit for the four cells, prepared afresh for the tests."""
    folder = tmp_path_factory.mktemp("kit")
    kit.prepare(folder, ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R"])
    return folder


@pytest.fixture(scope="session")
def header(kit_folder):
    return json.loads((kit_folder / "header.json").read_text())


@pytest.fixture()
def build(tmp_path, kit_folder):
    """A build folder of its own with the session's kit in it."""
    folder = tmp_path / "build"
    folder.mkdir()
    (folder / "kit").symlink_to(kit_folder)
    return folder


@pytest.fixture()
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    return ROOT


def need_kit():
    if not os.environ.get("PDK_ROOT") or not os.environ.get("FLOW_HOME"):
        pytest.fail("PDK_ROOT and FLOW_HOME must name the kit and the flow")

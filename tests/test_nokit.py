"""A kit that is not sky130A under $PDK_ROOT is reported as `nokit`, by the library and the command."""
import os
import subprocess
import sys

import pytest

from polysentry.signoff import kit


@pytest.fixture
def unknown_kit(tmp_path, monkeypatch):
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)   # a made-up kit, not ours
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


def test_library_reports_nokit(unknown_kit):
    with pytest.raises(kit.NoKit, match="^nokit: "):
        kit.kit_root()


def test_command_reports_nokit(unknown_kit, tmp_path):
    out = subprocess.run([sys.executable, "-m", "polysentry.cli", "signoff", "drc"], cwd=tmp_path,
                         capture_output=True, text=True, env={**os.environ, "PDK_ROOT": str(unknown_kit)})
    assert out.returncode == 3
    assert out.stderr.startswith("nokit: ")

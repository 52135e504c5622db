import shutil
import subprocess

import pytest

from guelo import logicbench as lb


@pytest.fixture
def patched_rtl(tmp_path):
    """A function that copies the RTL into tmp_path/NAME, applies a deliberate test bug from tests/faults to the copy,
    and returns the patched file; a patch that does not apply fails the test."""

    def apply(patch, name="copy"):
        folder = tmp_path / name
        (folder / "rtl").mkdir(parents=True)
        shutil.copy(lb.RTL, folder / "rtl/guelo_ctrl.sv")
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
        return folder / "rtl/guelo_ctrl.sv"

    return apply

import os
from pathlib import Path

import pytest

from cutab.liberty.reader import read

KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture(scope="session")
def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


@pytest.fixture(scope="session")
def kit_path(pdk_root) -> Path:
    path = pdk_root / KIT_LIB
    assert path.is_file(), f"{path} is missing"
    return path


@pytest.fixture(scope="session")
def kit_library(kit_path):
    """The kit's tt library, read once; tests that edit it must edit a copy."""
    return read(kit_path)

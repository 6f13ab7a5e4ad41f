import os
from pathlib import Path

import pytest


@pytest.fixture(scope="session")
def pdk():
    """The sky130A kit folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the tests cannot find the sky130A kit", pytrace=False)
    folder = Path(root) / "sky130A"
    if not folder.is_dir():
        pytest.fail(f"PDK_ROOT is {root}, which holds no sky130A folder", pytrace=False)
    return folder

import os
import shutil

import pytest

from pincap import kit


@pytest.fixture(scope="session")
def tt():
    return kit.corner("tt_025C_1v80")


def require_tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on the PATH")
    return name


@pytest.fixture(scope="session", autouse=True)
def _two_workers():
    os.environ.setdefault("PINCAP_JOBS", "2")

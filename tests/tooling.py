"""Helpers shared by the tests."""
import shutil

import pytest


def tool(name):
    """The path of an installed program; a missing one fails the test, never skips it."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path

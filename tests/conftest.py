import pathlib

import pytest


def pytest_configure(config):
    pytest.root = pathlib.Path(__file__).resolve().parent.parent

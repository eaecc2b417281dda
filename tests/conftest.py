# Shared test set-up

import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # Run every test from the project's root, where the stages find first_cut/ and templates/
    monkeypatch.chdir(ROOT)
    yield ROOT


@pytest.fixture
def kit_available():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit tests can't run")

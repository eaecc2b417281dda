# Shared test set-up

import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # Run every test from the project's root, where the stages find specs/ and templates/
    monkeypatch.chdir(ROOT)
    yield ROOT


@pytest.fixture
def kit_available():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit tests can't run")


@pytest.fixture(scope="session")
def typical_tables():
    # Build or reuse the tt, 27 C tables that the lookup tests read
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the device tables can't be built")
    from lerk_sizer import tables

    os.chdir(ROOT)
    tables.build(tables.FOLDER, corners=("tt",), temperatures=(27,), grid=tables.GRID)
    return ROOT / tables.FOLDER

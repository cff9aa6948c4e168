"""Shared fixtures: the library is built once per test session into build/test/."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OUT = Path(os.environ.get("IXSHIFT_BUILD", ROOT / "build")) / "test"


@pytest.fixture(scope="session")
def reqs():
    from ixshift.request import load
    return load(ROOT / "library.yaml")


@pytest.fixture(scope="session")
def lib_designs(reqs, tmp_path_factory):
    from ixshift.library import build_library
    repo = tmp_path_factory.mktemp("repo")
    return build_library(reqs, OUT, repo), repo


@pytest.fixture(scope="session")
def out():
    return OUT

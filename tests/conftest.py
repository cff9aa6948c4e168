"""Shared fixtures: the library is built once per test session into build/test/."""
from __future__ import annotations

import os
import resource
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# tests/parallel.py gives each group its own folder (IXSHIFT_TEST_OUT)
OUT = Path(os.environ.get("IXSHIFT_TEST_OUT") or Path(os.environ.get("IXSHIFT_BUILD", ROOT / "build")) / "test")


@pytest.fixture(scope="session")
def reqs():
    from ixshift.request import load
    return load(ROOT / "library.yaml")


@pytest.fixture(scope="session")
def lib_designs(reqs, tmp_path_factory):
    from ixshift.build import build_library
    repo = tmp_path_factory.mktemp("repo")
    return build_library(reqs, OUT, repo), repo


@pytest.fixture(scope="session")
def out():
    return OUT


_STAGE_TIMES: dict[str, float] = {}
_STAGE_CPU: dict[str, float] = {}
_TEST_CPU: dict[str, float] = {}


def _stage(nodeid: str) -> str:
    return nodeid.split("::")[0].replace("tests/", "").replace(".py", "")


def _cpu() -> float:
    """CPU seconds of this pytest process and of every child it has waited for (tools, pool workers)."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def pytest_runtest_logreport(report):
    stage = _stage(report.nodeid)
    _STAGE_TIMES[stage] = _STAGE_TIMES.get(stage, 0.0) + report.duration


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    t = _cpu()
    yield
    stage = _stage(item.nodeid)
    _TEST_CPU[item.nodeid] = _cpu() - t
    _STAGE_CPU[stage] = _STAGE_CPU.get(stage, 0.0) + _TEST_CPU[item.nodeid]


def most(times: dict[str, float], n: int) -> list[tuple[str, float]]:
    """The n entries of greatest time, greatest first (tests/test_stage_times.py)."""
    return sorted(times.items(), key=lambda kv: -kv[1])[:n]


def pytest_terminal_summary(terminalreporter):
    """Wall and CPU time per stage (test file), for CI's closing summary.  CPU time is what a
    2-core machine pays (it counts the tool runs and pool workers a test waited for)."""
    tr = terminalreporter
    tr.section("time per stage")
    tr.write_line(f"{'':28s} {'wall':>8s}   {'CPU':>8s}")
    for stage, secs in most(_STAGE_TIMES, len(_STAGE_TIMES)):
        tr.write_line(f"{stage:28s} {secs:8.1f} s {_STAGE_CPU.get(stage, 0.0):8.1f} s")
    tr.write_line(f"{'total':28s} {sum(_STAGE_TIMES.values()):8.1f} s {sum(_STAGE_CPU.values()):8.1f} s")
    tr.write_line("the ten tests of most CPU time (a session fixture counts in the first test that uses it):")
    for nodeid, secs in most(_TEST_CPU, 10):
        tr.write_line(f"  {secs:8.1f} s  {nodeid}")

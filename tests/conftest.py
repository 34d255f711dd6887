"""Shared fixtures: the real kit (a missing kit fails, naming it: `nokit: ...`), the spec,
and the one sign-off run of the default cell, whose table is printed at the end."""
import pytest

from lithe_tiler import flow
from lithe_tiler import spec as S
from lithe_tiler.kit import load_kit


@pytest.fixture(scope="session")
def kit():
    return load_kit()


@pytest.fixture(scope="session")
def spec():
    return S.load_spec()


@pytest.fixture(scope="session")
def signoff_run(kit, spec):
    """The whole sign-off path of the default cell, run once per session."""
    return flow.signoff(kit, spec, "input_stage", workers=2, with_layout=True)


def pytest_terminal_summary(terminalreporter):
    try:
        spec = S.load_spec()
        run = flow.load_run("input_stage")
    except Exception as e:                      # the summary must not hide a test result
        terminalreporter.write_line(f"spec table unavailable: {e}")
        return
    terminalreporter.section("spec table (input_stage)")
    for line in flow.summary(spec, run).splitlines():
        terminalreporter.write_line(line)

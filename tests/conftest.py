"""Shared fixtures: the real kit (a missing kit fails, naming it: `nokit: ...`), the spec,
and the one sign-off run of each block (the whole amplifier, the default block, and its
input stage, laid out), whose tables are printed at the end."""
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
    """The whole sign-off path of the input stage (schematic and layout), once per session."""
    return flow.signoff(kit, spec, "input_stage", workers=2, with_layout=True)


@pytest.fixture(scope="session")
def fda_run(kit, spec):
    """The sign-off of the whole amplifier (the default block), once per session."""
    return flow.signoff(kit, spec, spec.default_block, workers=2)


def pytest_terminal_summary(terminalreporter):
    try:
        spec = S.load_spec()
    except Exception as e:                      # the summary must not hide a test result
        terminalreporter.write_line(f"spec table unavailable: {e}")
        return
    for cell in spec.blocks:
        try:
            run = flow.load_run(cell)
        except Exception as e:
            terminalreporter.write_line(f"run of {cell} unreadable: {e}")
            continue
        if run is None:
            continue
        terminalreporter.section(f"spec table ({cell})")
        for line in flow.summary(spec, run).splitlines():
            terminalreporter.write_line(line)

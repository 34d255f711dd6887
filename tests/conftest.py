"""Shared fixtures: the real kit (a missing kit fails, naming it: `nokit: ...`), the spec,
and the one sign-off run of each block (the whole amplifier, the default block, and its
input stage, laid out), whose tables are printed at the end. Both runs are the short form
of the sign-off (CI's: rows of corner set pvt30 held at corner set ci, the Monte Carlo and
every gate as in the full form); `make signoff` is the full one. A test holds a run
against its own points (``flow.spec_of(spec, run)``). The whole amplifier's run records
what it passes each gate function of :data:`RECORDED` (``fda_signed``), so that
tests/test_single_item.py plants its single items in copies of the sign-off's own inputs
without a second sign-off."""
import types

import pytest

from lithe_tiler import flow
from lithe_tiler import large as L
from lithe_tiler import smallsig as SS
from lithe_tiler import spec as S
from lithe_tiler.kit import load_kit

#: the gate functions whose arguments the whole amplifier's sign-off records, by module
RECORDED = ((flow, ("loop_gates", "supply_gate", "mc_yield_gate", "mc_draw_gate",
                    "mc_xcheck_gate", "proof_gate")),
            (SS, ("noise_gate", "rejection_gate")),
            (L, ("slew_gate", "settle_gate", "swing_gate", "balanced_gate")))


@pytest.fixture(scope="session")
def kit():
    return load_kit()


@pytest.fixture(scope="session")
def spec():
    return S.load_spec()


@pytest.fixture(scope="session")
def signoff_run(kit, spec):
    """The whole sign-off path of the input stage (schematic and layout), once per session,
    in its short form."""
    return flow.signoff(kit, spec, "input_stage", workers=2, with_layout=True, form="short")


@pytest.fixture(scope="session")
def fda_signed(kit, spec):
    """The sign-off of the whole amplifier (the default block), once per session, in its
    short form, each gate function of :data:`RECORDED` recording the arguments the sign-off
    passes it (and returning its own verdict). Returns ``run``, ``inputs`` {gate function:
    [(args, kwargs)]} in call order, and ``recorded`` (:data:`RECORDED`)."""
    seen: dict = {}
    mp = pytest.MonkeyPatch()
    for mod, names in RECORDED:
        for name in names:
            def rec(*a, _f=getattr(mod, name), _n=name, **k):
                seen.setdefault(_n, []).append((a, k))
                return _f(*a, **k)
            mp.setattr(mod, name, rec)
    try:
        run = flow.signoff(kit, spec, spec.default_block, workers=2, form="short")
    finally:
        mp.undo()
    return types.SimpleNamespace(run=run, inputs=seen, recorded=RECORDED)


@pytest.fixture(scope="session")
def fda_run(fda_signed):
    """The sign-off of the whole amplifier (the default block), once per session, in its
    short form."""
    return fda_signed.run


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

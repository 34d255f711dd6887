"""The LVS-extracted view: KLayout's extracted netlist turned into X-instances the benches
run unchanged, and the gate that holds its gm_tot against the schematic's."""
from pathlib import Path

import pytest

from lithe_tiler import flow
from lithe_tiler.signoff.lvsnet import LvsNetError, to_spice

FIX = Path(__file__).parent / "fixtures" / "klayout_extracted_input_stage.cir"
MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}


def test_conversion_keeps_devices_sizes_and_nets():
    out = to_spice(FIX.read_text(), MODELS)
    xs = [ln.split() for ln in out.splitlines() if ln.startswith("X")]
    assert len(xs) == 9
    m = {x[0]: x for x in xs}
    assert m["X_61"][1:6] == ["dn1", "inp", "n10", "vss", "sg13_hv_nmos"]
    assert "w=120u" in m["X_61"] and "l=1u" in m["X_61"] and "as=40.8p" in m["X_61"]
    assert "w=432u" in m["X_129"] and m["X_129"][4] == "vdd"
    assert "rfmode" not in out and "$" not in out
    sub = next(ln for ln in out.splitlines() if ln.startswith(".subckt"))
    assert sub.split()[1] == "input_stage" and len(sub.split()) == 12


def test_conversion_refuses_what_it_does_not_know():
    text = FIX.read_text()
    with pytest.raises(LvsNetError, match="unexpected device"):
        to_spice(text.replace("sg13_hv_pmos", "sg13_lv_pmos"), MODELS)
    with pytest.raises(LvsNetError, match="without W or L"):
        to_spice(text.replace("L=1u W=120u", "L=1u"), MODELS)
    with pytest.raises(LvsNetError, match="no device"):
        to_spice(".SUBCKT x a b\n.ENDS x\n", MODELS)
    with pytest.raises(LvsNetError, match="unexpected line"):
        to_spice(text.replace(".ENDS", "R1 a b 1k\n.ENDS"), MODELS)


def test_view_deviation_just_past_the_limit(spec):
    tol = spec.benches["gm"]["lvs_view_tol"]
    sch = [100.0, 120.0, 130.0]
    assert flow.lvs_view_deviation(sch, [100.0, 120.0, 130.0]) == 0.0
    inside = [100.0 * (1 + tol * 0.99), 120.0, 130.0]
    past = [100.0, 120.0 * (1 - tol * 1.01), 130.0]
    assert flow.lvs_view_deviation(sch, inside) <= tol < flow.lvs_view_deviation(sch, past)
    with pytest.raises(ValueError):
        flow.lvs_view_deviation(sch, sch[:2])

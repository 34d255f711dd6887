"""Device characterisation tables (lithe_tiler/charz.py): the committed unit-test tables
(tests/cases/char_*_tt_27C_L1.pkl, L = 1 um, W = 10 um, tt, 27 C) read through pygmid,
hold the kit notes' measured facts, agree with an independent finite difference, are what
the bench writes today; the table key follows the kit and the bench; a missing table says
`make characterise`; swapped nmos/pmos data is caught."""
import copy
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from pygmid import Lookup

from lithe_tiler import charz as C
from lithe_tiler import sim
from lithe_tiler.kit import Kit, load_kit

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "charz"
UT = 1.380649e-23 * 300.15 / 1.602176634e-19      # V, kT/q at 27 C
VDS_MID = 1.65                                    # V, |VDS| for the strong-inversion facts

# the kit notes' measured facts (sg13_hv, tt, 27 C, L = 1 um, W = 10 um) and the
# tolerance each is held to here (relative, or V for Vth)
NOTES = {
    "nmos": {"kprime": (68e-6, 0.05), "gm_id": (11.7, 0.03), "vt": (0.62, 0.015)},
    "pmos": {"kprime": (26e-6, 0.05), "gm_id": (7.1, 0.03), "vt": (0.67, 0.015)},
}
FD_TOL = 0.03                                     # GM vs finite difference of ID


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def cfg(spec):
    """The characterisation's own checks, as the specification gives them
    (``benches.charz``)."""
    return spec.bench("charz")


@pytest.fixture(scope="module")
def cases():
    return {k: C.load_table(C.case_path(k)) for k in C.KINDS}


def notes_misses(kind: str, table: dict) -> list:
    """Facts of the kit notes that a table misses, each as (name, measured, expected).
    gm/Id and K' at 10 uA, |VDS| 1.65 V; Vth at 10 uA, |VDS| 0.1 V (charz.figures; the
    pygmid test above shows its look-ups give the same gm/Id)."""
    f = C.figures(table, 10e-6, 1.0, VDS_MID)
    vt = C.figures(table, 10e-6, 1.0, 0.1)["vt"]
    got = {"kprime": f["kprime"], "gm_id": f["gm_id"], "vt": vt}
    out = []
    for name, (want, tol) in NOTES[kind].items():
        err = abs(got[name] - want) if name == "vt" else abs(got[name] / want - 1)
        if err > tol:
            out.append((name, got[name], want))
    return out


# ---------------------------------------------------------------- committed tables
@pytest.mark.parametrize("kind", C.KINDS)
def test_committed_table_loads_through_pygmid_in_its_convention(cases, kind):
    t = cases[kind]
    assert t["INFO"]["kind"] == kind and t["INFO"]["corner"] == "tt" and t["INFO"]["temp"] == 27.0
    assert C.case_path(kind).stat().st_size < 200e3
    for ax in ("L", "VGS", "VDS", "VSB"):
        a = np.asarray(t[ax])
        assert a.ndim == 1 and np.all(a >= 0) and np.all(np.diff(a) > 0)
    assert np.max(np.diff(t["VGS"])) <= 0.025 + 1e-12
    shape = (t["L"].size, t["VGS"].size, t["VDS"].size, t["VSB"].size)
    for q in C.ARRAYS:
        assert t[q].shape == shape, q
    lk = Lookup(str(C.case_path(kind)))
    # pygmid's modes: a ratio at a current density, and the current density at a gm/Id
    gm_id = float(lk.look_up("GM_ID", ID_W=1e-6, L=1.0, VDS=VDS_MID))
    id_w = float(lk.look_up("ID_W", GM_ID=gm_id, L=1.0, VDS=VDS_MID))
    assert id_w == pytest.approx(1e-6, rel=0.01)
    assert gm_id == pytest.approx(C.figures(t, 10e-6, 1.0, VDS_MID)["gm_id"], rel=0.005)
    # pygmid's gamma() reads TEMP (K) and STH: channel-noise gamma between 0.5 and 1.5
    g = float(lk.gamma(GM_ID=10.0, L=1.0, VDS=VDS_MID))
    assert 0.5 < g < 1.5


@pytest.mark.parametrize("kind", C.KINDS)
def test_weak_inversion_gm_id_is_one_over_n_ut(cases, kind):
    t = cases[kind]
    j = list(t["VDS"]).index(VDS_MID)
    cur, gm, n = (np.asarray(t[q][0, :, j, 0], dtype=float) for q in ("ID", "GM", "N"))
    weak = (cur > 1e-11) & (cur < 1e-8)               # well below 10 nA per 10 um
    assert weak.sum() >= 10
    ratio = (gm / cur)[weak] * n[weak] * UT
    assert np.all(np.abs(ratio - 1) < 0.05), ratio
    assert 1.2 < np.median(n[weak]) < 1.6            # slope factor: n ~1.3, p ~1.5


def test_n_slope_factor_is_below_p(cases):
    m = {k: float(np.nanmedian(cases[k]["N"][0, 20:40, -1, 0])) for k in C.KINDS}
    assert 1.2 < m["nmos"] < 1.4 < m["pmos"] < 1.6, m


@pytest.mark.parametrize("kind", C.KINDS)
def test_kit_notes_facts_hold(cases, kind):
    assert notes_misses(kind, cases[kind]) == []


@pytest.mark.parametrize("kind", C.KINDS)
@pytest.mark.parametrize("scale", [0.96, 1.04])
def test_kit_notes_check_catches_a_gm_just_past_its_tolerance(cases, kind, scale):
    t = copy.deepcopy(cases[kind])
    t["GM"] = t["GM"] * scale                        # gm/Id 4 % off (tolerance 3 %)
    names = [m[0] for m in notes_misses(kind, t)]
    assert "gm_id" in names and "kprime" in names


@pytest.mark.parametrize("kind", C.KINDS)
@pytest.mark.parametrize("shift", [-0.02, 0.02])
def test_kit_notes_check_catches_a_vth_just_past_its_tolerance(cases, kind, shift):
    t = copy.deepcopy(cases[kind])
    t["VT"] = t["VT"] + np.float32(shift)            # 20 mV off (tolerance 15 mV)
    assert [m[0] for m in notes_misses(kind, t)] == ["vt"]


@pytest.mark.parametrize("kind", C.KINDS)
def test_gm_matches_a_finite_difference_of_id(cases, kind):
    err = C.gm_fd_error(cases[kind])
    assert err < FD_TOL, err


@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_finite_difference_check_catches_a_gm_off_by_5_percent(cases, scale):
    t = copy.deepcopy(cases["nmos"])
    t["GM"] = t["GM"] * scale
    assert C.gm_fd_error(t) > FD_TOL


# ---------------------------------------------------------------- nmos / pmos swapped
def test_pair_check_passes_the_real_pair_and_catches_a_swap(cases, cfg):
    r = C.check_pair(cases["nmos"], cases["pmos"], cfg)
    assert 2.4 < r < 2.9                             # K'n/K'p at 10 uA, L = 1 um
    with pytest.raises(ValueError, match="given as the nmos table"):
        C.check_pair(cases["pmos"], cases["nmos"], cfg)
    # the data swapped under the right labels
    n, p = copy.deepcopy(cases["pmos"]), copy.deepcopy(cases["nmos"])
    n["INFO"], p["INFO"] = cases["nmos"]["INFO"], cases["pmos"]["INFO"]
    with pytest.raises(ValueError, match="swapped"):
        C.check_pair(n, p, cfg)


@pytest.mark.parametrize("edge,side", [(0, 0.99), (0, 1.01), (1, 0.99), (1, 1.01)])
def test_pair_check_limits_each_side(cases, cfg, edge, side):
    """Scale the nmos GM so that K'n/K'p lands 1 % inside or outside each of the spec's
    limits (``benches.charz.kratio_lo`` / ``kratio_hi``)."""
    r = C.check_pair(cases["nmos"], cases["pmos"], cfg)
    target = float(cfg[("kratio_lo", "kratio_hi")[edge]]) * side
    n = copy.deepcopy(cases["nmos"])
    n["GM"] = n["GM"] * np.float32(np.sqrt(target / r))   # K' goes with gm^2
    inside = (edge == 0 and side > 1) or (edge == 1 and side < 1)
    if inside:
        assert C.check_pair(n, cases["pmos"], cfg) == pytest.approx(target, rel=2e-3)
    else:
        with pytest.raises(ValueError, match="outside"):
            C.check_pair(n, cases["pmos"], cfg)


# ---------------------------------------------------------------- the reader's own checks
#: a grid small enough to write a bench file by hand: 3 VGS x 2 VDS, one L, VSB 0
TINY = C.Grid(lengths=(1.0,), vds=(0.0, 1.0), vsb=(0.0,), vgs_max=0.05, vgs_step=0.025)


def _bench_file(path, kind, ratio=1.0, first=None):
    """A ``char_t0.dat`` as the bench writes it over :data:`TINY` for ``kind`` (sweep
    columns with the kind's signs, then the bench columns of the one L): 10 uA of model
    ids everywhere, the terminal current ``ratio`` times it; ``first`` replaces columns of
    the first row (``ids``, ``ratio``, ``gm``)."""
    s = C.SIGN[kind]
    rows = []
    for b in TINY.vsb:
        for d in TINY.vds:
            for g in TINY.vgs:
                c = dict(ids=1e-5, ratio=ratio, gm=1e-4, gmb=2e-5, gds=1e-6, vth=0.6,
                         vdss=0.1, cgg=1e-14, cgs=5e-15, cgd=1e-15, cdd=2e-15, sid=1e-24,
                         sfl=1e-20)
                if not rows and first:
                    c.update(first)
                c["idt"] = -s * c.pop("ratio") * c["ids"]
                rows.append([s * g, s * d, -s * b] + [c[k] for k in C.COLUMNS])
    np.savetxt(path, np.array(rows))
    return path


@pytest.mark.parametrize("kind", C.KINDS)
@pytest.mark.parametrize("edge,side,ok", [("lo", 0.99, False), ("lo", 1.01, True),
                                          ("hi", 1.01, False), ("hi", 0.99, True)])
def test_terminal_current_just_past_the_specs_ratio_each_side(cfg, tmp_path, kind, edge, side,
                                                              ok):
    """Terminal current over the model's ids 1 % past ``benches.charz.ids_ratio_lo`` (or
    ``_hi``) stops the reader; 1 % inside reads."""
    path = _bench_file(tmp_path / "char_t0.dat", kind, float(cfg[f"ids_ratio_{edge}"]) * side)
    if ok:
        assert C.read_table(path, kind, TINY, cfg)["ID"].max() == pytest.approx(1e-5, rel=1e-6)
    else:
        with pytest.raises(sim.SimError, match="disagrees with the model's ids"):
            C.read_table(path, kind, TINY, cfg)


@pytest.mark.parametrize("side,ok", [(0.99, True), (1.01, False)])
def test_only_currents_over_the_specs_floor_are_held_to_the_ratio(cfg, tmp_path, side, ok):
    """One point with its terminal current at half the model's ids: under
    ``benches.charz.ids_on`` it is not judged, just over it stops the reader."""
    path = _bench_file(tmp_path / "char_t0.dat", "nmos",
                       first={"ids": float(cfg["ids_on"]) * side, "ratio": 0.5})
    if ok:
        C.read_table(path, "nmos", TINY, cfg)
    else:
        with pytest.raises(sim.SimError, match="disagrees"):
            C.read_table(path, "nmos", TINY, cfg)


@pytest.mark.parametrize("side,ok", [(0.99, True), (1.01, False)])
def test_a_negative_gm_just_past_the_specs_floor_stops_the_reader(cfg, tmp_path, side, ok):
    """gm at -(0.99 or 1.01) x ``benches.charz.neg_g_rel`` of the largest gm at one point."""
    path = _bench_file(tmp_path / "char_t0.dat", "pmos",
                       first={"gm": -float(cfg["neg_g_rel"]) * side * 1e-4})
    if ok:
        assert C.read_table(path, "pmos", TINY, cfg)["GM"].min() < 0
    else:
        with pytest.raises(sim.SimError, match="negative gm"):
            C.read_table(path, "pmos", TINY, cfg)


# ---------------------------------------------------------------- key, paths, lengths
def test_key_follows_the_bench_text_and_the_grid(kit, tmp_path, monkeypatch):
    k0 = C.table_key(kit)
    assert re.fullmatch(r"[0-9a-f]{16}", k0), k0
    assert C.table_key(kit, C.default_grid([0.5, 1, 2, 4, 8, 3])) != k0
    benches = tmp_path / "benches"
    shutil.copytree(sim.BENCHES, benches)
    monkeypatch.setattr(sim, "BENCHES", benches)
    assert C.table_key(kit) == k0
    (benches / "char.sp.j2").write_text((benches / "char.sp.j2").read_text() + "* edited\n")
    assert C.table_key(kit) != k0
    assert C.table_path(kit, "nmos", "tt", 27, root=tmp_path).parent.name == C.table_key(kit)


def test_key_follows_the_model_files(kit, tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    for f in kit.mos_model_files:
        shutil.copyfile(f, models / f.name)
    (models / "sg13g2_moshv_parm.lib").write_text(
        (models / "sg13g2_moshv_parm.lib").read_text() + "\n* one more line\n")

    class Edited(Kit):
        @property
        def mos_model_files(self):
            return tuple(models / f.name for f in super().mos_model_files)

    edited = Edited(kit.name, kit.root, kit.devices, kit.mos_corners, kit.res_corners,
                    kit.cap_corners, kit.rules, kit.layers)
    assert C.table_key(edited) != C.table_key(kit)


def test_missing_table_says_make_characterise(kit, tmp_path):
    with pytest.raises(C.TableMissing, match="make characterise"):
        C.lookup(kit, "nmos", "tt", 27.0, root=tmp_path)
    with pytest.raises(C.TableMissing, match="make characterise"):
        C.load_table(tmp_path / "nope.pkl")
    with pytest.raises(ValueError, match="kind"):
        C.table_path(kit, "npn", "tt", 27.0, root=tmp_path)


def test_default_lengths_read_the_designs(tmp_path):
    assert {0.5, 1.0, 2.0, 4.0, 8.0} <= set(C.default_lengths())
    (tmp_path / "a.yaml").write_text(
        "devices:\n  M1: {kind: nmos, l: 3.0}\n  M2: {kind: pmos, l: 0.45}\n"
        "  C1: {kind: cap, l: 5.0}\n")
    assert C.default_lengths(tmp_path) == (0.45, 0.5, 1.0, 2.0, 3.0, 4.0, 8.0)
    (tmp_path / "b.yaml").write_text("devices:\n  M3: {kind: nmos, w: 1.0}\n")
    with pytest.raises(ValueError, match="M3 has no l"):
        C.default_lengths(tmp_path)


def test_grid_refuses_a_vgs_step_over_25_mV():
    with pytest.raises(ValueError, match="over 25 mV"):
        C.Grid(lengths=(1.0,), vgs_step=0.03, vgs_max=3.3).check()
    assert C.Grid(lengths=(1.0,), vgs_step=0.025).check().vgs.size == 133


# ---------------------------------------------------------------- the bench itself
def test_bench_writes_the_committed_nmos_table(kit, cfg):
    """One ngspice run (L = 1 um, tt, 27 C): today's bench and reader give the committed
    table, and reading its data as the other kind stops."""
    run_dir = BUILD / "nmos"
    made = C.small_table(kit, "nmos", run_dir, cfg)
    ref = C.load_table(C.case_path("nmos"))
    # same key: same kit files, bench, grid (else: python3 -m lithe_tiler.charz --cases)
    assert made["INFO"] == ref["INFO"], "bench or kit changed: rewrite the committed tables"
    for q in ("L", "VGS", "VDS", "VSB"):
        np.testing.assert_array_equal(made[q], ref[q])
    for q in C.ARRAYS:
        np.testing.assert_allclose(made[q], ref[q], rtol=1e-5, atol=0, err_msg=q)
    with pytest.raises(sim.SimError):
        C.read_table(run_dir / "char_t0.dat", "pmos", C.small_grid(), cfg)


def test_each_kind_is_swept_at_or_above_its_minimum_l(kit):
    g = C.default_grid([0.4, 1.0])
    assert C.kind_grid(kit, "nmos", g).lengths == (1.0,)      # nmos L >= 0.45 um
    assert C.kind_grid(kit, "pmos", g).lengths == (0.4, 1.0)  # pmos L >= 0.40 um
    with pytest.raises(ValueError, match="minimum"):
        C.kind_grid(kit, "nmos", C.default_grid([0.4]))


class _Planned(Exception):
    pass


def test_characterise_runs_only_the_missing_tables(kit, cfg, tmp_path, monkeypatch):
    folder = C.table_dir(kit, root=tmp_path)
    folder.mkdir(parents=True)
    for kind in C.KINDS:
        for corner in C.CORNERS:
            for t in C.TEMPS:
                if (kind, corner, t) not in (("nmos", "ss", 125.0), ("pmos", "ff", -40.0),
                                             ("pmos", "ff", 27.0)):
                    C.table_path(kit, kind, corner, t, root=tmp_path).write_bytes(b"")
    seen = []

    def fake_run_many(kit_, runs, workers=1):
        seen.extend(runs)
        raise _Planned()

    monkeypatch.setattr(sim, "run_many", fake_run_many)
    with pytest.raises(_Planned):
        C.characterise(kit, root=tmp_path, cfg=cfg)
    assert [r.name for r in seen] == ["char_nmos_ss", "char_pmos_ff"]
    assert "option temp=125" in seen[0].deck and "option temp=27" not in seen[0].deck
    assert seen[1].outputs == ("char_t0.dat", "char_t1.dat")
    assert "mos_ss" in seen[0].deck and "sg13_hv_nmos" in seen[0].deck


def test_a_kit_without_model_files_stops_with_nokit(cfg, tmp_path):
    from fakekit import nokit
    from lithe_tiler.kit import NoKit
    with pytest.raises(NoKit, match=r"^nokit: nokit "):
        C.characterise(nokit(), root=tmp_path / "nokit", cfg=cfg)
    assert not (tmp_path / "nokit").exists()

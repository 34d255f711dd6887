# lithe-tiler

```sh
make setup signoff    # set up, then sign off the default block (input stage) and print its spec table
make setup test       # set up, then run the tests (the whole sign-off path and every planted fault)
```

A Python compiler that tiles matched leaf cells (unit `sg13_hv_nmos` / `sg13_hv_pmos`
transistors, later unit `cap_cmim`) into common-centroid arrays with dummies and guard
rings, and signs each block off on IHP SG13G2: ngspice benches over corners and Monte
Carlo, the kit's KLayout DRC and LVS decks, Magic parasitic extraction, and a spec table
that decides. The target is a 3.3 V rail-to-rail fully differential amplifier with
continuous-time CMFB driving a SAR capacitor DAC (document 1 in `../shared/seeds`,
`000_522a3cbf7608bde8.txt`), with yield at 3.0 V.

Today's default block is the constant-gm complementary input stage (document 1, Fig. 2):
NMOS and PMOS pairs, the current-steering device M5, the mirror M6/M7 that hands M5's
current to the N tail, the P tail M8 and its bias reference. See `reports/input_stage.md`.

## Needs
Python 3.11, ngspice 45, Magic 8.3, KLayout 0.30 with the kit's Python (`$PYTHON_EXE`),
and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. The Python packages are pinned in
`requirements.txt` (`make setup`). `PDK` is set to `ihp-sg13g2` by the Makefile and CI.
A missing or unknown kit stops every command with `nokit: <name>`.

ngspice runs in batch through spicelib's `SimRunner` (`parallel_sims` workers, no time
limit), one process and one thread per run, each in its own folder with the kit's
`.spiceinit` and `PDK` set, and with no ngspice compatibility mode so that
`.lib FILE SECTION` works (`lithe_tiler/sim.py` says how). scipy is needed by pygmid (device tables). klayout-pex, the
independent cross-check of the extracted capacitance, installs into its own Python 3.12
venv under `build/` (`make setup`).

## Layout of the repository
| path | what |
|---|---|
| `lithe_tiler/kit.py` | the only module that knows the kit: paths, corners, devices, rules (read from the kit's rule table, by rule id), layers |
| `designs/*.yaml` | device sizes, nets, matched groups, operating point: the one source of netlist and layout |
| `lithe_tiler/templates/`, `lithe_tiler/benches/` | Jinja2 SPICE: the cell (X-style for ngspice, element-style `.cdl` for LVS) and one bench per file |
| `lithe_tiler/layout/` | the tiler (common-centroid placement, dummies) and the Magic Tcl writer |
| `lithe_tiler/signoff/` | DRC, LVS, layout checks, extraction |
| `specs/fda.yaml` | the specification: every row of the brief, binding and stretch, corners, MC count and seed |
| `lithe_tiler/spec.py`, `lithe_tiler/flow.py` | the checker and the sign-off path |
| `lithe_tiler/sizing.py`, `templates/hand_analysis.md.j2`, `benches/fda_op.sp.j2` | the whole FDA sized on paper from the spec rows and the device tables (`make size`): writes `designs/fda.yaml`, `reports/hand_analysis.md` and `.json`, and checks one ngspice operating point |
| `lithe_tiler/charz.py`, `lithe_tiler/benches/char.sp.j2` | device tables: sg13_hv nmos/pmos gm/Id, gds, Vth, Vdsat, caps, noise over L, VGS, VDS, VSB per corner and temperature, from the model's own operating point, read with pygmid (`make characterise`, `build/char/<key>/`) |
| `tests/` | tests; `tests/cases/` test inputs the project writes, `tests/fixtures/` files from elsewhere |

Everything generated goes to `build/` (never committed: no GDS, waveforms, extraction output).

## Make targets
`make help` lists them: `signoff`, `sim`, `layout`, `drc`, `lvs`, `pex`, `mc N=200`,
`test`, `check`, `report`, `characterise`, `analysis`, `size` (the FDA sized on paper).

## Release 1: the hand analysis, proven, and the table fixed
- `make characterise` sweeps sg13_hv nmos and pmos over L, VGS, VDS and VSB at every MOS
  corner and temperature and keeps pygmid-style tables in `build/char/<key>/` (the key is
  a checksum of the kit's model files and the bench: a kit change makes new tables).
- `make analysis` is document 1's three common-mode regions as code
  (`lithe_tiler/analysis.py`): each device's current from the EKV model (weak to strong
  inversion; V_T, n and the specific current fitted from the tables where the device
  works), the node solve that splits the P tail between M5 and the P pair, and each pair's
  gm by the gm/Id method from the same tables. It prints, per PVT point, where the N pair
  reaches 10 % and 90 % of its tail and gm_tot in each region, and writes
  `build/analysis/gm_regions.csv` (and `gm_split.csv`, the currents). pygmid's `Lookup`
  serves the sizing's look-ups; the analysis reads g_m/I_D at constant current density
  itself, because pygmid's `look_up('GM_ID', ID_W=...)` interpolates I_D and g_m across
  V_SB before it forms the ratio, which puts bumps of about 8 % into g_m/I_D between the
  0.5 V steps of the V_SB grid.
- The proof is a sign-off gate (`analysis_proof`): against the ngspice gm bench at all 30
  PVT points, gm_n and gm_p within 20 % where that pair carries over 10 % of its tail,
  gm_tot within 20 % everywhere, each boundary within 100 mV (tolerances in the spec,
  `benches.analysis`). Document 1's square law and the analysis with NMOS and PMOS data
  swapped are planted and fail it.
- `make size` sizes the whole FDA from the rows (`lithe_tiler/sizing.py`): it writes
  `designs/fda.yaml` and `reports/hand_analysis.md` (each row predicted at tt 3.3 V 27 C
  and at its worst PVT point, with the formula).
- Each binding row of `specs/fda.yaml` carries its decision from that analysis (confirmed,
  or revised once by a factor of 2 at most, with the reason); the table was fixed at
  release 1 (`frozen_at`), and `tests/test_spec_frozen.py` fails on any change of a limit,
  a sense, a corner set or a revision record. CI prints the decisions.

## The spec table and the UNMET list
`specs/fda.yaml` holds every row of the brief with unit, sense, limit, the brief's figure,
bench and corners. The checker prints per row the worst figure and its corner, the limit,
the brief's figure and the margin. A binding row not yet measured at all its points stands
in one list printed under `UNMET`; a measured figure past its limit fails at once. No
release is cut while the list holds a row (`python3 -m lithe_tiler release NAME` refuses),
and from the first release on an unmet row fails CI. A limit may be revised once, by a
factor of 2 at most (6 dB, 10 degrees), with its reason; the brief's figure stays beside it.

## Gates and planted faults
`make signoff` (and the test `tests/test_signoff.py`) fails on any of: a measured spec row
past its limit; AC and DC-derivative gm_tot disagreeing by more than 5 %; a pair
conducting at the rail where it must be off (over 1 % of its tail); Monte Carlo yield of
the gm row under 95 % (40 fixed-seed runs at tt, 3.0 V); a KLayout DRC marker (every table,
antenna, no density); an LVS mismatch (the verdict line, pins and sizes compared); a
missing or open guard ring or dummy; the LVS-extracted devices' gm_tot more than 5 % off
the schematic's; an extracted netlist that lost a device size or a net's capacitance.
The tests plant one fault per gate and expect it to fail: the NMOS/PMOS width ratio set
to 1 (gm row), a spacing cut by one grid step (DRC, naming `M1.b`), latch-up taps left
out (`LU.a`), an output shorted, a drain opened and a leaf drawn one step wider (LVS), a
ring or a dummy left out (layout check), a width step or a net's capacitance lost in the
extracted netlist (extraction check), and values just past every limit of the checker.

The block report, `reports/input_stage.md`, is written by `make report` from the last
sign-off run.

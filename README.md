# lithe-tiler

```sh
make setup signoff    # set up, then the full sign-off of the default block (the whole FDA): every point, prints its spec table, writes its record
make setup test       # set up, then run the tests (both blocks' sign-off in CI's short form, and every planted fault)
```

A Python compiler that tiles matched leaf cells (unit `sg13_hv_nmos` / `sg13_hv_pmos`
transistors, `rppd` resistor segments, `cap_cmim` plates) into common-centroid arrays with
dummies and guard rings, places sub-cells drawn once, and signs each block off on IHP SG13G2: ngspice benches over corners and Monte
Carlo, the kit's KLayout DRC and LVS decks, Magic parasitic extraction, and a spec table
that decides. The target is a 3.3 V rail-to-rail fully differential amplifier with
continuous-time CMFB driving a SAR capacitor DAC ("Constant transconductance rail-to-rail
FDA design with continuous time common-mode feedback", below *the constant-gm FDA paper*),
with yield at 3.0 V. The other reference is "The design of balanced amplifier based on
common-mode feedback" (*the balanced-amplifier paper*).

The default block is the whole fully differential amplifier (the constant-gm FDA paper,
sec. 1.4, Fig. 4, `designs/fda.yaml`), signed off at schematic level: the constant-gm complementary input
stage as a sub-cell (`designs/input_stage.yaml`, instance `IN`, signed off on its own down
to layout and extraction, `reports/input_stage.md`), the folded-cascode middle stage,
class-A outputs, Rc (rppd) / Cc (cap_cmim) Miller compensation, a continuous-time CMFB
with one loop, and the bias network from the one reference current the bench sinks from
pin `ibias`. The CMFB senses the outputs through source followers over the whole swing
(N followers of both outputs on one source give the higher output, P followers with their
body at their source give the lower; an rppd divider weighted to the two followers' gains
averages them, so the sum does not follow the differential signal), compares that with
vocm through the same followers and divider by one fast error amplifier (an N and a P pair
summed into one diode) that sets the bottom fold, with a slow high-gain path (an OTA
integrating on a cap_cmim plate) trimming that fold: one CM state, no two high-gain loops
setting the same CM. The input stage's steered current (pin `nm`, M6's diode) is mirrored
into both folds, so the N/P current shift over the input CM does not reach the output CM. Pins `vdd vss inp inn outp outn
vocm ibias`. Its sizes come from the hand analysis (`make size`, `reports/hand_analysis.md`).

## Needs
Python 3.11, ngspice 45, Magic 8.3, KLayout 0.30 with the kit's Python (`$PYTHON_EXE`),
and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. The Python packages are pinned in
`requirements.txt` (`make setup`); the tests also need GNU `patch` (CI installs it), which
plants the faults. `PDK` is set to `ihp-sg13g2` by the Makefile and CI.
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
| `lithe_tiler/kit.py` | the kit: paths, corners, rules (read from the kit's rule table, by rule id), layers; its devices (model, limits) from each kind module's table |
| `designs/*.yaml` | device sizes, nets, matched groups, operating point, sub-cell instances: the one source of netlist and layout |
| `lithe_tiler/templates/`, `lithe_tiler/benches/` | Jinja2 SPICE: the cell (X-style for ngspice, element-style `.cdl` for LVS) and one bench per file |
| `lithe_tiler/amp.py` | the whole amplifier's benches (loop gain by probe, supply current) and their second methods |
| `lithe_tiler/steps.py` | what several benches share: run folders, a gate's verdict, the netlists of a design, a row's check points, a figure against its second method, the loop-gain step |
| `lithe_tiler/smallsig.py`, `lithe_tiler/large.py` | the stretch and large-signal benches: noise, PSRR, CMRR; slew and settling, output swing, the balanced-amplifier paper's unit; each with its second method |
| `lithe_tiler/cmloop.py` | the CM loop under signal: output CM error over the input CM, the unity-gain loop's swing, CM movement and one CM state (sweeps and a CM kick), THD, the loop gains in the balanced unit; each with its second method |
| `lithe_tiler/mc.py` | Monte Carlo: the whole FDA (every binding row per sample) and the input stage's gm |
| `lithe_tiler/kinds/` | one module per device kind (`mos.py`, `rppd.py`, `cmim.py`): its kit devices and limits, design-file keys, terminals, netlist lines in both styles, tiler policy (array form, dummies), leaf drawing by the kit's Magic generator, array plan, and what its extraction check measures; a new kind is one new file there |
| `lithe_tiler/layout/` | the kind-free tiler (`tiler.py`: common-centroid placement, dummies) and the layout writer: `geom.py` (plan records, grid, rule-derived sizes), `leaves.py` (each leaf drawn once and read back), `routing.py` (floorplan: arrays in two bused columns, sub-cells beside them through a Metal4 channel), `tcl.py` (the Magic script, Magic in batch, fixed GDS dates), `cells.py` (`generate_layout`, area, density, centroid error) |
| `lithe_tiler/cellcheck.py` | a drawn cell checked on its own (`make cells`): DRC, LVS, each passive's extracted R or C against the schematic (`benches/extract_rc.sp.j2`), area, density, centroid error |
| `lithe_tiler/signoff/` | DRC, LVS, layout checks, extraction |
| `specs/fda.yaml` | the specification: every row of the requirement, binding and stretch, corners and their RES/CAP pairing, bench settings and tolerances, MC count and seed, the blocks and their views, and every item the requirement names, built or not |
| `lithe_tiler/spec.py`, `lithe_tiler/flow.py` | the checker and the sign-off path the spec drives |
| `lithe_tiler/sizing.py`, `templates/hand_analysis.md.j2`, `benches/fda_op.sp.j2` | the whole FDA sized on paper from the spec rows and the device tables (`make size`): writes `designs/fda.yaml`, `reports/hand_analysis.md` and `.json`, and checks one ngspice operating point |
| `lithe_tiler/charz.py`, `lithe_tiler/benches/char.sp.j2` | device tables: sg13_hv nmos/pmos gm/Id, gds, Vth, Vdsat, caps, noise over L, VGS, VDS, VSB per corner and temperature, from the model's own operating point, read with pygmid (`make characterise`, `build/char/<key>/`) |
| `lithe_tiler/entry.py` | what every entry point shares: the one-line parser, bad input (exit 2), a tool that stopped (exit 1) |
| `tests/` | tests; `tests/cases/` test inputs the project writes, `tests/fixtures/` files from elsewhere, `tests/faults/` the planted faults (patches) |

Everything generated goes to `build/` (never committed: no GDS, waveforms, extraction output).
ngspice results are kept in `build/cache/ngspice/`, keyed by a checksum of the deck, the
netlist, the run folder's `.spiceinit`, the ngspice binary and every model file: a run
with the same inputs (the input stage's sweeps reached by both blocks' sign-off) is
served from there, byte for byte. `LITHE_NO_SIM_CACHE=1` turns it off.

Same inputs, same bytes: every generated view (the Magic Tcl, `.mag` files with a fixed time
stamp, the GDS with fixed dates, the `.sp`/`.cdl` netlists, the parasitic netlist and the
LVS view) repeats byte for byte, whatever the process's hash seed, time zone or folder.
Magic's extraction orders coupling capacitors and `extresist` sub-nodes by memory address:
the extraction sorts the `.ext` between its two Magic runs and names each sub-node by its
place in its net (`signoff/pex.py`, `canonical_ext`, `canonical_nodes`, `canonical_spice`).
`tests/test_determinism.py` generates twice in two processes and compares the bytes.

## Make targets
`make help` lists them: `signoff` (the full sign-off), `ci-signoff` (CI's short form), `sim`, `layout`, `cells`, `drc`, `lvs`, `pex`, `mc N=200`,
`test`, `check`, `unmet`, `report`, `characterise`, `analysis`, `size` (the FDA sized on paper).
`CELL` picks the block (`fda`, the default, or `input_stage`) or, for `layout`, any design
(`make layout CELL=tests/cases/fda_cc_pair.yaml`). `make layout` draws every cell the
generator can draw (MOS, rppd and cap_cmim arrays, sub-cells); for the FDA it says in one
line that its floorplan is not built yet (the requirement's item `fda_layout`, which the
UNMET list keeps). `make cells` draws the layout test cells (`tests/cases/fda_rc_pair.yaml`,
`fda_cc_pair.yaml`, `fda_cm_sense.yaml`, `stage_fold.yaml`) and checks each on its own,
writing `reports/layout_cells.md`.

## Drawing every kind
Each kind draws its own leaf with the kit's Magic generator and plans its own array; the
tiler and the floorplan never name a kind (`lithe_tiler/kinds/`).
- MOS: unit leaves on a uniform pitch, a lean dummy ring, Metal2 tracks per row, a guard
  ring (ptap, or n-well with ntap) with a ThickGateOx hint, latch-up tap lines where LU.a/LU.b
  ask for them.
- rppd: one row of strips (a leaf per series segment, placed common-centroid), a dummy
  strip at each end, extra Metal1 over both heads (CntB.h1) and the `MASKHINTS_EXTBLOCK`
  hint in the leaf so KLayout sees the resistor, series links packed in channels above and
  below the row, a ptap guard ring; the plan holds every strip's two heads to the nets of
  the segment the tiler put there (`strip_order_problems`: the kit's LVS joins a device's
  series segments and cannot see which strip is whose).
- cap_cmim: unit plates on a grid (common centroid) with a ring of dummy plates on vss,
  bottom plates joined on Metal5, top plates led out on TopMetal2 through TopVia2, the via
  stacks outside the plates: nothing of the array lies below Metal5 under a plate, so an
  array can sit over MOS arrays routed in Metal1..Metal4. The plate gap is held at M5.f
  by the plan and, on the drawn cell, by the kind's own check (`cellcheck.kind_gate`):
  the kit's KLayout M5.f does not flag two wide plates facing each other.
- Sub-cells: a design with `instances:` has each sub-cell drawn once, on its own, into
  `<out>/<sub-cell>/` and placed as a Magic sub-cell; its pins (Metal3 trunks at its top
  edge) join the cell's nets through a Metal4 channel above. The `.cdl` carries the
  sub-cell's `.subckt` and the kit's deck, as shipped, compares the hierarchy.
- Tied-off dummies of every kind (every terminal on one net) are left out of the `.cdl` as
  comments: the kit's deck purges them from the layout side only.

## The sign-off the spec drives
`specs/fda.yaml` names the blocks (`blocks:`): the rows each is held to and the views it has
so far (`fda`: every row, schematic view; `input_stage`: the gm row in the schematic, the
LVS-extracted and the parasitic views). Each row names its bench (`bench:`) and the views
it is held in (`views:`). `make signoff CELL=<block>` (`flow.plan`) runs every bench the
block's rows name on every view of those rows the block has, with the gates each bench
brings; a binding row naming a bench that does not exist stops with one message. A row
view the block has not built yet (the FDA's layout views) stands in the UNMET list as an
item not built; a stretch row whose bench does not exist yet is printed as not measured.
Benches no row names come with a row's bench (`flow.EXTRA_BENCHES`: the output swing and
the balanced-amplifier paper's unit with the slew row's bench, the loop gains in that unit
with the unit's bench), and the whole-FDA Monte Carlo
(`mc`) with a block that has binding whole-amplifier rows. The run records the gates and
rows it planned when it starts: one that did not run is a failure.

`build/<cell>/signoff.json` records when the run started and finished and the sha256 of the
spec, every design file of the hierarchy, the schematic netlist the design renders to and
the bench templates. The full sign-off (`make signoff`, every point of every view) also
writes `reports/signoff_<cell>.json`, committed: per row, view and point its figure, per
gate its verdict, and those checksums. With no current run (a fresh clone), `python3 -m
lithe_tiler unmet` judges each block on that record while it judged today's files. `make check` prints which run it shows and refuses (exit 1) a run
whose recorded inputs differ from today's files.

## Two forms of the sign-off: the full one and CI's short form
- **The full sign-off** is `make signoff` (`python3 -m lithe_tiler signoff --cell CELL`):
  every row at every point of its corner set (30 PVT points for the whole amplifier's rows),
  every view, the 40-sample Monte Carlo and every gate. It writes the committed record
  `reports/signoff_<cell>.json` (per row, view and point its figure, per gate its verdict,
  the sha256 of the spec, the design files, the netlist and the bench templates it judged).
  The one-loop FDA's operating points take about 1200 gmin-stepping iterations each from
  zero (the two-loop FDA's, about 600); the loop-gain bench and the balanced unit's loop
  gains, which solve theirs five times (once and before each of four AC runs), start from
  the point's own (the closed loop's, `fda_nodes`, or the unit's; `amp.probe_nodeset`),
  as the Monte Carlo's benches do (below). From an empty run cache on four workers the
  one-loop FDA's full sign-off took 1155 s (19.3 min), and `make signoff CELL=input_stage`
  246 s on two cores. (The two-loop FDA's took 1041 s on two cores, every operating point
  from zero.)
- **CI's short form** is `make ci-signoff` (`signoff --short`), and what `make test` runs
  once per session for both blocks (`tests/conftest.py`): the rows held at `pvt30` are held
  at `corner_sets.ci` instead, the nominal point tt 3.3 V 27 C and, for each such binding
  row, the point where the last full sign-off found its worst, each with its paired RES and
  CAP corners (`tests/test_ci_points.py` recomputes the set from the records); the stretch
  rows are measured at these points in CI (not at their own worst: slew's, ss 3.3 V -40 C,
  and PSRR's and CMRR's, ff 3.3 V -40 C, are in the record CI holds); every other
  corner set (the post-layout points), every bench, the Monte Carlo (40 samples, fixed
  seed, tt 3.0 V 27 C) and every gate run as in the full form. A short run says so in its
  header and is never taken for a full one: no record is written from it and no release is
  cut from it. The tests share its figures; no test runs a bench again that the sign-off ran.
- **CI holds the record to today's files** (`make check`, the `record:` lines,
  `flow.record_problems`): it fails when the record judged another spec, design, netlist or
  bench than today's (a change without a new full sign-off), when a figure CI measured at a
  row, view and point the record also holds differs from the record's by more than
  `benches.record.repeat_rel` (0.1 %) of it, and when the record shows a binding row unmet
  or a gate failing. `tests/faults/record_*.patch` plant each on a copy.
- `.ci/run` on a clean clone with an empty HOME, on two cores (`taskset -c 0,1`): 2272 s
  (37.9 min), of which the tests 2247 s, before the loop-gain, balanced-unit and Monte
  Carlo benches started from known operating points. That is over the 30 minutes CI is
  meant to keep to; the two-loop FDA took 1345 s (22.4 min). The breakdown of this run:
  - install and the input stage's short sign-off: about 5 min;
  - the whole FDA's short sign-off: about 22 min. Of that, the Monte Carlo takes 12.7 min:
    40 samples at about 38 s of one core each, mostly operating points solved from zero.
    The 8 CI points take about 9 min;
  - the other tests: about 10 min.
- Two `.ci/run`s side by side on a busier machine (two cores each, clean clones, empty
  HOME), that commit and the one with the benches started from known operating points:
  2733 s against 2275 s; the whole FDA's short sign-off 1608 s against 1277 s, the
  Monte Carlo step alone (run cache off, two cores) 864 s against 673 s, the 40 samples'
  batch 777 s against 587 s. What the Monte Carlo keeps: per sample the gm view's two
  sweeps (each still takes gmin stepping twice, where the open-loop FDA around the held
  stage switches state), the unity-gain loop's and the supply's sweeps, the loop-gain
  bench's four AC runs of 601 frequencies, and each sample's own operating point from
  zero.
- `.ci/run` with the benches started from known operating points and the layout test
  cells (`tests/test_cells.py`, the passive cells' LVS faults), alone on two cores (clean
  clone, empty HOME, `taskset -c 0,1`): 2236 s (37.3 min), of which the tests 2204 s; the
  whole FDA's short sign-off 1171 s (19.5 min), the input stage's 194 s, the sizing 144 s,
  the layout test cells about 1.5 min. Still over the 30 minutes CI is meant to keep to.

| CI point | binding rows whose worst the last full sign-off found there |
|---|---|
| tt 3.3 V 27 C (typ/typ) | nominal |
| ff 3.0 V 125 C (bcs/bcs) | dc_gain, cmfb_gain |
| ss 3.0 V 125 C (wcs/wcs) | ugbw (and the stretch row noise) |
| ff 3.3 V 125 C (bcs/bcs) | phase_margin, supply_current, balanced_cm |
| sf 3.3 V -40 C (typ/typ) | gm_variation |
| sf 3.0 V 125 C (typ/typ) | icm_cm_error |
| tt 3.3 V -40 C (typ/typ) | swing_ratio (every 3.3 V point follows to the sweeps' end, 2.8 V: a tie the first point in pvt30's order takes) |
| ss 3.0 V -40 C (wcs/wcs) | swing_cm_move |

The stretch row `thd` (corner set `pvt30_3v0`) is held at the CI points at 3.0 V.

## The whole amplifier's benches (5 pF per side, 30 PVT points, paired RES/CAP corners)
Every PVT point carries the RES and CAP corner the spec pairs with its MOS corner
(`corner_sets.pvt30.pairs`); each bench loads the three libraries, and a test compares
what the benches ran with the spec.
- `loop_gain` (`benches/loop_gain.sp.j2`): Tian's probe at both outputs (voltage and current
  injection, differential and CM drive: four AC runs), inputs driven by ideal VCVS with
  feedback factor 1 around VDD/2. The cell runs as its probe view (`amp.split_sense`): the
  MOS gates on the output nets (the CMFB sense followers) move to pins `outp_s`/`outn_s`
  on the far side of the break, with the load and the feedback; the output devices and
  Cc stay on the amplifier side. DC gain = |T_dm| at 1 mHz, UGBW where |T_dm| = 1, phase
  margin of the differential and of the CM loop (the row takes the worse, both printed),
  CMFB open-loop gain = |T_cm| at 1 mHz.
- `supply` (`benches/supply.sp.j2`): all current from vdd (the reference included), closed
  loop, over the input common mode 0..VDD; the row takes the largest.
- Second methods (CI gates, at tt 3.3 V 27 C and at each row's worst point; tolerances in
  `benches.crosscheck`): DC gain by the open-loop DC transfer with the CM loop closed
  (`dc_gain_ol`, 1 dB); UGBW and differential phase margin by a large-L/C loop break
  (`loop_lc`, 10 % and 5 degrees); the CM loop's phase margin and crossover, which bind
  the phase-margin row, by a large-L/C break at the CMFB sense pins (`loop_lc_cm`, 5 degrees
  and 10 %); CMFB gain by the same break run from the probe's first frequency, 1 mHz
  (`loop_lc_cm`, 3 dB; the slow CM path's 130 dB and more lie below what a DC sweep with
  the loop closed resolves); supply current against the sum
  of the channel currents leaving vdd, leaf by leaf (2 %). Planted in `tests/test_fda.py`,
  through the gate functions the sign-off calls: each figure a factor of 2 off, a swapped
  sign or sense, the differential and CM results swapped, each second method just past
  its tolerance on each side. As patches on a copy of `designs/fda.yaml`
  (`tests/faults/pm_*.patch`): Cc removed (the phase-margin row fails at every point), and
  both Cc plates made smaller just past and just inside the row at its worst point
  (chosen by `flow.check_points` from the design's own 30 points: ff 3.0 V 125 C, 64.83 deg,
  where the CM loop binds): 16.75 um plates (1.53 pF at cap_bcs) give 53.74 deg and fail
  there only, 17.25 um (1.62 pF) give 56.00 deg and pass.
- The stretch rows (measured and printed beside the specification's and the constant-gm FDA
  paper's figures; they
  gate nothing, their second methods do), at all 30 points:
  - `noise` (`benches/noise.sp.j2`, `lithe_tiler/smallsig.py`): input-referred
    differential noise by `.noise` on the open loop with a DC servo (large L/C), at 100 kHz
    and the curve 10 Hz..10 MHz. Second method (`xcheck_noise`, 5 % of nV/rtHz; a factor 2
    in power is 41 %): each MOS leaf's drain noise from its operating point and each
    resistor's 4kT/R, times the transfer from a current injected across it to the
    differential output (`noise_sum.sp.j2`), summed and referred by the gain.
  - `psrr` and `cmrr` (`psrr.sp.j2`, `cmrr.sp.j2`): a symmetric netlist rejects perfectly,
    so both come from `benches.rejection.k` local-mismatch samples per point (fixed seeds):
    closed loop with feedback factor 1, vod per volt of vdd, of vss or of the input CM at
    1 mHz. The row takes each point's worst sample (PSRR the worse rail); median and worst
    per rail are printed. Second method (`xcheck_psrr`, `xcheck_cmrr`, 0.5 dB): a DC step
    of the supply or the input CM on the same sample (the same output offset first).
  - `slew` (`slew.sp.j2`, `lithe_tiler/large.py`): a 2 V differential step in the closed
    loop (feedback factor 1), 20-80 % slope of each edge of vod (the row takes the slower)
    and the settling time to 0.1 %. Second methods: `xcheck_slew` (15 %), I/C of the
    operating point for each edge (the input-pair current into Cc, capped by the class-A
    load into CL + Cc); `xcheck_settle` (25 %), the settling time of each edge against
    slewing at that I/C until the error is within the input stage's linear range
    (SR / 2 pi UGBW), then one pole at the loop-gain bench's UGBW.
- Benches without a row, printed as INFO, each with its second method as a gate:
  - `swing` (`swing.sp.j2`): the differential output held at levels through a reference in
    the feedback, the open-loop gain there from two DC twins; the output swing is the range
    within 6 dB of the peak gain (also printed: the range with gain >= 80 dB) and the
    output CM drift over it. Second method (`xcheck_swing`, 1 dB): AC injection
    (`swing_ac.sp.j2`) at the edges and the peak.
  - `balanced` (`balanced.sp.j2`): the balanced-amplifier paper's unit (sec. 2, Fig. 2; its
    simulated common mode in Table 1, its measured 50 uV in Table 3): an inverting resistive
    unit, sources at 1.5 V and 0.5 V; the output CM error against vocm at every point,
    beside the paper's 50 uV. Second method
    (`xcheck_balanced`, 5 % or 0.5 mV): the output CM over the input CM with vod held
    (`balanced_cm.sp.j2`), the unit's resistor equation solved for its input CM. Its
    |error| is also the binding row `balanced_cm` (<= 10 mV, all 30 points).
  - `balanced_lg` (`balanced_lg.sp.j2`, `lithe_tiler/cmloop.py`): the loop gains where the
    FDA is used: the same unit at the same points, Tian's probe at both outputs of the
    probe view (the unit's resistors, CL and the CMFB sense on the far side; four AC runs
    as `loop_gain`). Gate `balanced_cm_loop` (every point, `benches.balanced_lg`, the
    requirement's figures): the CM return ratio positive at DC, >= 60 dB, >= 55 deg of
    margin; printed beside the unity-feedback loop's CMFB gain and CM margin, with the
    differential loop's gain, crossing and margin in the unit (no limit). Second method
    (`xcheck_balanced_cm_loop`, 1 dB and the same sign, at the nominal point and the least
    CM return ratio; `balanced_lg_lc.sp.j2`): Blackman's impedance ratio at the outputs,
    T = z_open / z_closed - 1, the output CM's impedance at 1 mHz with the loop closed and
    with the FDA's sense pins and input CM cut off by a large L/C (operating point unchanged,
    loads kept, the differential loop closed).
- The CM loop under signal (`lithe_tiler/cmloop.py`; the FDA is a balanced SAR driver),
  binding rows at all 30 points unless said, each with its second method as a gate:
  - `icm_cm_error` (`icm.sp.j2`): the output CM error over the input CM 0..VDD, closed loop
    of feedback factor 1, one DC sweep up from 0; the row takes the largest |error|
    (<= 5 mV). Second method (`xcheck_icm`, 0.5 mV): a fresh `.op` at five input CMs and
    the worst (`icm_op.sp.j2`), at the nominal point and the row's worst.
  - `swing_ratio`, `swing_cm_move` (`follow.sp.j2`): the unity-gain resistive loop
    (100 kOhm / 100 kOhm, 5 pF per output), Vd swept up from 0 to each end and fresh from
    each end back to 0 (four `dc`, each from its own operating point). `swing_ratio`: the
    largest |Vd| with |vod - Vd| <= 10 mV on both sides over the swing the point's VDD
    requires (2.0 V at 3.0 V, 2.2 V at 3.3 V, `benches.follow.required`: the checker holds
    one limit per row, so the figure is that ratio, >= 1); `swing_cm_move`: the output CM's
    largest move from Vd = 0 over that range (<= 20 mV). Second method (`xcheck_follow`,
    0.02 V and 1 mV): a slow transient ramp (`follow_ramp.sp.j2`) at the nominal point and
    each row's worst.
  - One CM state (gate `one_state`, every point of the rows): the output CM of the sweeps
    up from 0 against that of the sweeps fresh from each end, on the same Vd grid: no
    difference above 1 mV; and `one_state_kick` (`kick.sp.j2`): at the point where they
    differ most, the loop held at that Vd, 20 uA of CM current into (then out of) each
    output for 2 us must not move the output CM for good (1 mV). The two-loop FDA as it
    stood (`tests/cases/fda_two_states.yaml`) fails it at ff 3.3 V -40 C: two states about
    1.34 V apart for 1.05 <= |Vd| <= 2.8 V.
  - `thd` (stretch, `thd.sp.j2`): THD of vod at 4 Vpp differential, 10 kHz, unity gain, at
    the 15 points at 3.0 V (corner set `pvt30_3v0`; the short form holds it at the CI points
    at 3.0 V), <= -60 dB, by ngspice's `fourier` over the last period. Second method
    (`xcheck_thd`, 3 dB): an FFT over both analysed periods.
- Dummies are biased from their own well (`dummy_bias` gate): a PMOS follower with its body
  at its source sits in its own well, and its dummies have every terminal on that net. The
  gate holds every dummy terminal to its group's tie net, and that net to the body net the
  group's own devices name, so it sees a single dummy off its well as well as a tie rule
  that puts a whole group on the rail.

## Monte Carlo: yield at 3.0 V
`benches.mc`: 40 samples in CI (`make mc N=200` runs more) at tt 3.0 V 27 C, with global and
local variation together: the kit has no section that holds both, so `Kit.model_block`
makes one from the kit's own `_stat` section (its process draws) with the `_mismatch`
section's model files (a draw per leaf), for MOS, RES and CAP. Each sample's seed is drawn
from the spec's one seed; every bench draws its sample with `setseed N` then `mc_source`
before its first analysis (`_fda.j2` `mc`), so one seed is one and the same circuit in every
bench, whatever the number of workers, and the same seed gives the same bytes.
Each sample's own closed-loop operating point (`fda_nodes.sp.j2`, drawn for the sample)
is the `.nodeset` its supply, unity-gain-loop, balanced-unit and loop-gain benches start
from: from zero an operating point of the one-loop FDA takes about 1200 gmin-stepping
iterations, from the sample's own point Newton converges at once (the figures agree to the
solver's tolerance; the unity-gain loop runs its two sweeps up from Vd = 0 alone, so no
fresh sweep is started next to the first state). The loop-gain bench solves its operating
point five times (once and before each of its four AC runs); in its probe view the
nodeset holds the outputs on both sides of each probe and the inputs beside the FDA's own
nets (`amp.probe_nodeset`: with the FDA's nodes alone one sample fell through gmin and
source stepping to ngspice's transient-op fallback, which the runs refuse). It holds the
FDA's own nets only, not its sub-cells' inner nodes or the joints of its resistor strings
(`amp.own_nets`, 33 nets): ngspice applies a nodeset with a pass over the matrix per held
node in each first iteration, about 0.8 s per operating point for all 275 nodes, 0.2 s for
these. Each sample's gm sweeps start from the gm view's operating point with no draw
(`mc_gm.sp.j2` with `write_nodes`, run once): the first point of each sweep then converges
at once; the two points per sweep where the open-loop FDA around the held stage switches
state still take gmin stepping (the gm figures agree to 1e-7). The supply and
unity-gain-loop sweeps keep the sample's whole operating point as their start, and each
sample's own point is solved from zero: started from the point's operating point with no
draw, or from fewer held nodes, those DC sweeps (and the offset and CM figures read from
them) moved by up to 3e-3 of their value, within the solver's default tolerance.
On each sample (`lithe_tiler/mc.py`): every binding row (the loop-gain bench: DC gain, UGBW,
both phase margins, CMFB gain; the supply bench over the input CM; the gm of the FDA's own
input stage over Vcm, read from the stage's own vdd pin through a 0 V source, since the
FDA's whole supply follows the steered current the folds take; the balanced unit's CM
error; the output CM error over the input CM (from the supply bench's sweep, which is the
`icm` bench's circuit on the supply bench's grid); the unity-gain loop's swing
and CM movement, from its two sweeps up from 0 alone, the fresh sweeps being the one-state
gate's), the input offset over the input CM (the closed loop's vod, worst first), the
output CM error at the loop's operating point, and PSRR/CMRR. Printed: the yield per row and for all rows together, with the
failing samples named by seed. Gates: `mc_yield` (every binding row on a sample, at least
`yield_min` of the samples; a nan figure fails its sample), `mc_same_draw` (one seed is the
same sample in each bench: supply current and outputs at VDD/2 agree), `mc_second_methods`
(on the sample with the least margin, both loops broken by L/C at the probe points against
the probe, the offset against the open-loop crossing, and every sample's supply current
against its branch sum). The input stage's own block keeps its gm-only MC
(`mc_yield_gm_variation`), now with global and local variation too.

## Milestone r1: the hand analysis, proven, and the table fixed
- `make characterise` sweeps sg13_hv nmos and pmos over L, VGS, VDS and VSB at every MOS
  corner and temperature and keeps pygmid-style tables in `build/char/<key>/` (the key is
  a checksum of the kit's model files and the bench: a kit change makes new tables).
- `make analysis` is the three common-mode regions of the constant-gm FDA paper (sec. 1.2,
  Fig. 2) as code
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
  `benches.analysis`). The analysis has one device model. The paper's square law (K = K'W/L
  and V_T from the same fits) and the analysis with NMOS and PMOS data swapped are planted
  as patches to a copy of the source tree (`tests/faults/proof_*.patch`):
  `tests/test_code_faults.py` runs `flow.analysis_gate` in that copy on the sign-off's
  schematic gm curves with the same characterisation tables, and both fail it (worst gm
  error 1781 % and 143 % against 20 %).
- `make size` sizes the whole FDA from the rows (`lithe_tiler/sizing.py`): it writes
  `designs/fda.yaml` and `reports/hand_analysis.md` (each row predicted at tt 3.3 V 27 C
  and at its worst PVT point, with the formula).
- Each binding row of `specs/fda.yaml` carries its decision from that analysis (every one
  confirmed, with the reason); the table was fixed at milestone r1 (`frozen_at`), and
  `tests/test_spec_frozen.py` fails on any change of it. CI prints the decisions.

## The spec table and the UNMET list
`specs/fda.yaml` holds every row of the requirement with unit, sense, limit, bench, corners
and views, and a reference document's figure where one exists (`reference`, with its
source: title and section). A limit is the specification's and never changes: the file has
no revision mechanism, every command judges against it alone, and
`tests/test_spec_frozen.py` holds every limit, sense, row view and corner set, the corner
sets and their RES/CAP pairing, the Monte Carlo's counts and seeds, and every gate
tolerance. The checker prints per row the worst figure and its point, the limit, the
reference figure and the margin. A missing or NaN figure is the worst there is wherever it
stands (`spec.worst_index`): it never hides behind a finite one, whatever the order.

The specification also names every cell, view, bench, row and fault the requirement asks
for (`requirement:`), each built or not, with the reason when not; `tests/test_spec.py`
holds each state against the repository (a block's views, the registered benches, the
fault files). The one UNMET list (`python3 -m lithe_tiler unmet`, printed by CI, and before
any run too) holds every item not built, every row of every block with no figure, every row
(binding or stretch) whose figure misses its limit, with its worst figure and point, and
every row with points missing; each with its reason in one line. A built binding row that
misses, or lacks points in a view its block has, fails `check` and CI; rows of views not
built yet and stretch rows fail nothing. No release is cut while the list holds a line
(`python3 -m lithe_tiler release NAME` refuses); only a row whose `out_of_reach` record
holds its analysis and three recorded attempts may stand at a release, with its figure. The
records cut so far are milestones, not releases (`milestones: [r1, r2]`): r1 fixed the
table from the hand analysis, r2 (`reports/milestone_r2.md`) met every binding row at all
30 PVT points at schematic level.

### Every limit is the specification's
The rows' limits stand in `rows:`; every tolerance, margin and floor a gate or check judges
with stands under `benches:` in `specs/fda.yaml`, one block per bench or tool, each with its
unit: the second methods (`crosscheck`, `gm`, `noise`, `rejection`, `slew`, `swing`,
`balanced`), the Monte Carlo (`mc`), the extraction (`pex.kpex_factor`, `pex.w_sum_tol`), the
characterisation tables' own checks (`charz`), the layout's latch-up margin
(`layout.lu_margin`, um below the kit's LU.a/LU.b) and the targets the sizing holds its
predictions against (`sizing`). Kit rule values are not among them: they come from the
kit's rule table. Functions take these values as arguments from the caller that holds the
specification, and `tests/test_spec_frozen.py` freezes every one: a key of a bench block is
either frozen there or listed as a bench setting (a frequency, a step, a sweep), so no
tolerance enters the specification unfrozen. One guard stays a module constant: the gm
bench refuses a sweep whose supply current strays 20 % from its median
(`gm._check_settled`), a check that the bench settled, not a figure judged.

## Bad input
Bad input stops every command with one line on stderr and exit 2, before anything under
`build/` is written or removed; a tool that stops exits 1 (`FAIL <Error>: <message>`).
- A malformed or empty spec or design file names the file (and YAML's line and column).
- An unknown key or a wrong type names the key path, the file and the line, and what was
  expected: `devices.M1.unit: unknown key (...); did you mean 'units'?`, or
  `benches.loop_gain.fstop: expected a number, got the string '1.0e9' (YAML 1.1 reads 1.0e9
  as a string: write 1.0e+9)`. The spec's schema is in `lithe_tiler/spec.py`; every key of a
  `benches.<bench>` block is listed in `spec.BENCH_KEYS` (a new bench setting goes there),
  the design's in `design.DEVICE_KEYS` / `DESIGN_KEYS`.
- A corrupt run file (`build/<cell>/signoff.json` truncated, not JSON, of the wrong shape)
  is named and left as it was.
- A missing tool: `notool: ngspice (not on PATH)` (also magic, klayout and the kit's KLayout
  Python `$PYTHON_EXE`); each command checks the tools it needs before it starts.
- An unknown kit: `nokit: <name>`. The kit is `LITHE_KIT` or, by default, ihp-sg13g2; the
  machine's own `PDK` variable never picks it. When `PDK` names another kit, one line says
  so and which kit is used; every tool the project starts gets `PDK` set to its kit.

## Gates and planted faults
`make signoff` (and the tests `tests/test_fda.py`, `tests/test_signoff.py`) fails on any
of: a measured spec row past its limit; a planned gate or row that did not run; a dummy
not biased from its own well; a whole-amplifier figure off its second method; AC and
DC-derivative gm_tot disagreeing by more than 5 %; a pair conducting at the rail where it
must be off (over 1 % of its tail); a Monte Carlo yield under 95 % (40 fixed-seed samples
at tt, 3.0 V, global and local variation: every binding row of the FDA on each sample, the
gm row for the input stage), a seed that is not the same sample in every bench, an MC
figure off its second method; a stretch figure (noise, PSRR, CMRR, slew) or a swing or
balanced-unit figure off its second method; a KLayout DRC marker (every table, antenna, no
density); an LVS mismatch (the verdict line, pins and sizes compared) or a netlist whose
`.subckt` ports are not the design's pins in order; a missing or open guard ring or dummy;
the LVS-extracted devices' gm_tot more than 5 % off the schematic's; an extracted netlist
that lost a device size or a net's capacitance; an extracted capacitance more than the
specification's factor (`benches.pex.kpex_factor`, 2) off klayout-pex's.

Each gate is a function the sign-off calls (`flow.drc_gate`, `lvs_gate`,
`layout_check_gate`, `pex_gate`, `pex_kpex_gate`, `one_pair_gate`, `gm_acdc_gate`,
`mc_gate`, `mc_yield_gate`, `mc_draw_gate`, `mc_xcheck_gate`, `lvs_view_gate`,
`analysis_gate`, `proof_gate`, `dummy_gate`, `loop_gates`, `supply_gate`, `failures`,
`smallsig.noise_gate`, `smallsig.rejection_gate`, `large.slew_gate`, `large.swing_gate`,
`large.settle_gate`, `large.balanced_gate`), and the tests call that same function on
every planted case: each just past its limit on each side fails and just inside passes, a
figure off by 2, a swapped edge or sense, and the minimum taken for the maximum fail
(`tests/test_mc.py`, `test_smallsignal.py`, `test_largesignal.py`).

### Worst values and single-item cases
A worst, least or greatest figure is taken one way everywhere (`spec.worst_of`,
`worst_index`, `worst_value`, `span`, re-exported by `steps`): a missing figure (none, or
NaN) is worse than any number wherever it stands, so a row's worst point, a gate's worst
difference, the slower edge, the worse loop, the worse rail, the largest error and each
worst end of a Monte Carlo range never depend on the order of the points, samples or edges,
and a row or gate that meets a NaN is not met. `tests/test_worst_order.py` runs each such
function (the checker's own in `tests/test_spec.py`) on unequal inputs in both orders, with
a NaN first and last, and fails when min and max change places.

Every check over several points, edges, rails, samples, Vcm points or views also has a case
where one item is planted just past its limit while the rest keep the values the sign-off
measured (`tests/test_single_item.py`): the arguments the session's sign-off of the whole
amplifier passes each gate function are recorded as it runs (`fda_signed`), and one item of a copy
is moved to 1.01 times the tolerance past the limit, above and below, for each term of the
verdict; the gate must fail naming that item alone, and the same item at 0.99 times must
pass. This covers the loop gates, supply, noise, PSRR and CMRR (AC against DC step, same
sample, seed), slew, settling, swing (gain and drop), the balanced unit (band and floor),
the Monte Carlo's same draw, second methods and yield, the analysis proof, the LVS view of
the gm row and the spec table; a check point with no result or second method fails, naming
it. The layout check is held per group by the `layout_*` patches, each on a single group.

### Planted faults are patches on copies
The product has no fault switch. A planted fault is a file under `tests/faults/`: a unified
diff (as `diff -u` writes it) behind a header of `#` lines. Its first line says that it is
a deliberate test bug and what the bug is (`# deliberate test bug: <what>`); the others
name its target, the gate that must catch it, the limit (with the kit's rule id or the
specification's row), the planted value and the verdict expected (`fail`, or `pass` for a
just-inside case). The header ends at the diff's first `--- ` line, where GNU patch starts
reading. `tests/faultlib.py` reads the header and applies the diff with GNU patch (no fuzz) to a
copy of the target, never to the project's files; a patch whose context no longer matches
(the generator or the design changed) stops its test, and is planted again. Every test
that plants faults is parametrized over the files of its target and gate, and
`tests/test_faults.py` holds that each file starts with its deliberate-test-bug line, is
complete, names a gate of the project, and is applied by some test. The targets:
- `layout <cell>`: the Magic script the generator writes (`layout.tcl.run_script` runs the
  patched copy). DRC, each one grid step past its limit and exactly at it: M1.b spacing
  (a Metal1 spur 0.175 / 0.180 um from the next stripe), M2.c1 Via1 end cap (0.045 /
  0.050 um), LU.a tie distance (20.005 / 20.000 um, on `tests/cases/latchup_wide.yaml`),
  and every latch-up tap left out; each failing case fails naming that rule only. LVS: an
  output shorted, a drain opened, one pin label missing, one leaf drawn 0.01 um per finger
  wider or narrower. Layout check: a guard ring left out, a ring cut open by one grid step,
  and one dummy left out, each on an NMOS and a PMOS group. Extraction: one leaf wider, a
  drain opened (both fail the extraction gate) and a drain shorted to another pin (the
  extraction stops, naming both). Each planted value is measured again on the patched GDS,
  so a generator change that moves a fault fails its test.
- `cdl <cell>`: the netlist LVS compares (see the LVS section below): one leaf's W and,
  apart, its L at twice the LVS tolerance (fail) and at half of it (pass), on an NMOS and a
  PMOS leaf of each laid-out cell; on the Rc pair one segment's L at twice and half the
  resistor compare's tolerance and its W just off; on the Cc pair one plate's W just off;
  and two ports swapped in the `.subckt` line; DRC passes the same layouts, so LVS alone
  catches these.
- `layout fda_cc_pair`: one plate drawn 0.005 um nearer its neighbour (Metal5 0.595 um,
  under M5.f) fails the cap_cmim kind's check while the kit's DRC passes it; 0.005 um
  farther (0.605 um) passes.
- `pex <cell>`: the extracted netlist: one finger's W or L just past half a grid step over
  and under the drawn size (and just inside), on an NMOS and a PMOS leaf; a net's
  capacitors lost; a negative capacitor; a device lost; `pre_layout=1`; two pins swapped;
  one net's capacitance just past twice and half klayout-pex's figure (and just inside).
- `design <file>`: a copy of a design file, loaded with `load_design` and judged by
  `flow.failures`: the NMOS/PMOS width ratio set to 1 (the gm row fails: 21.5 to 25.2 % at
  tt and fs, 3.3 V, -40 and 27 C, against 15 %), Cc removed, and Cc just past and just
  inside the phase-margin row.
- `source lithe_tiler`: a copy of the source tree, run in a child process: the square law
  and the n/p-swapped analysis (the proof), and dummies tied off their wells, one of each
  kind and a whole group's tie rule (the dummy gate).
Tests that need a kit without files use `tests/fakekit.py` (`nokit`); tests that need a
changed design load an edited copy of its YAML (`tests/designcopy.py`).

### LVS: the tolerance and the port order
The kit's deck sets no MOS tolerance (its `.lvs` files give one for inductors and diodes
only), so KLayout's default compare applies, measured by bisection on copies of the
netlist: parallel leaves (the same four nets) are merged only when their L agree within
1e-6 um, and the merged W is then compared within 1e-6 of it (relative). A change to one
of N equal leaves moves the merged W by 1/N of it, so one leaf's W may drift by N x 1e-6
of its own before LVS sees it (12 x 10 um leaves: 1.2e-5 um passes, 1.201e-5 fails); a
leaf whose L is more than 1e-6 um off stays unmerged and fails whatever N is.
For rppd the deck joins a device's series segments and compares their summed L within
1e-6 (relative: one of two segments' L +2e-6 passes, +3e-6 fails) and the W exactly (a
segment 1e-7 of its W off is not joined). For cap_cmim it merges parallel plates and
compares area and perimeter exactly (a plate 1e-9 of its W off fails), so it cannot see a
plate's W and L swapped. Tied-off dummies of every kind are purged from the layout side
only, so the `.cdl` leaves them out; a pin only dummies touch (the Cc pair's vss) is then no
pin of the layout's circuit.

The deck matches a top cell's pins by name, so two ports swapped in the `.subckt` line
still say "Netlists match". The LVS gate therefore also holds every `.subckt` of the
design's hierarchy (the cell and each sub-cell reached through `instances:`) against that
design's `pins:`, in order; a mismatch fails the gate, naming the subckt and both orders.
A port swap inside a sub-cell fails the parent twice: through this check and through the
deck, which finds the parent's pins on nets of other names (shown on
`tests/cases/stage_wrap.yaml`, the input stage placed by the generator as a sub-cell).

### Extraction: two extractors
The extraction gate (`flow.pex_gate`) holds Magic's extracted netlist against the design:
each finger's W and L within half the kit's grid rule of the drawn one, the finger count,
`pre_layout=0` on every device, the design's pins in order, and capacitance and resistors
on every signal net. Then klayout-pex extracts the same GDS with its 2.5D engine, and
`flow.pex_kpex_gate` holds each design net's capacitance, and their sum, against Magic's
within the specification's factor either way; the internal nets take their names from how
klayout-pex's own LVS pairs them with the schematic. On the input stage Magic is 1.42 to
1.95 times klayout-pex on each of the 13 nets (1.70 on the sum); klayout-pex adds about
40 s to the sign-off.

The block reports, `reports/fda.md` and `reports/input_stage.md`, are written by
`make report CELL=<block>` from the block's last sign-off run.

# Avocet

Avocet is a Python verification kit for analog blocks. It takes xschem designs on IHP SG13G2 and runs
them through ngspice benches at corners and fixed-seed Monte Carlo, calibration and yield figures,
the kit's KLayout DRC and LVS, parasitic extraction and re-simulation, and it writes a datasheet per
block. The blocks it is proven on are built and laid out in this repository (`blocks/`).

## Set-up and the two commands

On a fresh `chip` machine (ngspice, xschem, KLayout, Magic and the IHP kit under `$PDK_ROOT` come with it;
`.ci/run` installs ngspice, xschem, KLayout and make from Debian's packages where a machine lacks them,
while Magic, which Debian 13 does not serve, and the kit must come with the machine):

    make          # set-up, then sign off every block (planted faults too) and regenerate its datasheet (full corners, 200 MC)
    make test     # set-up, then the test suite: CI sign-off of tsense_fe, dsm1, otp16 and the sensor (tsense), planted faults, edge cases

Both create `.venv` (Python 3.11, pinned `requirements.txt`) and `.venv-pex` (klayout-pex, which
needs Python 3.12 or newer, pinned in `requirements-pex.txt`) on first use. CI runs `.ci/run`,
which prints the version of each tool it uses, calls `make test` and then prints the spec check and
the unmet list of the tests' sign-off and a cost table: the CPU and wall seconds of every block's
sign-off, of each block's planted faults and of the other tests' tool runs, from each run's own
accounting (`avocet cost` reads the ledger every tool run writes, `build-test/cost.jsonl`), beside
the whole run's CPU from bash's `times`. `make test` signs off into its own folder, `build-test/`: a
user's `build/<block>/results.json` is never touched by the tests. The tests' sign-off campaign
(every block's CI sign-off and planted faults, `tests/campaign.py`) runs as a process of its own
from the start of the test run; the tests that read it run last, the others beside it.

Step targets, each for `BLOCKS=...` (default: every block with benches) and `MODE=full|ci`
(default `full`, the same default as `avocet --mode`):

| target | what it runs |
|---|---|
| `make sim` | schematic benches: `MODE=full` every corner set (`corners_full`) and `mc_samples_full` Monte Carlo samples; `MODE=ci` the CI corners (`corners`: tt and the combinations the full run found worst) and `mc_samples_ci` per population |
| `make mc` | the same as `make sim MODE=full` |
| `make layout` / `drc` / `lvs` / `pex` | layout script + matching check + floorplan picture, kit DRC deck, kit LVS deck + guard-ring check, extraction (device check) + extracted re-simulation |
| `make faults` | each block's planted faults, each through the check that must catch it (`make` runs them too) |
| `make datasheet` | the datasheet from the last results (see below) |
| `make check` | every measured figure against its spec table, every register item's evidence; prints the unmet list |
| `make release VERSION=x` | cuts a release; refused while the unmet list holds anything but rows shown out of reach |

The same steps are `avocet <step> [block]` (`avocet -h` and `avocet <step> -h` explain `--kit`,
`--mode`, the blocks and `AVOCET_JOBS`). `PDK` (make) and `--kit` (avocet) must name the kit the
block's `spec.yaml` names; any other name is refused (`nokit: unknown kit ...`), never run under the
spec's name. `avocet signoff BLOCK` ends with that block's own verdict (its rows met or not, its
sign-off problems) and exits on it; blocks it did not sign off are named as not judged.

Results of each step are merged into `build/<block>/results.json`. A sign-off gathers its results
in `results.partial.json` and puts them in place only when every step has run, so a failed or
interrupted sign-off leaves the previous results (and the datasheet) as they were; the one before
is kept as `results.prev.json`. Ctrl-C (or SIGTERM) stops a run: queued ngspice runs are cancelled,
running ones ended, none starts after the signal, and one line says how many runs finished, were
cancelled and were ended. On a quiet machine `avocet signoff` is gone about a third of a second after
the signal (most of it Python's own exit) and a bare batch of runs in under a tenth; on a loaded one
the stop does the same and Python's exit takes longer (4 to 15 s at a load of 40 on 8 cores). The
tests judge the stop by what it did, with a count of looks only as a hang guard.

`avocet datasheet` writes `blocks/<block>/datasheet.md` only from a full sign-off whose every row
is measured; results of a CI run (or a mix) are labelled `ci` and go to `build/<block>/datasheet.md`,
so the committed datasheet is always the full sign-off's. It refuses, naming the results file, when
results are missing or a row is unmeasured.

Bad input (a broken schematic, spec, unmet list or results file, a missing model or symbol, a
failed run, an unknown kit or corner, a folder that cannot be written) gives one line,
`avocet: error: FILE:LINE: cause`, and exit code 2; inputs are checked before the first long run.

## How a block is organised

    blocks/<block>/
      <block>.sch, <block>.sym   xschem schematic and symbol (the design)
      spec.yaml                  the spec table: every row of the specification, with limit, the
                                 specification's own figure beside it, side,
                                 conditions, binding/stretch, the corners it is judged at; and the
                                 conditions every bench uses (flow.py's CONDITIONS: no other field
                                 is accepted, so none is a silent no-op)
      benches/*.spice.j2         ngspice control scripts (jinja2), one per bench
      flow.py                    which runs a bench set needs and how figures are measured from them
      datasheet_section.md.j2    the block's own part of the datasheet (tables, witnesses, plots)
      layout.py                  klayout.db layout script on Avocet's own device primitives
      datasheet.md, *.png        generated

`avocet/kits/ihp_sg13g2/` owns the kit: model libraries, corner sets, layers, rules and the device
primitives (nmos, pmos, rppd, contacts, vias, tap rings). Another kit (SKY130) is one more folder there.

Data flows one way: xschem -> netlist -> bench (jinja2 deck + corner) -> parallel ngspice runs ->
measures -> spec check -> datasheet; and layout script -> GDS -> DRC -> LVS -> guard rings ->
matching -> extraction -> the same benches.

## Corners, Monte Carlo, extraction

- Models load through the kit's `.spiceinit` (copied beside each deck) and one `.lib` load each of
  `cornerMOSlv`, `cornerRES` and `cornerCAP`. Corner sets cross every MOS section with every RES
  section (5 x 3): `tt` = mos_tt/res_typ, the others `<mos>_<res>` (`ff_wcs` = mos_ff/res_wcs); the
  CAP section follows RES. Full mode runs all fifteen; CI runs the ones the spec names: `tt` and the
  combinations the full run found worst for the block's rows, each spec.yaml saying which row each
  CI corner bounds (tsense_fe: ff_wcs, ss_bcs; dsm1 and otp16: ff_bcs, ss_wcs, with dsm1's OTA benches
  also at ss_bcs, where its gain was lowest).
- Monte Carlo runs two populations, each one load of each corner library with fixed seeds: global
  process (the kit's `_stat` sections, seeds from `mc_seed_global`) and local mismatch (`_mismatch`,
  seeds from `mc_seed`). Rows are gated on their combination (means add once, variances add: a die's
  process and its devices' mismatch are independent); a third population draws both at once from a
  project library derived at run time from the kit's own sections (`joint_mc.lib`, seeds from
  `mc_seed_joint`) and must agree with the combination within the sampling error of a 3-sigma
  estimate. CI runs 40 samples a gating population, `make mc` 200; the joint population, only the
  witness, draws at least 200 in every mode (its sampling error is half of that witness's
  tolerance); the extracted view re-runs the Monte Carlo rows too. Yield is reported with its 95 %
  Clopper-Pearson lower bound, the 3-sigma figure with its 95 % upper bound, and Cpk.
- Each sign-off writes tidy tables (pandas) beside `results.json`: `corners_<view>.csv` and
  `mc_<view>.csv` (one row per run and temperature) and `startup_<view>.csv` (one row per start-up
  run: the settling times of V_I and VDACS_H and their DC targets); the datasheet and its plots
  read them. They are build output, not committed; no waveform is.
- Every ngspice run is single-threaded (`set num_threads=1`) in its own run folder; runs go in
  parallel, as many as the CPUs the process may use (`taskset` limits them) or `AVOCET_JOBS`.
  Limits are counts (samples, sweep points), never seconds.
- Solver: each bench kind was run with ngspice 45's default solver (Sparse 1.3) and with KLU on the
  same decks, one thread each (rendered at 83b955d; the tsense_fe and dsm1 templates unchanged
  through 80a1c05; otp16's reads on the whole array): 24 tsense_fe DC sweeps, 8 of its transient,
  slope and witness runs, 74 OTA decks, 9 comparator decks, 29 modulator runs at tt, ss_wcs and
  ff_bcs, and 11 otp16 decks. Every decision was the same (bitstreams, reads, trip ratios, start-up
  and settling checks); figures agreed within 0.6 uV at DC and 40 uV on the modulator's settled
  states. KLU stays where it saved CPU and agreed: the tsense_fe DC sweep (16 % less CPU, 22 % fewer
  Newton iterations) and the otp16 reads (12 % less); the modulator keeps it (no slower, no more
  stalls). Elsewhere the default stays: KLU saved under 5 % or cost time on those small matrices.
  Stalls ("timestep too small") came under both solvers, on different runs, and the retry ladder
  passed each: KLU does not work for every simulation, as the kit notes.
- The kit ships one interconnect stack, so every corner set is re-simulated on the same typical RC
  extraction. Extraction is klayout-pex (2.5D, CC mode) and falls back to Magic's extractor
  (`ext2spice cthresh 0`; never `extresist`) where kpex cannot run; the datasheet says which ran.

## tsense_fe layout and what checks it

`blocks/tsense_fe/layout.py` draws the block on the kit folder's own primitives; its opening comment
is the floorplan. The vg-gated PMOS are one array of 16/4 um units (two 8 um fingers): MP1 as eight
units in two VS1 wells (its bulk is its source), MP2 as two units at the centre of a VDD well and
each copy of the PTAT current (MP3 into R2, MP6 into VDACS_H, MP4, MP5) as two units placed
symmetrically about it, so every vg device has its centroid at the array's centre. A one-finger
dummy, tied off to its well's net, stands at both ends of every well. MN1, MN2 and MN5 are each
two 0.5/10 um units in the order D MN5 MN1 MN2 MN2 MN1 MN5 D. The nine rppd strips interleave R1
and R2 about one centre, a shorted dummy strip at each end. A p+ ring (VSS) surrounds the block, an
n+ ring (VDD, in an NWell band of its own, NW.b1 clear of the VS1 wells) the PMOS row. The
dummies are in the schematic as devices with every terminal on one net, so LVS pairs them.

What the kit's decks do not see is checked on the GDS (`avocet/signoff/`):

- `matching.py`, for each group the layout script names (`matched_groups()`): each member's
  area-weighted gate (or strip) centroid within 0.05 um of the first member's; every finger W and L
  (strip w and l) of the group, dummies included, equal to the 5 nm grid; a dummy within 3 um
  beyond each end of the array; one orientation for every unit.
- `guardring.py`: each ring one closed loop with one hole and closed Metal1 over it; every device
  inside the p+ ring, every PMOS diffusion inside the n+ ring.
- `devicecount.py`, on every extraction: MOS fingers, summed W and W/L and rppd squares per model
  equal (0.1 %) to the LVS netlist's, dummies counted apart. kpex's netlist failing it falls back
  to Magic; Magic's failing it is an error. Magic reads every cell below the top flat, because
  it drops a device whose well is drawn in a parent cell.
- kpex runs its own LVS only to name nets, without combining fingers, so it reports "don't match"
  on a good layout; its verdict is recorded with that note. The sign-off LVS is the kit's runner.
- LVS runs the kit's runner through a wrapper cell, `<block>_lvs_wrap`, that calls the block by
  position in its symbol's pin order, in a copy of the reference netlist and of the GDS alike
  (`avocet/signoff/lvs.py`): KLayout pairs a top cell's pins by name, so without it two ports
  swapped on the block's subcircuit line would still match, while a parent that calls the block
  by position would be wired wrong. The kit's deck sets no tolerance on MOS W or L (its only
  `EqualDeviceParameters` are the inductor's and the diode's, in `custom_devices.lvs`), so
  KLayout's default holds: each primary parameter equal within a relative 1e-6. A mismatch line
  prints both values to the digits that tell them apart ("W 16 vs 16.005 um").

Planted faults are files, never switches in the product: each block's are under
`tests/cases/faults/<block>/`, a unified diff against a copy of the layout script or the netlist, or
a klayout.db script that edits a copy of the GDS. Each opens with lines saying that it is a
deliberate test bug, what it breaks and which check must catch it. Every sign-off (`make` as well
as the tests) applies all of a block's files, sorted by name, to copies in run folders of their own
under `build/<block>/faults/` (`avocet/faults.py`, `avocet/planted.py`) and fails unless each is
caught. A patch that no longer applies is an error naming it; `tests/test_fault_files.py` applies
every file to the design as it is and greps `avocet/` and `blocks/` for a fault parameter, table or
branch.

tsense_fe's faults, as a run of all four layout checks on each copy showed (DRC, LVS, rings,
matching; the gate runs the check named in each file):
- LVS: R1 shorted (VDD bridged to VS1), a signal net shorted (VI bridged to VS1), a gate net opened,
  one MP1 unit mis-sized (the matching check fails on it too).
- DRC: a second Via1 0.21 um from a rail pad's own, under V1.b's 0.22 um.
- Ring check: a 1 um gap in the p+ ring (a GDS edit); DRC and LVS pass on it.
- Matching: one MP1 unit moved 0.8 um off the centroid and R1's strips drawn 165 and 135 um (both
  pass DRC and LVS: only the matching check sees them); one unit drawn with fingers of 7.8 and
  8.2 um (a GDS edit; LVS sums the fingers and passes, and the copy is not DRC-clean either: Act.c,
  Cnt.g, NW.c, pSD.c, pSD.i); the dummy at the array's left end left out (LVS fails on it too: the
  dummy is a device of the reference netlist).
- LVS alone, on the design's own GDS, whose DRC, rings and matching must pass in the same run: one
  device's W, and in a second copy one device's L, one 5 nm grid step off in a copy of the LVS
  reference netlist, and two ports swapped on the block's subcircuit line.
- Benches: the pair ratio set to 1:1 must fail the V_R1 range and the n check at every CI corner.

The sign-off renders the floorplan from the GDS into
the datasheet.

## dsm1: the modulator and its bit-true witness

`blocks/dsm1` is the first-order incremental modulator with the 4/5 capacitor trick, at transistor
level in xschem: a hierarchy of the block's own cells (`dsm1_ota`, `dsm1_comp`, `dsm1_clkgen`,
`dsm1_bias` and gates), found by xschem through the block's folder (`XSCHEM_USER_LIBRARY_PATH`).
`avocet/dsm_model.py` is the bit-true model of the same modulator (integrator state per cycle,
comparator decision, count; finite OTA gain, offsets and parasitic capacitance as parameters).
Every transistor-level run is held against it cycle by cycle (each decision against the simulated
state, each step against the model's charge equation, the count against the free-running model)
and against bs = V_I/(5 VH - 4 V_I). The benches: the OTA (gain, bandwidth, phase margin and linear
swing at every corner; offset over Monte Carlo), the comparator (offset over Monte Carlo, settling
at the slowest corner and both temperature ends), the modulator from sources at every corner and
-20/27/80 C over the front-end's range and its Monte Carlo extremes, the overflow gate's own cases
(V_I just above VDACS_H must trip it, just below must not), the chain (tsense_fe driving dsm1) at
three temperatures, and three planted faults (comparator inputs swapped, groups swapped, feedback
inverted) that the model comparison must catch.

Transistor-level runs are 64 cycles in CI and in `make` (about half a second of simulation a cycle:
the design N of 16384 at every corner would take about two hours a case); the design N sets the
datasheet's resolution and conversion time. dsm1's full sign-off (15 corners, 200 Monte Carlo
samples, 799 runs, 125 of them modulator runs) took 19 minutes of `make` on 8 cores at 333d647 (its
benches 18.6, its planted faults 1); what its CI sign-off costs is in "What the runs cost" below. Two things keep
ngspice on the kit's PSP models honest in
these switching runs: no bistable element in the decision path (a latch's unstable middle is a
solution ngspice can land on after a long step: the comparator's decision is held on a node, not a
latch), and time points pinned just before and after each clock edge (the bench's PWL clock). If a run
still stalls ("timestep too small"), it is re-run with the next of a fixed list of time-step settings
(`STEP_LADDER` in `blocks/dsm1/flow.py`); a setting that ran but computed wrongly is caught by the
cycle-by-cycle check.

## tsense: the sensor's digital reading

`blocks/tsense` is the sensor as a die carries it: `tsense.sch` instances the front-end and the
modulator from their own folders (xschem finds the other blocks' symbols through the folders the
schematic names), and the datasheet answers the specification's question on one page: the error of
the digital reading after two-point and one-point calibration, 3 sigma with its 95 % bound and where
it occurs, the reading's shift over supply, each also as the dark-current prediction error it causes
(dark current doubles about every 11 C), no overflow over dies and corners, and the error budget.

- A die is one seed of the joint Monte Carlo set (global process and every device's local mismatch
  drawn together). Its die deck (`benches/die.spice.j2`) runs on the sensor's own netlist and
  measures what the bit-true model needs: V_I, VDACS_H, VCM, VTH and the OTA's offset (the reset
  closes it into a follower) over -20..80 C every 5 C, the capacitor groups as the kit's cmim model
  draws them, the OTA's open-loop gain (the reset opened, a 1 TH inductor closing the loop in DC) and
  the comparator's offset (the integrator's output forced across VTH). `avocet/sensor.py` runs the
  model (`dsm_model.run_batch`, every die and temperature at once) at the design N of 16384, reads X
  = 5 bs/(1 + 4 bs) from each count and trims it as the product would. 40 dies in CI, 200 in `make`.
- The supply row reads one part per corner at 1.08, 1.2 and 1.32 V through the master curve fitted
  at 1.2 V; no overflow takes every die's and corner part's states over the whole conversion against
  the OTA's linear swing at its corner (from dsm1's full sign-off, 27 C, 1.2 V), and the dies again
  with the comparator's offset at 3 sigma either way.
- The error budget switches each source on alone in the model (the front-end, the capacitor
  mismatch, the OTA's offset with its drift and gain, the comparator's offset with the bias levels),
  the rest at the typical part's; quantisation is the counted error less the quantisation-free one
  (each count with its final state's residue added back). The sum of the sources' variances is held
  against the whole's.
- Witnesses: transistor-level chain runs (`benches/chain.spice.j2`, the same circuit lines as the
  die deck, so the same seed draws the same die) of dies 0, 1 and 2 at -20, 27 and 80 C, 64 cycles,
  each against the model fed that die's parameters under dsm1's model check; the chain's operating
  point against the die deck's shows the same die was drawn. Two planted terms
  (`tests/cases/faults/tsense/`: one 4C unit 1 % wide, one OTA input device 9 % wide) must move the
  chain's quantisation-free count as the model fed the copy's die deck says, with its sign.
- The specification's two-point, one-point and supply rows are judged on this reading (register items
  `fe.err_2pt`, `fe.err_1pt`, `fe.supply_shift`); the front-end's own figures on X stay in its
  datasheet beside them (`fe.err_2pt_x`, `fe.err_1pt_x`, `fe.supply_shift_x`). The sensor's area
  waits on the modulator's layout and stands on the unmet list as not built.
- Cost: the CI sign-off (40 dies, 3 corners) is 145 tool runs, about 900 CPU-seconds, 80 % of them
  the nine chain runs; its two planted terms 235 more (three chain runs). The full sign-off (200
  dies, 15 corners) took 5.2 minutes of `make signoff BLOCKS=tsense` on 8 cores at 8d72623.
- What it found (full sign-off of 8d72623, `blocks/tsense/datasheet.md`): the reading's two-point
  error is 1.72 C at 3 sigma (limit 1.0), its one-point error 15.5 C (stretch, 2.0) and its supply
  shift 2.5 C (limit 0.5), while the front-end's own X meets the first and the last. The OTA's
  input offset is charged on the 5C group and read 3.6 times over; its drift over temperature
  differs from die to die and it moves with the supply (-0.62, -0.72, -0.81 mV at 1.08, 1.2,
  1.32 V at tt): it carries more variance alone than the whole (139 %), and without its supply
  dependence the reading would move 0.07 C instead of 1.81 C at tt (both without quantisation, the
  offset held at its 1.2 V value in the model). The rows stand on the unmet list.

## otp16: the trim store's read path

`blocks/otp16` reads sixteen fuses into kit flops at transistor level in xschem: each fuse is the kit's
rsil link (0.5 x 2 um) read against a reference of its own (rppd 1 x 3.6 um, about 1 k, the geometric
middle of the window) by a precharged cross-coupled latch (`otp16_sense`) that discharges through
thick-oxide switches into the fuse and the reference. `sg13g2_dfrbp_1` flops (the kit's cells, by
reference) take the decisions on the clock's rising edge. A thick-oxide header powers the whole read
path down while `sleep` is high, so the idle leakage is the off current of thick-oxide devices; the
word is read again on wake. Each fuse's program device is drawn and held off. Blocks that use
thick-oxide devices load `cornerMOShv` too, at the same MOS section (`bench.model_lines(..., hv=True)`).

The kit has no model of a programmed fuse: the fuse symbol (`otp16_fuse.sym`) netlists for LVS as the
rsil link alone, and for simulation as `otp16_fuse.spice`, the link with the programmed gap in series
(a resistor whose log10 a state node carries; the benches drive the sixteen state nodes). The window
is stated on the total fuse resistance: intact at most 200 ohm, blown at least 5 kohm.

A read bench is one transient: the read path wakes, is reset, and reads a sequence of words; between
reads the fuses' gaps move to the next word. Each read is right only if q just before its clock edge
is still the previous word and q after it is the new one, and every read flips every bit, so a stuck
bit or a flop on the wrong edge cannot pass.

The sixteen bits are one repeated cell, so most reads run on a **bit slice** cut from the block's own
netlist (`avocet/slice.py`): bit 0 as drawn, and bit 1 with the instance multiplier m = 15 standing for
the other fifteen bits, so the strobe and clock drivers and the header carry sixteen bits' load while
ngspice solves two bits' devices (at tt, 27 C, six corner reads took 5.0 s on one core against the
array's 22.8, a trip search 4.9 against 29.6; 2026-12-18, on a quiet machine). A slice's figures
are bit 0's; both bits' reads must be right. The slice runs the corner reads (every corner, -20/27/80 C
and 1.08/1.2/1.32 V, at the window's edges and with an intact and an open link), each corner's trip
point (found by successive approximation: six reads, each halving the interval; the bench keeps the
search on a node of its own and the decisions are held against it; compared with the reference
simulated alone), the strobe-to-clock spacing swept at the slowest corner read (by strobe to
decision; where the run's slowest read is another case than the one planned in spec.yaml, the sweep
and the pattern's slow case run there too), the Monte Carlo (global process and local mismatch at typical, 40 samples each in CI, 200 in `make mc`, which adds local
mismatch around the corner the trip spreads most at; misreads at the window's edges and the trip's
spread) and the four planted faults, all planted in bit 0 (the fuse and its reference swapped, a
reference of the wrong resistor type, one latch node loaded with 2 fF, a flop on the falling clock
edge), which must fail the read check, the trip witness or the window margin. The whole array runs
where bits can couple: the pattern test (all-1, all-0, both checkerboards, walking 1 and 0) at the three
cases that bound speed, leakage and trip, the idle leakage at every corner over -20..80 C (held against
the header's own off current scaled by the thick-oxide width), and the **slice witness**: at typical
(tt, 27 C, 1.2 V) and at the slowest case (ss_wcs, 80 C, 1.08 V) the array's corner read and trip
search against the slice's (strobe edge, strobe to decision, clock to q and energy per bit within 10 %,
the trip within one step of the search's grid), and six local-mismatch samples of the array (96 draws)
against the slice's 40 (their sigmas within three standard errors of a sigma ratio). A bare slice (no
lumped bit) fails it (its runs at tt, 27 C, 1.2 V on the benches of 80a1c05, 2026-12-18): its strobe
rose in 0.095 ns against the array's 1.24, a read drew 0.28 pJ against 2.76, and its trip's local sigma
over the 40 CI seeds was 0.042 against the loaded slice's 0.112. The read energy row takes the most
any corner read draws (a read's energy is the whole array's: on the array where it ran there, on
the slice, whose lumped bit draws the other fifteen bits' share, elsewhere). The read benches add
`rshunt` (1 Tohm a
node): without it a near-balanced decision of the trip search stalls ngspice on a singular matrix; and
time points are pinned every 0.2 ns while the strobe is high, since a long step across a regenerating
latch is where the kit's PSP models stall ngspice.

## What the runs cost

CI: `.ci/run` on a clean clone of 783d730 with an empty HOME, pinned to two cores (`taskset -c 0,1`,
`AVOCET_JOBS=2`) on an 8-core machine, 2026-12-18, with PYTHONDONTWRITEBYTECODE unset: 1424 passed,
0 failed, 44.8 minutes wall and 5,313 CPU-seconds (1.48 CPU-hours; `ci_timing.yaml` keeps the
record, the register's `ci.time` item judges it against the specification's 60 minutes). A second
`.ci/run` of the same commit held the other six cores for its first 17 minutes (`AVOCET_JOBS=6`:
1424 passed, 17.0 minutes, 5,268 CPU-seconds). The cost table the two-core run printed:

| group | tool runs | CPU s | wall s |
|---|---|---|---|
| dsm1 sign-off | 210 | 1,987 | 2,624 |
| dsm1 planted faults | 8 | 170 | 596 |
| otp16 sign-off | 150 | 1,320 | 2,248 |
| otp16 planted faults | 14 | 28 | 30 |
| tsense sign-off | 145 | 919 | 1,762 |
| tsense planted faults | 10 | 232 | 452 |
| tsense_fe sign-off | 413 | 183 | 642 |
| tsense_fe planted faults | 54 | 126 | 671 |
| other tests' tool runs | 193 | 60 | 2,540 |
| the tests' own Python | | 250 | |

The sensor (tsense) adds about 1,150 CPU-seconds, most of them its twelve transistor-level chain
runs (nine dies-and-temperatures, three for the planted terms). The run before it, 180c710 (52.8
minutes, 6,243 CPU-seconds), shared the machine with a full `make` on the other six cores, which
slowed every tool run (its otp16 sign-off took 2,034 CPU-seconds against 1,320 here).

From e3f6021 (35.0 minutes, 4,145 CPU-seconds, beside a second `.ci/run`) to 180c710
the witnesses added 15 decks to dsm1's CI sign-off (about 15 CPU-seconds measured alone) and 160 joint
Monte Carlo sweeps to tsense_fe's (0.16 CPU-seconds each); otp16's CI sign-off, which runs the same
decks as before, took 2,034 CPU-seconds against 1,313: the full `make` on the other six cores
slowed every run, so most of the rise is the machine's load, not the tests'. In that run the planted
fault's tsense_fe runs drew the 200 joint sweeps too, which no fault reads (254 tool runs against
54); they draw no Monte Carlo since.

The planted faults' tool runs count GNU patch, the GDS edits, the design's own DRC, ring and
matching checks for the LVS-alone damages and their three LVS runs. Earlier timed runs: e3f6021
(1044 passed, 35.0 minutes, 4,145 CPU-seconds) and 3154570 (914 passed, 35.9 minutes, 4,239
CPU-seconds), both in `ci_timing.yaml`, and 83b955d (on 8 cores
shared with other work, 10,157 CPU-seconds: tsense_fe 256, dsm1 2,238 and otp16 4,680 for each
block's CI sign-off with its faults). dsm1 is the
longest path (its modulator runs, some of which stall and go down the step ladder, one rung a
minute). The wall seconds of a group run from its first run's start to its last run's end, beside
the other groups: the campaign runs as one process beside the rest of the tests. Beside e3f6021's
timed run, a second run of the same commit on the other six cores (`AVOCET_JOBS=6`): 1044 passed,
13.6 minutes wall, 3,986 CPU-seconds.

`make` (every block's full sign-off, planted faults and datasheets; full mode) on a clean clone of
1ecd9ef with an empty HOME, pinned to six cores (`taskset -c 2-7`, `AVOCET_JOBS=6`) while a
`.ci/run` held the other two, 2026-12-18: 54.7 minutes wall, 17,301 CPU-seconds (`/usr/bin/time`:
17,116 user + 184 sys); dsm1 and tsense_fe SIGNED OFF, otp16 not: its spacing witness disagreed at
one sweep by one step of the sweep's grid (judged on the figure since). `make BLOCKS="dsm1 otp16"`
on a clean clone of 180c710 the same way: 56.1 minutes wall, 18,387 CPU-seconds (18,227 user + 160
sys), both SIGNED OFF. The committed datasheets and `tests/cases/datasheets/` are those runs':
tsense_fe of 1ecd9ef, dsm1 and otp16 of 180c710; the sensor's (tsense) is of 8d72623, from
`make signoff BLOCKS=tsense MODE=full` and `make datasheet BLOCKS=tsense` on a clean clone with an
empty HOME (5.2 minutes on 8 cores). The two `make` runs above ran beside a two-core `.ci/run`, which slowed
them: `make` of 2c5e5e0 on all 8 cores of a quiet machine took 30.9 minutes and 13,306
CPU-seconds (dsm1 19 minutes, otp16 about 9, tsense_fe the rest).

## Datasheets and the run that made them

Each sign-off records the run it is (`avocet/runinfo.py`): the mode, the commit and any tracked
files changed beside it, the date, the kit and its version (the IHP kit has no version file; its
CHANGELOG's first entry stands for it), the MOS models' revision and the tool versions. Each
datasheet prints that run in its opening lines; results a step changed on its own after the
sign-off name no run. A full sign-off writes the datasheet to `blocks/<block>/datasheet.md` and
the results it was rendered from to `tests/cases/datasheets/<block>.json`; `avocet
datasheet-check` (run by `tests/test_datasheet_check.py` and printed at the end of `.ci/run`)
renders each datasheet's text again from those results and compares every figure to its printed
digits and the words around it, so a datasheet edited by hand, or left behind by a later
sign-off, fails.

## How a figure is judged

A row measured at several corners takes its worst corner (a row that names `corners:`, such as the
supply current at TT, is judged there only); a row measured on the schematic and after extraction
takes the worse of the two. "Worst" follows the row's side; a NaN or a value of the wrong kind fails
every side and is never saved as a figure.
The datasheet and `make check` say for every row where its figure occurs (view, corner or Monte
Carlo population, temperature, supply).

## Independent witnesses

Each datasheet has a table of witnesses: for every row, each witness of its figure, what was run
or computed for it, the view, the figure, the witness's own value (its worst over its own items,
taken by the row's side, by the witness's own code), the agreement (figure/witness, figure -
witness, or whether the two are equal), the tolerance, and how many of the witness's items
(corners, temperatures, signals, runs) agree, each item held to the same tolerance. `avocet check`
(and so CI) prints each witness under its row. A witness that disagrees fails its block's
sign-off; a row with none is printed as such and keeps the block's `*.witnesses` item of the
register on the unmet list. The records are `avocet/witness.py`'s; each block's witnesses are
its own code, apart from the benches and measures that make the figures:

- tsense_fe (`blocks/tsense_fe/witnesses.py`): the supply current against the row's hand analysis
  (seven branches of n kT/q ln4 / R1, R1 from the schematic's strips and the kit's sheet
  resistance, plus the start-up pull-up; 15 %); start-up read again from every start-up run as
  the last exit from the 2 % band, interpolated, V_I and VDACS_H at every corner and temperature
  (one 20 ns step); the supply shift, the margin and both error rows recomputed with numpy alone
  from the corner and Monte Carlo tables (rounding only); the error rows against the joint Monte
  Carlo population, which draws at least 200 samples in every mode so that a joint/combined ratio
  of 1.5 fails at CI's 40 + 40 (tolerance 1 +- 0.37); the area read again from the GDS by the
  project's own GDSII reader (`avocet/layout/gdsread.py`, not KLayout) and against a hand
  estimate written in spec.yaml from the floorplan's constants and the primitives' pitches (10 %).
- dsm1 (`blocks/dsm1/witness_ota.py`, `witness_comp.py`): the OTA's gain as the slope of an
  open-loop DC sweep at VCM (0.2 dB) and as gm over the cascoded output conductance from the
  operating point (1 dB); its unity-gain frequency and phase margin from the loop gain of the
  closed follower, broken by Middlebrook's voltage and current injection (6 %, 1.5 deg); its
  linear swing from a DC transfer deck, and the no-overflow verdict again with that swing; the
  OTA's and the comparator's offsets against Pelgrom figures from the kit's mismatch library at
  the devices' areas and operating points; the comparator's settling from a deck of its own timed
  by ngspice's `.meas` (10 %) and its polarity from a DC sweep of the whole block (a netlist with
  the comparator's inputs swapped fails it); the supply current as the charge drawn over whole
  clock cycles of every run, the Monte Carlo-extreme inputs among them (2 %), and against a hand
  count of the bias branches at each corner's sheet resistance (15 %); the counts re-read from the
  bitstreams; the sampling error against the unclocked operating point; resolution and conversion
  time by hand.
- otp16 (`blocks/otp16/flow.py`, `witness_records`): the read verdicts, the pattern test and the
  Monte Carlo misreads from the words a separate reader takes off q halfway between the clock's
  own rising edges; the read energy as each supply's charge over cycles found on the strobe's own
  waveform (1 %); the strobe-to-clock spacing from the flops' timing (the flop input's settling,
  less the clock's delay, plus the kit Liberty's setup) on the sweep's grid, judged on the figure
  (each sweep's pair is in the record's note: where a need lies within the timing's own error of a
  grid point, a sweep and its need land one step apart); the idle leakage
  against the thick-oxide header alone scaled by the off width (30 %); the window margin against
  the reference resistor alone (6 %); the trip spread against the whole array's local Monte Carlo.

Each witness has tests (`tests/test_*_witness.py`, `tests/test_witness.py`) that plant three
errors in the figure and see the witness disagree: twice and half what was measured; the figure
with its sense or edge swapped (the first entry into the band, the phase lag for the margin, the
faster sign, the other polarity, a supply current of the wrong sign, the comparator's offset for
the OTA's); and the figure at the opposite extreme of its items. Where one of the three cannot
apply (a figure of one condition, a verdict), the test asserts so on the data. Missing or garbled
input to a witness is an error naming the file.

## The register and the unmet list

`requirements.yaml` is the register of everything the specification asks: each row, block, layout,
extraction, check, view, device primitive and planted fault, with a short id, one line saying what
it is, the opening words of the specification's paragraph that asks for it, and the one piece of
evidence that proves it built and met (a spec row of a block, a block folder with schematic and
benches, a signed-off layout, a check the sign-off ran, a fault caught by the check named for it, a
view file and its check, a kit; the kinds are listed in `avocet/requirements.py`). Items marked
`own` are the project's additions (the modulator's layout, the sensor's digital reading, the
calibration word, rows and witnesses beyond the specification's). Every row of every block's spec
table must be named by an item, and evidence that names what nothing defines is an error; a block
the register names but that has no folder yet is simply not built.

`avocet check` (and `make check`, and the end of `.ci/run`) works out where every item stands from
the block folders and their last sign-off and prints the unmet list: every item not built, not run,
or not met, stretch rows included, each with its figure now and its limit. `UNMET.yaml` is the
committed form of that list; CI fails when the two disagree (an item not built or not met missing
from it, or one built and met still on it). A row that analysis and three recorded attempts (each
with its commit and figure) show out of reach stays on the list with its analysis and attempts
(`out_of_reach:` in `UNMET.yaml`), printed as unmet with its best figure; it is the only kind of
entry `avocet release` accepts. The release re-reads the evidence itself (a list emptied by hand
while items are open is refused); after a release, any binding item not met fails CI, while a
stretch row is printed and gates nothing.

## Packages and licence

The kit uses numpy, scipy, pandas (the sign-off's tables), spicelib, jinja2, matplotlib, tqdm (the
progress bar of long runs), PyYAML, klayout (Python module) and pytest, and klayout-pex in its own
venv.

spicelib is GPL-3.0 and klayout-pex GPL-3.0-or-later; Avocet is therefore licensed
**GPL-3.0-or-later** (see `LICENSE` and `COPYING`).

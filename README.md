# efuse_read: 64-bit eFuse read path on SKY130

efuse_read reads a 64-bit array of eFuses for a microcontroller's boot-time trim store. It runs
from 1.62 to 1.98 V over -40 to 125 C on the SKY130 1.8 V devices. A read compares the selected
fuse with a poly reference of 2 kOhm and returns DOUT = 1 for a blown fuse. A margin-read mode
for the production tester moves the reference to 500 Ohm (margin-low) or 4 kOhm (margin-high).

Two matched branches each force about 100 uA at the trip, one through the selected fuse and one
through the selected reference tap, with the same stack of series devices in both. At margin-high
the reference tap gets a centring current that falls with temperature and with the poly corner,
from a splitter that shares 20 uA between a weak-inversion diode and a poly resistor, so the
margin-high trip stays near the middle of its 3 to 5 kOhm window while the 4 kOhm tap spreads by
about 44% over the res corners and the temperature range. The clamp ceiling follows the same
centring. IBIAS may be anywhere from 8 to 12 uA. A PMOS-input preamplifier with cross-coupled diode loads
amplifies the difference of the two sense nodes and an NMOS-input StrongARM latch decides on the
rising edge of CLK. The whole macro is drawn in Magic from the kit's device generators: one script
a block in layout/ draws each of the eight blocks on the procedures of common.tcl, and
layout/efuse_read.tcl places them and joins them with straight, script-placed wires, with every pin
on the macro's edge and a LEF abstract written from the layout. Every row is judged on the
blocks' extractions, and the 64-bit read once more on the extraction of the whole macro.

```
            IBIAS (10 uA sink)                         CLK
                 |                                       |
  +--------------v---------------+   SNF   +---------+  |  +-------------+
  | bias_mirror                  |-------->| preamp  |--+->| sense_latch |--> DOUT
  | 2:40 low-voltage cascode PMOS|   SNR   | PMOS in,|====>| StrongARM + |
  | mirror, 2 NMOS clamps, clamp |-------->| diode   |     | SR latch    |
  | gate, 102 uA bleeds, enable  |         | loads   |     +-------------+
  +------+----------------+------+         +---------+
         | SNF            | SNR
  +------v--------+  +----v---------------+       +--------------+
  | column_mux    |  | ref_select          |      | read_control |<-- RDEN, MARGIN[1:0], CLK
  | 4:16 decode,  |  | 500 / 2k / 4k poly, |<-----| enables, one-hot margin select, clock gate
  | 16 TGs, common|  | TG select, replica  |      +--------------+
  | TG, BL holds  |  | column TG and access|
  +------+--------+  +--------------------+
         | BL[15:0]
  +------v---------------------------+      +-------------------+
  | fuse_array: 64 read-access NMOS  |<-----| row_driver        |<-- A[5:4], EN
  | (gate WL[r], BL[c] to FUSE[16r+c])| WL  | 2:4 decode, 4 WL  |
  +------+---------------------------+      +-------------------+
         | FUSE[63:0]: fuses to VSS (intact 50 to 200 Ohm, blown 10 kOhm and more)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IBIAS | input | 8 to 12 uA drawn out of the pin while RDEN is high, delivered down to 0.31 V at the pin; the sink off and the pin open while RDEN is low |
| RDEN | input | 1 powers the read path, 0 is standby |
| CLK | input | rising edge evaluates, low resets the latch |
| A[5:0] | input | bit = 16 x A[5:4] + A[3:0] |
| MARGIN[1:0] | input | 00 and 11 normal, 01 margin-low, 10 margin-high |
| DOUT | output | 1 = blown, valid t_CQ after the CLK rising edge and held only until the next rising edge, so it is captured before that edge |
| FUSE[63:0] | analog | top terminal of each fuse, the other terminal is VSS |

The first read must come at least t_EN = 1 us after RDEN rises, and 3 us before a margin-high
read. The address and MARGIN change while CLK is low. The datasheet's read timing (t_AS, t_CQ and
the access time) holds for normal reads; a margin-high read of a blown fuse right after an intact
one, with MARGIN held, needs more setup than it gives. While reading, the IBIAS pin sits lowest at
ss_cold, at 0.31 V with 12 uA (schematic: the standby bench's decks as `signoff sim --schematic`
wrote them on commit dd44370, rerun with v(IBIAS) saved; datasheet, Operating conditions), and the
sink must deliver its current down to that voltage. The standby figure holds only with the sink off
while RDEN is low; with a sink left on, standby misses its 1 uA stretch limit.

## Results

Every row of the specification is met in simulation, on the kit's resistor model, which leaves out
the ends of the poly segments; with those ends (pending, below) the margin-high trip is not shown
inside its 3 to 5 kOhm window. Both stretch rows are missed, though their benches meet them:
access_time_fast by a margin-high read of a blown fuse right after an intact one, which the access
bench does not time, and standby_current with an IBIAS sink left on while RDEN is low. Both are
listed in signoff/pending.

The datasheet under doc/ holds every row with its least, typical and greatest figure over the
corners and mismatch and the run that made each, the read timing, the curves, the noise estimate,
the model's parameters and the sequencer's interface, timing and flow results. The table below
gives each row's worst figure.

The rows of the design as it stands come from the CI run of commit 283cabc, with all eight blocks
drawn and simulated from their extractions; they are in the datasheet's table of rows, and the
margin-high trips at every corner and crossing are in the margin-high window note. The whole macro
in the same run:

| Configuration | Area (um2) | DRC (KLayout, Magic) | LVS | Row, worst extracted (corner) | Schematic (corner) |
|---|---|---|---|---|---|
| efuse_macro (whole macro, LEF check passed) | 93258 (314 x 297 um) | 0, 0 | match | 64-bit read on the whole extraction: 64 bits, 524.9 uA (tt) | 64 bits, 517.0 uA (tt) |
| fuse_array | 4422 | 0, 0 | match | bit-line leakage 0.0018 uA (ff_hot), at most 0.1 | 0.0022 uA (ff_hot) |
| row_driver | 884 | 0, 0 | match | word-line rise into the drawn array 1.18 ns (ss_cold), at most 3 | 1.06 ns (ss_cold) |
| column_mux | 8268 | 0, 0 | match | on-resistance against the replica -0.0011% (ff_hot), within 2% | -0.0013% (ff_hot) |
| read_control | 815 | 0, 0 | match | CLK to CLKI 0.35 ns (ss_cold), at most 1 | 0.30 ns (ss_cold) |
| ref_select_drawn (resistance extraction) | 4669 | 0, 0 | match | 2 kOhm tap 3021.0 Ohm (ss_cold), 1700 to 2600: unmet, pending | not run |

The schematic figures come from `signoff sim --schematic` of each block's bench at tt, ss_cold and
ff_hot, and of the read deck at tt for the macro, on the same commit; the row driver's schematic
load is the array's schematic without its wire. The two read branches' wiring is matched by hand,
since the extraction is capacitance only: the fuse branch has 1.8 to 2.6 Ohm more than the
reference branch, and SNF and SNR between the blocks are 0.04 Ohm apart (wiring resistance note).
The ends of the poly resistors, which the kit's model leaves out, add about a third to every tap
and are listed in signoff/pending (failure note on the reference taps).

The table below predates the margin-high centring, the tracking clamp ceiling and the drawn
periphery.

The extracted figures come from the CI job (`bash .ci/run` in a fresh clone of commit 35f6893 with
an empty HOME, 8 cores, nothing else running; the CI runs of commits d169b6b and 942a892 gave the same values):
the read path's rows from signoff/efuse_read.toml,
in which bias_mirror, ref_select, preamp and sense_latch are simulated from Magic's extraction
(capacitance) with each transistor's fingers merged into one device, and the other blocks from
their schematics; signoff words such mixed runs as "on the schematic". Each block's own row comes
from its analog configuration in the same job, on Magic's extraction as signoff writes it. The
schematic figures beside them come from `signoff sim` of every bench, with each row's corners and
samples, on a configuration equal to signoff/efuse_read.toml without the drawn core's [[cell]]
entries and faults (the schematics of the same commit; run_schematic4, a scratch configuration
under build/ that is not committed), and for the block rows from `signoff sim --schematic` of each
block's configuration. Rows with samples give the range of 40 fixed-seed mismatch samples. Rows
marked (project) are the project's own; the crossings are in the crossings record under doc/. The
rows of the model, the scans, the reset test and the flow come from the CI run of commit 942a892,
at tt.

| Row | Limit | Extracted: worst (where); least to greatest | Schematic: worst (where) | Status |
|---|---|---|---|---|
| read_pattern | at least 64 bits | 64 bits (tt); 64 to 64 | 64 bits (tt) | met |
| checkerboard | at least 128 bits | 128 bits (tt); 128 to 128 | 128 bits (tt) | met |
| trip_normal | at least 1000, at most 4000 Ohm | 1884.9 Ohm (fs_cold); 1884.9 to 2200.7 | 1893.1 Ohm (fs_cold) | met |
| trip_margin_low | at least 300, at most 800 Ohm | 441.48 Ohm (fs_cold sample 16); 441.48 to 598.36 | 424.05 Ohm (fs_cold sample 5) | met |
| trip_margin_high | at least 3000, at most 5000 Ohm | 3152.4 Ohm (fs_cold sample 40); 3152.4 to 3997.4 | 3107.3 Ohm (fs_cold sample 30) | met |
| offset_sigma | at most 3 mV | 1.7847 mV (ff_hot, sigma of 40 samples); 1.6061 to 1.7847 | 1.8659 mV (ff_hot, sigma of 40 samples) | met |
| access_time | at most 40 ns | 13.213 ns (ss_cold); 11.12 to 13.213 | 11.543 ns (ss_cold) | met |
| access_time_fast | at most 20 ns | 13.213 ns (ss_cold); 11.12 to 13.213 | 11.543 ns (ss_cold) | missed (stretch): the bench's reads meet it; a margin-high read of a blown fuse right after an intact one does not |
| fuse_voltage | at most 0.6 V | 0.50914 V (sf_hot); 0.42624 to 0.50914 | 0.50998 V (sf_hot) | met |
| supply_current | at most 600 uA | 497.85 uA (tt); 497.85 to 497.85 | 496.53 uA (tt) | met |
| standby_current | at most 1 uA | 0.86688 uA (ff_hot); 0.86688 to 0.86688 | 0.86574 uA (ff_hot) | missed (stretch): met with the IBIAS sink off while RDEN is low, as benched; missed with a sink left on |
| model_trip_error | at most 10 % | 0.282 % (tt), model against the extracted core | | met |
| model_scan | at least 4 checks | 4 checks (tt), model | | met |
| row_scan | at least 4 checks | 4 checks (tt) | | met |
| logic_reset | at most 0 bits | 0 bits, RTL in Icarus | | met |
| flow_setup_slack | at least 0 ns | 1.741 ns (slow corner), routed layout | | met |
| flow_hold_slack | at least 0 ns | 0.178 ns (fast corner), routed layout | | met |
| flow_violations | at most 0 | 0, routed layout | | met |
| preamp_gain_margin_low (project) | at least 3 V/V | 6.0266 V/V (ff_hot); 6.0266 to 10.34 | 6.0267 V/V (ff_hot) | met |
| preamp_gain_normal (project) | at least 3 V/V | 8.7285 V/V (ff_hot); 8.7285 to 10.598 | 8.7286 V/V (ff_hot) | met |
| preamp_gain_margin_high (project) | at least 3 V/V | 9.4733 V/V (ff_hot); 9.4733 to 11.231 | 9.4734 V/V (ff_hot) | met |
| preamp_gain_margin_low_fast_low_supply (project) | at least 3 V/V | 3.8231 V/V (ff_hot vdd=1.62); 3.8231 to 3.8231 | 3.8232 V/V (ff_hot vdd=1.62) | met |
| trip_margin_high_res_high_hot (project) | at least 3000, at most 5000 Ohm | 4596.2 Ohm (ss_cold temp=125 sample 30); 4329.6 to 4596.2 | 4612.6 Ohm (ss_cold temp=125 sample 22) | met |
| fuse_voltage_res_high_hot (project) | at most 0.6 V | 0.57183 V (ss_cold temp=125); 0.57183 to 0.57183 | 0.57217 V (ss_cold temp=125) | met |
| fuse_voltage_slow_cold_high_supply (project) | at most 0.6 V | 0.49596 V (ss_cold vdd=1.98); 0.49596 to 0.49596 | 0.49632 V (ss_cold vdd=1.98) | met |
| fuse_voltage_res_high_hot_high_supply (project) | at most 0.6 V | 0.58357 V (ss_cold temp=125 vdd=1.98); 0.58357 to 0.58357 | 0.58406 V (ss_cold temp=125 vdd=1.98) | met |
| offset_systematic (project) | at least -1.5, at most 1.5 mV | -0.17578 mV (tt); -0.17578 to 0.058594 | 1.2305 mV (ff_hot) | met |
| offset_sigma_margin_levels (project) | at most 3 mV | 1.8192 mV (sf_hot level=0.08, sigma of 40 samples); 1.6167 to 1.8192 | 2.0679 mV (ff_hot level=0.08, sigma of 40 samples) | met |
| wake_up (project) | at most 1000 ns | 773.68 ns (ss_cold); 672.9 to 773.68 | 722.86 ns (ss_cold) | met |
| column_break_before_make (project) | at least 0 ns | 0.04 ns (tt); 0.04 to 0.08 | 0.04 ns (tt) | met |
| bias_mirror: i_snf (block) | at least 90, at most 110 uA | 108.56 uA (tt); 108.23 to 108.56 | 108.56 uA (tt) | met |
| ref_select: r_nom (block) | at least 1700, at most 2600 Ohm | 1986.2 Ohm (ff_hot); 1986.2 to 2293.8 | 1985.9 Ohm (ff_hot) | met |
| preamp: gain_low (block) | at least 3 V/V | 6.0347 V/V (ff_hot); 6.0347 to 10.229 | 6.0267 V/V (ff_hot) | met |
| sense_latch: t_cq (block) | at most 25 ns | 3.8 ns (ss_cold); 3.25 to 3.8 | 2.65 ns (ss_cold) | met |

Two project rows are unmet and listed in signoff/pending with their attempts, beside the two
stretch rows above: the open fuse with
12 uA out of IBIAS at ss, res high, 1.98 V (0.623 V at -40 C), and the open fuse over 40 mismatch
samples at ss, res high, 1.98 V, -40 C (up to 0.605 V). The CI run of commit 8c05116 ended SIGNOFF
FAIL, because one trip_margin_high transient at fs_cold (sample 27) aborted with a timestep too
small in the latch. Its operating point was false: the latch's tail floats while CLK is low and was
left at 4391 V. The trip decks and the first-read bench now give every node 10 TOhm to ground
(failure note "Trip search aborted at fs_cold, sample 27" in doc/failures). In the CI run of
commit 5387869, with that change, every trip_margin_high run finished: 3476 to 4543 Ohm over the
200 samples at the five corners on the extracted core.

The drawn blocks in the same CI run:

| Drawn block | Area (um2) | DRC (KLayout, Magic) | LVS | Layout |
|---|---|---|---|---|
| bias_mirror | 15483 | 0, 0 | match | doc/layout/bias_mirror.png |
| ref_select | 4669 | 0, 0 | match | doc/layout/ref_select.png |
| preamp | 1745 | 0, 0 | match | doc/layout/preamp.png |
| sense_latch | 325 | 0, 0 | match | doc/layout/sense_latch.png |

## Running it

The project needs ngspice, Magic, the SKY130 PDK under PDK_ROOT (sky130A), Icarus Verilog, and the
OpenROAD flow scripts under FLOW_HOME with Yosys and OpenROAD, and `signoff`, the
sign-off tool that judges the benches, the drawn blocks' DRC and LVS, and the extracted netlists
against the locked limits. Only a run whose last line is SIGNOFF PASS
is signed off. In the CI run of commit 942a892 every configuration in signoff/ ended SIGNOFF PASS.
In the CI run of commit 5387869, with the margin-high centring, bias_mirror, preamp, ref_select
and sense_latch ended SIGNOFF PASS and efuse_read ended SIGNOFF OPEN (not signed off) on the two
unmet fuse-voltage rows that signoff/pending lists, beside ref_select's block row at the crossings
(60.0 min wall, 430 CPU-min on 8 cores). In the CI run of commit 283cabc, with the whole macro
drawn, efuse_read ended SIGNOFF OPEN on the same two rows, ref_select_drawn ended SIGNOFF OPEN on
its tap with the resistor ends, and the other nine configurations, efuse_macro among them, ended
SIGNOFF PASS.

Every deck in bench/ is hand-written. Where a stimulus is long (the address, margin and clock
sequences of the reading decks and their 64 bench fuses), scripts/write_stimuli.py writes it as an
include beside the deck (bench/*_stimulus.inc), and `make generate` rewrites them. The tests, the
model's characterisation and the model bench cut each measurement out of its deck
(scripts/deck_blocks.py), so they run the deck's own lines.

On a fresh machine, from the project's root:

```
make setup read     # main job: the 64-bit pattern read at tt
make setup check    # tests: pytest, then signoff run on every configuration in signoff/
```

With the whole macro drawn, the CI run of commit 283cabc took 51.2 min of wall time and 245
CPU-minutes (user 239.2, system 5.5) on an 8-core machine, with two other `signoff sim` runs of
two jobs each sharing the machine for its first 38 minutes. Its efuse_read rows took 2514 s and the
whole macro's read on its extraction 272 s. The read deck at tt, run alone by ngspice on this
machine from the decks that signoff wrote, took 67.8 s of CPU with the periphery as schematics
(commit 7417422) and 83.8 s with every block extracted (commit 74fafd4); on the whole macro's
extraction it took 304 s of wall (signoff run of signoff/efuse_macro.toml on commit 6ff5fcb).

The CI job took 21.4 min of wall time and 112 CPU-minutes (user 108.1, system 4.0) on an 8-core
machine (fresh clone of commit 942a892 with an empty HOME, nothing else running). Its longest
single runs are the access searches, about 5 minutes each, and the row scan, 4.8 minutes. Before
the model, scan and flow benches were added, the job took 50.2 min of wall time and 93 CPU-minutes
restricted to 2 cores of the same machine (commit 35f6893); it was not timed on 2 cores since.

`make layout` draws the eight blocks into build/layout, extracts each with `signoff extract`
and merges each transistor's fingers into one multi-finger device (scripts/merge_fingers.py) in
build/merged, the netlists that signoff/efuse_read.toml simulates; signoff matches them against
the schematics and against its own extraction's capacitance. It then draws the whole macro
(build/layout/efuse_read.gds) and its LEF (build/layout/efuse_read.lef), which
signoff/efuse_macro.toml checks. `make BENCH CORNER=ss_cold` runs one bench at one
corner on the extracted core (benches: read, checkerboard, access, fuse_voltage, standby,
trip_normal, trip_low, trip_high, offset, preamp_gain, column_bbm, row_scan, model); `make rtl` builds
the sequencer and its tester for row_scan's d_cosim. `make crossings` runs each
short bench once at the crossing corners of crossings/efuse_read.toml. `make size` runs the sizer
on the schematics and `make size-layout` draws, extracts and scores its best candidates again.
`make generate` rewrites the generated netlist and bench stimuli, and `bash .ci/run` is the CI job.
`make plots` draws the datasheet plots in doc/plots from fresh runs on the extracted core (about
8 CPU-minutes), with the access time taken from a named sign-off run's values.csv (ACCESS_VALUES,
ACCESS_RUN), and `make noise`, which it runs first, gives the figures of the noise estimate.

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top efuse_read.spice, which only wires them |
| layout/ | the Magic scripts that draw the eight blocks, one a block, efuse_read.tcl, which places them into the whole macro and writes its LEF, and common.tcl, the procedures they share |
| bench/ | hand-written ngspice decks, one a bench, and beside them the long stimuli that scripts/write_stimuli.py writes (address, margin and clock sequences and the 64 bench fuses, *_stimulus.inc) |
| scripts/ | the writers of the bench stimuli and of ip/fuse_array.spice, the deck lines and measurement cutter shared by the model and the tests, the extraction's finger merge, and the plot scripts |
| model/ | the real-number model, its characterisation from block simulations, its trip-search testbench and the model bench |
| sizing/ | the sizer's schematic and layout stages, its scorer, the layout stage's configuration, and the results of their last runs |
| signoff/ | the locked limits (copied unchanged), the read path's configuration (kind models), one analog configuration a drawn block, the whole macro's (efuse_macro.toml), ref_select on its resistance extraction (ref_select_drawn.toml), and pending |
| crossings/ | the crossing corners' configuration and the runner of `make crossings` |
| rtl/ | the scan sequencer, and under rtl/tb/ its Icarus testbenches and their runners |
| flow/ | the OpenROAD flow's design configuration, SDC and runner |
| tests/ | pytest tests, tests/cases/ (own test inputs), tests/faults/ (planted faults as patches) |
| doc/ | design review table, margin-high window note, wiring resistance note, crossings record, sizing record, offset record, model note, noise estimate, design failure notes (failures/), plots, the datasheet plots (plots/, generated by scripts/plot_datasheet.py) and their configuration plots.toml, sequencer description |

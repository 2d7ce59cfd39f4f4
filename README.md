# efuse_read: 64-bit eFuse read path on SKY130

efuse_read reads a 64-bit array of eFuses for a microcontroller's boot-time trim store. It runs
from 1.62 to 1.98 V over -40 to 125 C on the SKY130 1.8 V devices. A read compares the selected
fuse with a poly reference of 2 kOhm and returns DOUT = 1 for a blown fuse. A margin-read mode
for the production tester moves the reference to 500 Ohm (margin-low) or 4 kOhm (margin-high).

Two matched branches each force about 100 uA at the trip, one through the selected fuse and one
through the selected reference tap, with the same stack of series devices in both. At margin-high
the reference side takes 2.5 more bleed units, which centres that trip at about 0.86 of the
4 kOhm tap in its 3 to 5 kOhm window. A PMOS-input preamplifier with cross-coupled diode loads
amplifies the difference of the two sense nodes and an NMOS-input StrongARM latch decides on the
rising edge of CLK. The core (bias_mirror, ref_select, preamp and sense_latch) is drawn in Magic
from the kit's device generators by one script, layout/core.tcl, and every row is judged on its
extraction.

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
| IBIAS | input | 10 uA drawn out of the pin while RDEN is high |
| RDEN | input | 1 powers the read path, 0 is standby |
| CLK | input | rising edge evaluates, low resets the latch |
| A[5:0] | input | bit = 16 x A[5:4] + A[3:0] |
| MARGIN[1:0] | input | 00 and 11 normal, 01 margin-low, 10 margin-high |
| DOUT | output | 1 = blown, valid t_CQ after the CLK rising edge and held until the next one |
| FUSE[63:0] | analog | top terminal of each fuse, the other terminal is VSS |

The first read must come at least t_EN = 1 us after RDEN rises. The address and MARGIN change
while CLK is low.

## Results

The extracted figures come from the CI job (`bash .ci/run` in a fresh clone of commit f146ce2,
`signoff run` on every configuration in signoff/): the read path's rows from
signoff/efuse_read.toml, in which bias_mirror, ref_select, preamp and sense_latch are simulated
from their Magic extraction (capacitance) and the other blocks from their schematics. signoff
words such mixed runs as "on the schematic". Each block's own row comes from its analog
configuration: bias_mirror's from the same CI job, the other three from `signoff run
signoff/BLOCK.toml` on the work tree of that commit, because the CI job stopped after
efuse_read.toml, which failed on trip_margin_high_res_high_hot before that row was listed as
pending. The schematic figures beside them come from
`signoff run signoff/efuse_read.toml` on the schematics of commit 2e52e59, before the bleed units
were resized, the sizer's optimum was taken and the bit-line holds were added, so they describe an
earlier state of the same circuit; no schematic run of the final sizes was completed. Rows with
samples give the range of 40 fixed-seed mismatch samples. Rows marked (project) are the project's
own; the crossings are in the crossings record under doc/.

| Row | Limit | Extracted: worst (where); least to greatest | Schematic, commit 2e52e59 | Status |
|---|---|---|---|---|
| read_pattern | at least 64 bits | 64 bits (tt); 64 to 64 | 64 bits (tt) | met |
| checkerboard | at least 128 bits | 128 bits (tt); 128 to 128 | 128 bits (tt) | met |
| trip_normal | at least 1000, at most 4000 Ohm | 1893.1 Ohm (fs_cold); 1893.1 to 2204.8 | 1893.1 Ohm (fs_cold) | met |
| trip_margin_low | at least 300, at most 800 Ohm | 438.4 Ohm (fs_cold sample 17); 438.4 to 598.36 | 436.35 Ohm (fs_cold sample 30) | met |
| trip_margin_high | at least 3000, at most 5000 Ohm | 3390.3 Ohm (fs_cold sample 11); 3390.3 to 4222.9 | 3291.9 Ohm (fs_cold sample 30) | met |
| offset_sigma | at most 3 mV | 1.4551 mV (fs_cold, sigma of 40 samples); 1.4198 to 1.4551 | 1.7337 mV (ff_hot, sigma of 40 samples) | met |
| access_time | at most 40 ns | 14.522 ns (ss_cold); 12.011 to 14.522 | 12.289 ns (ss_cold) | met |
| access_time_fast | at most 20 ns | 14.522 ns (ss_cold); 12.011 to 14.522 | 12.289 ns (ss_cold) | met (stretch) |
| fuse_voltage | at most 0.6 V | 0.52857 V (sf_hot); 0.45253 to 0.52857 | 0.5376 V (sf_hot) | met |
| supply_current | at most 600 uA | 498.5 uA (tt); 498.5 to 498.5 | 495.47 uA (tt) | met |
| standby_current | at most 1 uA | 0.86733 uA (ff_hot); 0.86733 to 0.86733 | 0.86392 uA (ff_hot) | met (stretch) |
| preamp_gain_margin_low (project) | at least 3 V/V | 6.077 V/V (ff_hot); 6.077 to 10.195 | 6.0232 V/V (ff_hot) | met |
| preamp_gain_normal (project) | at least 3 V/V | 8.7816 V/V (ff_hot); 8.7816 to 10.404 | 8.7261 V/V (ff_hot) | met |
| preamp_gain_margin_high (project) | at least 3 V/V | 9.4366 V/V (fs_cold); 9.4366 to 10.949 | 9.4713 V/V (ff_hot) | met |
| preamp_gain_margin_low_fast_low_supply (project) | at least 3 V/V | 3.8567 V/V (ff_hot vdd=1.62); 3.8567 to 3.8567 | 3.8181 V/V (ff_hot vdd=1.62) | met |
| trip_margin_high_res_high_hot (project) | at least 3000, at most 5000 Ohm | 5076.1 Ohm (ss_cold temp=125 sample 21); 4616.7 to 5076.1 | 4805.4 Ohm (ss_cold temp=125 sample 14) | missed, pending |
| fuse_voltage_res_high_hot (project) | at most 0.6 V | 0.58519 V (ss_cold temp=125); 0.58519 to 0.58519 | 0.59894 V (ss_cold temp=125) | met |
| fuse_voltage_slow_cold_high_supply (project) | at most 0.6 V | 0.5223 V (ss_cold vdd=1.98); 0.5223 to 0.5223 | not run | met |
| fuse_voltage_res_high_hot_high_supply (project) | at most 0.6 V | 0.61397 V (ss_cold temp=125 vdd=1.98); 0.61397 to 0.61397 | not run | missed, pending |
| offset_systematic (project) | at least -1.5, at most 1.5 mV | 0.29297 mV (ff_hot); -0.17578 to 0.29297 | not run | met |
| offset_sigma_margin_levels (project) | at most 3 mV | 1.5947 mV (ff_hot level=0.08, sigma of 40 samples); 1.405 to 1.5947 | 1.8513 mV (ff_hot level=0.08, sigma of 40 samples) | met |
| wake_up (project) | at most 1000 ns | 825.68 ns (ss_cold); 769.29 to 825.68 | 709.55 ns (ss_cold) | met |
| column_break_before_make (project) | at least 0 ns | 0.04 ns (tt); 0.04 to 0.08 | 0.04 ns (tt) | met |
| bias_mirror: i_snf (block) | at least 90, at most 110 uA | 109.41 uA (tt); 108.53 to 109.41 | not run | met |
| ref_select: r_nom (block) | at least 1700, at most 2600 Ohm | 1986.2 Ohm (ff_hot); 1986.2 to 2293.8 | not run | met |
| preamp: gain_low (block) | at least 3 V/V | 6.0706 V/V (ff_hot); 6.0706 to 10.196 | not run | met |
| sense_latch: t_cq (block) | at most 25 ns | 3.8 ns (ss_cold); 3.3 to 3.8 | not run | met |

The rows of the model, the scans, the sequencer's reset test and its flow are not built yet and
stand in signoff/pending with the other unbuilt parts, as do the two unmet crossing rows
(trip_margin_high_res_high_hot and fuse_voltage_res_high_hot_high_supply).

| Drawn block | Area (um2) | DRC (KLayout, Magic) | LVS | Layout |
|---|---|---|---|---|
| bias_mirror | 17654 | 0, 0 | match | doc/layout/bias_mirror.png |
| ref_select | 4669 | 0, 0 | match | doc/layout/ref_select.png |
| preamp | 1745 | 0, 0 | match | doc/layout/preamp.png |
| sense_latch | 325 | 0, 0 | match | doc/layout/sense_latch.png |

## Running it

The project needs ngspice, Magic and the SKY130 PDK under PDK_ROOT (sky130A), and `signoff`, the
sign-off tool that judges the benches, the drawn blocks' DRC and LVS, and the extracted netlists
against the locked limits. Only a run whose last line is SIGNOFF PASS
is signed off. While rows and parts of the specification are still missing, `signoff run` ends
SIGNOFF OPEN and lists them from signoff/pending.

On a fresh machine, from the project's root:

```
make setup read     # main job: the 64-bit pattern read at tt
make setup check    # tests: pytest, then signoff run on every configuration in signoff/
```

The CI job took 36.6 min of wall time and 268 CPU-minutes on an 8-core machine (fresh clone of
commit c1c2882), which is over the 30-minute aim and would not fit a 2-core machine's 120 minutes
(listed in signoff/pending as ci_time).

`make layout` draws the core into build/layout, extracts each drawn block with `signoff extract`
and merges each transistor's fingers into one multi-finger device (scripts/merge_fingers.py) in
build/merged, the netlists that signoff/efuse_read.toml simulates; signoff matches them against
the schematics and against its own extraction's capacitance. `make BENCH CORNER=ss_cold` runs one bench at one
corner on the extracted core (benches: read, checkerboard, access, fuse_voltage, standby,
trip_normal, trip_low, trip_high, offset, preamp_gain, column_bbm). `make crossings` runs each
short bench once at the crossing corners of crossings/efuse_read.toml. `make size` runs the sizer
on the schematics and `make size-layout` draws, extracts and scores its best candidates again.
`make generate` rewrites the generated netlist and decks, and `bash .ci/run` is the CI job.

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top efuse_read.spice, which only wires them |
| layout/ | core.tcl, the Magic script that draws bias_mirror, ref_select, preamp and sense_latch |
| bench/ | ngspice decks, one a bench; offset.sp, column_bbm.sp, bias_mirror_alone.sp and ref_select_alone.sp are hand-written, the rest are written by scripts/make_benches.py |
| scripts/ | generators of bench/ and of ip/fuse_array.spice, the extraction's finger merge, and the plot scripts |
| sizing/ | the sizer's schematic and layout stages, its scorer, the layout stage's configuration, and the results of their last runs |
| signoff/ | the locked limits (copied unchanged), the read path's configuration (kind models), one analog configuration a drawn block, and pending |
| crossings/ | the crossing corners' configuration and the runner of `make crossings` |
| tests/ | pytest tests, tests/faults/ (planted faults as patches) |
| doc/ | design review table, margin-high window note, crossings record, sizing record, offset record, design failure notes (failures/), plots, sequencer description |

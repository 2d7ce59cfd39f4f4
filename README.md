# efuse_read: 64-bit eFuse read path on SKY130

efuse_read reads a 64-bit array of eFuses for a microcontroller's boot-time trim store. It runs
from 1.62 to 1.98 V over -40 to 125 C on the SKY130 1.8 V devices. A read compares the selected
fuse with a poly reference of 2 kOhm and returns DOUT = 1 for a blown fuse. A margin-read mode
for the production tester moves the reference to 500 Ohm (margin-low) or 4 kOhm (margin-high).

Two matched branches each force about 100 uA at the trip, one through the selected fuse and one
through the selected reference tap, with the same stack of series devices in both. At margin-high
the reference side takes 1.5 more bleed units, which centres that trip at about 0.91 of the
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

All figures are schematic (no block is drawn yet), from the CI job's `signoff run
signoff/efuse_read.toml` unless the last column says otherwise. Trip rows with samples give the
range of 40 fixed-seed mismatch samples.

| Row | Limit | Worst | Corner | Run |
|---|---|---|---|---|
| read_pattern | 64 bits | 64 | tt (64 at all five corners) | signoff run; other corners by signoff sim |
| checkerboard | 128 bits | 128 | every corner | signoff run |
| trip_normal | 1 to 4 kOhm | 1879 to 2207 Ohm | fs_cold, ss_cold | signoff run |
| trip_margin_low | 300 to 800 Ohm | 423 to 573 Ohm | ff_hot, ss_cold | signoff run, 40 samples |
| trip_margin_high | 3 to 5 kOhm | 3707 to 4793 Ohm | ff_hot, sf_hot | signoff run, 40 samples |
| offset_sigma | 3 mV | 2.16 mV | ff_hot | signoff run, 40 samples at 0.23 V |
| access_time | 40 ns | 21.9 ns | ff_hot | signoff run |
| access_time_fast (stretch) | 20 ns | 21.9 ns, missed | ff_hot | signoff run |
| fuse_voltage | 0.6 V | 0.579 V | sf_hot | signoff run |
| supply_current | 600 uA | 387 uA | tt (389 uA at ff_hot) | signoff run; other corners by signoff sim |
| standby_current (stretch) | 1 uA | 0.86 uA | ff_hot | signoff run |
| preamp_gain_margin_low (project) | at least 3 | 3.08 | ff_hot | signoff run |
| preamp_gain_normal (project) | at least 3 | 4.20 | ff_hot | signoff run |
| preamp_gain_margin_high (project) | at least 3 | 4.46 | ff_hot | signoff run |
| wake_up (project) | 1000 ns | 444 ns | ss_cold | signoff run |

Offsets at the margin-low and margin-high sense levels are in the offset record under doc/,
at most 2.66 mV (ff_hot, 0.08 V). The rows of the model, the scans, the sequencer's reset test and
its flow are not built yet, and they stand in signoff/pending with the other unbuilt parts.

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

`make layout` draws the core into build/layout. `make BENCH CORNER=ss_cold` runs one bench at one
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
| bench/ | ngspice decks, one a bench; offset.sp, column_bbm.sp, bias_mirror_alone.sp, ref_select_alone.sp and preamp_alone.sp are hand-written, the rest are written by scripts/make_benches.py |
| scripts/ | generators of bench/ and of ip/fuse_array.spice, and the plot scripts |
| sizing/ | the sizer's schematic and layout stages, its scorer, the layout stage's configuration, and the results of their last runs |
| signoff/ | the locked limits (copied unchanged), the read path's configuration (kind models), one analog configuration a drawn block, and pending |
| crossings/ | the crossing corners' configuration and the runner of `make crossings` |
| tests/ | pytest tests, tests/faults/ (planted faults as patches) |
| doc/ | design review table, margin-high window note, crossings record, sizing record, offset record, design failure notes (failures/), plots, sequencer description |

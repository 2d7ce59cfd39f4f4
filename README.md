# efuse_read: 64-bit eFuse read path on SKY130

efuse_read reads a 64-bit array of eFuses for a microcontroller's boot-time trim store. It runs
from 1.62 to 1.98 V over -40 to 125 C on the SKY130 1.8 V devices. A read compares the selected
fuse with a poly reference of 2 kOhm and returns DOUT = 1 for a blown fuse. A margin-read mode
for the production tester moves the reference to 500 Ohm (margin-low) or 4 kOhm (margin-high).

Two matched branches each force 100 uA at the trip, one through the selected fuse and one through
the selected reference tap, with the same stack of series devices in both. A PMOS-input
preamplifier amplifies the difference of the two sense nodes and an NMOS-input StrongARM latch
decides on the rising edge of CLK.

```
            IBIAS (10 uA sink)                         CLK
                 |                                       |
  +--------------v---------------+   SNF   +---------+  |  +-------------+
  | bias_mirror                  |-------->| preamp  |--+->| sense_latch |--> DOUT
  | 2:30 low-voltage cascode PMOS|   SNR   | PMOS in,|====>| StrongARM + |
  | mirror, 2 NMOS clamps, clamp |-------->| diode   |     | SR latch    |
  | gate, 51 uA bleeds, enable   |         | loads   |     +-------------+
  +------+----------------+------+         +---------+
         | SNF            | SNR
  +------v--------+  +----v---------------+       +--------------+
  | column_mux    |  | ref_select          |      | read_control |<-- RDEN, MARGIN[1:0], CLK
  | 4:16 decode,  |  | 500 / 2k / 4k poly, |<-----| enables, one-hot margin select, clock gate
  | 16 TGs, common|  | TG select, replica  |      +--------------+
  | TG            |  | column TG and access|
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

The project needs ngspice and the SKY130 PDK under PDK_ROOT (sky130A), and `signoff`, the sign-off
tool that judges the benches against the locked limits. Only a run whose last line is SIGNOFF PASS
is signed off. While rows and parts of the specification are still missing, `signoff run` ends
SIGNOFF OPEN and lists them from signoff/pending.

On a fresh machine, from the project's root:

```
make setup read     # main job: the 64-bit pattern read at tt
make setup check    # tests: pytest, then signoff run on every configuration in signoff/
```

`make BENCH CORNER=ss_cold` runs one bench at one corner (benches: read, checkerboard, access,
fuse_voltage, standby, trip_normal, trip_low, trip_high, offset, preamp_gain). `make size` runs the
sizer, `make generate` rewrites the generated netlist and decks, and `bash .ci/run` is the CI job.

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top efuse_read.spice, which only wires them |
| bench/ | ngspice decks, one a bench; all but offset.sp are written by scripts/make_benches.py |
| scripts/ | generators of bench/ and of ip/fuse_array.spice |
| sizing/ | schematic stage of the sizer, its scorer, and results.csv of its last run |
| signoff/ | the locked limits (copied unchanged), the configuration, and pending |
| tests/ | pytest tests, tests/faults/ (planted faults as patches) |
| doc/ | design review table (design_review.rst), offset record, design failure notes (failures/), sequencer description |

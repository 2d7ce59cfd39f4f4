efuse_read datasheet
====================

efuse_read reads a 64-bit eFuse array for a microcontroller's boot-time trim store. It is built on
SKY130 with the 1.8 V devices and runs from 1.62 to 1.98 V over -40 to 125 C. A read forces about
100 uA through the selected fuse and through a matched poly reference, and a StrongARM latch
compares the two sense nodes on the rising edge of CLK. DOUT is 1 for a blown fuse. A margin-read
mode, driven by the production tester through MARGIN, moves the trip from 2 kOhm (normal) to
500 Ohm (margin-low) or 4 kOhm (margin-high), so a weakly intact or weakly blown fuse can be found
before it fails in the field. A scan sequencer in SystemVerilog reads all 64 bits at one margin
setting against an expected map and returns a pass flag and the first failing address.

The whole macro is drawn in Magic. Unless it says otherwise, a figure here comes from the read
path with all eight blocks simulated from their extractions (capacitance only), as in the CI run
of commit 283cabc, from which the table of rows comes. Each figure names the run that made it.
"CI run" means ``bash .ci/run`` in a fresh clone with an empty HOME. Figures that name the CI runs
of commits 5387869 and 8c05116 are of the same circuit with only the core (bias_mirror,
ref_select, preamp, sense_latch) drawn and the periphery from its schematics, and those of commit
942a892 predate the margin-high centring; they were not taken again, and the read timing below is
among them. No figure includes the ends of the poly resistors (What is unmet).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IBIAS
     - input
     - 8 to 12 uA (10 uA typical) drawn out of the pin while RDEN is high, down to the pin
       voltage under Operating conditions; the sink off and the pin left open while RDEN is low
   * - RDEN
     - input
     - 1 powers the read path, 0 is standby (no bias current, word lines low)
   * - CLK
     - input
     - the rising edge evaluates the latch, low resets it
   * - A[5:0]
     - input
     - bit address, bit = 16 x A[5:4] + A[3:0]
   * - MARGIN[1:0]
     - input
     - 00 and 11 normal (2 kOhm), 01 margin-low (500 Ohm), 10 margin-high (4 kOhm)
   * - DOUT
     - output
     - 1 = blown, valid t_CQ after the rising CLK edge and held only until the next rising
       edge, so it is captured before that edge
   * - FUSE[63:0]
     - analog
     - top terminal of each fuse, whose other terminal is VSS

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typical
     - Max
   * - Supply VDD (V)
     - 1.62
     - 1.8
     - 1.98
   * - Junction temperature (C)
     - -40
     - 27
     - 125
   * - Bias current out of IBIAS while RDEN is high (uA)
     - 8
     - 10
     - 12
   * - IBIAS pin voltage down to which the sink delivers that current (V)
     - 0.31
     -
     -
   * - Intact fuse (Ohm)
     - 50
     -
     - 200
   * - Blown fuse (kOhm)
     - 10
     -
     -
   * - Read clock (MHz), as benched
     -
     - 10
     -

The bench drives every pin through 500 Ohm with 0.2 ns edges and loads DOUT with one
sky130_fd_sc_hd inverter. Offsets are untrimmed. The read currents and the clamp ceiling follow
IBIAS. The trip, gain and first-read rows hold from 8 to 12 uA, and the fuse voltage does not at
12 uA (What is unmet).

While reading, the IBIAS pin sits about one VSG of the mirror's input PMOS below VDD. With 12 uA,
where it sits lowest, it is at 0.31 V at ss_cold, 0.37 V at fs_cold, 0.49 V at sf_hot, 0.59 V at tt
and 0.91 V at ff_hot; at ss_cold it is 0.33 V with 10 uA and 0.35 V with 8 uA, and at ff_hot 0.96 V
with 8 uA (the other corners were not run at 8 or 10 uA). The figures come from the standby bench's
decks as ``signoff sim signoff/efuse_read.toml standby --schematic --corner C --at ibias=I`` wrote
them on commit dd44370, run again by ngspice with signoff's start-up file and two lines added,
``v(ibias)`` in the ``.save`` line and ``meas tran v_ibias_read find v(ibias) at=1.05u``, 40 ns
after the rising CLK edge of the deck's read (schematic; these added lines are not in the committed
bench). The sink must deliver its 8 to 12 uA down to 0.31 V. A sink that sags there gives the macro
less than 8 uA, and the margin-high trip rises as IBIAS falls (margin-high window note), so it can
leave its window. While RDEN is low the sink must be off and the pin left open (Supply current).

Read timing
-----------

.. code-block:: text

                |<------------ t_EN ------------>|
   RDEN    _____/""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""
   A,MARGIN ====X===========================X=== bit n ===================X=== bit n+1 ====
                                            |<- t_AS ->|                  |<- t_AS ->|
   CLK     ____________________________________________/""""""""""\______________________/""""
                                                       |<-t_CQ->|                 |<-t_CQ->|
   DOUT    XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX===== bit n ==========X== bit n+1

The first rising CLK edge must come at least t_EN after RDEN rises. A margin-high read needs the
longer t_EN, because the clamp gate charges its 4 pF through the replica stack and the
margin-high reference sits close to the clamp ceiling until it has settled. A and MARGIN change while
CLK is low and are stable t_AS before it rises. DOUT is valid t_CQ after the rising edge and is
held through the low phase only until the next rising edge, which can change it at once, so a
receiver captures DOUT before that edge.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 28

   * - Parameter
     - Min
     - Max
     - Unit
     - Source
   * - t_EN, RDEN rising to the first rising CLK edge, normal and margin-low reads
     - 1000
     -
     - ns
     - the wake_up row, 634 to 712 ns over the corners, 795 ns at ss_cold with 8 uA, budgeted at 1 us; CI run of commit 8c05116
   * - t_EN for a margin-high read
     - 3000
     -
     - ns
     - the wake_up_clamp_gate rows, VCLAMP settled in 1464 ns at ss_cold and 1894 ns at ss, res high, 1.62 V, 125 C (CI run of commit 8c05116, extracted core), and 2180 ns there with 8 uA (signoff sim of first_read, extracted core, design of commit 8c05116)
   * - t_AS, address and MARGIN stable before CLK rises, normal reads
     - 10.4
     -
     - ns
     - the setup at the least access time of ss_cold, the greatest over the corners (4.8 to 10.4 ns); CI run of commit 942a892
   * - t_CQ, CLK rising to valid DOUT, normal reads
     -
     - 7.5
     - ns
     - the greatest clock-to-DOUT at the least access time's clock placement over the corners (2.8 to 7.5 ns), not at ss_cold; CI run of commit 942a892
   * - Access, address change to valid DOUT, normal reads
     -
     - 13.2
     - ns
     - the access_time row, 11.1 ns at ff_hot to 13.2 ns at ss_cold; CI run of commit 942a892

The access time is the least address-to-valid-DOUT time over the clock placements tried, so t_AS
and t_CQ are those of that placement. The t_AS and t_CQ limits come from different corners of the
same run, the 10.4 ns setup from ss_cold and the 7.5 ns clock-to-DOUT from another corner, so their
sum of 17.9 ns is longer than any corner's access time. With every block extracted the access
time is 11.1 ns (ff_hot) to 14.8 ns (fs_cold), and with 8 uA out of IBIAS at ss_cold it is
18.3 ns with a wake-up of 795 ns (CI run of commit 283cabc; the rows access_time,
access_time_low_bias and wake_up_low_bias). The access bench was not run again at the crossings
for this design.

These figures hold for normal reads (MARGIN 00 or 11). The access bench also times margin-low reads
and one margin-high read of a blown fuse, but that read follows a normal read, where SNR rises
together with SNF. With MARGIN held at 10, a read of a blown fuse right after a read of an intact
one needs SNF to climb from the intact level to the high reference level on the branch current
alone, which is slower than any normal read: with the 10.4 ns of setup above it reads wrong at all
five corners (a read of the extracted macro with a checkerboard of 200 Ohm and 10 kOhm fuses,
outside the project's benches), and it needs more setup, and a longer access, than this table
gives. No bench of this design times that read, so the table gives no setup or access time for it.
The scan sequencer places the address 40 ns before each strobe, and its margin-high scans in the
row_scan bench, which make such reads, read right at tt (CI run of commit 283cabc); they were not
run at the other corners. Every 10 MHz bench changes the address 35 ns before the rising edge and
reads right in the sequence it makes.

Characteristics
---------------

Every row of the specification and every row that the project added is given with its least,
typical and greatest figure over the five locked corners below and, where the row has samples,
over 40 fixed-seed mismatch samples at each.

- tt, with tt devices at 1.8 V and 27 C
- ss_cold, with ss devices at 1.62 V and -40 C, res high and cap high
- ff_hot, with ff devices at 1.98 V and 125 C, res low and cap low
- sf_hot, with sf devices at 1.62 V and 125 C
- fs_cold, with fs devices at 1.62 V and -40 C

Typical is the tt figure, or the mean of the tt samples. Rows at one corner (the crossing rows at
ss_cold with 125 C or 1.98 V, the model, scan, logic and flow rows at tt) have that one figure.
"Extracted core" is the read path as described at the top; "model" is the real-number model,
characterised from the extracted core; "RTL" is the sequencer in Icarus; "routed layout" is the
sequencer after the stock OpenROAD flow.

.. include:: datasheet_rows.rst

Every row of the specification is met in simulation, on the kit's resistor model, which leaves out
the ends of the poly segments; with those ends (What is unmet) the margin-high trip is not shown
inside its window. Of the project's rows, the two fuse-voltage rows over 0.6 V in the table are
unmet (What is unmet). Both stretch rows are missed, though their benches meet them.
access_time_fast (at most 20 ns) is missed by a margin-high read of a blown fuse right after an
intact one, which no bench times and which needs more setup than any read in the table (Read
timing). standby_current (at most 1 uA at the fast corner and 125 C) is met only with the IBIAS
sink off while RDEN is low, and is missed with a sink left on (Supply current).

Supply current
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Condition
     - Figure
     - Limit
     - Run
   * - Reading at 10 MHz, tt, the 64-bit pattern
     - 497.9 uA
     - 600 uA
     - supply_current row, CI run of commit 942a892
   * - Standby (RDEN low, IBIAS sink off), ff_hot (ff, 1.98 V, 125 C)
     - 0.867 uA
     - 1 uA (stretch)
     - standby_current row, CI run of commit 942a892

The read current is set by the two 200 uA mirror branches, the 10 uA bias and the preamp. The
sequencer is not in it. Standby is leakage alone, and is taken from a transient 1 us after RDEN
falls. The standby bench turns its IBIAS sink off as RDEN falls, and the figure holds only so:
the sink must be off, with the pin left open, while RDEN is low. A sink left on holds the pin
near VSS, and standby then misses the 1 uA stretch limit at ff_hot.

Fuse voltage
------------

An open fuse sits at the clamp ceiling, the highest voltage a fuse sees during a read. The
fuse_voltage bench reads open (1 GOhm), 1 MOhm, 100 kOhm and 10 kOhm fuses at all three settings,
with RDEN rising, a row change and intact-to-open and open-to-intact column changes. The limit is
0.6 V. Figures from the CI run of commit 283cabc, every block extracted:

.. list-table::
   :header-rows: 1

   * - Case
     - Largest fuse voltage
   * - Five corners, 10 uA
     - 0.490 to 0.559 V, greatest at ss_cold
   * - ss, res high, 1.62 V, 125 C
     - 0.546 V
   * - ss, res high, 1.98 V, 125 C, 40 samples
     - 0.528 to 0.580 V
   * - ss, res high, 1.98 V, -40 C
     - 0.587 V; 0.551 to 0.606 V over 40 samples (unmet)
   * - ss, res high, 1.98 V, 8 uA
     - 0.508 V at 125 C, 0.545 V at -40 C
   * - ss, res high, 1.98 V, 12 uA
     - 0.610 V at 125 C, 0.624 V at -40 C (unmet)

The ceiling follows the margin-high sense level, so the open fuse is highest where that level is,
at res high and 1.98 V. It rises with IBIAS, and at 12 uA it is over the limit (What is unmet).

Crossings
---------

Each block's shortest bench was also run once at the crossings of the supply, temperature and
poly ranges that the five corners do not reach (``make crossings``, work tree of commit 8c05116,
no mismatch, extracted core). The margin-high trip spans 3595 to 4444 Ohm there, and its 40
samples at every crossing 3481 to 4613 Ohm (``make margin-high-crossings``). Every figure is within
its limit except two:

- the open fuse at ss, res high, 1.98 V, -40 C is 0.585 V without mismatch and reaches the 0.6 V
  limit over 40 samples (What is unmet).
- ref_select's own block row (its 2 kOhm tap alone, 1700 to 2600 Ohm) reads 2623 and 2701 Ohm at
  the res-high 125 C crossings. The read path's normal trip there is 2517 and 2558 Ohm, inside its
  1 to 4 kOhm.

The crossings record has every figure.

Curves
------

.. figure:: plots/trip_temperature.png

   Read trip against temperature at the three settings, tt, no mismatch (``make plots``, commit
   682c4c9, extracted core). The trip follows the poly's +0.09%/K. The plot predates the
   margin-high centring and was not made again for this design, whose margin-high trip falls
   less with temperature (margin-high window note).

.. figure:: plots/trip_spread.png

   The margin trips over 40 mismatch samples at fs_cold (``make plots``, commit 682c4c9, extracted
   core). The plot predates the margin-high centring and was not made again for this design.

.. figure:: plots/access_time.png

   Access time of the access bench's reads over the five corners (CI run of commit d169b6b,
   extracted core; the CI run of commit 942a892 gave the same values).

.. figure:: plots/preamp_transfer.png

   The preamp's DC transfer at the three sense levels, tt and ff_hot (``make plots``, commit
   682c4c9, extracted preamp and latch). The gain at zero input is 9.45, 10.02 and 10.28 at tt and
   6.03, 8.73 and 9.47 at ff_hot, at 0.08, 0.23 and 0.47 V.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of
the clocked read is an estimate. We take the preamp's input-referred noise from ``.noise`` at
the three sense levels, with the latch in reset as its load, integrated from 1 kHz to 132 MHz
(1/(2 t_CQ) with t_CQ = 3.8 ns). The latch's own noise at its decision is not simulated. The
worst figure is 219 uV rms (ff_hot, 0.47 V), 12% of the offset sigma, which it raises from 1.78
to 1.80 mV. A lone res_generic_po resistor gives exactly 4kTR at every corner, so the kit's poly
makes noise in ngspice (``make noise``, commit 682c4c9, extracted core; noise estimate note).

.. figure:: plots/preamp_noise.png

   Input-referred noise density of the preamp and latch at the three sense levels.

Layout
------

The whole macro is drawn. Each of the eight blocks is drawn by its own Magic script from the
kit's device generators, and layout/efuse_read.tcl places them and joins them with straight,
script-placed wires. The array sits at the top with its FUSE pins on the top edge, the row driver
on its left at the array's 11 um row pitch, and the column mux below it at the 6 um column pitch,
so word lines and bit lines cross the gaps straight on their own metals. The sense core lies
below the mux. The mux's SNF pin sits straight above the SNF clamp, and SNF and SNR reach the
clamps on routes of one layer, width, length and count of cuts (wiring resistance note). Signal
trunks run on metal4 and tracks on metal5, inside a VSS and a VDD ring on metal5. Matched devices
share rows in ABBA order with a dummy at each end, the latch's input pair is a cross-quad, and
the poly taps are unit segments placed symmetrically about the array centre.

The macro is 314 x 297 um (93258 um2). Its LEF abstract is written by Magic from the layout
(``make layout``, build/layout/efuse_read.lef): CLASS BLOCK, every pin on its metal at the edge,
everything else an obstruction. ``signoff run signoff/efuse_macro.toml`` in the CI run of commit
283cabc passes with 0 DRC errors in KLayout and Magic, an LVS match of the whole macro against
ip/efuse_read.spice and its leaves, and the LEF check, and reads the 64-bit pattern right at tt
on the extraction of the whole macro with the wires between the blocks (64 bits, 524.9 uA).

.. list-table::
   :header-rows: 1

   * - Pins
     - Edge
     - Metal
     - Place (um from the lower-left corner)
   * - FUSE0 to FUSE63
     - top
     - metal3, 1.15 um
     - over their columns, x = 40 + 6c + 4.5, 3.0, 1.5 or 0 for rows 0 to 3 (FUSE16r+c)
   * - A4, A5
     - top
     - metal3
     - x = 21.4, 23.8
   * - A0 to A3
     - right
     - metal3
     - y = 206.5, 207.2, 207.9, 208.6
   * - RDEN, CLK, MARGIN0, MARGIN1
     - bottom
     - metal3
     - x = 13.2, 29.8, 38.4, 41.2
   * - IBIAS, DOUT
     - bottom
     - metal4
     - x = 106.0, 114.38
   * - VSS
     - left
     - metal5 ring, 3 um
     - the ring's outer side, x = 0 to 3
   * - VDD
     - left
     - metal4 stub, 3 um, from the inner ring
     - y = 148.5

Each block passes DRC (KLayout and Magic, 0 errors) and LVS in its own configuration, with its
row on the block alone. Figures from the CI run of commit 283cabc, extracted (capacitance only).

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Block row
     - Worst (corner)
   * - bias_mirror
     - 20072
     - i_snf, 90 to 110 uA
     - 108.23 uA (ff_hot)
   * - ref_select
     - 4669
     - r_nom, 1700 to 2600 Ohm
     - 2293.8 Ohm (ss_cold)
   * - preamp
     - 1745
     - gain_low, at least 3
     - 6.03 (ff_hot)
   * - sense_latch
     - 325
     - t_cq, at most 25 ns
     - 3.8 ns (ss_cold)
   * - fuse_array
     - 4422
     - bit-line leakage, at most 0.1 uA
     - 0.0018 uA (ff_hot)
   * - row_driver
     - 884
     - word-line rise into the drawn array, at most 3 ns
     - 1.18 ns (ss_cold)
   * - column_mux
     - 8268
     - on-resistance against ref_select's replica, within 2%
     - -0.0011% (ff_hot)
   * - read_control
     - 815
     - CLK to CLKI with the latch, at most 1 ns
     - 0.35 ns (ss_cold)

bias_mirror is drawn with the margin-high centring. The splitter diode, the centring sink and the
ceiling's tracking copy share one row of 16, 54 and 14 fingers (w=5 l=1), interleaved about a
common centre with a dummy at each end. The splitter and centring sources are more fingers of the
mirror and cascode rows, Rspl is 44 segments of 20 um beside Rclamp (58 tap units), and Cclamp is
four MIM units of 22.6 um a side. A first drawing of the centring without the tracking ceiling
(commit d2395ff) gave trips up to 5417 Ohm over 40 samples at ss_cold on the extracted core. Those
reads sat on the clamp ceiling (failure note on margin-high reads on the ceiling). The
margin-high window note has the trips of the design at every corner and crossing.

The column mux's row compares devices only, because the extraction has no wire resistance. The
wiring of both read branches is matched by hand (wiring resistance note): the fuse branch has 1.8
to 2.6 Ohm more than the reference branch, which moves the normal trip by at most 0.13%. The ends
of the poly taps are not in any simulation and add about a third to every tap (What is unmet).

.. figure:: layout/efuse_read.png

   The whole macro: the array and its FUSE pins at the top, the row driver on its left, the column
   mux below it, and the sense core with read_control, the preamp under the latch, ref_select and
   the bias mirror.

.. figure:: layout/bias_mirror.png

   bias_mirror: the cascode mirror, the clamps, the bleeds, the splitter row, Rclamp and Rspl,
   and the clamp-gate capacitor.

.. figure:: layout/ref_select.png

   ref_select: the three poly taps from unit segments, and the select switches.

.. figure:: layout/preamp.png

   preamp: the lvt input pair in ABBA rows with dummies, its tail, loads and sinks.

.. figure:: layout/sense_latch.png

   sense_latch: the StrongARM latch with its cross-quad input pair, the SR latch and the output buffer.

.. figure:: layout/fuse_array.png

   fuse_array: 4 x 16 access NMOS with their word lines strapped at both ends, bit lines on
   metal2 and the fuse tracks on metal3.

.. figure:: layout/row_driver.png

   row_driver: four decoder and driver slices at the array's row pitch, the address inverters above.

.. figure:: layout/column_mux.png

   column_mux: sixteen TG slices at the array's column pitch, the predecode on their right and the
   common TG below.

.. figure:: layout/read_control.png

   read_control: the enable buffers, the margin decode and the clock gate in one row.

Real-number model
-----------------

model/efuse_read_model.sv has the macro's pins with each fuse as a real resistance. It decides a
read from the DC equations of the two branches, each a Norton source into its path:

.. code-block:: text

   V_SNF = I0_fuse(m) (R + R_series,fuse(m)) / (1 + g_fuse(m) (R + R_series,fuse(m)))
   V_SNR = I0_ref(m) (R_tap(m) + R_series,ref(m)) / (1 + g_ref(m) (R_tap(m) + R_series,ref(m)))
   DOUT  = V_SNF > V_SNR + V_offset

It puts DOUT out t_CQ after the rising CLK edge, and X where RDEN rose less than t_EN before or A
or MARGIN changed less than t_AS before. Its parameters come from block simulations of the
extracted core at the bench's corner, which model/characterise.py runs through signoff for every
bench that uses the model. Each MARGIN code has its own set, taken through read_control's MARGIN
pins. At tt (``signoff sim`` of the model bench, commit fb6aece):

.. list-table::
   :header-rows: 1

   * - MARGIN
     - I0 fuse (uA)
     - g fuse (uS)
     - Series fuse (Ohm)
     - I0 ref (uA)
     - g ref (uS)
     - Series ref (Ohm)
     - Tap (Ohm)
   * - 00, 11
     - 113.09
     - 20.85
     - 82.59
     - 113.13
     - 21.03
     - 82.52
     - 2000.33
   * - 01
     - 163.77
     - 497.3
     - 73.96
     - 163.93
     - 499.4
     - 73.93
     - 500.02
   * - 10
     - 110.56
     - 11.67
     - 96.63
     - 97.98
     - 13.21
     - 96.61
     - 4000.77

The offset is -0.176 mV, t_EN 685 ns, t_AS 15.3 ns (SNF within 10 mV of its level) and t_CQ
3.32 ns. The model's normal trip is within 0.3% of the transistors' at tt (the model_trip_error
row) and within 0.03% at ss_cold and ff_hot; its margin trips are within 1.2% at those corners.
The model note gives each parameter's block simulation.

Scan sequencer
--------------

rtl/efuse_scan.sv (module efuse_scan) scans the 64 addresses at one MARGIN setting against a
64-bit expected map and returns done, pass and the first failing address. It runs from a 100 MHz
clock with a synchronous reset.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clk, rst
     - input
     - 100 MHz clock, synchronous reset (active high); every output is 0 after reset
   * - start
     - input
     - starts a scan while idle
   * - margin[1:0], expected[63:0]
     - input
     - MARGIN of the scan and the expected DOUT of each address
   * - dout
     - input
     - macro DOUT
   * - rden, strobe, address[5:0], margin_out[1:0]
     - output
     - macro RDEN, CLK, A and MARGIN
   * - busy, done, pass, fail_address[5:0]
     - output
     - scan running, scan ended, every address as expected, first failing address

After start, RDEN rises with address 0 and the first strobe comes 104 cycles (1.04 us) later,
304 cycles (3.04 us) before a margin-high scan. Each read places the address, raises the strobe
4 cycles (40 ns) later and samples DOUT 2 cycles (20 ns) after the rising strobe, so a read takes
60 ns and a scan at normal or margin-low 4.84 us. The first strobe comes 266 ns after the 774 ns
wake-up of the CI run of commit 942a892, and before a margin-high scan 40 ns after the 3 us
margin-high t_EN. The 40 ns of setup is more than any read that the access bench times needs
(Read timing). A margin-high scan also reads blown fuses right after intact ones, which that
bench does not time; the row_scan bench reads them right with this setup at tt, and no other
corner was run. A production test repeats each failing scan with the reported bit's expected
value inverted. That repeat must pass, which shows that no other bit fails.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Row
     - Limit
     - Figure
     - Run
   * - model_scan
     - at least 4
     - 4 checks
     - the sequencer around the model in Icarus, tt; CI run of commit 942a892
   * - row_scan
     - at least 4
     - 4 checks
     - the sequencer in Icarus through ngspice's d_cosim against the extracted core, tt, one row
       holding both weak bits (addresses 5 and 12); CI run of commit 942a892
   * - logic_reset
     - at most 0
     - 0 bits
     - Icarus, 19 output bits after reset; CI run of commit 942a892
   * - flow_setup_slack
     - at least 0
     - 1.741 ns
     - stock OpenROAD flow on sky130hd, slow corner (ss, 1.60 V, -40 C), 5% derate; CI run of
       commit 942a892
   * - flow_hold_slack
     - at least 0
     - 0.178 ns
     - the same flow, fast corner (ff, 1.95 V, -40 C)
   * - flow_violations
     - at most 0
     - 0
     - detailed routing of the same flow

The routed sequencer holds 29 flip-flops in 3366 um2 of cells. In row_scan each scan reported the
weak bit's address and each repeat passed; the run took 4.8 CPU-minutes.

What is unmet
-------------

In the CI run of commit 283cabc, with every block drawn and extracted, every row of the locked
specification is met in simulation, on the kit's resistor model, which leaves out the ends of the
poly segments. With those ends (the last item below) the margin-high trip is not shown inside its
3 to 5 kOhm window. The two stretch rows are missed in reads and in a standby that their benches do
not make (the first two items). efuse_read ended SIGNOFF OPEN (not signed off) on the two
fuse-voltage rows below, ref_select_drawn ended SIGNOFF OPEN on its one row, and every other
configuration, the whole macro's among them, ended SIGNOFF PASS. The project's pending list holds:

- access_time_fast (stretch, at most 20 ns): a margin-high read of a blown fuse right after an
  intact one, with MARGIN held at 10, reads wrong with the 10.4 ns t_AS and needs more setup and a
  longer access than any read that the access bench times. That bench makes no such read, so no
  run of this design gives its access time (Read timing).
- standby_current (stretch, at most 1 uA at ff_hot): met only with the IBIAS sink off while RDEN
  is low, as the standby bench has it. A sink left on holds the pin near VSS, and standby then
  misses the limit; no bench of this design runs that case (Supply current).

- the open fuse with 12 uA out of IBIAS at ss, res high, 1.98 V: 0.624 V at -40 C and 0.610 V at
  125 C against 0.6 V. The margin-high sense level of a fuse at the trip follows IBIAS and is
  0.551 V there at 125 C, so the open fuse, which sits above it, cannot stay under 0.6 V with read
  currents that follow IBIAS (margin-high window note).
- the open fuse over 40 samples at ss, res high, 1.98 V, -40 C: 0.551 to 0.606 V, 4 samples over
  0.6 V. The ceiling that keeps the 1.62 V margin-high reads off it is 20 to 25 mV higher at
  1.98 V, and VCLAMP's mismatch sigma is 13 to 14 mV.
- ref_select's own block row at the res-high 125 C crossings, 2623 and 2701 Ohm against its
  2600 Ohm, a block window set for the five corners.
- the 2 kOhm tap as drawn, on Magic's resistance extraction: 2705.5 to 3021.0 Ohm over tt,
  ss_cold and ff_hot against the block row's 1700 to 2600 Ohm. Every poly segment's ends (a row of
  licon cuts and about 2 um of plain poly beyond the body) and the links between segments add
  about a third to every tap, and Rclamp and Rspl are built of the same segments. The kit's
  resistor model and the capacitance extraction leave them out, so every trip and the clamp
  ceiling of silicon would sit about a third above the figures here until the segments are sized
  for their ends (failure note on the reference taps, wiring resistance note).

The 256-bit array with redundancy and a program path is not part of this IP.

Real-number model
=================

The model (model/efuse_read_model.sv, module efuse_read_model) has the macro's pins, with each
fuse given as a real resistance in Ohm. It decides a read with the DC equations of the two
branches at the rising CLK edge and puts the result on DOUT t_CQ later. Its parameters are one
set a corner, written by model/characterise.py from block simulations and read at time 0 from
the file named by ``+model_params=``. A missing plusarg, file or parameter, a garbled line or a
parameter given twice stops the simulation with ``$fatal``.

Equations
---------

For a read of bit A at MARGIN code m, with R = FUSE[A]:

.. code-block:: text

   fuse path       R_F   = R + R_series,fuse(m)
   reference path  R_R   = R_tap(m) + R_series,ref(m)
   fuse branch     V_SNF = I0_fuse(m) R_F / (1 + g_fuse(m) R_F)
   ref branch      V_SNR = I0_ref(m) R_R / (1 + g_ref(m) R_R)
   decision        DOUT  = V_SNF > V_SNR + V_offset

Each branch is a Norton source, a current less a conductance times the sense-node voltage, into
its path. The series parts are the common TG, the column TG and the access NMOS on the fuse side
and their replicas behind the select TG on the reference side. The two branches differ at
margin-high, where SEL_HI switches the centring bleed of bias_mirror onto SNR, so the reference
current is about 0.88 of the fuse current there at tt. Every code has its own set, because the
sense level (0.07 V at margin-low to 0.38 V at margin-high at tt) moves the bleeds and the TGs.

Timing
------

.. list-table::
   :header-rows: 1

   * - At a rising CLK edge
     - DOUT, t_CQ after the edge
   * - RDEN low
     - 0 (standby)
   * - RDEN rose less than t_EN before, or A or MARGIN changed less than t_AS before
     - X
   * - RDEN, A or MARGIN unknown
     - X
   * - otherwise
     - the decision, held until t_CQ after the next rising edge

DOUT is X from time 0 until t_CQ after the first edge. RDEN high or an input set at time 0 counts as a
change at time 0.

Parameters and their block simulations
--------------------------------------

The command bench ``model`` of signoff/efuse_read.toml lists all eight blocks in ``cell``, so its
decks include the corner's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. bias_mirror, ref_select,
preamp and sense_latch are then simulated from Magic's extraction with merged fingers, the other
blocks from their schematics. Every pin is driven through 500 Ohm with 0.2 ns edges, and the
MARGIN code always reaches the core through read_control's MARGIN0 and MARGIN1 pins, so a slip in
its decode moves the taps and currents that the model uses.

.. list-table::
   :header-rows: 1

   * - Parameter (code m)
     - Unit
     - Block simulation
   * - fuse_current_m, fuse_conductance_m
     - A, S
     - Operating points of read_control, bias_mirror, ref_select, preamp, sense_latch, column_mux, row_driver and fuse_array with the fuse at address 0. The fuse current is the fuse's voltage over its resistance. Two fuses 3% either side of the one that brings SNF to SNR give the Norton line.
   * - fuse_series_m
     - Ohm
     - The same points: SNF less the fuse's top, over the fuse current.
   * - ref_current_m, ref_conductance_m
     - A, S
     - A second read_control and bias_mirror on the same MARGIN pins, SNR on a resistor 3% either side of the reference path's resistance and on the preamp.
   * - tap_m, ref_series_m
     - Ohm
     - The first copy's real reference path carries the Norton current at its own SNR level. The tap is the conducting tap's top node over that current and the series part is the rest of SNR. Exactly one tap must conduct.
   * - offset
     - V
     - The offset row's search (bench/offset.sp) on read_control, bias_mirror, preamp and sense_latch at 0.23 V, 8 halvings between -15 and +15 mV.
   * - t_en
     - s
     - The core with one column path, RDEN rising: RDEN to SNR within 1% of its level, the wake-up row's measure.
   * - t_as
     - s
     - The core with column_mux, row_driver and fuse_array, addresses stepping between 200 Ohm and 10 kOhm fuses (a column change each way and a row change): the worst time from the address edge to SNF staying within 10 mV of its level. SNF must hold that level to a quarter of the band for the last 5 ns before the next step.
   * - t_cq
     - s
     - CLK pin through read_control to DOUT, with sense_latch behind the preamp at 0.23 V and a 10 mV difference of either sign, the worst of the two signs.

The Norton points are centred on each code's reference level. The first pass puts the reference
load at the specification's tap and the fuse at 0.8 of it. Later passes centre both on the level
from the previous fit, until both branches' points lie either side of the reference level, in 4
passes at most. One fit cannot serve all codes, because the sources are far from linear between
their levels. At tt the fuse branch carries 108 uA at the normal level and 128 uA at the
margin-low level. The runs below needed 2 passes at each corner.

The bench
---------

The bench runs characterise.py, then a trip search on the model in Icarus (model/trip_tb.sv,
12 halvings from 800 to 5000 Ohm at MARGIN 00, one fuse read at a time) and the transistor search
of the trip_normal row, bench/trip_normal.sp with signoff's cells in place of the ip/ files. It
prints model_trip_ohm, transistor_trip_ohm and trip_error_pct, the difference over the transistor
trip. The model_trip_error row holds it to 10% at tt.

Results
-------

All figures below come from the model against the extracted core, from
``signoff sim signoff/efuse_read.toml model --corner CORNER --out build/model_CORNER`` on commit
fb6aece, without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model trip (Ohm)
     - Transistor trip (Ohm)
     - trip_error_pct
     - Simulation CPU (s)
   * - tt
     - 1998.17
     - 2003.81
     - 0.282
     - 26.5
   * - ss_cold
     - 2201.20
     - 2200.68
     - 0.023
     - 25.7
   * - ff_hot
     - 1893.58
     - 1893.07
     - 0.027
     - 19.9

The characterisation took 16 to 21 CPU-s of that. The whole ``signoff sim`` at tt took 32 s of
wall time and 32 CPU-s, with one other simulation running beside it.

Parameters at tt:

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
   * - 00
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
   * - 11
     - 113.09
     - 20.85
     - 82.59
     - 113.13
     - 21.03
     - 82.52
     - 2000.33

At tt the offset is -0.176 mV, t_EN 685 ns, t_AS 15.3 ns and t_CQ 3.32 ns. At ss_cold they are
-0.176 mV, 773 ns, 17.5 ns and 3.88 ns, and at ff_hot 0.059 mV, 673 ns, 14.7 ns and 3.35 ns.
t_AS is set by the rise to a blown level, where the branch current alone charges SNF and the bit
line.

The margin trips are not a row. We ran the model's search at codes 01 and 10 (model/trip_tb.sv,
200 to 10000 Ohm in 14 halvings, on each corner's parameter file above) against the trip_low and
trip_high decks without mismatch (``signoff sim signoff/efuse_read.toml trip_low --corner CORNER
--samples 0``, on the same commit):

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin-low, model / transistor (Ohm)
     - Margin-high, model / transistor (Ohm)
   * - tt
     - 498.2 / 504.0
     - 3490.7 / 3497.0
   * - ss_cold
     - 546.0 / 549.2
     - 3832.2 / 3833.3
   * - ff_hot
     - 476.6 / 477.4
     - 3302.3 / 3304.2

The model misses by 1.2% at most, at margin-low at tt, where the sense difference is smallest.

Scan sequencer
==============

The sequencer is the production tester's view of the margin-read mode. It holds MARGIN at one
setting, reads the 64 addresses of efuse_read in turn, compares each DOUT with a 64-bit expected
map on pins, and returns a pass flag and the first address that did not read as expected. It is
written in SystemVerilog (rtl/efuse_scan.sv, module efuse_scan), runs from one 100 MHz clock and
has a synchronous, active-high reset that defines every output.

Interface
---------

============== ========= ======================================================================
Port           Direction Function
============== ========= ======================================================================
clk            input     100 MHz clock
rst            input     synchronous reset, active high
start          input     a scan starts on the first rising clock edge with start high while idle
margin[1:0]    input     MARGIN setting of the scan, taken when it starts
expected[63:0] input     expected DOUT of each address (1 for a blown fuse)
dout           input     macro DOUT
rden           output    macro RDEN, high for the whole scan
strobe         output    macro CLK
address[5:0]   output    macro A
margin_out     output    macro MARGIN, held for the whole scan
busy           output    high while a scan runs
done           output    high once a scan has ended, until the next start
pass           output    every address read as expected (valid with done)
fail_address   output    first address that did not read as expected (0 when pass is high)
============== ========= ======================================================================

After reset every output is 0. A start while a scan runs is ignored, and a start held high
starts the next scan on the cycle after done rises.

Read cycle
----------

The counts are parameters of the module. The margins below are against the figures of the
extracted core in the CI run of commit d169b6b.

========= ========= ====== ==================================================================
Count     Default   Time   Margin
========= ========= ====== ==================================================================
T_EN      100       1 us   rden and address 0 come up together, and the first strobe rises
                           T_EN + T_AS = 104 cycles (1.04 us) later, 266 ns above the 774 ns
                           wake-up at ss_cold and 40 ns above the 1 us t_EN budget
T_EN_HIGH 300       3 us   the same before a margin-high scan, whose first strobe rises
                           3.04 us after rden, against the 3 us margin-high t_EN (clamp gate
                           settled in at most 2180 ns, first_read bench, extracted core)
T_AS      4         40 ns  address to rising strobe, against an access time of at most
                           13.2 ns for normal reads; every 10 MHz deck reads with 35 ns.
                           A margin-high read of a blown fuse right after an intact one
                           is slower and is not timed; row_scan reads it right at tt
T_CQ      2         20 ns  rising strobe to the dout sample, against a latch t_CQ of at most
                           3.8 ns
========= ========= ====== ==================================================================

Each read places the address with strobe low, raises strobe T_AS cycles later, and samples dout
T_CQ cycles after that. The edge that samples dout also drops strobe and places the next address,
so a read takes 6 cycles and DOUT is held by the macro until the next rising strobe. After the
sample of address 63, rden falls and done rises, 484 cycles (4.84 us) after the edge that took
start. A mismatch clears pass and latches the address only while pass is still high, so later
failures never overwrite the first.

The sequencer compares dout with the case inequality !==, so an unknown dout (X or Z) counts as a
failure in simulation, and synthesis builds it as an ordinary inequality. The scan benches still
count unknown samples, which point at a read's timing rather than at a fuse.

Checks
------

Pass and first-fail cannot show that no other bit fails. A scan that misreads a second bit, or
one that stops at the first failure, returns the same two outputs as a correct scan. Every scan
that reports a failure is therefore repeated with only the reported bit's expected value
inverted, and the repeat must pass over all 64 addresses. The model_scan and row_scan benches
count that repeat as the second check of each margin setting, so the four expectations are:

- margin-low scan fails, at the address of the 1 kOhm intact bit;
- the margin-low repeat with that bit inverted passes;
- margin-high scan fails, at the address of the 2.5 kOhm blown bit;
- the margin-high repeat with that bit inverted passes.

The fuse map of model_scan has intact fuses of 50 to 200 Ohm and blown fuses of 10 kOhm and
more, with the 1 kOhm intact bit at address 6 and the 2.5 kOhm blown bit at address 11, both in
row 0. A check is met only if its scan reads the 64 addresses in order with the scan's MARGIN,
every sampled dout is known, and done rises within 2000 cycles. The bench prints one line per
check and expectations_met.

Benches
-------

========================= ======================== ====================================================
Bench                     Runner                   What it runs
========================= ======================== ====================================================
model_scan                rtl/tb/model_scan.py     the model's characterisation (model/characterise.py),
                                                   then Icarus with rtl/tb/model_scan_tb.sv around
                                                   model/efuse_read_model.sv
logic_reset               rtl/tb/logic_reset.py    Icarus with rtl/tb/logic_reset_tb.sv: four cycles of
                                                   reset and one idle cycle with every input driven,
                                                   then the unknown output bits are counted
flow                      flow/run_flow.py         the stock OpenROAD flow on sky130hd (flow/config.mk,
                                                   flow/constraint.sdc) into the run folder
========================= ======================== ====================================================

Each is a command bench of signoff/efuse_read.toml and runs once, at tt. Without SIGNOFF_DIR
the runners work in build/standalone/ and build/flow/standalone/. model_scan takes two settings
for runs before the model exists: MODEL_SOURCE names another model source and MODEL_PARAMS a
parameter file, which skips the characterisation. The signed-off bench sets neither.
tests/cases/efuse_read_model_standin.sv is such a stand-in (DOUT = FUSE[A] > trip(MARGIN)
with trips of 500, 2000 and 4000 Ohm and the same timing checks), used by the tests:

.. code-block:: sh

   MODEL_SOURCE=$PWD/tests/cases/efuse_read_model_standin.sv \
   MODEL_PARAMS=$PWD/tests/cases/standin_model_params.txt python3 rtl/tb/model_scan.py

Flow
----

The flow runs synthesis to the final report with the kit's slow (ss, 1.60 V, -40 C) and fast
(ff, 1.95 V, -40 C) Liberty, because at 1.6 V the cells are slower cold than hot. It repairs
hold with a 0.1 ns margin. The SDC sets a 10 ns clock with 0.1 ns of uncertainty and 5% early
and late derates. The input and output delays are those of a tester at the pins, referred to the
clock pin:

- every input (dout too) arrives 1 ns to 3 ns after the clock edge, driven by a buf_2;
- every output is sampled with 2 ns of setup and 0.5 ns of hold, into 20 fF.

dout is held to the same 3 ns, which is stricter than the read cycle, since the macro has two
periods from the rising strobe. The script adds a report of its own to the final report's
OpenROAD run (routed parasitics, both corners loaded), with the worst setup and hold slack of each
corner, and takes the worst of them. The route violations are those of the detailed router's
last report, which must agree with the count in its log.

Results
-------

The figures below come from ``signoff sim`` of each bench on commit f6ed3fa, once, at tt. The
model is characterised from the extracted core at tt; the flow's figures are those of its routed
layout, with the flow's own extraction of the routing.

========================== ========== ============ ===================================================
Row                        Limit      Figure       Run
========================== ========== ============ ===================================================
model_scan                 at least 4 4 checks     the real-number model; weak bits at 6 and 11
row_scan                   at least 4 4 checks     transistors through d_cosim; weak bits at 5 and 12
logic_reset                at most 0  0 bits       Icarus, 19 output bits after reset
flow_setup_slack           at least 0 1.741 ns     slow corner
flow_hold_slack            at least 0 0.178 ns     fast corner
flow_violations            at most 0  0            detailed routing
========================== ========== ============ ===================================================

The routed block holds 29 flip-flops in 3366 um2 of cells (60% of its 5642 um2 core). The hold
repair after clock tree synthesis found 19 endpoints short of hold and inserted 18 buffers. The
flow took 69 s of wall time and 90 s of CPU time on two threads (with logic_reset beside it).

Row scan
--------

row_scan (bench/row_scan.sp) runs the sequencer in Icarus
through ngspice's d_cosim against the whole read path, with the drawn core from its extraction.
A tester program (bench/row_scan_tester.sv) around the sequencer runs the four scans of the
checks above, the repeats with the bit that the sequencer reported, and puts out one bit for each
check met. The clock, reset and DOUT enter Icarus through one input vector of bridges, and RDEN,
CLK, A, MARGIN and the check bits leave through one output vector of bridges with 0.2 ns edges,
each macro pin through the bench's 500 Ohm. The bias sink follows RDEN, because the sequencer drops
RDEN between scans and a fixed 10 uA sink would then pull the opened IBIAS pin far below ground.
The fuse map is the read bench's pattern with the 1 kOhm intact bit at address 5 and the
2.5 kOhm blown bit at address 12, both in row 0. The run covers 20 us and took 4.8 CPU-minutes.

Fault
-----

tests/faults/fail_address_off_by_one.patch latches the address after the first failing one.
Both scans then name the wrong bit and both repeats still fail at the weak bit. A fault that lets
later failures overwrite the first address would not serve, because the map fails exactly one
bit per setting (design review, case F2).

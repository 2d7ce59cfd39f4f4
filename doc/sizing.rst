Sizing record
=============

The sizer varies the preamp's input pair (W, L), the mirror length (every VBP-gated PMOS, the
cascode bias at 2.5 times) and the clamps (W, L, with the clamp-gate replica at 1/8 of the clamp
width). A candidate is scored with weighted and clipped constraint penalties (Joint Optimization
of Sizing and Layout for AMS Designs, section 2.1, equation 2) in sizing/score.py: the objective is
the access time at tt, and the constraints are the normal trip within 60 Ohm of 2 kOhm and the
20 ns stretch access time at tt, the margin-high trip between 3200 and 4800 Ohm and the fuse
voltage at most 0.58 V at sf_hot and at ss, res high, 1.62 V, 125 C. The corner constraints were
added because the first sizer, scored at tt only, chose clamps that widened the margin-high spread
at sf_hot.

Schematic stage
---------------

``make size`` (sizing/size.py --first 5 --rounds 1 --per-round 4 --jobs 3, candidate seed 7,
ngspice seed 1) ran 9 candidates on the design with the margin-high centring at 2.5 bleed units
and Rclamp at 32 tap units: 18 min of wall time, 40 CPU-minutes (the work tree of commit 35f6893 before candidate 5's sizes
were written into ip/, with the KLU solver). Every figure is in sizing/results.csv. Candidate 0 holds the sizes then in ip/
(mirror L 1.25, clamps w=96 l=0.35) and scored 0.264. With the new centring every candidate
keeps its margin-high trip inside 3.2 to 4.8 kOhm and its fuse voltage under 0.58 V at both
corners, so the access time at tt orders them. The best, candidate 5 (mirror L 1, clamps w=96
l=0.35), scored 0.252: access 10.07 ns, fuse voltage 0.572 V at the res-high crossing.

An earlier run of the same command on the design before the centring change (commit f146ce2, 10
candidates, seed 7, jobs 4) had found candidate 4 of that run (mirror L 1.25) best at 0.279,
because the fuse voltage at the crossing (0.579 to 0.598 V) then set the score; that run's
results were replaced by this one.

Layout stage
------------

``make size-layout COUNT=4 SIZE_JOBS=3`` drew the four best schematic candidates with the block
scripts in layout/, each into its own folder with its own sized schematic, extracted them with
``signoff extract`` through sizing/layout_stage.toml (one ``-D cand=N``, --out and --to a
candidate), merged each transistor's fingers as ``make layout`` does for the sign-off runs, and
ran every deck and corner of the schematic stage on the extracted core: trip_normal and access at
tt, trip_high and fuse_voltage at sf_hot and at the res-high 125 C crossing. 8 min of wall time,
17 CPU-minutes. Results are in sizing/results_layout.csv.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Sizes (mirror L, clamp W / L)
     - Access at tt, schematic / extracted (ns)
     - Fuse voltage at the crossing, schematic / extracted (V)
     - Score, schematic / extracted
   * - 5
     - 1, 96 / 0.35
     - 10.07 / 12.01
     - 0.5722 / 0.5718
     - 0.2518 / 0.3002
   * - 0
     - 1.25, 96 / 0.35
     - 10.55 / 12.14
     - 0.5644 / 0.5642
     - 0.2638 / 0.3036
   * - 8
     - 1.25, 128 / 0.35
     - 10.88 / 13.03
     - 0.5640 / 0.5634
     - 0.2720 / 0.3258
   * - 6
     - 1.25, 96 / 0.5
     - 10.88 / 12.61
     - 0.5649 / 0.5643
     - 0.2721 / 0.3153

The pair is 70 / 1.5 in all four. The normal trip is within 4 Ohm of 2 kOhm, the margin-high
trip at sf_hot 3837 to 3850 Ohm and at the crossing 4444 to 4453 Ohm (no mismatch) in every case.

- Schematic optimum: candidate 5. Extracted optimum: candidate 5, 0.0034 ahead of candidate 0.
- Gap, extracted optimum less schematic optimum (the same candidate): score +0.048, access
  +1.94 ns (t_AS -2.38 ns, t_CQ +4.32 ns: the least access falls at another clock placement),
  normal trip +0.01 Ohm, margin-high trip -4 Ohm at both corners, fuse voltage -0.8 and -0.3 mV.
  The schematic optimum ranks first of the four extracted candidates.
- The extraction adds 1.6 to 2.2 ns of access time to every candidate. The advantage of candidate 5
  over candidate 0 (0.14 ns extracted) is less than the access search's step (0.31 ns), so the
  two are equal within the bench's resolution; the sizer's order stands.

ip/ and layout/ hold candidate 5, the extracted optimum (mirror L 1: every VBP-gated PMOS of
bias_mirror and preamp at l=1, the cascode bias at 2.5).

The corner constraints use figures without mismatch. The margin-high spread at the crossing comes
from the 40-sample rows of the CI run on the extracted core (margin-high window note); before the
centring change one of 40 samples had crossed 5 kOhm there (failure note on the margin-high tail),
which the sizer, scoring without mismatch, could not see.

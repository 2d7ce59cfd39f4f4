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

``make size`` (sizing/size.py --first 5 --rounds 1 --per-round 4 --jobs 4, seed 7) ran 10
candidates, about 5.5 CPU-minutes each. Every figure is in sizing/results.csv. The fuse voltage
at the crossing sets the score: candidate 0, the sizes then in ip/ (mirror L 1, clamps w=128
l=0.5), reached 0.598 V there and scored 1.172. The best, candidate 4 (mirror L 1.25, clamps w=96
l=0.35), reached 0.579 V and scored 0.279.

Layout stage
------------

``make size-layout COUNT=4 SIZE_JOBS=3`` drew the four best schematic candidates with
layout/core.tcl, each into its own folder with its own sized schematic, extracted them with
``signoff extract`` through sizing/layout_stage.toml (one ``-D cand=N``, --out and --to a
candidate), and ran trip_normal and access at tt on the extracted core. Results are in
sizing/results_layout.csv.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Sizes (mirror L, clamp W / L)
     - Access at tt, schematic / extracted (ns)
     - Score at tt, schematic / extracted
     - Full schematic score (with the corners)
   * - 4
     - 1.25, 96 / 0.35
     - 11.17 / 13.04
     - 0.2793 / 0.3260
     - 0.279
   * - 6
     - 1, 96 / 0.35
     - 11.17 / 12.97
     - 0.2793 / 0.3242
     - 0.661
   * - 7
     - 1.25, 96 / 0.5
     - 11.68 / 13.74
     - 0.2919 / 0.3434
     - 0.316
   * - 9
     - 1.25, 128 / 0.35
     - 11.68 / 13.74
     - 0.2919 / 0.3434
     - 0.534

The pair is 70 / 1.5 in all four, and the normal trip is within 4 Ohm of 2 kOhm in every case.

- Schematic optimum: candidate 4. Extracted optimum at tt: candidate 6, 0.0018 better than
  candidate 4 (71 ps of access).
- Gap, extracted optimum less schematic optimum: score +0.045, access +1.80 ns (t_AS +1.24 ns,
  t_CQ +0.55 ns), normal trip -4 Ohm. The schematic optimum ranks second of the four extracted
  candidates.
- The extraction adds 1.8 to 2.1 ns of access time to every candidate, mostly in the setup, so it
  does not reorder them by more than the search's step.

The layout stage runs only the tt benches on the extracted core, so its score holds no corner
constraint. Candidate 6 misses the crossing's fuse-voltage constraint by 9 mV more than candidate 4
on the schematic (0.588 against 0.579 V), which its schematic-stage score (0.661 against 0.279)
shows. With those corner penalties added to the extracted tt score, candidate 4 is best (about
0.33 against 0.71), so ip/ and layout/ hold candidate 4. Running the corner benches on the
extracted candidates as well is left open (signoff/pending, sizer_layout_corners).

The layout stage drew candidate 4 with a clamp-gate replica of 3 fingers, which later showed metal3
spacing errors in DRC (failure note on the replica's finger count). The design now draws the same
replica width in 4 fingers; the extracted figures above are from the 3-finger drawing.

The corner constraints use figures without mismatch. In the CI run of commit f146ce2 the margin-high
trip at the res-high, 125 C crossing spread over 4617 to 5076 Ohm with 40 samples on the extracted
core, one sample over the limit, where the schematic before the optimum spread over 4567 to 4805
Ohm. The shorter clamps match worse, which the sizer did not see. A mismatch constraint at that
corner belongs in the next round of the sizer.

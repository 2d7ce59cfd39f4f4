Preamp gain 2.07 at margin-low, fast and hot at low supply
=========================================================

Seen with signoff sim preamp_gain at ff_hot with vdd=1.62: gain_low 2.07 against the project's
3 (3.08 at 1.98 V).

Cause. With the inputs near 0.08 V the pair's source sits about 0.59 V higher, while the diode
loads hold the outputs near 0.49 V, so the pair keeps 0.18 V of VSD and leaves saturation. At
1.62 V the pair's body effect is smaller than at 1.98 V, so its VSG and its drain room are smaller
still. Wider diode loads (w=8 and w=12) raised that case to 2.5 and 2.6 in signoff sim on scratch variants (schematic, not committed) but cost gain at every
other corner; a longer pair (w=52 l=2, w=35 l=3) lost gain everywhere.

Fix. A cross-coupled lvt pair at half the diode width in parallel with the diode loads cancels
half of their conductance. The gain doubles at every corner and is 3.86 at that crossing (CI run of f146ce2, extracted preamp), kept as
the project row preamp_gain_margin_low_fast_low_supply.

Offset record
=============

The offset bench drives the preamp and the latch through 2 kOhm from two bench sources, with
the bias mirror's sense nodes on 2 kOhm loads, and searches the input difference at which DOUT
changes (8 halvings from plus and minus 15 mV). The input level is the deck parameter level. The
offset_sigma row runs it at the normal sense level, 0.23 V. The margin levels were run by hand,
once, with 40 mismatch samples, because the preamp's headroom is tightest there (R1 and C1).

All figures are schematic, from ``signoff sim signoff/efuse_read.toml offset --samples 40
--corner CORNER --at level=LEVEL``, on the sizes now in ip/.

.. list-table::
   :header-rows: 1

   * - Input level
     - Corner
     - Sigma of 40 samples (mV)
     - Why this corner
   * - 0.08 V (margin-low)
     - tt
     - 1.84
     - reference
   * - 0.08 V (margin-low)
     - ff_hot
     - 2.66
     - lowest preamp gain (3.08), pair closest to triode
   * - 0.08 V (margin-low)
     - sf_hot
     - 1.85
     - slow NMOS loads, fast pair
   * - 0.47 V (margin-high)
     - tt
     - 1.76
     - reference
   * - 0.47 V (margin-high)
     - ss_cold
     - 1.72
     - least tail headroom
   * - 0.47 V (margin-high)
     - fs_cold
     - 1.73
     - least tail headroom with a fast pair

Every figure is under the 3 mV of the offset_sigma row, although that row is held at 0.23 V
only. The margin-low level at ff_hot comes closest, because the gain there is 3.08 and the latch
offset divided by it is no longer small. The 40-sample estimate of a sigma scatters by about 11%.

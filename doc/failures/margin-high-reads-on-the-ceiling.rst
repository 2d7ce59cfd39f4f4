Margin-high reads on the clamp ceiling at -40 C
===============================================

Seen once the margin-high centring had moved to the bias-fed splitter (commit cf48165). Without
mismatch every margin-high trip was inside 3.5 to 4.5 kOhm, but at -40 C and at tt the reference
side sat on the clamp ceiling. Lifting the ceiling out of the way (Rclamp made 2000 um long in a
scratch copy) moved the trips down by 82 to 156 Ohm: 3727 against 3882 Ohm at fs, res low, 1.62 V,
-40 C, 4051 against 4157 Ohm at fs_cold and 3956 against 4038 Ohm at tt, while ss, res high, 125 C
stayed at 4444 Ohm. A read on the ceiling turns VCLAMP's mismatch into trip mismatch. With the
first tracking copy (8 fingers, Rclamp 42 units) the 40 samples at ss_cold spread from 4178 to
5006 Ohm, sigma 173 Ohm, against 4178 to 4600 Ohm, sigma 88 Ohm, with the ceiling lifted. All of
these are signoff sim runs of trip_high on the schematic.

Cause
-----

The centring gives the reference tap about 123 - 3.4 x I_M uA at margin-high, so the margin-high
sense level falls less with temperature than the tap alone. The ceiling was still 25 uA times a
poly resistor plus a VGS, which follows the tap and not the centring. Taking the open fuse as the
measure of the ceiling (clamp operating point, schematic, 1.62 V), it sat 62 mV above the margin-high
sense level at ss, res high, 125 C and 3 mV above it at ss_cold (0.478 V against 0.475 V).

Fix
---

The replica loses a copy of the splitter diode current (XMcl_trk, 14 of the diode's 16 fingers),
and Rclamp is 58 tap units. The open fuse then sits 48 to 138 mV above the margin-high sense
level at every corner and crossing at 1.62 V, least at ss, res high, 125 C. On the
schematic the 40 samples at ss_cold span 4182 to 4596 Ohm, sigma 87 Ohm, the same as with the
ceiling lifted. On the extracted core the 40 samples at every crossing of the crossings record
span 3481 to 4613 Ohm (``make margin-high-crossings``).

The ceiling still moves by 20 to 25 mV between 1.62 and 1.98 V, so the step that keeps the 1.62 V
reads off the ceiling puts the open fuse at 1.98 V close to 0.6 V (margin-high window note).

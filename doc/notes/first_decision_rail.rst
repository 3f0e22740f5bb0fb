The sign decision failed at ss_cold
===================================

Seen in
   The cal bench at ss_cold: three of eight mismatch samples ended at code
   -0 with 464, 588 and 2024 uV left, all with a positive untrimmed offset.
   The other corners calibrated every sample.

Cause
   During the eight cycles of settling the loop was open with both gates at
   vref, so the output integrated the offset into a rail and stayed there
   for 2 us. The preset of the sign decision, one cycle long, then brought
   out only to 1.30 V of 1.50 V, and after its release the output first
   fell to 0.13 V before the offset turned it. The sign seen at the strobe
   came from this recovery rather than from the offset. Later presets start
   from a rail too but settle within the cycle; the long stay at the rail
   left the second stage further from its balance point.

Fix
   The logic holds pre high through the settling cycles, so the amplifier
   settles as a follower and the first decision starts from the same point
   as every other. All eight samples at ss_cold then met the offset row,
   47 to 86 uV with the decision noise (``signoff sim signoff/islet.toml cal
   --corner ss_cold``, schematic).

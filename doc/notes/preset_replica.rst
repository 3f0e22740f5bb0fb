A replica-set gate level cannot preset the output stage
=======================================================

Seen in
   The sizing of islet_stage2, by hand analysis before simulation.

Cause
   The preset first tied out to vref and x to a level taken from a diode
   replica of the output device. With the Miller capacitor open the output
   stage has a gain of about 50 into 10 pF. A replica matched to 5 % leaves
   an error of several mV at x, which moves out by a few hundred mV within
   the 1.25 us integration. A residual of LSB/2 moves it by only about
   0.15 V, so the replica's own offset would decide every bit.

Fix
   The preset closes the follower for one cycle (out to the inverting gate,
   Cc in), which brings x to the level at which the output stage balances
   with out near vref. When the preset ends, the inverting gate returns to
   vref and the amplifier integrates its own residual offset from there.

The output-stage gate rises above the supply at each preset
===========================================================

Seen in
   The cal runs at every corner. When a decision has driven out to a rail,
   the preset switches the Miller plate from vref to out, and Cc carries
   that step into the output-stage gate x. At ff_hot (sample 70007 of seed
   7, extracted pair and trim) x rises to 4.02 V at vdd = 3.6 V after the
   decisions that end with out near 3.4 V, and the drain junctions of the
   PMOS devices on x (MPCR and MXP) are forward biased by 0.42 V for a few
   ns.

Cause
   During a decision the plate is held at vref while out integrates, so
   the plate's step at the preset is the whole excursion of out. x sits at
   about 2.9 V, where the output device balances, and takes some 75 % of
   the step.

Resolution
   The decision is not moved, as a run with and without those junctions
   shows. The same sample was run twice from its run folder of commit 611236d: once
   as drawn, and once with the drain junctions of MPCR and MXP set to
   1e-18 m2 and 1 um (ad and pd, with as and ps at the kit's own values),
   which leaves x with no junction to forward-bias. x peaked at 4.024 V and
   4.025 V, so the junction does not clamp it, and both runs ended at code
   -7 with the same decision at all eight strobes. The output at the
   strobes of the last four decisions differed by 40.4, 39.3, 39.6 and
   43.5 mV, a constant shift whatever excursion came before each preset.
   That shift is the reverse leakage of the same junctions into the
   high-impedance node x at 85 C during the integration, about 17 uV at the
   input, which normal operation sees as well and which the transient
   offsets of the two runs show (45.3 and 28.3 uV at the same code). The
   follower settles x within the one-cycle preset, so what happens to it in
   the first ns of the preset does not reach the decision.

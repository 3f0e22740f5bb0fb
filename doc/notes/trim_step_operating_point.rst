The trim step bench found no operating point at ss_cold
=======================================================

Seen in
   The sign-off run of commit a76fcfb (``make test``), the first with all
   six leaves extracted. The trim step bench (``benches/trim_step.sp``)
   steps the code of the whole analog level, closed as a follower, through
   0, 15, 16, 31, 32, 63 and 64 of both signs and takes an operating point
   at each. In 6 of the 8 mismatch samples at ss_cold one of these
   operating points failed ("Transient op failed, timestep too small"),
   after several codes had converged: at code 63 in sample 1, code 64 in
   sample 2, code 16 in sample 4. The 18 runs that completed at tt,
   ss_cold and ff_hot gave step errors of 1.5 to 19.1 uV at the carry to
   16 and 2.0 to 27.7 uV at the carry to 32, against 35 uV. Every
   completed run took 107 to 219 s, against about a minute with four
   leaves on their schematics.

What was tried
   The same bench with islet_bias on its schematic and the other five
   leaves extracted (``signoff sim`` with 8 samples at ss_cold) failed in 3
   of 8 samples, other draws because the netlist order changes the draw.
   The cause is therefore not the bias cell's new vbp boost alone. The
   failing nodes in the last iteration are NaN throughout, and the rppd
   models report terminal voltages beyond their range during the failed
   iterations, which is what a diverging Newton step does and says nothing
   of the cause.

Open
   The cause is not found yet. The two rows stand in signoff/pending with
   these figures. The next step is to save the last converged operating
   point of a failing sample and start the failing code from it, to see
   whether the follower has a second solution at ss_cold or the solve
   itself diverges.

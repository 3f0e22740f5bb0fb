A cal run stopped at the last strobe
====================================

Seen in
   The cal bench at ff_hot with the mismatch draw of seed 7 (``signoff sim
   signoff/islet.toml cal --corner ff_hot --samples 8 --seed 7``, commit
   b4dbcfa): sample 70005 stopped with "Timestep too small" at 17.127 us, at
   the rising edge of the last strobe. The other seven gave 48.7 to 96.9 uV.

Cause
   The latch of islet_comp reset its inner nodes x1 and x2 (between the
   input devices and the cross-coupled NMOS) with PMOS switches of their
   own, M15 and M16, gated by strobe. As strobe rose, the channel charge of
   these switches went into nodes of a few fF and lifted x1 and x2 to
   4.06 V at vdd = 3.6 V, which forward-biases the switches' drain
   junctions at 85 C. The regeneration that followed, on nodes that small
   with a junction conducting, left the simulator with no time step it could
   take. A copy of the run at reltol 1e-4 went through, as did one with 1 to
   2 fF more on the latch nodes, so the cause lies in the circuit and only
   shows with the looser tolerance of the cal deck.

Fix
   M15 and M16 are removed. x1 and x2 now reset through M9 and M10, whose
   gates sit at vdd while strobe is low, to one threshold below vdd on both
   sides alike. The comparator bench at ff_hot and ss_cold gave the same
   decisions, decision time (9.3 ns against 9.5 ns at ff_hot) and offset
   (0.263 mV against 0.263 mV) as before. The same draw then ran all eight
   samples and the nominal run to the end at the cal deck's tolerance:
   46.7 to 92.4 uV at ff_hot with the extracted pair and trim (``signoff sim
   signoff/islet.toml cal --corner ff_hot --samples 8 --seed 7``, commit
   611236d).

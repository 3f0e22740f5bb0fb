A stopped run printed figures
=============================

Seen in
   The stopped cal run of sample 70005 at ff_hot, seed 7: ngspice ran the
   deck's .control lines after the transient had stopped at 17.127 us, and
   the deck printed transient_uv = 0 and after_uv = 0. Only the error that
   ngspice reported voided the run.

Cause
   A transient that stops keeps its partial plot, and a measure that fails
   keeps the value a vector already had, so the deck went on to print from
   what was there.

Fix
   Every deck checks that its analysis completed before it prints a figure,
   and quits with an error otherwise: a transient must reach its stop time,
   an ac or noise sweep its last frequency, and each operating point must
   open a plot of its own. Measures whose failure would leave an old value
   are preset to one that the check rejects (the wake bench's settling time,
   the loop benches' unity crossing).

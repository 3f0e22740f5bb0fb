A figure of nan was read as a number
====================================

Seen in
   A test of the figure reader of the model records: a run log holding
   ``after_uv = nan`` gave nan back instead of an error. The same holds for
   inf and for hexadecimal text.

Cause
   Tcl's ``string is double -strict`` accepts nan, inf and hexadecimal
   numbers. The project's readers of printed figures (``make cal``, the cal
   bench's post step, the model bench, the records and the datasheet table)
   used it as their only check, so a figure that ngspice printed as nan or inf
   would have passed as a measurement.

Fix
   Each of those readers now accepts a plain decimal number only (digits, a
   point and an exponent). Cases with nan or inf figures were added to the
   tests of ``make cal``, the cal bench's post step, the model bench, the
   records and the datasheet table.

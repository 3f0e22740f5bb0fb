The whole IP had no operating point at the extreme corners
==========================================================

Seen in
   The cal and current benches at ff_hot (seven of eight mismatch samples
   and the nominal run) and at ss_cold (two of eight): gmin and source
   stepping failed, and the transient operating point ended in NaN on the
   analog nodes.

Cause
   The runs started with both supplies up and the amplifier powered down.
   Many nodes then connect only to gates and off devices, and KLU could not
   solve the resulting system. Without KLU the operating point converged by
   source stepping at ff_hot, but not at ss_cold in every deck.

Fix
   Both benches now start from zero supplies and ramp vdd, vdd_logic, the
   reference and the input together over 1 us, which is also how the IP
   powers up in use. Reset is released at 1.5 us and en rises at 2 us. KLU
   is no longer used, and a cal run at tt with nominal devices took 49 s on
   one thread.

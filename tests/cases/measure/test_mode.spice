* Stand-in for the islet top level in the test-mode bench
* cal is high from 3 us to 19.1 us, and again from restart_at to cal_end with
* restart set. The code bits are held from the start. From 5 ns after cal
* falls the second time, plus sdo_delay, sdo shows slot0 to slot8 for 250 ns
* each. After stop_at the node stuck has no solution, which stops the
* transient.
.subckt islet inp inn out vref clk rst_n en test sdo ready sat vdd vdd_logic vss
Vcal cal vss pwl(0 0 3u 0 3.01u {vdd_logic} 19.1u {vdd_logic} 19.11u 0
+ {restart_at} 0 {restart_at + 10n} {restart*vdd_logic} {cal_end} {restart*vdd_logic} {cal_end + 10n} 0)
Bout out vss V = v(inp)
Vsign sign vss {sign_bit*vdd_logic}
Vmag0 mag0 vss {bit0*vdd_logic}
Vmag1 mag1 vss {bit1*vdd_logic}
Vmag2 mag2 vss {bit2*vdd_logic}
Vmag3 mag3 vss {bit3*vdd_logic}
Vmag4 mag4 vss {bit4*vdd_logic}
Vmag5 mag5 vss {bit5*vdd_logic}
Vmag6 mag6 vss {bit6*vdd_logic}
.param shift_start = {cal_end + 5n + sdo_delay}
Vsdo sdo vss pwl(0 0 {shift_start} 0
+ {shift_start + 1n} {slot0*vdd_logic} {shift_start + 250n} {slot0*vdd_logic}
+ {shift_start + 251n} {slot1*vdd_logic} {shift_start + 500n} {slot1*vdd_logic}
+ {shift_start + 501n} {slot2*vdd_logic} {shift_start + 750n} {slot2*vdd_logic}
+ {shift_start + 751n} {slot3*vdd_logic} {shift_start + 1000n} {slot3*vdd_logic}
+ {shift_start + 1001n} {slot4*vdd_logic} {shift_start + 1250n} {slot4*vdd_logic}
+ {shift_start + 1251n} {slot5*vdd_logic} {shift_start + 1500n} {slot5*vdd_logic}
+ {shift_start + 1501n} {slot6*vdd_logic} {shift_start + 1750n} {slot6*vdd_logic}
+ {shift_start + 1751n} {slot7*vdd_logic} {shift_start + 2000n} {slot7*vdd_logic}
+ {shift_start + 2001n} {slot8*vdd_logic} {shift_start + 2250n} {slot8*vdd_logic}
+ {shift_start + 2251n} 0)
Bstuck stuck vss V = time > stop_at ? v(stuck) + 1 : 0
Rstuck stuck vss 1k
.ends

* Stand-in for the islet top level in the cal bench
* cal rises at 3 us and falls at cal_end, the offset steps from 1 mV to its
* final value once cal has fallen, and the code bits are held from the start.
* After stop_at the node stuck has no solution, which stops the transient.
.subckt islet inp inn out vref clk rst_n en test sdo ready sat vdd vdd_logic vss
Vcal cal vss pwl(0 0 3u 0 3.01u {vdd_logic} {cal_end} {vdd_logic} {cal_end + 10n} 0)
Voffset offset vss pwl(0 1m {cal_end} 1m {cal_end + 0.5u} {offset})
Bout out vss V = v(inp) + v(offset)
Vsign sign vss {sign_bit*vdd_logic}
Vsat sat vss {sat_bit*vdd_logic}
Vmag0 mag0 vss {bit0*vdd_logic}
Vmag1 mag1 vss {bit1*vdd_logic}
Vmag2 mag2 vss {bit2*vdd_logic}
Vmag3 mag3 vss {bit3*vdd_logic}
Vmag4 mag4 vss {bit4*vdd_logic}
Vmag5 mag5 vss {bit5*vdd_logic}
Vmag6 mag6 vss {bit6*vdd_logic}
Bstuck stuck vss V = time > stop_at ? v(stuck) + 1 : 0
Rstuck stuck vss 1k
.ends

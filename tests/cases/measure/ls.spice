* Stand-in for islet_ls
* With vdd_logic up, out follows in and outb its inverse, each edge an
* exponential that crosses half way after its own delay. out swings from
* out_low to vdd less out_high_loss, outb from outb_low to vdd less
* outb_high_loss. With vdd_logic down, out is the slope of vdd times default_kick
* plus default_creep per second, and outb sags by default_sag, decaying
* with 20 us, plus default_sag_creep per second. stuck set holds out low.
* After stop_at the node stuck has no solution, which stops the transient.
.subckt islet_ls in out outb vdd vdd_logic vss
Blogic_up logic_up vss V = v(vdd_logic) > 0.5 ? 1 : 0
Bup up vss V = (v(logic_up) > 0.5 && v(in) > 0.5*v(vdd_logic) && stuck < 0.5) ? 1 : 0
Bstate vss state I = 1p*(v(up) - v(state))*(v(up) > v(state) ? 0.693147/delay_out_rise : 0.693147/delay_out_fall)
Cstate state vss 1p
Bstate_b vss state_b I = 1p*(1 - v(up) - v(state_b))*(1 - v(up) > v(state_b) ? 0.693147/delay_outb_rise : 0.693147/delay_outb_fall)
Cstate_b state_b vss 1p
Cslew vdd slew {max(default_kick, 1e-18)}
Rslew slew vss 1
Bout out vss V = out_low + (v(vdd) - out_high_loss - out_low)*v(state)
+ + (1 - v(logic_up))*(v(slew) + default_creep*time)
Boutb outb vss V = outb_low + (v(vdd) - outb_high_loss - outb_low)*v(state_b)
+ - (1 - v(logic_up))*(default_sag*exp(-time/20u) + default_sag_creep*time)
Bsupply vdd vss I = v(logic_up) > 0.5 ? (v(up) > 0.5 ? high_hv : low_hv) : default_hv
Bsupply_lv vdd_logic vss I = v(up) > 0.5 ? high_lv : low_lv
Bstuck stuck vss V = time > stop_at ? v(stuck) + 1 : 0
Rstuck stuck vss 1k
.ends

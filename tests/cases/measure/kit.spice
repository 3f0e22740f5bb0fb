* Stand-ins for the kit's devices and logic cells
* Each transistor conducts 1 uA/V times w/l, linear in its gate voltage.
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
Bchannel d s I = {1u*w/l}*v(g, s)
.ends

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
Bchannel s d I = {1u*w/l}*v(s, g)
.ends

.subckt sg13g2_inv_2 Y A VDD VSS
By Y VSS V = v(A) > 0.5*v(VDD) ? 0 : v(VDD)
.ends

.subckt sg13g2_buf_2 X A VDD VSS
Bx X VSS V = v(A)
.ends

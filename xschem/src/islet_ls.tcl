# Level shifter, 1.2 V to 3.3 V

pin in in
pin out out
pin out outb
pin inout vdd
pin inout vdd_logic
pin inout vss

# Complement of the input
device MIN nmos_hv {d inb g in s vss b vss} {w=1u l=0.45u} {thick oxide, thin-oxide leakage is nA at ff_hot}
device MIP pmos_hv {d inb g in s vdd_logic b vdd_logic} {w=2u l=0.45u} {thick oxide, drives MN2 from 1.08 V}

# Input pull-downs
device MN1 nmos_hv {d x g in s vss b vss} {w=8u l=0.45u ng=2} {beats MP1 at 1.08 V gate drive, ss_cold}
device MN2 nmos_hv {d xb g inb s vss b vss} {w=8u l=0.45u ng=2} {beats MP2 at 1.08 V gate drive, ss_cold}

# Cross-coupled loads
device MP1 pmos_hv {d x g xb s vdd b vdd} {w=1u l=1u} {twice MP2, so x wins the power-up race}
device MP2 pmos_hv {d xb g x s vdd b vdd} {w=0.5u l=1u} {weak load}
device MK nmos_hv {d xb g x s vss b vss} {w=0.3u l=2u} {keeps xb low while vdd_logic is down}

# Power-up bias
device CX cmim {c0 x c1 vdd} {w=4u l=4u} {24 fF, x follows a fast vdd ramp}
device CXB cmim {c0 xb c1 vss} {w=4u l=4u} {24 fF, xb stays at vss on a fast ramp}

# Output drivers
device MOP pmos_hv {d out g x s vdd b vdd} {w=2u l=0.45u} {100 fF in a few ns}
device MON nmos_hv {d out g x s vss b vss} {w=1u l=0.45u} {100 fF in a few ns}
device MOBP pmos_hv {d outb g xb s vdd b vdd} {w=2u l=0.45u} {100 fF in a few ns}
device MOBN nmos_hv {d outb g xb s vss b vss} {w=1u l=0.45u} {100 fF in a few ns}

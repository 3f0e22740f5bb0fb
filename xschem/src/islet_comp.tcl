# Calibration comparator

pin in inp
pin in inn
pin in strobe
pin in strobe_n
pin in cal
pin in cal_n
pin in vbp
pin out cmp
pin inout vdd
pin inout vdd_logic
pin inout vss

# Bias gate switch
device MBS pmos_hv {d gp g cal_n s vbp b vdd} {w=1u l=0.45u} {passes vbp during cal}
device MBU pmos_hv {d gp g cal s vdd b vdd} {w=0.5u l=0.45u} {turns the tail off outside cal, whatever vbp does}

# Preamplifier
device MT pmos_hv {d tail g gp s vdd b vdd} {w=8u l=4u} {4 uA, 0.8 of the 10u/4u bias reference}
device M1 pmos_hv {d pa g inp s tail b tail} {w=10u l=1u ng=2} {10 um2 for offset, about 25 fF at the input}
device M2 pmos_hv {d pb g inn s tail b tail} {w=10u l=1u ng=2} {matched to M1}
device M3 nmos_hv {d pa g pa s vss b vss} {w=2u l=8u} {long diode load, gain about 4 over M1}
device M4 nmos_hv {d pb g pb s vss b vss} {w=2u l=8u} {matched to M3}
device M5 nmos_hv {d pa g cal_n s vss b vss} {w=0.5u l=0.45u} {holds pa at vss outside cal}
device M6 nmos_hv {d pb g cal_n s vss b vss} {w=0.5u l=0.45u} {holds pb at vss outside cal}

# Regenerative latch
device MST nmos_hv {d st g strobe s vss b vss} {w=2u l=0.45u} {latch tail}
device M7 nmos_hv {d x1 g pa s st b vss} {w=2u l=4u} {mirrors twice the M3 current}
device M8 nmos_hv {d x2 g pb s st b vss} {w=2u l=4u} {matched to M7}
device M9 nmos_hv {d o1 g o2 s x1 b vss} {w=1u l=0.45u} {cross-coupled}
device M10 nmos_hv {d o2 g o1 s x2 b vss} {w=1u l=0.45u} {cross-coupled}
device M11 pmos_hv {d o1 g o2 s vdd b vdd} {w=1u l=0.45u} {cross-coupled}
device M12 pmos_hv {d o2 g o1 s vdd b vdd} {w=1u l=0.45u} {cross-coupled}
device M13 pmos_hv {d o1 g strobe s vdd b vdd} {w=0.5u l=0.45u} {reset}
device M14 pmos_hv {d o2 g strobe s vdd b vdd} {w=0.5u l=0.45u} {reset}
device M15 pmos_hv {d x1 g strobe s vdd b vdd} {w=0.5u l=0.45u} {reset}
device M16 pmos_hv {d x2 g strobe s vdd b vdd} {w=0.5u l=0.45u} {reset}

# Latch output buffers
device M17 pmos_hv {d sn g o1 s vdd b vdd} {w=0.5u l=0.45u} {equal load on o1 and o2}
device M18 nmos_hv {d sn g o1 s vss b vss} {w=0.5u l=0.45u} {equal load on o1 and o2}
device M19 pmos_hv {d sp g o2 s vdd b vdd} {w=0.5u l=0.45u} {equal load on o1 and o2}
device M20 nmos_hv {d sp g o2 s vss b vss} {w=0.5u l=0.45u} {equal load on o1 and o2}

# Set-reset latch, q cleared while cal is low
device M21 pmos_hv {d n1 g cal_n s vdd b vdd} {w=1.5u l=0.45u} {three in series}
device M22 pmos_hv {d n2 g qb s n1 b vdd} {w=1.5u l=0.45u} {three in series}
device M23 pmos_hv {d q g sn s n2 b vdd} {w=1.5u l=0.45u} {three in series}
device M24 nmos_hv {d q g sn s vss b vss} {w=0.5u l=0.45u} {minimum}
device M25 nmos_hv {d q g qb s vss b vss} {w=0.5u l=0.45u} {minimum}
device M26 nmos_hv {d q g cal_n s vss b vss} {w=0.5u l=0.45u} {minimum}
device M27 pmos_hv {d n3 g q s vdd b vdd} {w=1u l=0.45u} {two in series}
device M28 pmos_hv {d qb g sp s n3 b vdd} {w=1u l=0.45u} {two in series}
device M29 nmos_hv {d qb g sp s vss b vss} {w=0.5u l=0.45u} {minimum}
device M30 nmos_hv {d qb g q s vss b vss} {w=0.5u l=0.45u} {minimum}

# Down-shifter to vdd_logic
device M31 pmos_hv {d ql g q s vdd_logic b vdd_logic} {w=2u l=0.45u} {off while q is at vdd}
device M32 nmos_hv {d ql g q s vss b vss} {w=0.5u l=0.45u} {minimum}
device M33 pmos_hv {d cmp g ql s vdd_logic b vdd_logic} {w=2u l=0.45u} {thick oxide, thin-oxide leakage is nA at ff_hot}
device M34 nmos_hv {d cmp g ql s vss b vss} {w=1u l=0.45u} {thick oxide, thin-oxide leakage is nA at ff_hot}

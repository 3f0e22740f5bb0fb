# islet_pair device list

pin in inp
pin in inn
pin inout vref
pin in cal
pin in cal_n
pin in pre
pin in pre_n
pin inout out
pin in vbn
pin in vcasn
pin inout dl
pin inout dr
pin inout tapl
pin inout tapr
pin inout vdd
pin inout vss

# Series input switches, open in calibration
device MSP1 nmos_hv {d inp g cal_n s gp b vss} {w=10u l=0.45u ng=2} {about 0.5 kohm with the PMOS, small beside the noise budget}
device MSP2 pmos_hv {d inp g cal s gp b vdd} {w=20u l=0.45u ng=2} {PMOS half of the gate}
device MSN1 nmos_hv {d inn g cal_n s gn b vss} {w=10u l=0.45u ng=2} {same as the inp switch}
device MSN2 pmos_hv {d inn g cal s gn b vdd} {w=20u l=0.45u ng=2} {same as the inp switch}

# Shunts to the reference in calibration
device MRP1 nmos_hv {d gp g cal s vref b vss} {w=2u l=0.45u} {settles the gates within the 8-cycle wait}
device MRP2 pmos_hv {d gp g cal_n s vref b vdd} {w=4u l=0.45u} {PMOS half}
device MRN1 nmos_hv {d gn g cal s gnref b vss} {w=2u l=0.45u} {same as the gp shunt}
device MRN2 pmos_hv {d gn g cal_n s gnref b vdd} {w=4u l=0.45u} {PMOS half}
device MRN3 nmos_hv {d gnref g pre_n s vref b vss} {w=2u l=0.45u} {opens during the preset}
device MRN4 pmos_hv {d gnref g pre s vref b vdd} {w=4u l=0.45u}

# Follower feedback for the preset
# The preset closes the follower for one cycle instead of forcing out and the
# output stage gate, because a replica-set gate level leaves the output stage's
# own offset, several mV at its gate, in every decision.
device MFB1 nmos_hv {d gn g pre s out b vss} {w=2u l=0.45u} {settles out to vref plus the offset within the cycle}
device MFB2 pmos_hv {d gn g pre_n s out b vdd} {w=4u l=0.45u}

# Input pair
device M1 nmos_hv {d cl g gp s tail b vss} {w=184u l=1.08u ng=8} {weak inversion at 10 uA, 199 um2 for the offset sigma}
device M2 nmos_hv {d cr g gn s tail b vss} {w=184u l=1.08u ng=8} {matched to M1}

# Cascodes
device MCL nmos_hv {d dl g vcasn s cl b vss} {w=40u l=0.45u ng=4} {wide so its low Vgs leaves the pair 0.2 V or more of Vds}
device MCR nmos_hv {d dr g vcasn s cr b vss} {w=40u l=0.45u ng=4} {matched to MCL}

# Tail
device MT nmos_hv {d tail g vbn s vss b vss} {w=23u l=9u ng=2} {46 trim units of current, 20 uA, shorter L to keep the vbn line light}

# Tapped loads, 16 equal rppd units each, the tap after the first
proc load_string {side} {
    set top vdd
    for {set unit 1} {$unit <= 16} {incr unit} {
        if {$unit == 1} {
            set bottom tap$side
        } elseif {$unit == 16} {
            set bottom d$side
        } else {
            set bottom ${side}_$unit
        }
        set note ""
        if {$unit == 1} {
            set note {unit of R/16, 3.4 kohm, so the tap ratio is set by matching alone}
        }
        device R[string toupper $side]$unit rppd [list p $top m $bottom body vss] {w=2u l=26u} $note
        set top $bottom
    }
}
load_string l
load_string r

* Stand-in leaves for the noise_parts tests

.subckt islet_pair inp inn vref cal cal_n pre pre_n out vbn vcasn dl dr tapl tapr vdd vss
XMSP1 inp cal_n gp vss sg13_hv_nmos
+ w=10u l=0.45u ng=2 m=1
XM1 cl gp tail vss sg13_hv_nmos w=184u l=1.08u ng=8 m=1
XM2 cr gn tail vss sg13_hv_nmos w=184u l=1.08u ng=8 m=1
XMCL dl vcasn cl vss sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMT tail vbn vss vss sg13_hv_nmos w=23u l=9u ng=2 m=1
XRL1 vdd tapl vss rppd w=2u l=26u m=1 b=0
XMX tapl tapr vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends

.subckt islet_trim vbn vcasn tapl tapr dl dr vdd vss
XMU1 u1 vbn vss vss sg13_hv_nmos w=2u l=8u ng=1 m=1
XMK1 tapl vcasn u1 vss sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends

.subckt islet_stage2 dl dr out cal cal_n pre pre_n pd vbp vref vdd vss
XMB1 nb vbp vdd vdd sg13_hv_pmos w=10u l=4u ng=1 m=1
XMIL fl dl el vss sg13_hv_nmos w=10u l=1u ng=1 m=1
XRSL el tail2 vss rppd w=1u l=308u m=1 b=0
XMT2 tail2 nb vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
XMPL fl vbp vdd vdd sg13_hv_pmos w=28u l=5.6u ng=1 m=1
XMPCL ml pcas fl vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
XMNL sl ml msl vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMNR sr ml msr vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XRML msl vss vss rppd w=1u l=462u m=1 b=0
XMO out x vdd vdd sg13_hv_pmos w=240u l=0.45u ng=16 m=1
XRZ x m vss rppd w=2u l=16u m=1 b=0
XCC m q cap_cmim w=46u l=46u m=1
XMQO1 q cal_n out vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
.ends

.subckt islet_bias pd_n pd vbn vcasn vbp bias_ok vdd vdd_logic vss
XMB1 vbn vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
R1 vbp vdd 10k
.ends

.subckt islet_comp out vref strobe strobe_n cal cal_n vbp cmp vdd vdd_logic vss
XM1 a out t vss sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends

.subckt islet_ls in out outb vdd vdd_logic vss
XM1 out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends

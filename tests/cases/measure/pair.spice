* Stand-in for islet_pair
* Each side is a transconductance of half of gm into rload and cload from
* vdd, so the differential gain is gm rload with its pole at rload and cload
* plus what the bench adds.
.subckt islet_pair inp inn vref cal cal_n pre pre_n out vbn vcasn dl dr tapl tapr vdd vss
Gleft dl vss inp inn {gm/2}
Gright dr vss inn inp {gm/2}
Rleft vdd dl {rload}
Rright vdd dr {rload}
Cleft dl vss {cload}
Cright dr vss {cload}
.ends

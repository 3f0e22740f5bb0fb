* Stand-in for islet_trim
* With sign high, bits 0 to 3 sink 1, 2, 4 and 8 units of unit from tapr, and
* bits 4, 5 and 6 sink 1 + error4, 2 (1 + error5) and 4 units from dr; with
* sign low the same from tapl and dl. With stuck_at_31 set, the operating
* point at code 31 fails.
.subckt islet_trim sign sign_n b0 b0_n b1 b1_n b2 b2_n b3 b3_n b4 b4_n b5 b5_n b6 b6_n half half_n
+ vbn vcasn tapl tapr dl dr vdd vss
Bright right vss V = v(sign) > 0.5*v(vdd) ? 1 : 0
Btap tap vss V = unit*((v(b0) > 0.5*v(vdd)) + 2*(v(b1) > 0.5*v(vdd)) + 4*(v(b2) > 0.5*v(vdd)) + 8*(v(b3) > 0.5*v(vdd)))
Bdrain drain vss V = unit*((1 + error4)*(v(b4) > 0.5*v(vdd)) + 2*(1 + error5)*(v(b5) > 0.5*v(vdd)) + 4*(v(b6) > 0.5*v(vdd)))
Btapr tapr vss I = v(right)*v(tap)
Bdr dr vss I = v(right)*v(drain)
Btapl tapl vss I = (1 - v(right))*v(tap)
Bdl dl vss I = (1 - v(right))*v(drain)
Bcode code vss V = (v(b0) > 0.5*v(vdd)) + 2*(v(b1) > 0.5*v(vdd)) + 4*(v(b2) > 0.5*v(vdd)) + 8*(v(b3) > 0.5*v(vdd))
+ + 16*(v(b4) > 0.5*v(vdd)) + 32*(v(b5) > 0.5*v(vdd)) + 64*(v(b6) > 0.5*v(vdd))
Bstuck stuck vss I = (stuck_at_31 > 0.5 && v(code) > 30.5 && v(code) < 31.5) ? (v(stuck) > 0 ? 1m : -1m) : 0
Rstuck stuck vss 1k
.ends

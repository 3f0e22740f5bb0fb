* islet top level

* The analog enable pd_n leaves the logic with no clock edge in its path.
.subckt islet inp inn out vref clk rst_n en test sdo ready sat vdd vdd_logic vss
Xanalog inp inn out out vref pd_n cal pre strobe half sign mag0 mag1 mag2 mag3 mag4 mag5 mag6
+ cmp bias_ok vdd vdd_logic vss islet_analog
Xlogic clk rst_n en test cmp bias_ok pd_n cal pre strobe half sign mag6 mag5 mag4 mag3 mag2 mag1 mag0
+ sdo ready sat vdd_logic vss islet_logic
.ends

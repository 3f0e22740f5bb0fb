* islet analog core

* Estimated routes between the leaves
* Values are routing estimates of about 0.1 fF/um over the planned distances
* between the leaves' pins. Every leaf is drawn, and its extraction carries
* the wiring inside it, so only the routes between the leaves stay here.
.subckt islet_routes dl dr tapl tapr vbn vcasn inp inn fb vss
* dl and dr from the pair to the trim array and the second stage
Cdl dl vss 18f
Cdr dr vss 18f
* taps from the pair to the trim array
Ctapl tapl vss 6f
Ctapr tapr vss 6f
* bias lines from the bias cell to the pair and the trim array
Cvbn vbn vss 30f
Cvcasn vcasn vss 20f
* inputs from the pins, and out to the pair's follower switch
Cinp inp vss 20f
Cinn inn vss 20f
Cfb fb vss 20f
.ends

.subckt islet_routes_out out vbp vref cmp bias_ok vss
* out from the second stage to the comparator and the pin
Cout out vss 30f
* vbp from the bias cell to the second stage and the comparator
Cvbp vbp vss 40f
* vref from the pin to the pair, the second stage and the comparator
Cvref vref vss 20f
* the comparator's and the bias cell's flags to the logic's pins
Ccmp cmp vss 20f
Cok bias_ok vss 20f
.ends

* One shifter's outputs to the switch gates that they drive
.subckt islet_ls_route out outb vss
Cout out vss 15f
Coutb outb vss 15f
.ends

* Analog core with its level shifters
* Control inputs are at the logic level. The power-down shifter takes pd_n,
* so that a shifter left at its default with no logic supply powers down.
* fb is the feedback input of the preset follower, which the level above
* ties to out; a bench can break the preset loop there.
.subckt islet_analog inp inn out fb vref pd_n_l cal_l pre_l strobe_l half_l sign_l
+ mag0_l mag1_l mag2_l mag3_l mag4_l mag5_l mag6_l cmp bias_ok vdd vdd_logic vss

* Level shifters
Xlpd pd_n_l pd_n pd vdd vdd_logic vss islet_ls
Xlcal cal_l cal cal_n vdd vdd_logic vss islet_ls
Xlpre pre_l pre pre_n vdd vdd_logic vss islet_ls
Xlstrobe strobe_l strobe strobe_n vdd vdd_logic vss islet_ls
Xlhalf half_l half half_n vdd vdd_logic vss islet_ls
Xlsign sign_l sign sign_n vdd vdd_logic vss islet_ls
Xlb0 mag0_l b0 b0_n vdd vdd_logic vss islet_ls
Xlb1 mag1_l b1 b1_n vdd vdd_logic vss islet_ls
Xlb2 mag2_l b2 b2_n vdd vdd_logic vss islet_ls
Xlb3 mag3_l b3 b3_n vdd vdd_logic vss islet_ls
Xlb4 mag4_l b4 b4_n vdd vdd_logic vss islet_ls
Xlb5 mag5_l b5 b5_n vdd vdd_logic vss islet_ls
Xlb6 mag6_l b6 b6_n vdd vdd_logic vss islet_ls
Xrpd pd_n pd vss islet_ls_route
Xrcal cal cal_n vss islet_ls_route
Xrpre pre pre_n vss islet_ls_route
Xrstrobe strobe strobe_n vss islet_ls_route
Xrhalf half half_n vss islet_ls_route
Xrsign sign sign_n vss islet_ls_route
Xrb0 b0 b0_n vss islet_ls_route
Xrb1 b1 b1_n vss islet_ls_route
Xrb2 b2 b2_n vss islet_ls_route
Xrb3 b3 b3_n vss islet_ls_route
Xrb4 b4 b4_n vss islet_ls_route
Xrb5 b5 b5_n vss islet_ls_route
Xrb6 b6 b6_n vss islet_ls_route

* Bias
Xbias pd_n pd vbn vcasn vbp bias_ok vdd vdd_logic vss islet_bias

* Input pair with tapped loads
Xpair inp inn vref cal cal_n pre pre_n fb vbn vcasn dl dr tapl tapr vdd vss islet_pair

* Trim array
Xtrim sign sign_n b0 b0_n b1 b1_n b2 b2_n b3 b3_n b4 b4_n b5 b5_n b6 b6_n half half_n
+ vbn vcasn tapl tapr dl dr vdd vss islet_trim

* Routes between the leaves
Xroutes dl dr tapl tapr vbn vcasn inp inn fb vss islet_routes
Xroutes_out out vbp vref cmp bias_ok vss islet_routes_out

* Second stage and output
Xstage2 dl dr out cal cal_n pre pre_n pd vbp vref vdd vss islet_stage2

* Comparator
Xcomp out vref strobe strobe_n cal cal_n vbp cmp vdd vdd_logic vss islet_comp
.ends

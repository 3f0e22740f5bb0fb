* islet logic for ngspice

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt islet_logic clk rst_n en test cmp bias_ok pd_n cal pre strobe half sign
+ mag6 mag5 mag4 mag3 mag2 mag1 mag0 sdo ready sat vdd_logic vss

* sense the inputs
* Both thresholds sit at half the supply, so a slow edge never hands Icarus an
* unknown level, where a step from 0 to X would count as a clock edge.
ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(test vss) %vd(cmp vss) %vd(bias_ok vss)]
+ [d_clk d_rst_n d_en d_test d_cmp d_bias_ok] logic_in
.model logic_in adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic}

* run the control logic
* Port order follows islet_ctrl, inputs first, then outputs with mag MSB first.
* The image is built by scripts/logic.tcl. The sign-off tool replaces $ROOT
* with the project root and links the image into the run folder, because
* ngspice lowers the case of sim_args.
actrl [d_clk d_rst_n d_en d_test d_cmp d_bias_ok]
+ [d_pd_n d_cal d_pre d_strobe d_half d_sign
+ d_mag6 d_mag5 d_mag4 d_mag3 d_mag2 d_mag1 d_mag0 d_sdo d_ready d_sat] islet_ctrl_image
.model islet_ctrl_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/islet_ctrl.vvp"]

* drive the outputs
aout [d_pd_n d_cal d_pre d_strobe d_half d_sign
+ d_mag6 d_mag5 d_mag4 d_mag3 d_mag2 d_mag1 d_mag0 d_sdo d_ready d_sat]
+ [a_pd_n a_cal a_pre a_strobe a_half a_sign
+ a_mag6 a_mag5 a_mag4 a_mag3 a_mag2 a_mag1 a_mag0 a_sdo a_ready a_sat] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic}
+ t_rise=3n t_fall=3n

* buffer each output with a kit cell
xpd_n pd_n a_pd_n vdd_logic vss sg13g2_buf_2
xcal cal a_cal vdd_logic vss sg13g2_buf_2
xpre pre a_pre vdd_logic vss sg13g2_buf_2
xstrobe strobe a_strobe vdd_logic vss sg13g2_buf_2
xhalf half a_half vdd_logic vss sg13g2_buf_2
xsign sign a_sign vdd_logic vss sg13g2_buf_2
xmag6 mag6 a_mag6 vdd_logic vss sg13g2_buf_2
xmag5 mag5 a_mag5 vdd_logic vss sg13g2_buf_2
xmag4 mag4 a_mag4 vdd_logic vss sg13g2_buf_2
xmag3 mag3 a_mag3 vdd_logic vss sg13g2_buf_2
xmag2 mag2 a_mag2 vdd_logic vss sg13g2_buf_2
xmag1 mag1 a_mag1 vdd_logic vss sg13g2_buf_2
xmag0 mag0 a_mag0 vdd_logic vss sg13g2_buf_2
xsdo sdo a_sdo vdd_logic vss sg13g2_buf_2
xready ready a_ready vdd_logic vss sg13g2_buf_2
xsat sat a_sat vdd_logic vss sg13g2_buf_2
.ends islet_logic

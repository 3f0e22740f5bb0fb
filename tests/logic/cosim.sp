islet logic calibration in ngspice

.include ../../spice/islet_logic.spice

.param vdd_logic=1.2
.param offset_lsb=-45.6

* supply the logic
vlogic vdd_logic 0 {vdd_logic}

* drive the inputs
vclk clk_src 0 pulse(0 {vdd_logic} 0.5u 3n 3n 122n 250n)
vrst rst_src 0 pwl(0 0 1u 0 1.003u {vdd_logic})
ven en_src 0 pwl(0 0 2u 0 2.003u {vdd_logic})
vtest test_src 0 0
vbias bias_src 0 pwl(0 0 3.1u 0 3.103u {vdd_logic})
rclk clk_src clk 1k
rrst rst_src rst_n 1k
ren en_src en 1k
rbias bias_src bias_ok 1k
rtest test_src test 1k

* model the amplifier and comparator
* The trim pulls the output down for sign = 1, and the half sink acts
* against the trim, as in the analog.
bcode code_sum 0 v=(v(mag6)*64 + v(mag5)*32 + v(mag4)*16 + v(mag3)*8
+ + v(mag2)*4 + v(mag1)*2 + v(mag0)) / vdd_logic
bresid resid 0 v=offset_lsb - (2*v(sign)/vdd_logic - 1) * (v(code_sum) - 0.5*v(half)/vdd_logic)
bcmp cmp_src 0 v=0.5*vdd_logic*(1 + tanh(4*v(resid)))
rcmp cmp_src cmp 1k

xlogic clk rst_n en test cmp bias_ok pd_n cal pre strobe half sign
+ mag6 mag5 mag4 mag3 mag2 mag1 mag0 sdo ready sat vdd_logic 0 islet_logic

* load the outputs
cpd_n pd_n 0 20f
ccal cal 0 20f
cpre pre 0 20f
cstrobe strobe 0 20f
chalf half 0 20f
csign sign 0 20f
cmag6 mag6 0 20f
cmag5 mag5 0 20f
cmag4 mag4 0 20f
cmag3 mag3 0 20f
cmag2 mag2 0 20f
cmag1 mag1 0 20f
cmag0 mag0 0 20f
csdo sdo 0 20f
cready ready 0 20f
csat sat 0 20f

.save v(code_sum) v(cal) v(ready) v(sign) v(sat) v(mag6) v(mag5) v(mag4) v(mag3) v(mag2) v(mag1) v(mag0)
.tran 5n 24u

* read the code
.meas tran t_end when v(cal)={0.5*vdd_logic} fall=1
.meas tran t_ready when v(ready)={0.5*vdd_logic} rise=1
.meas tran v_sign find v(sign) at=23u
.meas tran v_sat find v(sat) at=23u
.meas tran v_code find v(code_sum) at=23u
.meas tran t_us param={t_end*1e6}
.meas tran ready_us param={t_ready*1e6}
.meas tran sign param={v_sign > 0.5*vdd_logic ? 1 : 0}
.meas tran sat param={v_sat > 0.5*vdd_logic ? 1 : 0}
.meas tran code param={v_code}

.end

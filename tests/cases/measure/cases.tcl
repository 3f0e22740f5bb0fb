# Measurement test cases

# Code bits of a magnitude, as stand-in parameters
proc code_bits {magnitude} {
    set bits {}
    for {set bit 0} {$bit < 7} {incr bit} {
        dict set bits bit$bit [expr {($magnitude >> $bit) & 1}]
    }
    return $bits
}

# Cal bench
# en crosses half of vdd_logic at 2.001 us and cal falls through it 5 ns
# after cal_end.
proc cal_params {args} {
    return [dict merge {cal_end 19.1u offset 43u sign_bit 1 sat_bit 0 stop_at 1} [code_bits 37] $args]
}
deck cal_positive benches/cal.sp cal.spice [cal_params] {
    t_us 17.104 0.01
    transient_uv 43 0.5
    after_uv 43 0.5
    code 37 0
    saturated 0 0
}
deck cal_negative_saturated benches/cal.sp cal.spice \
        [cal_params cal_end 15.3u offset -61u sign_bit 0 sat_bit 1 {*}[code_bits 100]] {
    t_us 13.304 0.01
    transient_uv 61 0.5
    after_uv -61 0.5
    code -100 0
    saturated 1 0
}
deck cal_stopped benches/cal.sp cal.spice [cal_params stop_at 12u] {
    fails transient_uv t_us after_uv code saturated
}
deck cal_never_done benches/cal.sp cal.spice [cal_params cal_end 30u] {
    fails t_us
}

# Raw bench
deck raw_positive benches/raw.sp raw.spice {offset 250u stop_at 1} {
    vos_uv 250 1
    signed_uv 250 1
}
deck raw_negative benches/raw.sp raw.spice {offset -730u stop_at 1} {
    vos_uv 730 1
    signed_uv -730 1
}
deck raw_stopped benches/raw.sp raw.spice {offset 250u stop_at 5u} {
    fails vos_uv signed_uv
}

# Loop benches
# 100 dB with poles at 60 Hz and 9 MHz cross unity at 5.196 MHz with 60.0 deg
# of margin; 85 dB with poles at 300 Hz and 7 MHz at 4.490 MHz with 57.3 deg.
deck loop_known benches/loop.sp loop.spice {preset 0 gain_dc 1e5 f1 60 f2 9e6} {
    gain_db 100.0 0.05
    ugb_mhz 5.196 0.1
    pm_deg 60.0 1
}
deck loop_no_crossing benches/loop.sp loop.spice {preset 0 gain_dc 0.5 f1 60 f2 9e6} {
    fails gain_db ugb_mhz pm_deg
}
deck loop_above_unity benches/loop.sp loop.spice {preset 0 gain_dc 100 f1 1e10 f2 1e10} {
    fails gain_db ugb_mhz pm_deg
}
deck preset_loop_known benches/preset_loop.sp loop.spice {preset 1 gain_dc 17782.8 f1 300 f2 7e6} {
    gain_db 85.0 0.05
    ugb_mhz 4.490 0.1
    pm_deg 57.3 1
}
deck preset_loop_no_crossing benches/preset_loop.sp loop.spice {preset 1 gain_dc 0.5 f1 300 f2 7e6} {
    fails gain_db ugb_mhz pm_deg
}

# Wake bench
# The output settles into 0.1 % of vdd/2 after tau ln(1000), 6.908 tau. With
# the tail of 0.3 % decaying in 0.4 us, the last entry is at 0.4 ln(3) us.
proc wake_params {args} {
    return [dict merge {tau_zero 0.1u tau_sign_low 0.1u tau_sign_high 0.1u tail 0 tail_tau 1u drift 0} $args]
}
deck wake_zero_slowest benches/wake.sp wake.spice [wake_params tau_zero 0.2u tau_sign_high 0.15u] {
    wake_us_zero 1.3816 0.01
    wake_us_plus 1.0362 0.01
    wake_us_minus 0.6908 0.01
    t_us 1.3816 0.01
    worst_code 0 0
}
deck wake_sign_high_slowest benches/wake.sp wake.spice [wake_params tau_sign_high 0.2u tau_sign_low 0.15u] {
    wake_us_zero 0.6908 0.01
    wake_us_plus 1.3816 0.01
    wake_us_minus 1.0362 0.01
    t_us 1.3816 0.01
    worst_code 127 0
}
deck wake_sign_low_slowest benches/wake.sp wake.spice [wake_params tau_sign_low 0.2u tau_zero 0.15u] {
    wake_us_zero 1.0362 0.01
    wake_us_plus 0.6908 0.01
    wake_us_minus 1.3816 0.01
    t_us 1.3816 0.01
    worst_code -127 0
}
deck wake_tail benches/wake.sp wake.spice [wake_params tau_zero 30n tau_sign_low 30n tau_sign_high 30n tail 0.003 tail_tau 0.4u] {
    wake_us_zero 0.4394 0.01
    wake_us_plus 0.4394 0.01
    wake_us_minus 0.4394 0.01
    t_us 0.4394 0.01
}
deck wake_drifting benches/wake.sp wake.spice [wake_params drift 20e3] {
    fails t_us worst_code
}
deck wake_never_wakes benches/wake.sp wake.spice [wake_params tau_zero 1] {
    fails t_us worst_code
}

# Current bench
proc current_params {args} {
    return [dict merge {active 250u powered_down 7n logic_leak 40n logic_absent 3n stop_at 1} $args]
}
deck current_enable_low_larger benches/current.sp current.spice [current_params] {
    active_ua 250 0.5
    enable_low_na 7 0.1
    logic_absent_na 3 0.1
    pd_na 7 0.1
    logic_na 40 0.5
}
deck current_logic_absent_larger benches/current.sp current.spice [current_params powered_down 2n logic_absent 9n] {
    enable_low_na 2 0.1
    logic_absent_na 9 0.1
    pd_na 9 0.1
}
deck current_stopped benches/current.sp current.spice [current_params stop_at 30u] {
    fails active_ua pd_na enable_low_na logic_absent_na logic_na
}

# Bias bench
# The bias turns on once vdd passes 0.9 of 3.3 V and pd_n half of vdd, and
# the tail enters the 5 % band 3.0 tau later: case 1 at 1.9 us, case 2 long
# before the supply is up, cases 3 and 5 2.5 ns after the release, case 4 at
# 27.908 us on the way back from the dip. A flag that rises at 0.9 of the
# final vbn does so ln(2) tau, 0.139 us, before the tail settles.
proc bias_params {args} {
    return [dict merge {
        tau 0.2u vbn_final 4 wobble 0 run_current 22u pd_current 0.3n ok_fraction 0.97
        novdd_level 0 dip_level 0 pd_vbn_level 0 pd_vcasn_drop 0 pd_vbp_drop 0 stop_at 1
    } $args]
}
deck bias_known benches/bias.sp {bias.spice kit.spice} [bias_params] {
    start_us {0.4992 0 0.6017 0.5075 0.6017} 0.02
    tail_ua 10.222 0.01
    unit_ua 0.2222 0.001
    vbp_ua 2.0 0.01
    vcasn_mv 12 0.1
    run_ua 22 0.05
    ok_us 0.1022 0.03
    pd_na 0.3 0.01
    ok_early_v {0 0 0 0 0} 0.01
    ok_novdd_v 0 0.01
    dip_ok_v 0 0.01
    pd_vbn_mv 0 0.1
    pd_vcasn_mv 1992 0.5
    pd_vbp_mv 0 0.1
}
deck bias_flag_early benches/bias.sp {bias.spice kit.spice} \
        [bias_params ok_fraction 0.9 novdd_level 0.5 dip_level 0.25] {
    start_us {0.4992 0 0.6017 0.5075 0.6017} 0.02
    ok_early_v {1.2 0 1.2 1.2 1.2} 0.01
    ok_novdd_v 0.6 0.01
    dip_ok_v 0.3 0.01
    ok_us -0.139 0.03
}
deck bias_power_down_levels benches/bias.sp {bias.spice kit.spice} \
        [bias_params pd_vbn_level 35m pd_vcasn_drop 0.5 pd_vbp_drop 0.15] {
    pd_vbn_mv 35 0.1
    pd_vcasn_mv 1492 0.5
    pd_vbp_mv 150 0.1
}
deck bias_stopped benches/bias.sp {bias.spice kit.spice} [bias_params stop_at 30u] {
    fails dip_ok_v ok_us pd_vbn_mv pd_vcasn_mv pd_vbp_mv
}
deck bias_never_settles benches/bias.sp {bias.spice kit.spice} [bias_params wobble 0.1] {
    fails start_us
}

# Noise bench
# Thermal noise of 1 kohm at the input and of 40 kohm low-passed at 10 kHz
deck noise_tt benches/noise.sp noise.spice {rnoise 40k bad 0} {
    en_nv 18.657 0.2
}
deck noise_hot benches/noise.sp noise.spice {temp 85 vdd 3.6 vdd_logic 1.32 rnoise 40k bad 0} {
    en_nv 20.380 0.2
}
deck noise_no_operating_point benches/noise.sp noise.spice {rnoise 40k bad 1} {
    fails en_nv
}

# Drift bench
# An offset of +437 uV with a 96 uV LSB rounds to code 5 and leaves -43 uV,
# one of -610 uV to code 6 and -34 uV. The slopes from 27 C are
# |linear + 58 square| to 85 C and |linear - 67 square| to -40 C.
proc drift_params {args} {
    return [dict merge {vos0 437u lsb 96u drift_linear 2e-6 drift_square 2e-8 bad 0 stuck_above 10} $args]
}
deck drift_hot_steeper benches/drift.sp drift.spice [drift_params] {
    uv_per_c 3.16 0.02
    room_uv -43 0.5
}
deck drift_cold_steeper benches/drift.sp drift.spice [drift_params vos0 -610u drift_square -2e-8] {
    uv_per_c 3.34 0.02
    room_uv -34 0.5
}
deck drift_no_operating_point benches/drift.sp drift.spice [drift_params bad 1] {
    fails uv_per_c room_uv
}
deck drift_sweep_stops benches/drift.sp drift.spice [drift_params stuck_above 1.00008] {
    fails uv_per_c room_uv
}

# Trim step bench
# With carry errors d16, d32 and d64 on top of the binary weights, the mean
# LSB is lsb + d64/64, and the step errors are |d16 - d64/64|,
# |d32 - d16 - d64/64| and |d64 - d32 - d16 - d64/64|.
set trim_step_first {
    vos0 200u
    lsb_low 96u d16_low 12u d32_low -5u d64_low 6.4u
    lsb_high 90u d16_high 3u d32_high 25u d64_high -12.8u
    stuck_at_63 0
}
set trim_step_second {
    vos0 200u
    lsb_low 90u d16_low 3u d32_low 25u d64_low -12.8u
    lsb_high 96u d16_high 12u d32_high -5u d64_high 6.4u
    stuck_at_63 0
}
deck trim_step_low_sign_first benches/trim_step.sp trim_step.spice $trim_step_first {
    lsb_plus_uv 96.1 0.05
    lsb_minus_uv 89.8 0.05
    error16_plus_uv 11.9 0.05
    error16_minus_uv 3.2 0.05
    error32_plus_uv 17.1 0.05
    error32_minus_uv 22.2 0.05
    error64_plus_uv 0.7 0.05
    error64_minus_uv 40.6 0.05
    step16_uv 11.9 0.05
    step32_uv 22.2 0.05
    step64_uv 40.6 0.05
}
deck trim_step_high_sign_first benches/trim_step.sp trim_step.spice $trim_step_second {
    lsb_plus_uv 89.8 0.05
    lsb_minus_uv 96.1 0.05
    step16_uv 11.9 0.05
    step32_uv 22.2 0.05
    step64_uv 40.6 0.05
}
deck trim_step_no_operating_point benches/trim_step.sp trim_step.spice [dict replace $trim_step_first stuck_at_63 1] {
    fails step16_uv step32_uv step64_uv
}

# Trim block bench
# An LSB of 430 nA/16 with the drain bits 4 and 5 off by error4 and error5
deck trim_carry32_worse benches/trim.sp {trim.spice kit.spice} {unit 430n error4 0.01 error5 -0.002 stuck_at_31 0} {
    lsb_na 26.895 0.01
    dnl16_lsb 0.1591 0.002
    dnl32_lsb -0.2246 0.002
    carry_dnl_lsb 0.2246 0.002
}
deck trim_carry16_worse benches/trim.sp {trim.spice kit.spice} {unit 430n error4 -0.012 error5 -0.004 stuck_at_31 0} {
    lsb_na 26.807 0.01
    dnl16_lsb -0.1900 0.002
    dnl32_lsb 0.0667 0.002
    carry_dnl_lsb 0.1900 0.002
}
deck trim_no_operating_point benches/trim.sp {trim.spice kit.spice} {unit 430n error4 0.01 error5 -0.002 stuck_at_31 1} {
    fails carry_dnl_lsb dnl16_lsb dnl32_lsb lsb_na
}

# Pair block bench
# gm 50 uS into 54 kohm gives 8.63 dB, with the pole at 54 kohm and the
# stand-in's capacitance plus the bench's 15 fF
deck pair_fast benches/block/pair.sp {pair.spice kit.spice} {gm 50u rload 54k cload 70f} {
    a1_db 8.627 0.05
    pole_mhz 34.67 0.5
}
deck pair_slow benches/block/pair.sp {pair.spice kit.spice} {gm 50u rload 54k cload 180f} {
    a1_db 8.627 0.05
    pole_mhz 15.11 0.3
}
deck pair_no_pole benches/block/pair.sp {pair.spice kit.spice} {gm 50u rload 1k cload 0} {
    fails pole_mhz a1_db
}

# Stage-two block bench
# The stand-in pair gives 280 uS times 54.08 kohm, 15.142. With the stage-two
# poles below, the loop crosses unity at 12.764 MHz with 57.45 deg, and at
# 12.964 MHz with 72.04 deg.
deck stage2_fast benches/block/stage2.sp {stage2.spice kit.spice} {gain 1e4 f1 100 f2 20e6 ceiling 100 bad 0} {
    a1 15.142 0.01
    a2_db 79.957 0.05
    unity_mhz 12.764 0.1
    pm_deg 57.45 0.5
}
deck stage2_faster benches/block/stage2.sp {stage2.spice kit.spice} {gain 3e3 f1 300 f2 40e6 ceiling 100 bad 0} {
    a1 15.142 0.01
    a2_db 69.538 0.05
    unity_mhz 12.964 0.1
    pm_deg 72.04 0.5
}
deck stage2_no_crossing benches/block/stage2.sp {stage2.spice kit.spice} {gain 0.01 f1 100 f2 20e6 ceiling 100 bad 0} {
    fails unity_mhz pm_deg
}
deck stage2_out_at_rail benches/block/stage2.sp {stage2.spice kit.spice} {gain 1e4 f1 100 f2 20e6 ceiling 1.0 bad 0} {
    rejects {^stage2: out is .* from mid-supply} a1 a2_db unity_mhz pm_deg
}
deck stage2_no_operating_point benches/block/stage2.sp {stage2.spice kit.spice} {gain 1e4 f1 100 f2 20e6 ceiling 100 bad 1} {
    fails a1 a2_db unity_mhz pm_deg
}

# Comparator block bench
# A decision crosses half of vdd_logic 0.069 ns after its delay, from the
# latch's time constant of 0.1 ns. The ramp reaches +2.3 mV between the
# strobes at 27.8 us and 28.2 us and reads +2.75 mV at the second, and
# -3.1 mV between 23.4 us and 23.8 us, reading -2.75 mV. A kick of charge q
# moves its input by 1 kohm times q/(3 ns e) at its peak.
proc ls_params {args} {
    return [dict merge {
        delay_out_rise 1n delay_out_fall 1n delay_outb_rise 1n delay_outb_fall 1n
        out_low 0 out_high_loss 0 outb_low 0 outb_high_loss 0
        default_kick 0 default_creep 0 default_sag 0 default_sag_creep 0
        high_hv 0 low_hv 0 high_lv 0 low_lv 0 default_hv 0 stuck 0 stop_at 1
    } $args]
}
proc comp_params {args} {
    return [ls_params {*}[dict merge {
        vos 2.3m delay_small 6n delay_large 2.5n fall_extra -1.5n invert_large 0
        kick_p 20f kick_n 40f off_before 0.15 off_after 0.05 off_vbp0 0.1
        on_hv 9u on_lv 1.5u off_before_hv 2n off_after_hv 0.5n off_vbp0_hv 4n off_lv 0.3n
    } $args]]
}
set comp_cells {comp.spice ls.spice kit.spice}
deck comp_rise_slower benches/block/comp.sp $comp_cells [comp_params] {
    cmp_pos 1 0
    cmp_neg 0 0
    cmp_pos100 1 0
    cmp_neg100 0 0
    t_decide_ns 6.07 0.1
    t_decide100_ns 2.57 0.1
    cmp_off_v 0.15 0.001
    offset_mv 2.76 0.05
    kick_inn_mv 4.905 0.2
    kick_fc 20 0.5
    i_on_ua 10.5 0.01
    i_off_na 2.3 0.01
    i_off_vbp0_na 4.3 0.01
}
deck comp_fall_slower benches/block/comp.sp $comp_cells \
        [comp_params vos -3.1m fall_extra 2n kick_p 50f kick_n 10f off_before 0.05 off_after 0.2 \
            off_before_hv 0.5n off_after_hv 3n] {
    cmp_pos 1 0
    cmp_neg 0 0
    t_decide_ns 8.07 0.1
    t_decide100_ns 4.57 0.1
    cmp_off_v 0.2 0.001
    offset_mv -2.74 0.05
    kick_inn_mv 1.226 0.1
    kick_fc 50 1
    i_off_na 3.3 0.01
}
deck comp_vbp0_worst_wrong_at_5mv benches/block/comp.sp $comp_cells \
        [comp_params vos 7m invert_large 1 off_vbp0 0.3] {
    cmp_pos 0 0
    cmp_neg 0 0
    cmp_pos100 0 0
    cmp_neg100 1 0
    cmp_off_v 0.3 0.001
}
deck comp_reads_one_at_minus_5mv benches/block/comp.sp $comp_cells [comp_params vos -7m] {
    cmp_pos 1 0
    cmp_neg 2 0
    cmp_pos100 1 0
    cmp_neg100 0 0
}
deck comp_never_decides benches/block/comp.sp $comp_cells [comp_params delay_small 1 delay_large 1] {
    fails t_decide_ns t_decide100_ns offset_mv
}
deck comp_stopped benches/block/comp.sp $comp_cells [comp_params stop_at 30u] {
    fails cmp_pos cmp_neg cmp_pos100 cmp_neg100 t_decide_ns t_decide100_ns cmp_off_v offset_mv
    kick_inn_mv kick_fc i_on_ua i_off_na i_off_vbp0_na
}

# Comparator decision bench
# The stand-in decides once the strobe has been high for delay_small, and
# for a 0 after fall_extra more; cmp then crosses half of vdd_logic 69 ps
# later.
set decision_cells {comp.spice kit.spice}
deck decision_rise_slower benches/block/comp_decision.sp $decision_cells [comp_params] {
    t_rise_ns 6.07 0.05
    t_fall_ns 4.57 0.05
    t_decide_ns 6.07 0.05
}
deck decision_fall_slower benches/block/comp_decision.sp $decision_cells [comp_params fall_extra 3n] {
    t_rise_ns 6.07 0.05
    t_fall_ns 9.07 0.05
    t_decide_ns 9.07 0.05
}
deck decision_wrong_at_5mv benches/block/comp_decision.sp $decision_cells [comp_params vos 7m] {
    rejects {^decision: 2 of 4 decisions at 5 mV are wrong or late$} t_rise_ns t_fall_ns t_decide_ns
}
deck decision_never_decides benches/block/comp_decision.sp $decision_cells [comp_params delay_small 1] {
    fails t_rise_ns t_fall_ns t_decide_ns
}
deck decision_stopped benches/block/comp_decision.sp $decision_cells [comp_params stop_at 5u] {
    rejects {^decision: the transient stopped} t_rise_ns t_fall_ns t_decide_ns
}

# Level shifter block bench
# Each edge crosses half of vdd after its own delay. With vdd_logic down,
# out follows the fast ramp's 3.3 V/us times default_kick. The sag of outb
# is 0.6065 of default_sag at 10 us, where the fast ramp's window starts,
# and the first time point after it falls about 0.3 us later.
deck ls_out_edges_slower benches/block/ls.sp {ls.spice kit.spice} \
        [ls_params delay_out_rise 3n delay_outb_fall 2n delay_out_fall 1.5n delay_outb_rise 4n \
            high_hv 3n high_lv 1n low_hv 0.5n low_lv 0.5n] {
    rise_ns 3.0 0.05
    fall_ns 4.0 0.05
    skew_ns 2.5 0.05
    delay_ns 4.0 0.05
    swing_loss_mv 0 0.01
    static_high_na 4 0.01
    static_low_na 1 0.01
    static_na 4 0.01
    default_out_v 0 0.001
    default_outb_drop_v 0 0.001
    default_out_end_v 0 0.001
    static_default_na 0 0.01
}
deck ls_outb_edges_slower benches/block/ls.sp {ls.spice kit.spice} \
        [ls_params delay_out_rise 2n delay_outb_fall 3.5n delay_out_fall 2.5n delay_outb_rise 2n \
            high_hv 1n high_lv 0.5n low_hv 5n low_lv 1n default_hv 7n] {
    rise_ns 3.5 0.05
    fall_ns 2.5 0.05
    skew_ns 1.5 0.05
    delay_ns 3.5 0.05
    static_high_na 1.5 0.01
    static_low_na 6 0.01
    static_na 6 0.01
    static_default_na 7 0.01
}
deck ls_out_high_loss_largest benches/block/ls.sp {ls.spice kit.spice} \
        [ls_params out_high_loss 40m outb_low 10m out_low 20m outb_high_loss 30m] {
    swing_loss_mv 40 0.1
}
deck ls_outb_low_largest benches/block/ls.sp {ls.spice kit.spice} \
        [ls_params out_high_loss 10m outb_low 35m out_low 20m outb_high_loss 5m] {
    swing_loss_mv 35 0.1
}
deck ls_fast_ramp_worse benches/block/ls.sp {ls.spice kit.spice} [ls_params default_kick 1e-7 default_sag 0.2] {
    default_out_v 0.33 0.005
    default_outb_drop_v 0.1213 0.004
    default_out_end_v 0 0.001
}
deck ls_slow_ramp_worse benches/block/ls.sp {ls.spice kit.spice} [ls_params default_creep 100 default_sag_creep 50] {
    default_out_v 0.3 0.002
    default_outb_drop_v 0.15 0.002
    default_out_end_v 0.3 0.002
}
deck ls_stuck_low benches/block/ls.sp {ls.spice kit.spice} [ls_params stuck 1] {
    fails rise_ns fall_ns skew_ns delay_ns
}
deck ls_stopped benches/block/ls.sp {ls.spice kit.spice} [ls_params stop_at 0.5m] {
    fails rise_ns fall_ns skew_ns delay_ns swing_loss_mv static_high_na static_low_na static_na
    default_out_v default_outb_drop_v default_out_end_v static_default_na
}

# Test-mode bench
# test crosses half of vdd_logic at 21.051 us and cal 5 ns into its rise.
# sdo shifts the sign first, then the magnitude from its MSB, and is low in
# the ninth slot.
proc shift_params {code args} {
    set magnitude [expr {abs($code)}]
    set params [dict merge {restart 1 restart_at 21.6u cal_end 38.6u sdo_delay 0 stop_at 1} \
        [code_bits $magnitude]]
    dict set params sign_bit [expr {$code > 0}]
    dict set params slot0 [expr {$code > 0}]
    for {set slot 1} {$slot < 8} {incr slot} {
        dict set params slot$slot [expr {($magnitude >> (7 - $slot)) & 1}]
    }
    dict set params slot8 0
    return [dict merge $params $args]
}
deck test_mode_positive benches/test_mode.sp test_mode.spice [shift_params 83] {
    restart_us 0.554 0.005
    code 83 0
    sdo_code 83 0
    mismatch_bits 0 0
}
deck test_mode_negative benches/test_mode.sp test_mode.spice [shift_params -45] {
    restart_us 0.554 0.005
    code -45 0
    sdo_code -45 0
    mismatch_bits 0 0
}
# Bit 3 of 83 shifted out as 1 reads 91
deck test_mode_one_bit_wrong benches/test_mode.sp test_mode.spice [shift_params 83 slot4 1] {
    code 83 0
    sdo_code 91 0
    mismatch_bits 1 0
}
# One cycle late, 83 reads as sign 0 and magnitude 1101001 with bit 0 of
# the code still high in the ninth slot: the sign, four magnitude bits and
# the ninth slot differ.
deck test_mode_one_cycle_late benches/test_mode.sp test_mode.spice [shift_params 83 sdo_delay 250n] {
    code 83 0
    sdo_code -105 0
    mismatch_bits 6 0
}
deck test_mode_sign_inverted benches/test_mode.sp test_mode.spice [shift_params -45 slot0 1] {
    code -45 0
    sdo_code 45 0
    mismatch_bits 1 0
}
deck test_mode_no_second_calibration benches/test_mode.sp test_mode.spice [shift_params 83 restart 0] {
    fails restart_us code sdo_code mismatch_bits
}
deck test_mode_calibration_before_test benches/test_mode.sp test_mode.spice [shift_params 83 restart_at 20.5u] {
    fails restart_us code sdo_code mismatch_bits
}
deck test_mode_stopped benches/test_mode.sp test_mode.spice [shift_params 83 stop_at 39u] {
    fails restart_us code sdo_code mismatch_bits
}
# A calibration that ends at 40.5 us leaves the last three slots past the
# end of the run, and code 80 has zeros there.
deck test_mode_shift_past_end benches/test_mode.sp test_mode.spice [shift_params 80 cal_end 40.5u] {
    fails mismatch_bits sdo_code
}

# Cal bench post step
# Three sigma of white noise e over a window T is 3 e/sqrt(2 T): 20.0 nV/rtHz
# (23.1 kohm and the 1 kohm reference source at 27 C) gives 37.92 uV, and
# 20.7 nV/rtHz at 85 C gives 41.43 uV.
proc cal_noise_setup {params log keep_header dir} {
    file mkdir $dir/root/benches $dir/root/spice $dir/run
    file copy $::root/benches/decision_noise.sp $dir/root/benches
    file copy $::cases_dir/decision_noise.spice $dir/root/spice/islet_analog.spice
    write_run_deck $dir/run benches/cal.sp cal.spice [cal_params {*}$params]
    if {!$keep_header} {
        set deck [string map {".include cells.spice" ".include cells_renamed.spice"} [read_text $dir/run/run.sp]]
        write_text $dir/run/run.sp $deck
    }
    if {$log ne "none"} {
        write_text $dir/run/run.log $log
    }
    set script [file join $::root benches cal_noise.tcl]
    return [list [list tclsh $script] [list SIGNOFF_DIR $dir/run] $dir/root]
}
set cal_log "after_uv = -61\ntransient_uv = 61\nt_us = 13.304\n"
script cal_noise_known [list cal_noise_setup {rnoise 23.1k bad 0} $cal_log 1] {
    decision_uv 37.92 1
    vos_uv 98.92 1
}
script cal_noise_hot [list cal_noise_setup {temp 85 vdd 3.6 vdd_logic 1.32 rnoise 23.1k bad 0} "transient_uv = 12.5\n" 1] {
    decision_uv 41.43 1
    vos_uv 53.93 1
}
script cal_noise_no_operating_point [list cal_noise_setup {rnoise 23.1k bad 1} $cal_log 1] {
    fails decision_uv vos_uv
}
script cal_noise_no_log [list cal_noise_setup {rnoise 23.1k bad 0} none 1] {
    fails decision_uv vos_uv
}
script cal_noise_cut_log [list cal_noise_setup {rnoise 23.1k bad 0} "after_uv = -61\n" 1] {
    fails decision_uv vos_uv
}
script cal_noise_empty_figure [list cal_noise_setup {rnoise 23.1k bad 0} "transient_uv = \nt_us = 13.304\n" 1] {
    fails decision_uv vos_uv
}
script cal_noise_nan_figure [list cal_noise_setup {rnoise 23.1k bad 0} "transient_uv = nan\nt_us = 13.304\n" 1] {
    fails decision_uv vos_uv
}
script cal_noise_no_header_end [list cal_noise_setup {rnoise 23.1k bad 0} $cal_log 0] {
    fails decision_uv vos_uv
}

# Script runs through a replay of signoff sim
# Each entry of logs is a file name in the replay folder and its text.
proc replay_setup {script logs dir} {
    file mkdir $dir/root/scripts $dir/replay
    file copy $::root/scripts/$script $dir/root/scripts
    foreach {name text} $logs {
        write_text $dir/replay/$name $text
    }
    set path $::cases_dir/replay:$::env(PATH)
    return [list [list tclsh $dir/root/scripts/$script] [list PATH $path MEASURE_REPLAY $dir/replay] $dir/root]
}

# make cal
set cal_logs {
    raw.run.log "vos_uv = 71.04\nsigned_uv = 71.04\n"
    cal.run.log "transient_uv = 27.6\nt_us = 17.12\nafter_uv = -27.6\ncode = 1\nsaturated = 0\n"
    cal.post.log "decision_uv = 46.7\nvos_uv = 74.3\n"
}
script cal_script_known [list replay_setup cal.tcl $cal_logs] {
    lines
    {^offset before calibration +71\.0 uV}
    {^offset after calibration +-27\.6 uV}
    {^decision noise \(3 sigma\) +46\.7 uV}
    {^offset figure +74\.3 uV}
    {^code +\+1 LSB$}
    {^calibration time +17\.12 us}
}
script cal_script_saturated [list replay_setup cal.tcl [dict merge $cal_logs {
    raw.run.log "vos_uv = 250.3\nsigned_uv = -250.3\n"
    cal.run.log "transient_uv = 61\nt_us = 13.3\nafter_uv = 61\ncode = -100\nsaturated = 1\n"
}]] {
    lines
    {^offset before calibration +-250\.3 uV}
    {^offset after calibration +61\.0 uV}
    {^code +-100 LSB, saturated$}
}
script cal_script_cut_log [list replay_setup cal.tcl [dict merge $cal_logs {
    cal.run.log "transient_uv = 27.6\nt_us = 17.12\nafter_uv = -27.6\n"
}]] {
    fails_with {no figure code}
}
script cal_script_garbled_figure [list replay_setup cal.tcl [dict merge $cal_logs {
    cal.run.log "transient_uv = 27.6\nt_us = \nafter_uv = -27.6\ncode = 1\nsaturated = 0\n"
}]] {
    fails_with {no figure t_us}
}
script cal_script_inf_figure [list replay_setup cal.tcl [dict merge $cal_logs {
    cal.run.log "transient_uv = 27.6\nt_us = inf\nafter_uv = -27.6\ncode = 1\nsaturated = 0\n"
}]] {
    fails_with {no figure t_us}
}
script cal_script_no_post_log [list replay_setup cal.tcl [dict remove $cal_logs cal.post.log]] {
    fails_with {post.log is missing}
}
script cal_script_run_fails [list replay_setup cal.tcl [dict merge $cal_logs {raw.fails ""}]] {
    fails_with {the raw run failed}
}

# make crossings
set crossing_logs {}
foreach bench {bias loop preset_loop wake comp ls pair trim} {
    foreach corner {ss_cold_bcs ff_low_hot_bcs ff_low_hot_wcs ss_low_hot_wcs} {
        dict set crossing_logs $bench.$corner.out \
            "$bench $corner: figure_$bench=1.5\nrow ${bench}_row, met on the schematic: 1.5\n"
    }
}
dict set crossing_logs wake.ss_cold_bcs.out \
    "wake ss_cold_bcs: t_us=2.31\nrow wake, missed on the schematic: 2.31 us (at most 2) at ss_cold_bcs\n"
script crossings_known [list replay_setup crossings.tcl $crossing_logs] {
    lines
    {^bias ss_cold_bcs: figure_bias=1\.5$}
    {^trim ss_low_hot_wcs: figure_trim=1\.5$}
    {^wake ss_cold_bcs: t_us=2\.31$}
    {^    row wake, missed on the schematic: 2\.31 us}
    {^crossings: every run gave its figures$}
}
script crossings_empty_log [list replay_setup crossings.tcl [dict remove $crossing_logs pair.ff_low_hot_wcs.out]] {
    fails_with
    {^pair ff_low_hot_wcs: no figures}
    {^crossings: 1 runs gave no figures$}
}
script crossings_wrong_corner [list replay_setup crossings.tcl [dict replace $crossing_logs \
        ls.ss_cold_bcs.out "ls ff_low_hot_bcs: figure_ls=1.5\n"]] {
    fails_with
    {^ls ss_cold_bcs: no figures}
}

# Stress measurement
# The known waveform below gives, against the higher supply at each point:
# kick 2.45 V above at 0.5 us (vdd 1.65 V there), pull 0.7 V below at 2 us,
# l3 0.35 V below at 1 us, and c3 0.2 V below at 2 us and 0.3 V above
# vdd_logic at 3 us, where vdd has dipped to 1.0 V. The thermal node, the model's inner node and the
# current would be the worst if they were taken for circuit nodes. xm1 sees
# 4.1 V from d to b at 0.5 us and xm2 4.0 V from s to d at 2 us; xp0 sees
# 1.55 V and xn0 1.45 V at 1 us. The MIM capacitor's plus terminal is xdut.a,
# through its series resistor.
set stress_times {0 0.5e-6 1e-6 2e-6 3e-6}
set stress_waves {
    i(vdd) {current {0 -5 -5 -5 -5}}
    v(vdd) {voltage {0 1.65 3.3 3.3 1.0}}
    v(vdd_logic) {voltage {0 0.6 1.2 1.2 1.2}}
    v(xdut.kick) {voltage {0 4.1 3.3 0 0}}
    v(xdut.pull) {voltage {0 0 0 -0.7 0}}
    v(xdut.c3) {voltage {0 0 0 -0.2 1.5}}
    v(xdut.a) {voltage {0 0.2 0 0.1 0}}
    v(xdut.b) {voltage {0 0 0 2.5 0}}
    v(xdut.gate) {voltage {0 1.65 3.3 1.0 1.0}}
    v(xdut.l1) {voltage {0 0 1.45 0 0}}
    v(xdut.l2) {voltage {0 0 0.6 0 0}}
    v(xdut.l3) {voltage {0 0 -0.35 0 0}}
    v(xdut.xc1.1) {voltage {0 0.2 0 0.1 0}}
    v(xdut.xr1.dt) {voltage {9 9 9 9 9}}
    v(n.xdut.xm1.nsg13_hv_nmos#bi) {voltage {50 50 50 50 50}}
}

# Write a binary raw file as ngspice does
# count, when given, replaces the variable count of the header.
proc write_waveform {path times waves {count ""}} {
    set header "Title: stress case\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    if {$count eq ""} {
        set count [expr {[dict size $waves] + 1}]
    }
    append header "No. Variables: $count\nNo. Points: [llength $times]\nVariables:\n\t0\ttime\ttime\n"
    set index 0
    dict for {name wave} $waves {
        append header "\t[incr index]\t$name\t[lindex $wave 0]\n"
    }
    append header "Binary:\n"
    set data {}
    set point 0
    foreach time $times {
        set row [list $time]
        dict for {name wave} $waves {
            lappend row [lindex $wave 1 $point]
        }
        append data [binary format q* $row]
        incr point
    }
    set handle [open $path wb]
    puts -nonewline $handle [encoding convertto iso8859-1 $header]$data
    close $handle
}

# Fill a folder with the known device list and waveform, changed as asked
# Options: waves (replaced waveforms), lines (added to the device list),
# cut (bytes cut from the end of the waveform), count (the header's variable
# count), drop (files to delete) and supplies.
proc stress_setup {options dir} {
    set waves $::stress_waves
    if {[dict exists $options waves]} {
        set waves [dict merge $waves [dict get $options waves]]
    }
    set count [expr {[dict exists $options count] ? [dict get $options count] : ""}]
    write_waveform $dir/waveform.raw $::stress_times $waves $count
    if {[dict exists $options cut]} {
        set handle [open $dir/waveform.raw rb]
        set data [read $handle]
        close $handle
        set handle [open $dir/waveform.raw wb]
        puts -nonewline $handle [string range $data 0 end-[dict get $options cut]]
        close $handle
    }
    set listing [read_text $::cases_dir/stress_known.lst]
    if {[dict exists $options lines]} {
        set listing [string map [list "    23 : .end" "[dict get $options lines]\n    23 : .end"] $listing]
    }
    write_text $dir/devices.lst $listing
    if {[dict exists $options drop]} {
        file delete $dir/[dict get $options drop]
    }
    set supplies [expr {[dict exists $options supplies] ? [dict get $options supplies] : {vdd vdd_logic}}]
    set command [list tclsh $::root/scripts/stress.tcl -supplies $supplies -scope xdut waveform.raw devices.lst]
    return [list $command {} $dir]
}

script stress_known [list stress_setup {}] {
    lines
    {^beyond_rails_v = 2\.4500$}
    {^stress: worst node xdut\.kick, 2\.4500 V above the rails at 0\.5000 us$}
    {^stress: +0\.7000 V below at +2\.0000 us  xdut\.pull$}
    {^stress: +0\.3500 V below at +1\.0000 us  xdut\.l3$}
    {^stress: +0\.3000 V above at +3\.0000 us  xdut\.c3$}
    {^stress: +0\.2000 V below at +2\.0000 us  xdut\.c3$}
    {^stress: 5 excursions beyond the rails, worst first$}
    {^hv_mos_v = 4\.1000$}
    {^stress: +4\.1000 V d-b at +0\.5000 us  xdut\.xm1 \(sg13_hv_nmos\), d on xdut\.kick, b on 0$}
    {^stress: +4\.0000 V s-d at +2\.0000 us  xdut\.xm2 \(sg13_hv_pmos\), s on vdd, d on xdut\.pull$}
    {^lv_mos_v = 1\.5500$}
    {^stress: +1\.5500 V s-d at +1\.0000 us  xdut\.xlogic\.xbuf\.xp0 \(sg13_lv_pmos\)}
    {^stress: +1\.4500 V d-s at +1\.0000 us  xdut\.xlogic\.xbuf\.xn0 \(sg13_lv_nmos\)}
    {^rppd_v = 2\.5000$}
    {^stress: +2\.5000 V 2-bn at +2\.0000 us  xdut\.xr1 \(rppd\)}
    {^cmim_v = 3\.3000$}
    {^stress: +3\.3000 V minus-plus at +1\.0000 us  xdut\.xc1 \(cap_cmim\), minus on vdd, plus on xdut\.a$}
    {^capacitor_v = 4\.1000$}
    {^resistor_v = 2\.4000$}
    {^stress: 1 devices in resistor, worst first$}
    {^xspice_v = 0\.6000$}
    {^stress: 12 circuit nodes, 2 model and thermal nodes left out$}
}
script stress_node_below_worst [list stress_setup {waves {v(xdut.pull) {voltage {0 0 0 -2.6 0}}}}] {
    lines
    {^beyond_rails_v = 2\.6000$}
    {^stress: worst node xdut\.pull, 2\.6000 V below the rails at 2\.0000 us$}
    {^stress: +2\.4500 V above at +0\.5000 us  xdut\.kick$}
    {^hv_mos_v = 5\.9000$}
}
# Against vdd alone, c3 would be 3.0 V above at 3 us
script stress_later_node_worst [list stress_setup {waves {v(xdut.c3) {voltage {0 0 0 0 4.0}}}}] {
    lines
    {^beyond_rails_v = 2\.8000$}
    {^stress: worst node xdut\.c3, 2\.8000 V above the rails at 3\.0000 us$}
}
script stress_within_rails [list stress_setup {waves {
    v(xdut.kick) {voltage {0 1.6 3.3 0 0}}
    v(xdut.pull) {voltage {0 0 0 0 0}}
    v(xdut.c3) {voltage {0 0 0 0 1.2}}
    v(xdut.l3) {voltage {0 0 0 0 0}}
}}] {
    lines
    {^beyond_rails_v = 0\.0000$}
    {^stress: no node goes beyond the rails$}
}
script stress_second_device_worst [list stress_setup {waves {
    v(xdut.pull) {voltage {0 0 0 -0.9 0}}
    v(xdut.l1) {voltage {0 0 1.65 0 0}}
}}] {
    lines
    {^hv_mos_v = 4\.2000$}
    {^stress: +4\.2000 V s-d at +2\.0000 us  xdut\.xm2 \(sg13_hv_pmos\)}
    {^lv_mos_v = 1\.6500$}
    {^stress: +1\.6500 V d-s at +1\.0000 us  xdut\.xlogic\.xbuf\.xn0 \(sg13_lv_nmos\)}
}
set stress_figures {beyond_rails_v hv_mos_v lv_mos_v rppd_v cmim_v capacitor_v resistor_v xspice_v}
script stress_no_waveform [list stress_setup {drop waveform.raw}] [list rejects {waveform.raw is missing} {*}$stress_figures]
script stress_no_device_list [list stress_setup {drop devices.lst}] [list rejects {devices.lst is missing} {*}$stress_figures]
script stress_cut_waveform [list stress_setup {cut 8}] [list rejects {holds 632 bytes of data, not 640} {*}$stress_figures]
script stress_garbled_header [list stress_setup {count 17}] [list rejects {lists 16 variables, not 17} {*}$stress_figures]
script stress_not_a_number [list stress_setup {waves {v(xdut.b) {voltage {0 0 NaN 2.5 0}}}}] \
    [list rejects {garbled at point 2} {*}$stress_figures]
script stress_unknown_device [list stress_setup {lines "    24 : q.xdut.q1 xdut.a xdut.b 0 npn13g2"}] \
    [list rejects {line 20 has an unknown device: q\.xdut\.q1} {*}$stress_figures]
script stress_unknown_model [list stress_setup {lines "    24 : n.xdut.xd1.nd1 xdut.a 0 xdut.xd1:diodevdd_2kv"}] \
    [list rejects {line 20 has an unknown device: n\.xdut\.xd1} {*}$stress_figures]
script stress_cut_bridge [list stress_setup {lines "    24 : a.xdut.xlogic.aout [ xdut.xlogic.d_l2 ] [ xdut.l1 xdut.l3"}] \
    [list rejects {line 20 does not end in a model} {*}$stress_figures]
script stress_garbled_device_list [list stress_setup {lines "n.xdut.xm3.nsg13_hv_nmos xdut.a"}] \
    [list rejects {line 20 is not a listing line} {*}$stress_figures]
script stress_terminal_not_saved [list stress_setup {lines "    24 : n.xdut.xm3.nsg13_hv_nmos xdut.a xdut.gate xdut.lost 0 sg13g2_hv_nmos_psp w=1e-06"}] \
    [list rejects {terminal s of xdut\.xm3, node xdut\.lost, is not in the waveform} {*}$stress_figures]
script stress_supply_not_saved [list stress_setup {supplies {vdd vdd_core}}] \
    [list rejects {the supply vdd_core is not in the waveform} {*}$stress_figures]

# Stress bench and its post step
# Runs the deck on the stand-in, then the post step, which must delete the
# waveform. kick is 1.7 V above vdd, xm1 sees 5.0 V from d to s, and xm2
# 1.5 V from s to d with vdd_logic at 0.6 V.
proc stress_bench_setup {params dir} {
    write_run_deck $dir benches/stress.sp stress.spice [dict merge {kick_peak 5.0 pull_low -0.9 stop_at 1} $params]
    set handle [open $dir/.spiceinit a]
    puts $handle "osdi '$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'"
    close $handle
    lassign [run_in $dir {ngspice -b run.sp}] status output
    write_text $dir/run.log $output
    set command [list sh -c {tclsh benches/stress_post.tcl && test ! -e "$SIGNOFF_DIR/stress.raw"}]
    return [list $command [list SIGNOFF_DIR $dir] $::root]
}
script stress_bench_known [list stress_bench_setup {}] {
    lines
    {^beyond_rails_v = 1\.7000$}
    {^stress: worst node xdut\.kick, 1\.7000 V above the rails at 3\.1000 us$}
    {^stress: +0\.9000 V below at +0\.6000 us  xdut\.pull$}
    {^hv_mos_v = 5\.0000$}
    {^stress: +5\.0000 V d-s at +3\.1000 us  xdut\.xm1 \(sg13_hv_nmos\)}
    {^lv_mos_v = 1\.5000$}
    {^stress: +1\.5000 V s-d at +0\.6000 us  xdut\.xm2 \(sg13_lv_pmos\)}
}
script stress_bench_stopped [list stress_bench_setup {stop_at 12u}] \
    [list rejects {stress\.lst is missing} {*}$stress_figures]

# A waveform that ends before the deck's stop time
proc stress_short_setup {dir} {
    write_run_deck $dir benches/stress.sp stress.spice {kick_peak 5.0 pull_low -0.9 stop_at 1}
    write_waveform $dir/stress.raw {0 5e-6 10e-6} {
        v(vdd) {voltage {0 3.3 3.3}}
        v(vdd_logic) {voltage {0 1.2 1.2}}
        v(xdut.kick) {voltage {0 3.0 0}}
    }
    write_text $dir/stress.lst "\t* short\n\n     1 : * short\n     2 : c.xdut.c1 xdut.kick 0 1f\n"
    set command [list sh -c {tclsh benches/stress_post.tcl; status=$?; test ! -e "$SIGNOFF_DIR/stress.raw" && exit $status}]
    return [list $command [list SIGNOFF_DIR $dir] $::root]
}
script stress_bench_short_waveform stress_short_setup \
    [list rejects {the waveform ends at 10 us, before the stop time 20 us} {*}$stress_figures]

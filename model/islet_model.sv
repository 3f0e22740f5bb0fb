// islet real-number model

`timescale 1ns / 1ps

module islet_model (
    input  real  inp,
    input  real  inn,
    input  real  vref,
    output real  out,
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic test,
    output logic sdo,
    output logic ready,
    output logic sat
);

  // Written by a testbench between calibrations
  real    vos_uv = 0.0;
  real    noise_uv = 10.0;
  integer seed = 1;

  // Parameters, typical corner unless +params names a file
  real temp_c = 27.0;
  real ok_us = 0.431;
  real tail_delay_us = 0.132;
  real tail_tau_us = 0.103;
  real line_delay_us = 0.348;
  real line_tau_us = 0.0;
  real tail_ua = 21.56;
  real slope_n = 1.533;
  real load_kohm = 54.15;
  real tap_ratio = 0.0625;
  real unit_ua = 0.4312;
  real weight0 = 1.0;
  real weight1 = 2.0;
  real weight2 = 4.0;
  real weight3 = 8.0;
  real weight4 = 16.0;
  real weight5 = 32.0;
  real weight6 = 64.0;
  real half_weight = 0.464;
  real miller_mhz = 0.451;
  real cal_mhz = 21.79;
  real a2_db = 92.3;
  real p2_mhz = 22.0;
  real slew_v_per_us = 2.85;
  real slew_fall_v_per_us = 2.88;
  real sink_v_per_us = 15.0;
  real headroom_v = 1.044;
  real headroom_fall_v = 0.497;
  real out_high_v = 3.295;
  real out_low_v = 0.05;
  real comp_offset_mv = -0.259;

  logic       pd_n;
  logic       cal;
  logic       pre;
  logic       strobe;
  logic       half;
  logic       sign;
  logic [6:0] mag;
  logic       cmp;
  logic       bias_ok;
  real        tail;
  real        line;
  real        trim_a;
  real        code_lsb;
  real        noise_v;
  real        gm1;
  real        vd;
  real        lsb_uv;
  real        residual_uv;

  // Read the parameter file
  initial begin : read_parameters
    string file;
    string text;
    string name;
    string rest;
    real   value;
    integer handle;
    integer count;
    integer line_number;
    if ($value$plusargs("params=%s", file)) begin
      handle = $fopen(file, "r");
      if (handle == 0) $fatal(1, "islet_model: cannot open %s", file);
      line_number = 0;
      while ($fgets(text, handle) > 0) begin
        line_number++;
        count = $sscanf(text, "%s %f %s", name, value, rest);
        if (count <= 0 || name.substr(0, 0) == "#") continue;
        if (count != 2)
          $fatal(1, "islet_model: %s line %0d is not a name and a number: %s", file, line_number, text);
        if (name == "temp_c") temp_c = value;
        else if (name == "ok_us") ok_us = value;
        else if (name == "tail_delay_us") tail_delay_us = value;
        else if (name == "tail_tau_us") tail_tau_us = value;
        else if (name == "line_delay_us") line_delay_us = value;
        else if (name == "line_tau_us") line_tau_us = value;
        else if (name == "tail_ua") tail_ua = value;
        else if (name == "slope_n") slope_n = value;
        else if (name == "load_kohm") load_kohm = value;
        else if (name == "tap_ratio") tap_ratio = value;
        else if (name == "unit_ua") unit_ua = value;
        else if (name == "weight0") weight0 = value;
        else if (name == "weight1") weight1 = value;
        else if (name == "weight2") weight2 = value;
        else if (name == "weight3") weight3 = value;
        else if (name == "weight4") weight4 = value;
        else if (name == "weight5") weight5 = value;
        else if (name == "weight6") weight6 = value;
        else if (name == "half_weight") half_weight = value;
        else if (name == "miller_mhz") miller_mhz = value;
        else if (name == "cal_mhz") cal_mhz = value;
        else if (name == "a2_db") a2_db = value;
        else if (name == "p2_mhz") p2_mhz = value;
        else if (name == "slew_v_per_us") slew_v_per_us = value;
        else if (name == "slew_fall_v_per_us") slew_fall_v_per_us = value;
        else if (name == "sink_v_per_us") sink_v_per_us = value;
        else if (name == "headroom_v") headroom_v = value;
        else if (name == "headroom_fall_v") headroom_fall_v = value;
        else if (name == "out_high_v") out_high_v = value;
        else if (name == "out_low_v") out_low_v = value;
        else if (name == "comp_offset_mv") comp_offset_mv = value;
        else $fatal(1, "islet_model: %s line %0d: unknown parameter %s", file, line_number, name);
      end
      $fclose(handle);
    end
  end

  // Logic
  islet_ctrl ctrl (
      .clk, .rst_n, .en, .test, .cmp, .bias_ok,
      .pd_n, .cal, .pre, .strobe, .half, .sign, .mag,
      .sdo, .ready, .sat
  );

  // Bias
  islet_bias_model bias (
      .pd_n, .ok_us, .tail_delay_us, .tail_tau_us, .line_delay_us, .line_tau_us,
      .tail, .line, .bias_ok
  );

  // Trim
  islet_trim_model trim (
      .sign, .mag, .half, .tail, .unit_ua, .tap_ratio,
      .weight0, .weight1, .weight2, .weight3, .weight4, .weight5, .weight6, .half_weight,
      .code_lsb, .trim_a
  );

  // Input pair
  islet_pair_model pair (
      .inp, .inn, .vref, .fb(out), .cal, .pre,
      .vos_v(vos_uv * 1e-6), .noise_v, .trim_a, .tail,
      .tail_ua, .slope_n, .temp_c, .load_kohm,
      .gm1, .vd
  );

  // Second stage
  islet_stage2_model stage2 (
      .vd, .pd_n, .cal, .pre, .line, .vref,
      .miller_mhz, .cal_mhz, .a2_db, .p2_mhz, .slew_v_per_us, .slew_fall_v_per_us,
      .sink_v_per_us, .headroom_v, .headroom_fall_v, .out_high_v, .out_low_v,
      .out
  );

  // Comparator
  islet_comp_model comp (
      .out, .vref, .cal, .strobe,
      .offset_mv(comp_offset_mv), .noise_uv, .seed,
      .cmp, .noise_v
  );

  // LSB at the input, PTAT: (Iu/Itail) 2 n UT times the tap ratio
  assign lsb_uv = 1e6 * (unit_ua / tail_ua) * 2.0 * slope_n
                * 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19 * tap_ratio;

  // Input that a trim of so many LSB nulls
  // The pair's current follows tanh, so the null grows as atanh of the trim's
  // share of the tail, about 1 LSB above the straight line at full code.
  function automatic real null_uv(input real trim_lsb);
    real scale_uv;
    scale_uv = 1e6 * 2.0 * slope_n * 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19;
    return scale_uv * atanh_of(trim_lsb * lsb_uv / scale_uv);
  endfunction

  function automatic real atanh_of(input real x);
    return 0.5 * $ln((1.0 + x) / (1.0 - x));
  endfunction

  // Offset after trim, input-referred
  assign residual_uv = vos_uv - null_uv(code_lsb);

endmodule

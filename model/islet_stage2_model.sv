// islet second stage and output model

`timescale 1ns / 1ps

module islet_stage2_model (
    input  real  vd,
    input  logic pd_n,
    input  logic cal,
    input  logic pre,
    input  real  line,
    input  real  vref,
    input  real  miller_mhz,
    input  real  cal_mhz,
    input  real  a2_db,
    input  real  p2_mhz,
    input  real  slew_v_per_us,
    input  real  slew_fall_v_per_us,
    input  real  sink_v_per_us,
    input  real  headroom_v,
    input  real  headroom_fall_v,
    input  real  out_high_v,
    input  real  out_low_v,
    output real  out
);

  localparam real STEP_S = 1e-9;
  localparam real TWO_PI = 6.283185307179586;

  // y is the output that the Miller node implies. While y is below out the
  // output device is off, and out falls on the sink alone. out starts at 0 V,
  // and a testbench may set another power-down level at time zero.
  real y = 0.0;
  real slope;
  real target;
  logic miller_in;
  logic fresh = 1'b1;

  // Power-down clamps the Miller node above the output device's turn-on. How far
  // y then starts below out depends on the way out has to go, which the first
  // active step tells from the sign of vd.
  always @(posedge pd_n) fresh = 1'b1;

  assign miller_in = !cal || pre;

  always #1 begin
    if (pd_n === 1'b1 && line > 0.0) begin
      if (fresh) begin
        y = out - ((vd >= 0.0) ? headroom_v : headroom_fall_v);
        fresh = 1'b0;
      end

      if (miller_in) begin
        // Integrate the stage-one difference on Cc, within the slew limit
        slope = TWO_PI * 1e6 * miller_mhz * (vd - (y - vref) / (10.0 ** (a2_db / 20.0)));
        if (slope > line * slew_v_per_us * 1e6) slope = line * slew_v_per_us * 1e6;
        if (slope < -line * slew_fall_v_per_us * 1e6) slope = -line * slew_fall_v_per_us * 1e6;
        y += slope * STEP_S;
        if (y > out_high_v) y = out_high_v;
        if (y < out_low_v - headroom_v) y = out_low_v - headroom_v;

        // Follow y through the output pole
        target = (y < out_low_v) ? out_low_v : y;
        target = out + (target - out) * (1.0 - $exp(-TWO_PI * 1e6 * p2_mhz * STEP_S));
      end else begin
        // With Cc switched out, out integrates on its own load and the
        // Miller node barely moves, so y keeps the balanced level for the next preset.
        target = out + TWO_PI * 1e6 * cal_mhz * vd * STEP_S;
        if (target > out_high_v) target = out_high_v;
        if (target < out_low_v) target = out_low_v;
      end

      // Fall no faster than the output sink allows
      if (target < out - line * sink_v_per_us * 1e6 * STEP_S)
        target = out - line * sink_v_per_us * 1e6 * STEP_S;
      out = target;
    end
  end

endmodule

// islet trim array model

`timescale 1ns / 1ps

module islet_trim_model (
    input  logic       sign,
    input  logic [6:0] mag,
    input  logic       half,
    input  real        tail,
    input  real        unit_ua,
    input  real        tap_ratio,
    input  real        weight0,
    input  real        weight1,
    input  real        weight2,
    input  real        weight3,
    input  real        weight4,
    input  real        weight5,
    input  real        weight6,
    input  real        half_weight,
    output real        code_lsb,
    output real        trim_a
);

  real magnitude_lsb;

  // Sum the bits in LSB, the half sink opposite the trim
  assign magnitude_lsb = (mag[0] ? weight0 : 0.0) + (mag[1] ? weight1 : 0.0)
                       + (mag[2] ? weight2 : 0.0) + (mag[3] ? weight3 : 0.0)
                       + (mag[4] ? weight4 : 0.0) + (mag[5] ? weight5 : 0.0)
                       + (mag[6] ? weight6 : 0.0) - (half ? half_weight : 0.0);

  // Sign 1 steers the sinks to the side that pulls out down
  assign code_lsb = sign ? magnitude_lsb : -magnitude_lsb;

  // Refer the sinks to the drain node, a tap unit weighing tap_ratio of a drain unit
  assign trim_a = tail * unit_ua * 1e-6 * tap_ratio * code_lsb;

endmodule

// islet comparator model

`timescale 1ns / 1ps

module islet_comp_model (
    input  real    out,
    input  real    vref,
    input  logic   cal,
    input  logic   strobe,
    input  real    offset_mv,
    input  real    noise_uv,
    input  integer seed,
    output logic   cmp,
    output real    noise_v
);

  integer state;
  integer seeded = 0;

  // Draw a unit normal from the seeded generator (Box-Muller)
  function real normal();
    real u1;
    real u2;
    u1 = (($random(state) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = (($random(state) & 32'h7fffffff) + 1.0) / 2147483649.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  initial begin
    cmp     = 1'b0;
    noise_v = 0.0;
  end

  // Restart the sequence whenever the seed is written
  always @(seed) begin
    state  = seed;
    seeded = 1;
  end

  // Hold one noise sample for each decision, drawn as the preset starts it
  always @(posedge cal or negedge strobe) begin
    if (!seeded) begin
      state  = seed;
      seeded = 1;
    end
    noise_v = noise_uv * 1e-6 * normal();
  end

  // Judge out against vref on the strobe; the latch reads 0 outside calibration
  always @(posedge strobe) cmp = (out - vref + offset_mv * 1e-3) > 0.0;
  always @(negedge cal) cmp = 1'b0;

endmodule

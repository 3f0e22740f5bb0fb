// islet bias cell model

`timescale 1ns / 1ps

module islet_bias_model (
    input  logic pd_n,
    input  real  ok_us,
    input  real  tail_delay_us,
    input  real  tail_tau_us,
    input  real  line_delay_us,
    input  real  line_tau_us,
    output real  tail,
    output real  line,
    output logic bias_ok
);

  realtime released = 0;
  real     age_us;

  // Delayed first-order rise, as a fraction of the final value
  function automatic real rise(input real age, input real delay, input real tau);
    if (age <= delay) return 0.0;
    if (tau <= 0.0) return 1.0;
    return 1.0 - $exp(-(age - delay) / tau);
  endfunction

  initial begin
    tail    = 0.0;
    line    = 0.0;
    bias_ok = 1'b0;
  end

  always @(posedge pd_n) released = $realtime;

  // Power-down clamps every line at once
  always @(negedge pd_n) begin
    tail    = 0.0;
    line    = 0.0;
    bias_ok = 1'b0;
  end

  always #1 begin
    if (pd_n === 1'b1) begin
      age_us  = ($realtime - released) / 1000.0;
      tail    = rise(age_us, tail_delay_us, tail_tau_us);
      line    = rise(age_us, line_delay_us, line_tau_us);
      bias_ok = (age_us >= ok_us);
    end else begin
      tail    = 0.0;
      line    = 0.0;
      bias_ok = 1'b0;
    end
  end

endmodule

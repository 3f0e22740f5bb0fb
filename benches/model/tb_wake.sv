// islet model wake from power-down

`timescale 1ns / 1ps

module tb_wake;

  real  inp;
  real  inn;
  real  vref;
  real  out;
  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic test = 1'b0;
  logic sdo;
  logic ready;
  logic sat;

  integer code = 0;
  real    vdd = 3.3;
  real    out0 = 0.0;
  string  wave = "wake.txt";
  integer handle;

  islet_model islet_model (
      .inp, .inn, .vref, .out, .clk, .rst_n, .en, .test, .sdo, .ready, .sat
  );

  // Follower at mid-supply, the clock stopped so that no calibration starts
  assign inn = out;

  initial begin
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("out0=%f", out0));
    void'($value$plusargs("wave=%s", wave));
    inp  = vdd / 2.0;
    vref = vdd / 2.0;

    rst_n = 1'b0;

    // Reset, then set the code that the power-down holds; out floats at the level given
    islet_model.vos_uv = 0.0;
    islet_model.stage2.out = out0;
    #10 rst_n = 1'b1;
    islet_model.ctrl.sign = (code < 0);
    islet_model.ctrl.mag = (code < 0) ? -code : code;

    handle = $fopen(wave, "w");
    if (handle == 0) $fatal(1, "tb_wake: cannot open %s", wave);
    $display("tb_wake: code %0d, out at %.4f V in power-down", code, out0);

    // Release the power-down at 1 us and record 6 us
    fork
      #990 en = 1'b1;
      repeat (5990) begin
        #1 $fwrite(handle, "%.9e %.6f %0d\n", $realtime * 1e-9, out, islet_model.pd_n);
      end
    join

    $fclose(handle);
    $display("residual_uv = %.3f", islet_model.residual_uv);
    $display("lsb_uv = %.3f", islet_model.lsb_uv);
    $finish;
  end

endmodule

// islet model calibration check

`timescale 1ns / 1ps

module tb_cal;

  real  inp = 1.65;
  real  inn;
  real  vref = 1.65;
  real  out;
  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic test = 1'b0;
  logic sdo;
  logic ready;
  logic sat;
  real  offset_uv = 0.0;
  real  noise_uv = 0.0;
  integer seed = 1;

  islet_model islet_model (
      .inp, .inn, .vref, .out, .clk, .rst_n, .en, .test, .sdo, .ready, .sat
  );

  assign inn = out;
  always #125 clk = ~clk;

  initial begin
    void'($value$plusargs("vos=%f", offset_uv));
    void'($value$plusargs("noise=%f", noise_uv));
    void'($value$plusargs("seed=%d", seed));
    islet_model.vos_uv = offset_uv;
    islet_model.noise_uv = noise_uv;
    islet_model.seed = seed;
    rst_n = 1'b0;
    #500 rst_n = 1'b1;
    #500 en = 1'b1;

    // Wait for the end of the calibration, at most 30 us
    fork : wait_ready
      begin
        @(posedge ready);
        disable wait_ready;
      end
      begin
        #30000;
        $display("tb_cal: no ready within 30 us");
        disable wait_ready;
      end
    join

    $display("ready_us = %.3f", $realtime / 1000.0 - 1.0);
    $display("sign = %0d", islet_model.sign);
    $display("mag = %0d", islet_model.mag);
    $display("sat = %0d", sat);
    $display("residual_uv = %.3f", islet_model.residual_uv);
    $display("lsb_uv = %.3f", islet_model.lsb_uv);
    $finish;
  end

endmodule

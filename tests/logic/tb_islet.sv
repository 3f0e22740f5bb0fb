// islet testbench around the real-number model

`timescale 1ns / 1ps

module tb_islet;

  localparam real PERIOD = 250.0;
  localparam real VDD = 3.3;
  localparam int CAL_CYCLES = 64;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic test = 1'b0;
  logic sdo;
  logic ready;
  logic sat;
  real  vref = VDD / 2.0;
  real  vin = VDD / 2.0;
  real  out;

  int   failures = 0;
  int   misses = 0;
  int   case_failures;
  int   cases = 0;
  int   seed = 20261225;

  // follower at mid-supply
  islet_model dut (
      .inp(vin),
      .inn(out),
      .vref(vref),
      .out(out),
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .test(test),
      .sdo(sdo),
      .ready(ready),
      .sat(sat)
  );

  // run the clock
  initial forever begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
  end

  `include "bench_steps.svh"

  // read the code as a signed number of LSB
  function automatic int code();
    return dut.sign ? int'(dut.mag) : -int'(dut.mag);
  endfunction

  // expected code of a raw offset: the code whose null is nearest
  function automatic int expected_code(input real offset_uv);
    int best;
    best = 0;
    for (int value = -127; value <= 127; value++)
      if ((offset_uv - dut.null_uv(value)) ** 2 < (offset_uv - dut.null_uv(best)) ** 2) best = value;
    return best;
  endfunction

  // offset a given number of steps from zero, between the nulls of two codes
  function automatic real offset_at(input real steps);
    real size;
    int below;
    size = steps < 0.0 ? -steps : steps;
    below = $rtoi(size);
    size = dut.null_uv(below) + (size - below) * (dut.null_uv(below + 1) - dut.null_uv(below));
    return steps < 0.0 ? -size : size;
  endfunction

  // reset with the amplifier off
  task automatic reset();
    en = 1'b0;
    test = 1'b0;
    rst_n = 1'b0;
    clock_on = 1'b1;
    repeat (3) next_edge();
    mid_cycle();
    rst_n = 1'b1;
    next_edge();
  endtask

  // wait for cal to rise, for at most a number of edges
  task automatic wait_cal_rise(input int limit, output int waited);
    waited = 0;
    while (dut.cal !== 1'b1 && waited < limit) begin
      next_edge();
      waited++;
    end
  endtask

  task automatic wait_cal_fall(output int cycles);
    cycles = 0;
    while (dut.cal === 1'b1 && cycles < 200) begin
      next_edge();
      cycles++;
    end
  endtask

  // enable from reset and calibrate once
  task automatic calibrate_from_reset(input real offset_uv, output int cycles);
    int waited;
    reset();
    dut.vos_uv = offset_uv;
    mid_cycle();
    en = 1'b1;
    wait_cal_rise(40, waited);
    check(dut.cal === 1'b1, "calibration starts after en");
    wait_cal_fall(cycles);
    check(cycles == CAL_CYCLES, $sformatf("cal high for %0d cycles, expected %0d", cycles, CAL_CYCLES));
  endtask

  // judge the code and the residual of one calibration
  task automatic judge(input real offset_uv);
    int want;
    real limit;
    want = expected_code(offset_uv);
    limit = 0.55 * dut.lsb_uv;
    $display("  offset %9.1f uV: code %4d (expected %4d), residual %7.1f uV, sat %b", offset_uv, code(),
             want, dut.residual_uv, sat);
    if (want > -127 && want < 127) begin
      check(code() == want || (code() - want) ** 2 == 1 && dut.residual_uv ** 2 <= limit ** 2,
            "code rounds the offset");
      check(dut.residual_uv ** 2 <= limit ** 2, $sformatf("residual within half an LSB (%0.1f uV)", limit));
      check(sat === 1'b0, "sat low inside the range");
    end else begin
      check(code() == want, "code at full scale with the offset's sign");
      check(sat === 1'b1, "sat high at full scale");
    end
  endtask

  // calibrations over seeded offsets across the range and beyond it
  task automatic sweep_test();
    int cycles;
    real range_uv;
    real offset_uv;
    begin_case("calibrations over seeded offsets");
    range_uv = 127.5 * dut.lsb_uv;
    for (int index = 0; index < 24; index++) begin
      offset_uv = 1.3 * range_uv * (real'($urandom(seed) % 20001) / 10000.0 - 1.0);
      seed = seed + 1;
      calibrate_from_reset(offset_uv, cycles);
      judge(offset_uv);
      check(ready === 1'b1, "ready after the calibration");
    end
    end_case("calibrations over seeded offsets");
  endtask

  // offsets either side of a rounding point
  // The half sink sets the rounding point, so the exact codes are checked a
  // fifth of an LSB away from it, and the residual everywhere.
  task automatic rounding_test();
    int cycles;
    real lsb;
    real values[12];
    int wanted[12];
    values = '{0.3, 0.7, -0.3, -0.7, 20.99, 21.3, -31.7, 63.3, 63.7, -64.3, 100.2, -126.8};
    wanted = '{0, 1, 0, -1, 21, 21, -32, 63, 64, -64, 100, -127};
    begin_case("rounding");
    lsb = dut.lsb_uv;
    foreach (values[index]) begin
      calibrate_from_reset(offset_at(values[index]), cycles);
      judge(offset_at(values[index]));
      check(code() == wanted[index], $sformatf("code %0d for %0.2f LSB, expected %0d", code(),
                                                  values[index], wanted[index]));
    end
    end_case("rounding");
  endtask

  // full scale and just inside it
  task automatic saturation_test();
    int cycles;
    real lsb;
    begin_case("saturation");
    lsb = dut.lsb_uv;
    calibrate_from_reset(150.0 * lsb, cycles);
    judge(150.0 * lsb);
    check(code() == 127 && sat === 1'b1, "positive offset beyond the range saturates");
    calibrate_from_reset(-300.0 * lsb, cycles);
    judge(-300.0 * lsb);
    check(code() == -127 && sat === 1'b1, "negative offset beyond the range saturates");
    calibrate_from_reset(offset_at(125.8), cycles);
    judge(offset_at(125.8));
    check(code() == 126 && sat === 1'b0, "code 126 does not saturate");
    end_case("saturation");
  endtask

  // settle time of out after en, to 0.1 % of its final value
  task automatic measure_wake(output real wake_us);
    real final_value;
    real settled;
    realtime enabled;
    enabled = $realtime;
    settled = 0.0;
    repeat (10000) begin
      #1;
      if (out - vin > 0.001 * vin || vin - out > 0.001 * vin) settled = ($realtime - enabled) / 1000.0;
    end
    final_value = out;
    check(final_value - vin < 0.001 * vin && vin - final_value < 0.001 * vin, "out follows the input after wake");
    wake_us = settled;
  endtask

  // code held through power-down, wake without a calibration
  task automatic power_down_test();
    int cycles;
    int want;
    int edges;
    real wake_us;
    bit held;
    begin_case("power-down and wake");
    calibrate_from_reset(offset_at(21.3), cycles);
    want = code();
    check(want == 21, "code 21 before power-down");
    mid_cycle();
    en = 1'b0;
    #1 check(dut.pd_n === 1'b0 && ready === 1'b0, "pd_n and ready fall with en");
    stop_clock();
    #20000;
    check(code() == want, "code held with the clock stopped");
    clock_on = 1'b1;
    repeat (20) next_edge();
    check(code() == want && dut.cal === 1'b0, "code held and no calibration while en is low");

    // wake with the code held
    mid_cycle();
    en = 1'b1;
    fork
      measure_wake(wake_us);
      begin
        held = 1'b1;
        edges = 0;
        repeat (40) begin
          next_edge();
          edges++;
          if (dut.cal !== 1'b0 || code() != want) held = 1'b0;
          if (edges == 7) check(ready === 1'b0, "ready low before the eighth edge");
          if (edges == 8) check(ready === 1'b1, "ready at the eighth edge after en");
        end
      end
    join
    $display("  woke in %0.2f us with code %0d", wake_us, code());
    check(held, "no calibration on wake, code held");
    check(wake_us < 2.0, "out within 0.1 % in 2 us after en");
    end_case("power-down and wake");
  endtask

  // start a calibration and run it to a given edge
  task automatic calibrate_until(input real steps, input int edges);
    int waited;
    reset();
    dut.vos_uv = offset_at(steps);
    mid_cycle();
    en = 1'b1;
    wait_cal_rise(40, waited);
    repeat (edges) next_edge();
  endtask

  // expect the interrupted calibration dropped and a whole one after it
  task automatic expect_restart(input string where, input int want);
    int waited;
    int cycles;
    waited = 0;
    while (dut.cal === 1'b1 && waited < 10) begin
      next_edge();
      waited++;
    end
    check(dut.cal === 1'b0, {"calibration abandoned, ", where});
    check(ready === 1'b0, "no ready from the broken calibration");
    wait_cal_rise(40, waited);
    wait_cal_fall(cycles);
    check(cycles == CAL_CYCLES, $sformatf("a whole calibration follows, %0d cycles", cycles));
    check(code() == want, $sformatf("code %0d after the new calibration, expected %0d", code(), want));
  endtask

  // en low while the clock is stopped, at each cycle of a decision
  task automatic stopped_clock_test();
    begin_case("clock stopped with en low during a calibration");
    for (int position = 0; position < 7; position++) begin
      calibrate_until(50.3, 9 + position);
      stop_clock();
      #20 en = 1'b0;
      #5000 en = 1'b1;
      #300 clock_on = 1'b1;
      expect_restart($sformatf("stop at cycle %0d", 9 + position), 50);
    end
    end_case("clock stopped with en low during a calibration");
  endtask

  // en low for less than a clock cycle, at each cycle of a decision
  task automatic short_pulse_test();
    begin_case("en low for less than a clock cycle");
    for (int position = 0; position < 7; position++) begin
      calibrate_until(-30.7, 20 + position);
      @(negedge clk);
      #20 en = 1'b0;
      #40 en = 1'b1;
      expect_restart($sformatf("pulse at cycle %0d", 20 + position), -31);
    end
    end_case("en low for less than a clock cycle");
  endtask

  // test pin runs a calibration and shifts the code out
  task automatic shift_out(input int want);
    logic [7:0] got;
    int waited;
    int cycles;
    bit quiet;
    mid_cycle();
    test = 1'b1;
    wait_cal_rise(5, waited);
    check(dut.cal === 1'b1, "test starts a calibration");
    wait_cal_fall(cycles);
    for (int i = 7; i >= 0; i--) begin
      got[i] = sdo;
      next_edge();
    end
    $display("  code %0d, shifted out %b", code(), got);
    check(code() == want, $sformatf("code %0d, expected %0d", code(), want));
    check(got === {want >= 0 ? 1'b1 : 1'b0, 7'(want >= 0 ? want : -want)}, "sdo shifts sign, then magnitude MSB first");
    quiet = 1'b1;
    repeat (100) begin
      if (sdo !== 1'b0 || dut.cal !== 1'b0) quiet = 1'b0;
      next_edge();
    end
    check(quiet, "sdo low and no second calibration while test stays high");
    mid_cycle();
    test = 1'b0;
    repeat (3) next_edge();
  endtask

  task automatic test_mode_test();
    int cycles;
    begin_case("test mode shift-out");
    calibrate_from_reset(offset_at(21.3), cycles);
    dut.vos_uv = offset_at(-84.2);
    shift_out(-84);
    dut.vos_uv = offset_at(107.3);
    shift_out(107);
    end_case("test mode shift-out");
  endtask

  // seeded offsets with decision noise
  task automatic noise_test();
    int cycles;
    real offset_uv;
    real limit;
    begin_case("calibrations with decision noise");
    dut.noise_uv = 16.0;
    dut.seed = 7;
    limit = 0.55 * dut.lsb_uv + 4.0 * dut.noise_uv;
    for (int index = 0; index < 16; index++) begin
      offset_uv = 1000.0 * (real'($urandom(seed) % 20001) / 10000.0 - 1.0);
      seed = seed + 1;
      calibrate_from_reset(offset_uv, cycles);
      $display("  offset %8.1f uV: code %4d, residual %7.1f uV", offset_uv, code(), dut.residual_uv);
      check(dut.residual_uv ** 2 <= limit ** 2, $sformatf("residual within %0.1f uV", limit));
    end
    dut.noise_uv = 0.0;
    end_case("calibrations with decision noise");
  endtask

  // stop a hung run
  initial begin
    #20ms;
    $display("  FAIL time-out");
    failures++;
    $display("tb_islet: cases %0d failures %0d", cases, failures);
    $finish;
  end

  // run the cases
  initial begin
    dut.noise_uv = 0.0;
    sweep_test();
    rounding_test();
    saturation_test();
    power_down_test();
    stopped_clock_test();
    short_pulse_test();
    test_mode_test();
    noise_test();
    $display("tb_islet: cases %0d failures %0d", cases, failures);
    $finish;
  end

endmodule

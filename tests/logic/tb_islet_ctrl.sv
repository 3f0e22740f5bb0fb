// islet_ctrl testbench

`timescale 1ns / 1ps

module tb_islet_ctrl;

  localparam real PERIOD = 250.0;
  localparam int CAL_CYCLES = 64;

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       test = 1'b0;
  logic       bias_ok = 1'b0;
  logic       cmp;
  logic       pd_n;
  logic       cal;
  logic       pre;
  logic       strobe;
  logic       half;
  logic       sign;
  logic [6:0] mag;
  logic       sdo;
  logic       ready;
  logic       sat;

  real        offset = 0.0;
  logic       random_inputs = 1'b0;
  logic       random_cmp = 1'b0;
  logic       garbage = 1'b0;
  logic       watch_unknown = 1'b0;
  int         seed = 20240611;
  int         failures = 0;
  int         unknown = 0;
  int         case_failures;
  int         cases = 0;

  islet_ctrl dut (.*);

  // run the clock
  int edge_count = 0;

  initial forever begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
  end

  always @(posedge clk) edge_count++;

  // model the amplifier and comparator
  function automatic real residual(real value, logic trim_sign, logic [6:0] trim, logic half_on);
    real applied;
    applied = real'(trim) - 0.5 * real'(half_on);
    return trim_sign ? value - applied : value + applied;
  endfunction

  // Drive noise outside the strobe cycle, so that a read at any other edge
  // shows up as a wrong code.
  always @(negedge clk) garbage <= $random(seed);
  always @(posedge clk) #20 garbage <= $random(seed);

  assign cmp = random_inputs ? random_cmp
             : strobe ? (residual(offset, sign, mag, half) > 0.0) : garbage;

  // drive random inputs
  initial forever begin
    #(10 + {$random(seed)} % 400);
    if (random_inputs)
      case ({$random(seed)} % 4)
        0: en = $random(seed);
        1: test = $random(seed);
        2: bias_ok = $random(seed);
        default: random_cmp = $random(seed);
      endcase
  end

  // count unknown output bits
  logic [15:0] outputs;
  assign outputs = {pd_n, cal, pre, strobe, half, sign, mag, sdo, ready, sat};

  task automatic count_unknown();
    for (int i = 0; i < 16; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
  endtask

  always @(clk or en or test or bias_ok or cmp or rst_n)
    if (watch_unknown) #1 count_unknown();

  `include "bench_steps.svh"

  task automatic start_clock();
    clock_on = 1'b1;
  endtask

  // reset with the amplifier off
  task automatic reset();
    random_inputs = 1'b0;
    en = 1'b0;
    test = 1'b0;
    bias_ok = 1'b0;
    rst_n = 1'b0;
    repeat (3) next_edge();
    mid_cycle();
    rst_n = 1'b1;
    next_edge();
  endtask

  task automatic wait_cal_rise(input int limit, output int waited);
    waited = 0;
    while (cal !== 1'b1 && waited < limit) begin
      next_edge();
      waited++;
    end
  endtask

  // follow one calibration from the edge that raised cal
  task automatic follow(output int cycles);
    bit pattern_ok;
    int k;
    pattern_ok = 1'b1;
    k = 0;
    while (cal === 1'b1 && k < 100) begin
      if (pre !== (k < 8 || (k - 8) % 7 == 0)) pattern_ok = 1'b0;
      if (strobe !== (k >= 8 && (k - 8) % 7 == 6)) pattern_ok = 1'b0;
      if (half !== (k >= 15)) pattern_ok = 1'b0;
      if (sdo !== 1'b0 || ready !== 1'b0 || pd_n !== 1'b1) pattern_ok = 1'b0;
      next_edge();
      k++;
    end
    cycles = k;
    check(pattern_ok, "pre, strobe, half, sdo and ready follow the decision pattern");
    check(cycles == CAL_CYCLES, $sformatf("cal high for %0d cycles, expected %0d", cycles, CAL_CYCLES));
    check(pre === 1'b0 && strobe === 1'b0 && half === 1'b0, "controls low after the end");
  endtask

  // enable and calibrate from reset
  task automatic calibrate_from_reset(input real value, output int cycles);
    int waited;
    reset();
    offset = value;
    mid_cycle();
    en = 1'b1;
    repeat (3) next_edge();
    mid_cycle();
    bias_ok = 1'b1;
    wait_cal_rise(10, waited);
    check(cal === 1'b1, "calibration starts");
    follow(cycles);
  endtask

  task automatic check_code(input logic want_sign, input int want_mag, input logic want_sat);
    check(sign === want_sign && mag === want_mag[6:0],
          $sformatf("code %b/%0d, expected %b/%0d", sign, mag, want_sign, want_mag));
    check(sat === want_sat, $sformatf("sat %b, expected %b", sat, want_sat));
  endtask

  // check each function
  task automatic reset_test();
    begin_case("reset with random inputs");
    random_inputs = 1'b1;
    repeat (500) next_edge();
    watch_unknown = 1'b1;
    rst_n = 1'b0;
    #1 count_unknown();
    repeat (3) next_edge();
    #37 rst_n = 1'b1;
    repeat (4000) next_edge();
    watch_unknown = 1'b0;
    random_inputs = 1'b0;
    $display("  %0d unknown output bits after reset", unknown);
    check(unknown == 0, "no output is X or Z after reset");
    end_case("reset with random inputs");
  endtask

  task automatic timing_test();
    int edges;
    int waited;
    int cycles;
    begin_case("calibration timing");
    reset();
    offset = 0.3;
    mid_cycle();
    en = 1'b1;
    #1 check(pd_n === 1'b1, "pd_n follows en without a clock edge");
    repeat (4) next_edge();
    check(cal === 1'b0, "no calibration before bias_ok");
    mid_cycle();
    bias_ok = 1'b1;
    wait_cal_rise(10, waited);
    edges = waited;
    $display("  cal rose at edge %0d after bias_ok", edges);
    check(edges == 3, "two synchroniser edges, then the start edge");
    follow(cycles);
    $display("  cal high for %0d cycles, %0d edges from bias_ok to the end", cycles, edges + cycles);
    check(ready === 1'b1, "ready at the end of the calibration");
    check_code(1'b1, 0, 1'b0);
    end_case("calibration timing");
  endtask

  task automatic code_test(input real value, input logic want_sign, input int want_mag, input logic want_sat);
    int cycles;
    string name;
    name = $sformatf("code for %0.2f LSB", value);
    begin_case(name);
    calibrate_from_reset(value, cycles);
    $display("  sign %b mag %0d sat %b", sign, mag, sat);
    check_code(want_sign, want_mag, want_sat);
    check(ready === 1'b1, "ready after the calibration");
    end_case(name);
  endtask

  task automatic power_down_test();
    int cycles;
    bit held;
    begin_case("power-down and wake");
    calibrate_from_reset(21.4, cycles);
    check_code(1'b1, 21, 1'b0);
    mid_cycle();
    en = 1'b0;
    #1;
    check(pd_n === 1'b0 && ready === 1'b0, "pd_n and ready fall with en");
    #100 bias_ok = 1'b0;
    held = 1'b1;
    repeat (20) begin
      next_edge();
      if (sign !== 1'b1 || mag !== 7'd21 || cal || pre || strobe || half || ready || pd_n) held = 1'b0;
    end
    stop_clock();
    #10000;
    if (sign !== 1'b1 || mag !== 7'd21 || cal || pre || strobe || half || ready || pd_n) held = 1'b0;
    start_clock();
    repeat (5) next_edge();
    check(held, "code held and controls low while powered down");

    // wake with the code held
    mid_cycle();
    en = 1'b1;
    #1 check(pd_n === 1'b1, "pd_n rises with en");
    for (int edge_index = 1; edge_index <= 8; edge_index++) begin
      next_edge();
      if (edge_index == 2) bias_ok = 1'b1;
      check(ready === (edge_index == 8), $sformatf("ready %b at edge %0d after en", ready, edge_index));
    end
    held = 1'b1;
    repeat (100) begin
      next_edge();
      if (cal !== 1'b0 || ready !== 1'b1 || sign !== 1'b1 || mag !== 7'd21) held = 1'b0;
    end
    check(held, "no calibration on wake, ready stays high");
    mid_cycle();
    #30 en = 1'b0;
    #1 check(ready === 1'b0 && pd_n === 1'b0, "ready falls at once with en");
    end_case("power-down and wake");
  endtask

  task automatic shift_test(input real value, input logic want_sign, input int want_mag);
    logic [7:0] want;
    logic [7:0] got;
    int waited;
    int cycles;
    bit quiet;
    want = {want_sign, want_mag[6:0]};
    offset = value;
    mid_cycle();
    test = 1'b1;
    wait_cal_rise(5, waited);
    check(cal === 1'b1, "test starts a calibration with a valid code");
    follow(cycles);
    for (int i = 7; i >= 0; i--) begin
      got[i] = sdo;
      next_edge();
    end
    $display("  shifted out %b, expected %b", got, want);
    check(got === want, "sdo bits, sign first");
    check_code(want_sign, want_mag, 1'b0);
    quiet = 1'b1;
    repeat (100) begin
      if (sdo !== 1'b0 || cal !== 1'b0) quiet = 1'b0;
      next_edge();
    end
    check(quiet, "sdo low and no second calibration while test stays high");
  endtask

  task automatic test_mode_test();
    int cycles;
    begin_case("test mode shift-out");
    calibrate_from_reset(21.4, cycles);
    shift_test(-63.6, 1'b0, 64);
    mid_cycle();
    test = 1'b0;
    repeat (3) next_edge();
    shift_test(21.4, 1'b1, 21);
    mid_cycle();
    test = 1'b0;
    end_case("test mode shift-out");
  endtask

  task automatic stopped_clock_test();
    int waited;
    int cycles;
    int strobes;
    bit quiet;
    begin_case("clock stopped with en low in the MSB decision");
    reset();
    offset = 50.2;
    mid_cycle();
    en = 1'b1;
    bias_ok = 1'b1;
    wait_cal_rise(10, waited);
    while (!(pre === 1'b1 && half === 1'b1) && waited < 100) begin
      next_edge();
      waited++;
    end
    next_edge();
    next_edge();
    check(cal === 1'b1 && mag === 7'h40, "in the MSB decision");
    stop_clock();
    #20 en = 1'b0;
    #50 bias_ok = 1'b0;
    #5000 en = 1'b1;
    #1 check(cal === 1'b0 && pre === 1'b0 && strobe === 1'b0, "controls stay low after wake");
    #300 bias_ok = 1'b1;
    #200 start_clock();

    // expect a fresh calibration, not the end of the broken one
    strobes = 0;
    quiet = 1'b1;
    waited = 0;
    while (cal !== 1'b1 && waited < 40) begin
      next_edge();
      waited++;
      if (strobe === 1'b1) strobes++;
      if (ready !== 1'b0) quiet = 1'b0;
    end
    $display("  new calibration after %0d edges", waited);
    check(waited < 15, "abandoned at the next check, then started again");
    check(strobes == 0 && quiet, "no strobe and no ready from the broken calibration");
    follow(cycles);
    check_code(1'b1, 50, 1'b0);
    check(ready === 1'b1, "ready after the new calibration");
    end_case("clock stopped with en low in the MSB decision");
  endtask

  task automatic short_pulse_test();
    int waited;
    int cycles;
    int edges;
    bit quiet;
    begin_case("en low for less than a clock cycle");
    reset();
    offset = -30.7;
    mid_cycle();
    en = 1'b1;
    bias_ok = 1'b1;
    wait_cal_rise(10, waited);
    repeat (30) next_edge();

    // pulse en low between two edges
    @(negedge clk);
    edges = edge_count;
    #20 en = 1'b0;
    #40 en = 1'b1;
    check(edge_count == edges, "no clock edge while en is low");
    #1 check(cal === 1'b0, "cal low after the pulse");

    quiet = 1'b1;
    waited = 0;
    while (cal !== 1'b1 && waited < 40) begin
      next_edge();
      waited++;
      if (ready !== 1'b0) quiet = 1'b0;
    end
    $display("  new calibration after %0d edges", waited);
    check(waited < 15, "abandoned at the next check, then started again");
    check(quiet, "no ready from the broken calibration");
    follow(cycles);
    check_code(1'b0, 31, 1'b0);
    end_case("en low for less than a clock cycle");
  endtask

  // stop a hung run
  initial begin
    #100ms;
    $display("  FAIL time-out");
    failures++;
    $display("tb_islet_ctrl: failures %0d unknown %0d", failures, unknown);
    $finish;
  end

  // run the cases
  initial begin
    reset_test();
    timing_test();
    code_test(0.3, 1'b1, 0, 1'b0);
    code_test(-0.3, 1'b0, 0, 1'b0);
    code_test(20.99, 1'b1, 21, 1'b0);
    code_test(21.4, 1'b1, 21, 1'b0);
    code_test(-63.6, 1'b0, 64, 1'b0);
    code_test(127.4, 1'b1, 127, 1'b1);
    code_test(200.0, 1'b1, 127, 1'b1);
    code_test(-200.0, 1'b0, 127, 1'b1);
    power_down_test();
    test_mode_test();
    stopped_clock_test();
    short_pulse_test();
    $display("tb_islet_ctrl: failures %0d unknown %0d", failures, unknown);
    $finish;
  end

endmodule

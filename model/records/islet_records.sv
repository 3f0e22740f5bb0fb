// islet long records on the real-number model

`timescale 1ns / 1ps

module islet_records;

  localparam real PERIOD = 250.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic test = 1'b0;
  logic sdo;
  logic ready;
  logic sat;
  real  vref = 1.65;
  real  vin = 1.65;
  real  out;

  string record;
  string data_name;
  integer data;
  integer count;
  integer seed;
  real noise_uv;
  real sigma_uv;
  real limit_uv;
  real first_lsb;
  real supply;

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

  initial forever #(PERIOD / 2) clk = ~clk;

  // read a real plusarg that must be given
  function automatic real real_argument(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "islet_records: +%s is missing", name);
    return value;
  endfunction

  // draw a unit normal from the seeded generator (Box-Muller)
  integer state;

  function real normal();
    real u1;
    real u2;
    u1 = (($random(state) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = (($random(state) & 32'h7fffffff) + 1.0) / 2147483649.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // a copy of the trim array with the model's weights, for the transfer
  logic       trial_sign = 1'b0;
  logic [6:0] trial_mag = 7'd0;
  real        trial_lsb;
  real        trial_current;

  islet_trim_model trial (
      .sign(trial_sign),
      .mag(trial_mag),
      .half(1'b0),
      .tail(1.0),
      .unit_ua(dut.unit_ua),
      .tap_ratio(dut.tap_ratio),
      .weight0(dut.weight0),
      .weight1(dut.weight1),
      .weight2(dut.weight2),
      .weight3(dut.weight3),
      .weight4(dut.weight4),
      .weight5(dut.weight5),
      .weight6(dut.weight6),
      .half_weight(dut.half_weight),
      .code_lsb(trial_lsb),
      .trim_a(trial_current)
  );

  function automatic int code();
    return dut.sign ? int'(dut.mag) : -int'(dut.mag);
  endfunction

  // calibrate once from reset
  task automatic calibrate(input real offset_uv, output bit finished);
    int cycles;
    en = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    dut.vos_uv = offset_uv;
    @(negedge clk);
    en = 1'b1;
    cycles = 0;
    while (ready !== 1'b1 && cycles < 200) begin
      @(posedge clk);
      cycles++;
    end
    #1 finished = (ready === 1'b1);
  endtask

  // every code's trim at the input
  task automatic transfer();
    real trim_uv;
    for (int value = -127; value <= 127; value++) begin
      trial_sign = (value >= 0);
      trial_mag = 7'(value >= 0 ? value : -value);
      #10;
      trim_uv = dut.null_uv(trial_lsb);
      $fdisplay(data, "%0d %.3f %.5f", value, trim_uv, trial_lsb);
    end
  endtask

  // offsets across one LSB
  task automatic across_lsb();
    real offset_uv;
    bit finished;
    for (int step = 0; step <= count; step++) begin
      offset_uv = (first_lsb + real'(step) / real'(count)) * dut.lsb_uv;
      calibrate(offset_uv, finished);
      if (!finished) $fatal(1, "islet_records: calibration %0d did not finish", step);
      $fdisplay(data, "%.4f %.3f %0d %.3f", offset_uv / dut.lsb_uv, offset_uv, code(), dut.residual_uv);
    end
  endtask

  // seeded offsets and decision noise
  task automatic yield();
    real offset_uv;
    bit finished;
    state = seed;
    for (int index = 0; index < count; index++) begin
      offset_uv = sigma_uv * normal();
      dut.seed = seed + 1 + index;
      calibrate(offset_uv, finished);
      if (!finished) $fatal(1, "islet_records: calibration %0d did not finish", index);
      $fdisplay(data, "%0d %.3f %0d %.3f", index, offset_uv, code(), dut.residual_uv);
    end
  endtask

  initial begin
    if (!$value$plusargs("record=%s", record)) $fatal(1, "islet_records: +record is missing");
    if (!$value$plusargs("data=%s", data_name)) $fatal(1, "islet_records: +data is missing");
    supply = real_argument("vdd");
    vref = supply / 2.0;
    vin = supply / 2.0;
    data = $fopen(data_name, "w");
    if (data == 0) $fatal(1, "islet_records: cannot write %s", data_name);
    #1;
    dut.noise_uv = 0.0;
    if (record == "transfer") begin
      transfer();
    end else if (record == "across_lsb") begin
      first_lsb = real_argument("first_lsb");
      count = $rtoi(real_argument("steps"));
      dut.noise_uv = real_argument("noise_uv");
      dut.seed = 11;
      across_lsb();
    end else if (record == "yield") begin
      count = $rtoi(real_argument("count"));
      seed = $rtoi(real_argument("seed"));
      sigma_uv = real_argument("sigma_uv");
      dut.noise_uv = real_argument("noise_uv");
      yield();
    end else begin
      $fatal(1, "islet_records: no record %s", record);
    end
    $fclose(data);
    $display("islet_records: %s done, lsb_uv = %.3f", record, dut.lsb_uv);
    $finish;
  end

endmodule

// Checks and clock steps shared by the logic testbenches

  // report checks
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("    check failed at %0t ns: %s", $time, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_failures = failures;
    cases++;
    $display("case %s", name);
  endtask

  task automatic end_case(input string name);
    if (failures == case_failures) $display("  pass %s", name);
    else $display("  FAIL %s (%0d checks)", name, failures - case_failures);
  endtask

  // step the clock
  task automatic next_edge();
    @(posedge clk);
    #1;
  endtask

  task automatic mid_cycle();
    @(negedge clk);
    #1;
  endtask

  task automatic stop_clock();
    @(negedge clk);
    clock_on = 1'b0;
    #1;
  endtask

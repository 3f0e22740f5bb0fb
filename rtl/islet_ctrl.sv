// islet calibration control

`timescale 1ns / 1ns
// The precision of 1 ns is the co-simulation's time quantum. When ngspice
// rejects a time step after the logic has advanced, the shim reports any
// step back longer than one quantum as an error, and steps of a fraction of
// a nanosecond happen at every corner.

module islet_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       test,
    input  logic       cmp,
    input  logic       bias_ok,
    output logic       pd_n,
    output logic       cal,
    output logic       pre,
    output logic       strobe,
    output logic       half,
    output logic       sign,
    output logic [6:0] mag,
    output logic       sdo,
    output logic       ready,
    output logic       sat
);

  localparam logic [2:0] SETTLE_LAST = 3'd7;
  localparam logic [2:0] PRESET_LAST = 3'd5;
  localparam logic [2:0] DECIDE_LAST = 3'd6;
  localparam logic [3:0] WAKE_CYCLES = 4'd8;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    DECIDE
  } state_t;

  state_t     state;
  logic [2:0] count;
  logic [2:0] decision;
  logic       valid;
  logic       test_run;
  logic       test_used;
  logic       cal_q;
  logic       pre_q;
  logic       strobe_q;
  logic       half_q;
  logic [7:0] shift_data;
  logic [3:0] shift_count;

  // enable the analog
  logic up;
  assign up   = en & rst_n;
  assign pd_n = up;

  // synchronise bias_ok
  // The synchroniser is cleared by en as well, so a start always waits two
  // edges after en rises and en itself needs no synchroniser of its own.
  logic [1:0] bias_sync;
  logic       bias_up;

  always_ff @(posedge clk or negedge up)
    if (!up) bias_sync <= 2'b00;
    else bias_sync <= {bias_sync[0], bias_ok};

  assign bias_up = bias_sync[1];

  // decide when to calibrate
  logic start;
  assign start = (state == IDLE) & bias_up & (~valid | (test & ~test_used));

  // record any power-down
  // Set asynchronously, so that an en pulse that no clock edge sees and an
  // en low with the clock stopped are both remembered.
  logic lost;

  always_ff @(posedge clk or negedge up)
    if (!up) lost <= 1'b1;
    else if (start) lost <= 1'b0;

  logic analog_down;
  assign analog_down = lost | ~bias_up;

  // count the wake time
  logic [3:0] wake;

  always_ff @(posedge clk or negedge up)
    if (!up) wake <= 4'd0;
    else if (wake != WAKE_CYCLES) wake <= wake + 4'd1;

  // re-arm test mode
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) test_used <= 1'b0;
    else if (!test) test_used <= 1'b0;
    else if (start) test_used <= 1'b1;

  // resolve the bit under trial
  logic [6:0] tested_bit;
  logic [6:0] next_bit;
  logic [6:0] resolved;

  assign tested_bit = 7'h40 >> (decision - 3'd1);
  assign next_bit   = 7'h40 >> decision;
  assign resolved   = (cmp == sign) ? mag : (mag & ~tested_bit);

  // sequence the search
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      count       <= 3'd0;
      decision    <= 3'd0;
      sign        <= 1'b0;
      mag         <= 7'd0;
      valid       <= 1'b0;
      sat         <= 1'b0;
      test_run    <= 1'b0;
      cal_q       <= 1'b0;
      pre_q       <= 1'b0;
      strobe_q    <= 1'b0;
      half_q      <= 1'b0;
      shift_data  <= 8'd0;
      shift_count <= 4'd0;
    end else begin
      if (shift_count != 4'd0) begin
        shift_data  <= {shift_data[6:0], 1'b0};
        shift_count <= shift_count - 4'd1;
      end

      case (state)
        IDLE:
          if (start) begin
            state    <= SETTLE;
            count    <= 3'd0;
            sign     <= 1'b0;
            mag      <= 7'd0;
            valid    <= 1'b0;
            test_run <= test;
            cal_q    <= 1'b1;
            pre_q    <= 1'b1;
          end

        // Settle as a follower, so the first decision starts from the
        // balanced point and not from a rail, which one preset cycle at
        // ss_cold does not recover.
        SETTLE: begin
          count <= count + 3'd1;
          if (count == SETTLE_LAST) begin
            state    <= DECIDE;
            count    <= 3'd0;
            decision <= 3'd0;
            pre_q    <= 1'b1;
          end
        end

        DECIDE: begin
          count <= count + 3'd1;
          pre_q <= 1'b0;

          if (count == PRESET_LAST) begin
            if (analog_down) begin
              state  <= IDLE;
              sign   <= 1'b0;
              mag    <= 7'd0;
              sat    <= 1'b0;
              cal_q  <= 1'b0;
              half_q <= 1'b0;
            end else begin
              strobe_q <= 1'b1;
            end
          end

          if (count == DECIDE_LAST) begin
            count    <= 3'd0;
            strobe_q <= 1'b0;
            decision <= decision + 3'd1;

            if (decision == 3'd0) begin
              sign   <= cmp;
              mag    <= next_bit;
              half_q <= 1'b1;
              pre_q  <= 1'b1;
            end else if (decision != 3'd7) begin
              mag   <= resolved | next_bit;
              pre_q <= 1'b1;
            end else begin
              state  <= IDLE;
              cal_q  <= 1'b0;
              half_q <= 1'b0;
              if (analog_down) begin
                sign <= 1'b0;
                mag  <= 7'd0;
                sat  <= 1'b0;
              end else begin
                mag   <= resolved;
                valid <= 1'b1;
                sat   <= (resolved == 7'h7f);
                if (test_run) begin
                  shift_data  <= {sign, resolved};
                  shift_count <= 4'd8;
                end
              end
            end
          end
        end

        default: state <= IDLE;
      endcase
    end

  // gate the analog controls
  assign cal    = cal_q & up & ~lost;
  assign pre    = pre_q & up & ~lost;
  assign strobe = strobe_q & up & ~lost;
  assign half   = half_q & up & ~lost;

  assign sdo    = (shift_count != 4'd0) & shift_data[7];
  assign ready  = up & valid & (state == IDLE) & (wake == WAKE_CYCLES);

endmodule

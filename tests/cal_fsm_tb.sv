// ============================================================================
// cal_fsm_tb.sv
// Sequence cases of cal_fsm against an ideal ramp
// ============================================================================

`timescale 1us / 10ns

module cal_fsm_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cal_start = 1'b0;
  logic        meas_start = 1'b0;
  logic        code_load = 1'b0;
  logic [13:0] code_in = 14'd0;
  logic        cmp = 1'b0;

  logic       rst_int, az, intg, latch, cal_done, cal_error, busy, ref_valid, valid;
  logic [6:0] coarse, fine;

  cal_fsm dut (.*);

  always #0.5 clk = ~clk;

  // --------------------------------------------------------------------------
  // Ideal integrator and comparator
  // --------------------------------------------------------------------------

  // Current in fine steps: coarse_step per coarse code and one per fine code.
  // The ramp rises while the code sends less than the target. force_flip
  // turns the decision latched at that count of latch strobes.
  int coarse_step = 32;
  int target_x2   = 0;
  int strobe      = 0;
  int force_flip  = -1;

  always @(posedge latch) begin
    strobe = strobe + 1;
    cmp = 2 * (coarse_step * int'(coarse) + int'(fine)) < target_x2;
    if (strobe == force_flip) cmp = ~cmp;
  end

  // --------------------------------------------------------------------------
  // Phase and unknown-state checks
  // --------------------------------------------------------------------------

  int errors = 0;
  realtime reset_open_at = 0;

  always @(negedge rst_int) reset_open_at = $realtime;

  always @(negedge az) begin
    if (rst_n && (rst_int || intg || ($realtime - reset_open_at) != 0.5)) begin
      $display("phase error: auto-zero ended at %0t, reset opened at %0t", $realtime, reset_open_at);
      errors = errors + 1;
    end
  end

  always @(posedge intg) begin
    if (az || rst_int) begin
      $display("phase error: integrating at %0t with auto-zero or reset", $realtime);
      errors = errors + 1;
    end
  end

  // A reduction of the outputs is unknown when any of them is. Icarus's
  // $isunknown misreads a concatenation, so it is not used here.
  logic [22:0] outputs;
  assign outputs = {rst_int, az, intg, latch, coarse, fine, cal_done, cal_error, busy, ref_valid, valid};

  always @(posedge clk or negedge clk) begin
    if (rst_n && ((^outputs) === 1'bx)) begin
      $display("unknown output at %0t: %b", $realtime, outputs);
      errors = errors + 1;
    end
  end

  // --------------------------------------------------------------------------
  // Counters
  // --------------------------------------------------------------------------

  int cycles_now = 0;
  int busy_rises = 0;
  int valid_rises = 0;
  int done_at = 0;
  int ref_cycles = 0;

  always @(posedge clk) begin
    cycles_now = cycles_now + 1;
    if (ref_valid) ref_cycles = ref_cycles + 1;
  end
  always @(posedge busy) busy_rises = busy_rises + 1;
  always @(posedge valid) valid_rises = valid_rises + 1;
  always @(posedge cal_done) done_at = cycles_now;

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  task automatic start_case();
    strobe = 0;
    busy_rises = 0;
    valid_rises = 0;
    ref_cycles = 0;
    done_at = 0;
  endtask

  task automatic calibrate(input int hold_cycles);
    int start_at;
    start_case();
    @(negedge clk);
    cal_start = 1'b1;
    start_at = cycles_now;
    repeat (hold_cycles) @(negedge clk);
    cal_start = 1'b0;
    wait (!busy);
    repeat (2) @(negedge clk);
    $display("case coarse = %0d fine = %0d error = %0d done_cycle = %0d busy_rises = %0d",
             coarse, fine, cal_error, done_at - start_at - 1, busy_rises);
  endtask

  initial begin
    if (!$value$plusargs("target_x2=%d", target_x2)) $fatal(1, "no target");
    void'($value$plusargs("coarse_step=%d", coarse_step));
    void'($value$plusargs("flip=%d", force_flip));

    // outputs known in reset
    #0.1 rst_n = 1'b0;
    #0.15;
    if ((^outputs) === 1'bx) begin
      $display("unknown output in reset");
      errors = errors + 1;
    end
    #1.05 rst_n = 1'b1;

    if ($test$plusargs("held")) begin
      calibrate(400);
    end else if ($test$plusargs("queued")) begin
      // measurement and code load asked for during a calibration
      start_case();
      @(negedge clk) cal_start = 1'b1;
      @(negedge clk) cal_start = 1'b0;
      repeat (20) @(negedge clk);
      meas_start = 1'b1;
      code_in = {7'd33, 7'd99};
      code_load = 1'b1;
      @(negedge clk) begin
        meas_start = 1'b0;
        code_load = 1'b0;
        code_in = 14'd0;
      end
      wait (valid);
      repeat (2) @(negedge clk);
      $display("case coarse = %0d fine = %0d busy_rises = %0d valid_rises = %0d ref_cycles = %0d",
               coarse, fine, busy_rises, valid_rises, ref_cycles);
    end else begin
      calibrate(1);
    end

    $display("errors = %0d", errors);
    $finish;
  end

  initial begin
    #2000;
    $display("timeout");
    $finish;
  end

endmodule

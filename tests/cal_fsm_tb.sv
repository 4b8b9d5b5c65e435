// ============================================================================
// cal_fsm_tb.sv
// Sequence cases of cal_fsm against an ideal ramp
// ============================================================================

`timescale 1us / 10ns

module cal_fsm_tb;

  logic        clk        = 1'b0;
  logic        rst_n      = 1'b1;
  logic        cal_start  = 1'b0;
  logic        gain_start = 1'b0;
  logic        meas_start = 1'b0;
  logic        code_load  = 1'b0;
  logic [19:0] code_in    = 20'd0;
  logic        cmp        = 1'b0;

  logic       rst_int, az, intg, gain_intg, thr, latch;
  logic       cal_done, gain_done, cal_error, busy, ref_valid, valid;
  logic [5:0] gain;
  logic [6:0] coarse, fine;

  cal_fsm dut (.*);

  always #0.5 clk = ~clk;

  // --------------------------------------------------------------------------
  // Ideal integrator and comparator
  // --------------------------------------------------------------------------

  // Offset current in fine steps: coarse_step per coarse code and one per
  // fine code, summed over the window cycles with the codes of each cycle.
  // The ramp rises while the mean is below the target (given in quarter
  // steps). The gain-trim ramp exceeds the threshold while the gain code is
  // below gain_target_x2 / 2. force_flip turns the decision of that strobe.
  int coarse_step    = 32;
  int target_x4      = 0;
  int gain_target_x2 = 65;
  int strobe         = 0;
  int force_flip     = -1;
  int offset_sum     = 0;
  int offset_cycles  = 0;
  int gain_cycles    = 0;

  always @(negedge clk) begin
    if (rst_int) begin
      offset_sum    = 0;
      offset_cycles = 0;
      gain_cycles   = 0;
    end
    if (intg) begin
      offset_sum    = offset_sum + coarse_step * int'(coarse) + int'(fine);
      offset_cycles = offset_cycles + 1;
    end
    if (gain_intg) gain_cycles = gain_cycles + 1;
  end

  always @(posedge latch) begin
    strobe = strobe + 1;
    if (thr)
      cmp = gain_cycles > 0 && 2 * int'(gain) < gain_target_x2;
    else
      cmp = 4 * offset_sum < target_x4 * offset_cycles;
    if (strobe == force_flip) cmp = ~cmp;
  end

  // --------------------------------------------------------------------------
  // Phase and unknown-state checks
  // --------------------------------------------------------------------------

  int errors = 0;
  realtime reset_open_at = 0;

  always @(negedge rst_int) reset_open_at = $realtime;

  always @(negedge az) begin
    if (rst_n && (rst_int || intg || gain_intg || ($realtime - reset_open_at) != 0.5)) begin
      $display("phase error: auto-zero ended at %0t, reset opened at %0t", $realtime, reset_open_at);
      errors = errors + 1;
    end
  end

  always @(posedge intg or posedge gain_intg) begin
    if (az || rst_int || (intg && gain_intg)) begin
      $display("phase error: integrating at %0t with auto-zero, reset or both paths", $realtime);
      errors = errors + 1;
    end
  end

  always @(posedge latch) begin
    if (rst_int || intg || gain_intg || (thr && offset_cycles != 0)) begin
      $display("phase error: latch at %0t outside a hold cycle", $realtime);
      errors = errors + 1;
    end
  end

  // A reduction of the outputs is unknown when any of them is. Icarus's
  // $isunknown misreads a concatenation, so it is not used here.
  logic [31:0] outputs;
  assign outputs = {rst_int, az, intg, gain_intg, thr, latch, gain, coarse, fine,
                    cal_done, gain_done, cal_error, busy, ref_valid, valid};

  always @(posedge clk or negedge clk) begin
    if (rst_n && ((^outputs) === 1'bx)) begin
      $display("unknown output at %0t: %b", $realtime, outputs);
      errors = errors + 1;
    end
  end

  // --------------------------------------------------------------------------
  // Counters
  // --------------------------------------------------------------------------

  int cycles_now  = 0;
  int busy_rises  = 0;
  int valid_rises = 0;
  int done_at     = 0;
  int gain_at     = 0;
  int ref_cycles  = 0;

  always @(posedge clk) begin
    cycles_now = cycles_now + 1;
    if (ref_valid) ref_cycles = ref_cycles + 1;
  end
  always @(posedge busy) busy_rises = busy_rises + 1;
  always @(posedge valid) valid_rises = valid_rises + 1;
  always @(posedge cal_done) done_at = cycles_now;
  always @(posedge gain_done) gain_at = cycles_now;

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  task automatic start_case();
    strobe      = 0;
    busy_rises  = 0;
    valid_rises = 0;
    ref_cycles  = 0;
    done_at     = 0;
    gain_at     = 0;
  endtask

  // The start is raised at a falling edge, so the edge that takes it is the
  // next rising one, counted as cycle 0.
  task automatic calibrate(input int hold_cycles);
    int start_at;
    start_case();
    @(negedge clk) cal_start = 1'b1;
    start_at = cycles_now + 1;
    repeat (hold_cycles) @(negedge clk);
    cal_start = 1'b0;
    wait (!busy);
    repeat (2) @(negedge clk);
    $display("case coarse = %0d fine = %0d error = %0d done_cycle = %0d busy_rises = %0d",
             coarse, fine, cal_error, done_at - start_at, busy_rises);
  endtask

  task automatic trim_gain();
    int start_at;
    start_case();
    @(negedge clk) gain_start = 1'b1;
    start_at = cycles_now + 1;
    @(negedge clk) gain_start = 1'b0;
    wait (!busy);
    repeat (2) @(negedge clk);
    $display("case gain = %0d error = %0d gain_cycle = %0d busy_rises = %0d", gain, cal_error,
             gain_at - start_at, busy_rises);
  endtask

  initial begin
    if (!$value$plusargs("target_x4=%d", target_x4)) $fatal(1, "no target");
    void'($value$plusargs("coarse_step=%d", coarse_step));
    void'($value$plusargs("flip=%d", force_flip));
    void'($value$plusargs("gain_target_x2=%d", gain_target_x2));

    // outputs known in reset
    #0.1 rst_n = 1'b0;
    #0.15;
    if ((^outputs) === 1'bx) begin
      $display("unknown output in reset");
      errors = errors + 1;
    end
    #1.05 rst_n = 1'b1;
    repeat (3) @(negedge clk);

    if ($test$plusargs("held")) begin
      calibrate(400);
    end else if ($test$plusargs("gain")) begin
      trim_gain();
      if ($test$plusargs("then_calibrate")) calibrate(1);
    end else if ($test$plusargs("queued")) begin
      // gain trim, measurement and code load asked for during a calibration
      start_case();
      @(negedge clk) cal_start = 1'b1;
      @(negedge clk) cal_start = 1'b0;
      repeat (20) @(negedge clk);
      meas_start = 1'b1;
      gain_start = 1'b1;
      code_in    = {6'd17, 7'd33, 7'd99};
      code_load  = 1'b1;
      @(negedge clk) begin
        meas_start = 1'b0;
        gain_start = 1'b0;
        code_load  = 1'b0;
        code_in    = 20'd0;
      end
      wait (valid);
      repeat (2) @(negedge clk);
      $display("case gain = %0d coarse = %0d fine = %0d busy_rises = %0d valid_rises = %0d ref_cycles = %0d",
               gain, coarse, fine, busy_rises, valid_rises, ref_cycles);
    end else begin
      calibrate(1);
      if ($test$plusargs("then_gain")) trim_gain();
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

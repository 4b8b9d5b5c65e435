// ============================================================================
// cal_fsm_reset.sv
// Unknown outputs of cal_fsm around rst_n
// ============================================================================

`timescale 1us / 1ns

module cal_fsm_reset;

  // --------------------------------------------------------------------------
  // Design and model
  // --------------------------------------------------------------------------

  // Every input starts unknown, the clock included.
  logic        clk;
  logic        rst_n;
  logic        cal_start;
  logic        meas_start;
  logic        code_load;
  logic [13:0] code_in;
  logic        cmp_drive;
  logic        from_model = 1'b0;

  wire       cmp, model_cmp, rst_int, az, intg, latch, cal_done, cal_error, busy, ref_valid, valid;
  wire [6:0] coarse, fine;

  assign cmp = from_model ? model_cmp : cmp_drive;

  cal_fsm dut (.*);

  readout_model model (
    .rst_int (rst_int),
    .az      (az),
    .intg    (intg),
    .latch   (latch),
    .coarse  (coarse),
    .fine    (fine),
    .cmp     (model_cmp)
  );

  initial begin
    #2 clk = 1'b0;
    forever #0.5 clk = ~clk;
  end

  // --------------------------------------------------------------------------
  // Samples
  // --------------------------------------------------------------------------

  int samples = 0;
  int unknown = 0;

  // Each output bit that is neither 0 nor 1 counts once per sample.
  task automatic sample(input string when);
    logic [22:0] found;
    int          bad;
    found = {rst_int, az, intg, latch, coarse, fine, cal_done, cal_error, busy, ref_valid, valid};
    bad   = 0;
    for (int index = 0; index < 23; index++) if (found[index] !== 1'b0 && found[index] !== 1'b1) bad++;
    samples++;
    unknown += bad;
    if (bad > 0 && unknown <= 200) $display("unknown: %s: %b at %.2f us", when, found, $realtime);
  endtask

  // Samples every quarter cycle for the given time
  task automatic watch(input real span, input string when);
    repeat ($rtoi(span / 0.25)) begin
      sample(when);
      #0.25;
    end
  endtask

  task automatic idle_inputs();
    cal_start  = 1'b0;
    meas_start = 1'b0;
    code_load  = 1'b0;
    code_in    = 14'd0;
    cmp_drive  = 1'b0;
  endtask

  task automatic unknown_inputs();
    cal_start  = 1'bx;
    meas_start = 1'bx;
    code_load  = 1'bx;
    code_in    = 14'bx;
    cmp_drive  = 1'bx;
    from_model = 1'b0;
  endtask

  // rst_n falls and rises between clock edges and is held for three cycles.
  task automatic reset_and_watch(input string when);
    #0.07 rst_n = 1'b0;
    #0.01 watch(3.0, when);
    @(negedge clk) #0.2 rst_n = 1'b1;
    watch(5.0, $sformatf("idle after %s", when));
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  initial begin
    // Power-up: rst_n goes low from an unknown level while every other input,
    // the clock too, is still unknown. It then runs with unknown inputs.
    #0.1 rst_n = 1'b0;
    #0.01 watch(6.0, "power-up with unknown inputs");
    idle_inputs();
    watch(2.0, "power-up with idle inputs");
    @(negedge clk) #0.2 rst_n = 1'b1;
    watch(20.0, "idle after power-up");

    // Reset in the middle of each kind of sequence
    from_model = 1'b1;
    model.prepare(812.4, 0);
    @(negedge clk) cal_start = 1'b1;
    @(negedge clk) cal_start = 1'b0;
    repeat (37) @(negedge clk);
    reset_and_watch("reset in a calibration");

    model.prepare(1444.4, 0);
    @(negedge clk) cal_start = 1'b1;
    @(negedge clk) cal_start = 1'b0;
    repeat (120) @(negedge clk);
    reset_and_watch("reset in the fine search");

    @(negedge clk) meas_start = 1'b1;
    @(negedge clk) meas_start = 1'b0;
    repeat (6) @(negedge clk);
    reset_and_watch("reset in a measurement");

    @(negedge clk) begin
      code_in   = {7'd21, 7'd85};
      code_load = 1'b1;
    end
    @(negedge clk) code_load = 1'b0;
    reset_and_watch("reset after a code load");

    // Inputs unknown again while the reset is held
    model.prepare(300.0, 0);
    @(negedge clk) cal_start = 1'b1;
    @(negedge clk) cal_start = 1'b0;
    repeat (20) @(negedge clk);
    #0.07 rst_n = 1'b0;
    unknown_inputs();
    #0.01 watch(4.0, "reset held with unknown inputs");
    idle_inputs();
    @(negedge clk) #0.2 rst_n = 1'b1;
    watch(5.0, "idle after unknown inputs");

    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  initial begin
    #2000;
    $fatal(1, "the reset test ran out of time");
  end

endmodule

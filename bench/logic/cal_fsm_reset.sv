// ============================================================================
// cal_fsm_reset.sv
// Unknown outputs and reset release of cal_fsm
// ============================================================================

`timescale 1us / 1ns

`define CHECK(condition, message) \
  begin checks++; if (!(condition)) fail(message); end

// The same bench runs on the RTL and on the synthesised netlist, so it reads
// the design's ports only.
module cal_fsm_reset;

  `include "rembric_constants.svh"

  localparam int CAL_CYCLES     = CODE_BITS * (RESET_CYCLES + COARSE_WINDOW + 2) +
                                  (FINE_MOVE_COUNT + 1) * (RESET_CYCLES + FINE_WINDOW + 2);
  localparam int GAIN_CYCLES    = GAIN_BITS * (RESET_CYCLES + GAIN_WINDOW + 2);
  localparam int MEASURE_CYCLES = RESET_CYCLES + 1 + FINE_WINDOW;

  // Released through two registers, the first sequence starts on the third
  // rising edge after rst_n rises, and with every start held high the four
  // sequences follow one another.
  localparam int FIRST_EDGE     = 2;
  localparam int TRACE_CYCLES   = FIRST_EDGE + CAL_CYCLES + 1 + GAIN_CYCLES + 2 + MEASURE_CYCLES + 20;
  localparam int PHASES         = 20;

  // --------------------------------------------------------------------------
  // Design and model
  // --------------------------------------------------------------------------

  // Every input starts unknown, the clock included.
  logic        clk;
  logic        rst_n;
  logic        cal_start;
  logic        gain_start;
  logic        meas_start;
  logic        code_load;
  logic [19:0] code_in;
  logic        cmp_drive;
  logic        from_model = 1'b0;

  wire       cmp, model_cmp, rst_int, az, intg, gain_intg, thr, latch;
  wire       cal_done, gain_done, cal_error, busy, ref_valid, valid;
  wire [5:0] gain;
  wire [6:0] coarse, fine;

  assign cmp = from_model ? model_cmp : cmp_drive;

  cal_fsm dut (.*);

  readout_model model (
    .rst_int   (rst_int),
    .az        (az),
    .intg      (intg),
    .gain_intg (gain_intg),
    .thr       (thr),
    .latch     (latch),
    .gain      (gain),
    .coarse    (coarse),
    .fine      (fine),
    .cmp       (model_cmp)
  );

  bit clock_on = 1'b0;

  initial begin
    #2 clk = 1'b0;
    clock_on = 1'b1;
    forever #0.5 clk = ~clk;
  end

  // --------------------------------------------------------------------------
  // Samples and checks
  // --------------------------------------------------------------------------

  int    samples  = 0;
  int    unknown  = 0;
  int    checks   = 0;
  int    failures = 0;
  string scope    = "power-up";

  task automatic fail(input string message);
    failures++;
    if (failures <= 40) $display("failed: %s: %s at %.3f us", scope, message, $realtime);
  endtask

  function automatic logic [31:0] outputs();
    return {rst_int, az, intg, gain_intg, thr, latch, gain, coarse, fine,
            cal_done, gain_done, cal_error, busy, ref_valid, valid};
  endfunction

  localparam logic [31:0] RESET_STATE = {6'b100000, 6'(GAIN_FIRST), 7'(COARSE_FIRST), 7'(FINE_HOLD), 6'b000000};

  // Each output bit that is neither 0 nor 1 counts once per sample.
  task automatic sample(input string when);
    logic [31:0] found;
    int          bad;
    found = outputs();
    bad   = 0;
    for (int index = 0; index < 32; index++) if (found[index] !== 1'b0 && found[index] !== 1'b1) bad++;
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
    gain_start = 1'b0;
    meas_start = 1'b0;
    code_load  = 1'b0;
    code_in    = 20'd0;
    cmp_drive  = 1'b0;
  endtask

  task automatic unknown_inputs();
    cal_start  = 1'bx;
    gain_start = 1'bx;
    meas_start = 1'bx;
    code_load  = 1'bx;
    code_in    = 20'bx;
    cmp_drive  = 1'bx;
    from_model = 1'b0;
  endtask

  // rst_n falls and rises between clock edges and is held for three cycles.
  task automatic reset_and_watch(input string when);
    #0.07 rst_n = 1'b0;
    #0.02 watch(3.0, when);
    `CHECK(outputs() === RESET_STATE, $sformatf("%s: outputs %b in reset", when, outputs()))
    @(negedge clk) #0.2 rst_n = 1'b1;
    watch(5.0, $sformatf("idle after %s", when));
  endtask

  // One cycle of cal_start, gain_start, meas_start or code_load, given by
  // their order in {cal_start, gain_start, meas_start, code_load}
  task automatic pulse(input logic [3:0] starts);
    @(negedge clk) {cal_start, gain_start, meas_start, code_load} = starts;
    @(negedge clk) {cal_start, gain_start, meas_start, code_load} = 4'b0000;
  endtask

  // --------------------------------------------------------------------------
  // Release at every phase of the clock
  // --------------------------------------------------------------------------

  // rst_n falls and rises at the same phase after a rising edge, with every
  // start held high. The outputs, sampled every quarter cycle from the first
  // rising edge after the release, must be the same at every phase, so no
  // register leaves reset on another edge. The first trace is checked against
  // the sequences that the four starts ask for.
  logic [31:0] first_trace [0:4*TRACE_CYCLES-1];

  task automatic release_at(input int index);
    real     phase;
    int      rises [0:3];
    logic    was [0:3];
    logic [31:0] found;
    string   when;

    phase = (index + 0.25) / PHASES;
    when  = $sformatf("release %.4f cycles after a rising edge", phase);

    @(posedge clk) #(phase) rst_n = 1'b0;
    #0.02 `CHECK(outputs() === RESET_STATE, $sformatf("%s: outputs %b right after rst_n fell", when, outputs()))
    cal_start  = 1'b1;
    gain_start = 1'b1;
    meas_start = 1'b1;
    code_load  = 1'b1;
    code_in    = {6'd23, 7'd41, 7'd77};
    model.prepare(812.4, 0, 0.4);
    repeat (3) @(posedge clk);
    #(phase) rst_n = 1'b1;

    // Quarter cycle samples from the first rising edge after the release
    @(posedge clk) #0.125;
    for (int signal = 0; signal < 4; signal++) rises[signal] = 0;
    for (int step = 0; step < 4 * TRACE_CYCLES; step++) begin
      found = outputs();
      sample(when);
      if (index == 0) begin
        first_trace[step] = found;
      end else begin
        `CHECK(found === first_trace[step],
               $sformatf("%s: outputs %b in quarter %0d, %b at the first phase", when, found, step, first_trace[step]))
      end
      if (step > 0) begin
        if (busy && !was[0]) rises[0]++;
        if (cal_done && !was[1]) rises[1]++;
        if (gain_done && !was[2]) rises[2]++;
        if (valid && !was[3]) rises[3]++;
      end
      was[0] = busy;
      was[1] = cal_done;
      was[2] = gain_done;
      was[3] = valid;
      if (step == 4 * FIRST_EDGE - 1)
        `CHECK(found === RESET_STATE, $sformatf("%s: outputs %b before the first sequence", when, found))
      if (step == 4 * FIRST_EDGE)
        `CHECK(busy === 1'b1, $sformatf("%s: busy %b on the third edge", when, busy))
      if (step == 4 * (FIRST_EDGE + CAL_CYCLES))
        `CHECK({cal_done, busy} === 2'b10, $sformatf("%s: cal_done busy = %b at the calibration's end", when,
                                                     {cal_done, busy}))
      if (step == 4 * (FIRST_EDGE + CAL_CYCLES + 1 + GAIN_CYCLES))
        `CHECK({gain_done, busy} === 2'b10, $sformatf("%s: gain_done busy = %b at the trim's end", when,
                                                      {gain_done, busy}))
      #0.25;
    end

    // One calibration, one gain trim, one load and one measurement
    `CHECK(rises[0] == 3 && rises[1] == 1 && rises[2] == 1 && rises[3] == 1,
           $sformatf("%s: busy rose %0d times, cal_done %0d, gain_done %0d, valid %0d", when,
                     rises[0], rises[1], rises[2], rises[3]))
    `CHECK({gain, coarse, fine, busy, valid} === {6'd23, 7'd41, 7'd77, 2'b01},
           $sformatf("%s: codes %0d, %0d, %0d, busy %b, valid %b at the end", when, gain, coarse, fine, busy, valid))
    idle_inputs();
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  initial begin
    // Power-up: rst_n goes low from an unknown level while every other input,
    // the clock too, is still unknown. It then runs with unknown inputs, and
    // is released with idle ones.
    #0.1 rst_n = 1'b0;
    #0.01 watch(6.0, "power-up with unknown inputs");
    idle_inputs();
    watch(2.0, "power-up with idle inputs");
    @(negedge clk) #0.2 rst_n = 1'b1;
    watch(20.0, "idle after power-up");

    // Reset in the middle of each kind of sequence
    scope = "sequences";
    from_model = 1'b1;
    model.prepare(812.4, 0);
    pulse(4'b1000);
    repeat (37) @(negedge clk);
    reset_and_watch("reset in the coarse search");

    model.prepare(1444.4, 0);
    pulse(4'b1000);
    repeat (150) @(negedge clk);
    reset_and_watch("reset in the fine search");

    model.prepare(0.0, 0, 0.4);
    pulse(4'b0100);
    repeat (47) @(negedge clk);
    reset_and_watch("reset in a gain trim");

    pulse(4'b0010);
    repeat (6) @(negedge clk);
    reset_and_watch("reset in a measurement");

    code_in = {6'd11, 7'd21, 7'd85};
    pulse(4'b0001);
    reset_and_watch("reset after a code load");

    // Inputs unknown again while the reset is held
    model.prepare(300.0, 0);
    pulse(4'b1000);
    repeat (20) @(negedge clk);
    #0.07 rst_n = 1'b0;
    unknown_inputs();
    #0.02 watch(4.0, "reset held with unknown inputs");
    idle_inputs();
    from_model = 1'b1;
    @(negedge clk) #0.2 rst_n = 1'b1;
    watch(5.0, "idle after unknown inputs");

    scope = "release phases";
    for (int index = 0; index < PHASES; index++) release_at(index);

    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    #20000;
    $fatal(1, "the reset test ran out of time");
  end

endmodule

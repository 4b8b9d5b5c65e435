// ============================================================================
// cal_fsm_bench.sv
// Self-checking bench of cal_fsm around the readout model
// ============================================================================

`timescale 1us / 1ns

// A check is counted always, and its message is formatted only when it fails.
`define CHECK(condition, message) \
  begin checks++; if (!(condition)) fail(message); end

module cal_fsm_bench;

  import readout_dacs::*;

  // --------------------------------------------------------------------------
  // Sequence lengths
  // --------------------------------------------------------------------------

  localparam int CAL_CYCLES     = 154;
  localparam int COARSE_LENGTH  = 8;
  localparam int FINE_LENGTH    = 14;
  localparam int MEASURE_CYCLES = 13;
  localparam int FINE_HOLD      = 8;
  localparam int TRIAL_FIRST    = 64;

  // --------------------------------------------------------------------------
  // Design and model
  // --------------------------------------------------------------------------

  logic        clk        = 1'b0;
  logic        rst_n      = 1'b0;
  logic        cal_start  = 1'b0;
  logic        meas_start = 1'b0;
  logic        code_load  = 1'b0;
  logic [13:0] code_in    = 14'd0;

  wire       cmp, rst_int, az, intg, latch, cal_done, cal_error, busy, ref_valid, valid;
  wire [6:0] coarse, fine;

  cal_fsm dut (.*);

  readout_model model (
    .rst_int (rst_int),
    .az      (az),
    .intg    (intg),
    .latch   (latch),
    .coarse  (coarse),
    .fine    (fine),
    .cmp     (cmp)
  );

  always #0.5 clk = ~clk;

  // --------------------------------------------------------------------------
  // Checks and counters
  // --------------------------------------------------------------------------

  int    checks   = 0;
  int    failures = 0;
  int    runs     = 0;
  string scope    = "power-up";

  // The first few failures of each case are printed.
  string shown_scope = "";
  int    shown       = 0;

  task automatic fail(input string message);
    failures++;
    if (scope != shown_scope) begin
      shown_scope = scope;
      shown       = 0;
    end
    shown++;
    if (shown <= 8) $display("failed: %s: %s at %.2f us", scope, message, $realtime);
  endtask

  int      busy_rises = 0;
  realtime done_at    = 0;
  realtime valid_at   = 0;

  always @(posedge busy) busy_rises++;
  always @(posedge cal_done) done_at = $realtime;
  always @(posedge valid) valid_at = $realtime;

  function automatic logic [22:0] outputs();
    return {rst_int, az, intg, latch, coarse, fine, cal_done, cal_error, busy, ref_valid, valid};
  endfunction

  localparam logic [22:0] RESET_STATE = {4'b1000, 7'd64, 7'd8, 5'b00000};

  // --------------------------------------------------------------------------
  // Expected codes by linear scan
  // --------------------------------------------------------------------------

  // Largest code whose decision says "too little", among the codes that have
  // the given value under mask, or the smallest of them if none does.
  function automatic int last_too_little(input real offset, input bit over_fine, input int held,
                                         input int mask, input int value);
    int found;
    found = value;
    for (int code = 0; code < 128; code++) begin
      if ((code & mask) != value) continue;
      if (over_fine ? too_little(offset, held, code) : too_little(offset, code, held)) found = code;
    end
    return found;
  endfunction

  // A decision turned the wrong way fixes its bit inverted, and the bits
  // below it then go to the last code under that prefix that says "too little".
  task automatic expected_codes(input real offset, input int flip, output int coarse_code, output int fine_code);
    int bit_index, mask;
    coarse_code = last_too_little(offset, 1'b0, FINE_HOLD, 0, 0);
    if (flip >= 1 && flip <= 7) begin
      bit_index   = 7 - flip;
      mask        = 127 & ~((1 << bit_index) - 1);
      coarse_code = last_too_little(offset, 1'b0, FINE_HOLD, mask, (coarse_code & mask) ^ (1 << bit_index));
    end
    fine_code = last_too_little(offset, 1'b1, coarse_code, 0, 0);
    if (flip >= 8 && flip <= 14) begin
      bit_index = 14 - flip;
      mask      = 127 & ~((1 << bit_index) - 1);
      fine_code = last_too_little(offset, 1'b1, coarse_code, mask, (fine_code & mask) ^ (1 << bit_index));
    end
  endtask

  // --------------------------------------------------------------------------
  // Calibration
  // --------------------------------------------------------------------------

  // {rst_int, az, intg, latch} in one half of a calibration cycle. Reset takes
  // the first two cycles of a decision, auto-zero ends half a cycle after the
  // reset opens, the ramp runs from the fourth cycle to the hold cycle, and
  // the latch strobes half a cycle into the hold.
  function automatic logic [3:0] calibration_phase(input int cycle, input int half);
    int decision, step, length;
    if (cycle < 7 * COARSE_LENGTH) begin
      decision = cycle / COARSE_LENGTH;
      step     = cycle % COARSE_LENGTH;
      length   = COARSE_LENGTH;
    end else begin
      decision = 7 + (cycle - 7 * COARSE_LENGTH) / FINE_LENGTH;
      step     = (cycle - 7 * COARSE_LENGTH) % FINE_LENGTH;
      length   = FINE_LENGTH;
    end
    if (half == 0)
      return {step < 2, step == 1 || step == 2, step >= 3 && step <= length - 2, step == 0 && decision > 0};
    return {step < 2, step < 2, step >= 3 && step <= length - 2, step == length - 1};
  endfunction

  function automatic int decision_of(input int cycle);
    if (cycle < 7 * COARSE_LENGTH) return cycle / COARSE_LENGTH;
    return 7 + (cycle - 7 * COARSE_LENGTH) / FINE_LENGTH;
  endfunction

  function automatic int step_of(input int cycle);
    if (cycle < 7 * COARSE_LENGTH) return cycle % COARSE_LENGTH;
    return (cycle - 7 * COARSE_LENGTH) % FINE_LENGTH;
  endfunction

  // Follows one calibration from a quarter cycle after the edge that took
  // its start, to a quarter cycle after cal_done.
  task automatic follow_calibration(input real offset, input int flip);
    int         expected_coarse, expected_fine, decision, step, bit_index;
    bit         expected_error;
    logic [6:0] trial_coarse [0:13];
    logic [6:0] trial_fine   [0:13];
    logic       kept         [0:13];
    logic [6:0] previous, trial, expected;
    realtime    taken_at;

    runs++;
    taken_at = $realtime - 0.25;
    expected_codes(offset, flip, expected_coarse, expected_fine);
    expected_error = expected_coarse == 0 || expected_coarse == 127 || expected_fine == 0 || expected_fine == 127;

    for (int cycle = 0; cycle < CAL_CYCLES; cycle++) begin
      decision = decision_of(cycle);
      step     = step_of(cycle);
      for (int half = 0; half < 2; half++) begin
        `CHECK({rst_int, az, intg, latch} === calibration_phase(cycle, half),
               $sformatf("rst_int az intg latch = %b in cycle %0d, half %0d", {rst_int, az, intg, latch}, cycle, half))
        `CHECK({busy, cal_done, cal_error, ref_valid, valid} === 5'b10000,
               $sformatf("busy cal_done cal_error ref_valid valid = %b in cycle %0d",
                         {busy, cal_done, cal_error, ref_valid, valid}, cycle))
        if (step == 0 && half == 0) begin
          trial_coarse[decision] = coarse;
          trial_fine[decision]   = fine;
        end else begin
          `CHECK(coarse === trial_coarse[decision] && fine === trial_fine[decision],
                 $sformatf("codes moved inside decision %0d", decision))
        end
        if (step == (decision < 7 ? COARSE_LENGTH : FINE_LENGTH) - 1 && half == 1) kept[decision] = cmp;
        #0.5;
      end
    end

    // End of the search
    `CHECK(done_at - taken_at == CAL_CYCLES,
           $sformatf("cal_done rose %.2f cycles after the start was taken", done_at - taken_at))
    `CHECK({busy, cal_done, ref_valid, valid} === 4'b0100,
           $sformatf("busy cal_done ref_valid valid = %b after cycle %0d", {busy, cal_done, ref_valid, valid}, CAL_CYCLES))
    `CHECK({rst_int, az, intg, latch} === 4'b1001,
           $sformatf("rst_int az intg latch = %b after the last decision", {rst_int, az, intg, latch}))
    `CHECK(coarse === 7'(expected_coarse) && fine === 7'(expected_fine),
           $sformatf("codes %0d, %0d where %0d, %0d are right (offset %.3f nA, flip %0d)",
                     coarse, fine, expected_coarse, expected_fine, offset, flip))
    `CHECK(cal_error === expected_error,
           $sformatf("cal_error %b at codes %0d, %0d (offset %.3f nA)", cal_error, coarse, fine, offset))

    // Each decision against the comparator's answer to the one before
    for (decision = 0; decision < 14; decision++) begin
      bit_index = decision < 7 ? 6 - decision : 13 - decision;
      trial     = decision < 7 ? trial_coarse[decision] : trial_fine[decision];
      if (decision == 0 || decision == 7) begin
        expected = 7'(TRIAL_FIRST);
      end else begin
        previous = decision < 7 ? trial_coarse[decision - 1] : trial_fine[decision - 1];
        expected = previous;
        expected[bit_index + 1] = kept[decision - 1];
        expected[bit_index] = 1'b1;
      end
      `CHECK(trial === expected, $sformatf("trial code %0d in decision %0d, %0d expected", trial, decision, expected))
      if (decision < 7) begin
        `CHECK(trial_fine[decision] === 7'(FINE_HOLD),
               $sformatf("fine code %0d during coarse decision %0d", trial_fine[decision], decision))
      end else begin
        expected = {trial_coarse[6][6:1], kept[6]};
        `CHECK(trial_coarse[decision] === expected,
               $sformatf("coarse code %0d during fine decision %0d", trial_coarse[decision], decision))
      end
    end
    `CHECK(fine === {trial_fine[13][6:1], kept[13]}, "final fine code against the last decision")
  endtask

  task automatic calibrate(input real offset, input int flip);
    model.prepare(offset, flip);
    @(negedge clk) cal_start = 1'b1;
    @(posedge clk) #0.25;
    cal_start = 1'b0;
    follow_calibration(offset, flip);
  endtask

  // --------------------------------------------------------------------------
  // Measurement and code load
  // --------------------------------------------------------------------------

  // One cycle of held reset level with ref_valid, ten of ramp, then valid
  task automatic follow_measurement();
    logic [13:0] codes;
    logic [1:0]  flags;
    realtime     taken_at;
    codes    = {coarse, fine};
    flags    = {cal_done, cal_error};
    taken_at = $realtime - 0.25;
    runs++;
    for (int cycle = 0; cycle < MEASURE_CYCLES; cycle++) begin
      for (int half = 0; half < 2; half++) begin
        `CHECK({rst_int, az, intg, latch, ref_valid, valid, busy} ===
               {cycle < 2, 1'b0, cycle >= 3, 1'b0, cycle == 2, 1'b0, 1'b1},
               $sformatf("rst_int az intg latch ref_valid valid busy = %b in measurement cycle %0d",
                         {rst_int, az, intg, latch, ref_valid, valid, busy}, cycle))
        `CHECK({coarse, fine, cal_done, cal_error} === {codes, flags}, "codes or flags moved in a measurement")
        #0.5;
      end
    end
    `CHECK(valid_at - taken_at == MEASURE_CYCLES,
           $sformatf("valid rose %.2f cycles after the start was taken", valid_at - taken_at))
    `CHECK({rst_int, az, intg, latch, ref_valid, valid, busy} === 7'b0000010,
           $sformatf("rst_int az intg latch ref_valid valid busy = %b after a measurement",
                     {rst_int, az, intg, latch, ref_valid, valid, busy}))
    `CHECK({coarse, fine, cal_done, cal_error} === {codes, flags}, "codes or flags moved at the end of a measurement")
  endtask

  task automatic measure();
    @(negedge clk) meas_start = 1'b1;
    @(posedge clk) #0.25;
    meas_start = 1'b0;
    follow_measurement();
  endtask

  // The code is taken on the load edge, and a later code_in is ignored.
  task automatic load(input logic [13:0] code);
    @(negedge clk) begin
      code_in   = code;
      code_load = 1'b1;
    end
    @(posedge clk) #0.25;
    code_load = 1'b0;
    code_in   = ~code;
    `CHECK({coarse, fine} === code, $sformatf("codes %0d, %0d after loading %h", coarse, fine, code))
    `CHECK({cal_done, cal_error, busy, rst_int, intg, ref_valid, valid} === 7'b1001000,
           $sformatf("cal_done cal_error busy rst_int intg ref_valid valid = %b after a load",
                     {cal_done, cal_error, busy, rst_int, intg, ref_valid, valid}))
    repeat (3) @(posedge clk);
    #0.25;
    `CHECK({coarse, fine} === code, "codes followed code_in after the load edge")
  endtask

  // Waits up to limit cycles for busy, and stands a quarter cycle after the
  // edge that raised it.
  task automatic await_start(input int limit, input string what);
    bit started;
    started = 1'b0;
    for (int cycle = 0; cycle < limit && !started; cycle++) begin
      @(posedge clk) #0.25;
      started = busy;
    end
    `CHECK(started, $sformatf("%s did not start", what))
  endtask

  task automatic idle_for(input int cycles);
    int rises;
    rises = busy_rises;
    repeat (cycles) @(posedge clk);
    #0.25;
    `CHECK(busy_rises == rises && busy === 1'b0, $sformatf("a sequence started within %0d idle cycles", cycles))
  endtask

  task automatic check_reset_state(input string when);
    `CHECK(outputs() === RESET_STATE, $sformatf("%s: outputs %b, reset state %b", when, outputs(), RESET_STATE))
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  real offset;
  int  seed;
  int  rises, cycles_in;

  initial begin
    #2.2 check_reset_state("power-up reset");
    @(negedge clk) #0.2 rst_n = 1'b1;
    idle_for(3);
    check_reset_state("idle after reset");

    // Reference precondition: both DACs rise with every code
    scope = "model";
    for (int code = 0; code < 127; code++) begin
      `CHECK(coarse_na(code + 1) > coarse_na(code), $sformatf("coarse DAC falls at code %0d", code))
      `CHECK(fine_na(code + 1) > fine_na(code), $sformatf("fine DAC falls at code %0d", code))
    end

    scope = "offset sweep";
    for (offset = -40.0137; offset < 2160.0; offset += 0.731) calibrate(offset, 0);

    scope = "coarse boundaries";
    for (int code = 0; code < 128; code++) begin
      calibrate(coarse_na(code) + fine_na(FINE_HOLD) - 0.021, 0);
      calibrate(coarse_na(code) + fine_na(FINE_HOLD) + 0.019, 0);
    end

    scope = "fine boundaries";
    for (int code = 0; code < 128; code++) begin
      calibrate(coarse_na(31) + fine_na(code) + 0.013, 0);
      calibrate(coarse_na(96) + fine_na(code) - 0.017, 0);
    end

    scope = "random offsets";
    seed = 1801;
    repeat (400) calibrate(-40.0 + 2200.0 * ($unsigned($random(seed)) % 1000003) / 1000003.0, 0);

    // A wrong keep of the last coarse bit, two and a half fine steps from
    // the boundary, is undone by fine codes below the hold.
    scope = "wrong coarse keep";
    for (int code = 0; code < 126; code += 2) begin
      calibrate(coarse_na(code + 1) + fine_na(FINE_HOLD) - 1.3, 7);
      `CHECK(coarse === 7'(code + 1) && fine < 7'(FINE_HOLD) && fine > 7'd0 && cal_error === 1'b0,
             $sformatf("wrong keep at coarse %0d left codes %0d, %0d, cal_error %b", code, coarse, fine, cal_error))
    end
    calibrate(coarse_na(41) + fine_na(FINE_HOLD) - 9.0, 7);
    `CHECK(fine === 7'd0 && cal_error === 1'b1, "a wrong keep beyond the hold's reach did not raise cal_error")

    scope = "wrong decisions";
    seed = 2719;
    for (int flip = 1; flip <= 14; flip++)
      repeat (12) calibrate(-40.0 + 2200.0 * ($unsigned($random(seed)) % 1000003) / 1000003.0, flip);
    calibrate(1200.0, 1);
    `CHECK(coarse === 7'd63 && fine === 7'd127 && cal_error === 1'b1, "fine code at its top did not raise cal_error")

    // cal_error at both ends of both codes, and at coarse 127 whose fine code
    // still completes the cancellation
    scope = "range ends";
    calibrate(-25.0, 0);
    `CHECK({coarse, fine, cal_error} === {7'd0, 7'd0, 1'b1}, "below the range")
    calibrate(fine_na(30) + 0.1, 0);
    `CHECK({coarse, fine, cal_error} === {7'd0, 7'd30, 1'b1}, "coarse 0 with a fine code inside its range")
    calibrate(coarse_na(127) + fine_na(60) + 0.1, 0);
    `CHECK({coarse, fine, cal_error} === {7'd127, 7'd60, 1'b1}, "coarse 127 with a fine code inside its range")
    calibrate(coarse_na(127) + fine_na(127) + 50.0, 0);
    `CHECK({coarse, fine, cal_error} === {7'd127, 7'd127, 1'b1}, "above the range")
    calibrate(coarse_na(64) + fine_na(20) + 0.1, 0);
    `CHECK({coarse, fine, cal_error} === {7'd64, 7'd20, 1'b0}, "mid-range")

    scope = "code load";
    for (int index = 0; index < 14; index++) load(14'd1 << index);
    load(14'h0000);
    load(14'h3fff);
    load({7'd33, 7'd99});
    calibrate(-25.0, 0);
    load({7'd90, 7'd17});
    `CHECK(cal_error === 1'b0, "a load kept the cal_error of the calibration before")
    measure();
    `CHECK({coarse, fine} === {7'd90, 7'd17}, "a measurement moved the loaded code")

    scope = "measurement";
    calibrate(900.3, 0);
    measure();
    repeat (5) @(posedge clk);
    #0.25 `CHECK(valid === 1'b1 && busy === 1'b0, "valid did not hold after the measurement")
    calibrate(901.7, 0);
    `CHECK(valid === 1'b0, "valid held through a calibration")

    // A start held high for longer than the sequence starts it once.
    scope = "held starts";
    rises = busy_rises;
    model.prepare(1234.5, 0);
    @(negedge clk) cal_start = 1'b1;
    @(posedge clk) #0.25;
    follow_calibration(1234.5, 0);
    repeat (250) @(negedge clk);
    cal_start = 1'b0;
    idle_for(20);
    `CHECK(busy_rises == rises + 1, $sformatf("a held cal_start ran %0d calibrations", busy_rises - rises))
    rises = busy_rises;
    @(negedge clk) meas_start = 1'b1;
    @(posedge clk) #0.25;
    follow_measurement();
    repeat (40) @(negedge clk);
    meas_start = 1'b0;
    idle_for(20);
    `CHECK(busy_rises == rises + 1, $sformatf("a held meas_start ran %0d measurements", busy_rises - rises))
    @(negedge clk) begin
      code_in   = {7'd12, 7'd34};
      code_load = 1'b1;
    end
    repeat (30) @(negedge clk);
    code_in = {7'd56, 7'd78};
    repeat (30) @(negedge clk);
    code_load = 1'b0;
    idle_for(5);
    `CHECK({coarse, fine} === {7'd12, 7'd34}, "a held code_load took a later code_in")

    // Two cal_start edges during a calibration run one more calibration.
    scope = "queued calibration";
    rises = busy_rises;
    fork
      begin
        repeat (30) @(negedge clk);
        cal_start = 1'b1;
        @(negedge clk) cal_start = 1'b0;
        repeat (60) @(negedge clk);
        cal_start = 1'b1;
        @(negedge clk) cal_start = 1'b0;
      end
    join_none
    calibrate(777.7, 0);
    await_start(3, "the queued calibration");
    follow_calibration(777.7, 0);
    idle_for(200);
    `CHECK(busy_rises == rises + 2, $sformatf("%0d calibrations for a start and two queued in its run", busy_rises - rises))

    // A load and a measurement asked for during a calibration follow it, the
    // load first, with the code taken on its edge.
    scope = "queued load and measurement";
    rises = busy_rises;
    fork
      begin
        repeat (20) @(negedge clk);
        code_in    = {7'd45, 7'd67};
        code_load  = 1'b1;
        meas_start = 1'b1;
        @(negedge clk) begin
          code_load  = 1'b0;
          meas_start = 1'b0;
          code_in    = 14'd0;
        end
      end
    join_none
    calibrate(333.3, 0);
    @(posedge clk) #0.25;
    `CHECK({coarse, fine, cal_done, busy} === {7'd45, 7'd67, 1'b1, 1'b0}, "the queued load was not served first")
    await_start(3, "the queued measurement");
    follow_measurement();
    idle_for(20);
    `CHECK(busy_rises == rises + 2, $sformatf("%0d sequences for a calibration and a measurement", busy_rises - rises))

    scope = "queued after a measurement";
    rises = busy_rises;
    fork
      begin
        repeat (5) @(negedge clk);
        meas_start = 1'b1;
        @(negedge clk) meas_start = 1'b0;
        cal_start = 1'b1;
        @(negedge clk) cal_start = 1'b0;
      end
    join_none
    measure();
    await_start(3, "the calibration queued in a measurement");
    model.prepare(1500.2, 0);
    follow_calibration(1500.2, 0);
    await_start(3, "the measurement queued in a measurement");
    follow_measurement();
    idle_for(20);
    `CHECK(busy_rises == rises + 3, $sformatf("%0d sequences for three starts", busy_rises - rises))

    // rst_n at an arbitrary point of a sequence returns every output to its
    // reset state at once, drops starts that were waiting, and the next
    // calibration runs right.
    scope = "reset in a calibration";
    seed = 4423;
    repeat (12) begin
      cycles_in = 1 + $unsigned($random(seed)) % (CAL_CYCLES - 2);
      model.prepare(1000.0 + cycles_in, 0);
      @(negedge clk) cal_start = 1'b1;
      @(negedge clk) cal_start = 1'b0;
      repeat (cycles_in) @(negedge clk);
      meas_start = 1'b1;
      @(negedge clk) meas_start = 1'b0;
      #0.37 rst_n = 1'b0;
      #0.01 check_reset_state($sformatf("reset %0d cycles into a calibration", cycles_in));
      repeat (2) @(posedge clk);
      #0.25 check_reset_state("held reset");
      @(negedge clk) #0.2 rst_n = 1'b1;
      idle_for(20);
      check_reset_state("idle after a reset in a calibration");
      calibrate(1750.0 - 3.3 * cycles_in, 0);
    end

    scope = "reset in a measurement";
    for (int cycle = 0; cycle < MEASURE_CYCLES; cycle += 4) begin
      @(negedge clk) meas_start = 1'b1;
      @(negedge clk) meas_start = 1'b0;
      repeat (cycle) @(negedge clk);
      #0.13 rst_n = 1'b0;
      #0.01 check_reset_state($sformatf("reset %0d cycles into a measurement", cycle));
      @(negedge clk) #0.2 rst_n = 1'b1;
      idle_for(10);
      calibrate(600.0 + cycle, 0);
      measure();
    end

    $display("calibrations and measurements = %0d", runs);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // The bench simulates about 0.65 s.
  initial begin
    #3e6;
    fail("time-out");
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $fatal(1, "the logic bench ran out of time");
  end

endmodule

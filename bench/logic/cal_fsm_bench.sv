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

  `include "rembric_constants.svh"

  // --------------------------------------------------------------------------
  // Sequence lengths
  // --------------------------------------------------------------------------

  localparam int COARSE_LENGTH  = RESET_CYCLES + 1 + COARSE_WINDOW + 1;
  localparam int FINE_LENGTH    = RESET_CYCLES + 1 + FINE_WINDOW + 1;
  localparam int GAIN_LENGTH    = RESET_CYCLES + 1 + GAIN_WINDOW + 1;
  localparam int FINE_DECISIONS = FINE_MOVE_COUNT + 1;
  localparam int DECISIONS      = CODE_BITS + FINE_DECISIONS;
  localparam int COARSE_CYCLES  = CODE_BITS * COARSE_LENGTH;
  localparam int CAL_CYCLES     = COARSE_CYCLES + FINE_DECISIONS * FINE_LENGTH;
  localparam int GAIN_CYCLES    = GAIN_BITS * GAIN_LENGTH;
  localparam int MEASURE_CYCLES = RESET_CYCLES + 1 + FINE_WINDOW;
  localparam int FINE_HALF      = RESET_CYCLES + 1 + FINE_WINDOW / 2;
  localparam int CODE_TOP       = (1 << CODE_BITS) - 1;
  localparam int GAIN_TOP       = (1 << GAIN_BITS) - 1;

  // The specification's limits
  localparam int CAL_LIMIT      = 200;
  localparam int GAIN_LIMIT     = 90;

  function automatic int fine_move(input int index);
    return FINE_MOVES[8 * (FINE_MOVE_COUNT - 1 - index) +: 8];
  endfunction

  // A wrong fine decision is undone by the moves after it when the target
  // lies within this many codes of the decision's comparison point.
  function automatic int fine_margin(input int index);
    int margin;
    if (index >= FINE_MOVE_COUNT) return 0;
    margin = 1 - fine_move(index);
    for (int later = index + 1; later < FINE_MOVE_COUNT; later++) margin += fine_move(later);
    return margin;
  endfunction

  // --------------------------------------------------------------------------
  // Design and model
  // --------------------------------------------------------------------------

  logic        clk        = 1'b0;
  logic        rst_n      = 1'b0;
  logic        cal_start  = 1'b0;
  logic        gain_start = 1'b0;
  logic        meas_start = 1'b0;
  logic        code_load  = 1'b0;
  logic [19:0] code_in    = 20'd0;

  wire       cmp, rst_int, az, intg, gain_intg, thr, latch;
  wire       cal_done, gain_done, cal_error, busy, ref_valid, valid;
  wire [5:0] gain;
  wire [6:0] coarse, fine;

  cal_fsm dut (.*);

  readout_model model (.*);

  always #0.5 clk = ~clk;

  // --------------------------------------------------------------------------
  // Checks and counters
  // --------------------------------------------------------------------------

  int    checks    = 0;
  int    failures  = 0;
  int    runs      = 0;
  int    recovered = 0;
  string scope     = "power-up";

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

  int      busy_rises         = 0;
  realtime done_at            = 0;
  realtime gain_done_at       = 0;
  realtime valid_at           = 0;
  int      calibration_cycles = 0;
  int      trim_cycles        = 0;

  always @(posedge busy) busy_rises++;
  always @(posedge cal_done) done_at = $realtime;
  always @(posedge gain_done) gain_done_at = $realtime;
  always @(posedge valid) valid_at = $realtime;

  function automatic logic [31:0] outputs();
    return {rst_int, az, intg, gain_intg, thr, latch, gain, coarse, fine,
            cal_done, gain_done, cal_error, busy, ref_valid, valid};
  endfunction

  localparam logic [31:0] RESET_STATE = {6'b100000, 6'(GAIN_FIRST), 7'(COARSE_FIRST), 7'(FINE_HOLD), 6'b000000};

  // Flags that cal_error must show: each is set by its own search and
  // cleared by its own sequence, a load or reset.
  bit offset_flag = 1'b0;
  bit gain_flag   = 1'b0;

  // --------------------------------------------------------------------------
  // Expected codes
  // --------------------------------------------------------------------------

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Largest coarse code whose decision says "too little" with the fine code
  // at its hold, or 0 if none does
  function automatic int scan_coarse(input real offset);
    int found;
    found = 0;
    for (int code = 0; code <= CODE_TOP; code++) if (too_little(offset, code, FINE_HOLD)) found = code;
    return found;
  endfunction

  function automatic int nearest_fine(input real offset, input int coarse_code);
    real remainder;
    int  best;
    remainder = offset - coarse_na(coarse_code);
    best = 0;
    for (int code = 1; code <= CODE_TOP; code++)
      if (magnitude(remainder - fine_na(code)) < magnitude(remainder - fine_na(best))) best = code;
    return best;
  endfunction

  // Largest gain code whose ramp exceeds the threshold, or 0 if none does
  function automatic int scan_gain(input real threshold);
    int found;
    found = 0;
    for (int code = 0; code <= GAIN_TOP; code++) if (trim_ramp(code) > threshold) found = code;
    return found;
  endfunction

  function automatic real trim_threshold(input int code);
    return code < GAIN_TOP ? (trim_ramp(code) + trim_ramp(code + 1)) / 2.0 : trim_ramp(code) - 1e-3;
  endfunction

  // --------------------------------------------------------------------------
  // Decision phases
  // --------------------------------------------------------------------------

  // {rst_int, az, intg, gain_intg, thr, latch} in one half of a decision
  // step. Reset takes the first cycles, auto-zero ends half a cycle after the
  // reset opens, the window runs to the hold, and the latch strobes half a
  // cycle into the hold and falls half a cycle into the next decision.
  function automatic logic [5:0] phase(input int step, input int length, input int half, input bit first,
                                       input bit trim);
    logic reset, zero, window, hold, strobe;
    reset  = step < RESET_CYCLES;
    zero   = half == 0 ? (step >= 1 && step <= RESET_CYCLES) : step < RESET_CYCLES;
    window = step > RESET_CYCLES && step < length - 1;
    hold   = step == length - 1;
    strobe = half == 0 ? (step == 0 && !first) : hold;
    return {reset, zero, window && !trim, window && trim, hold && trim, strobe};
  endfunction

  // --------------------------------------------------------------------------
  // Calibration
  // --------------------------------------------------------------------------

  // Follows one calibration from a quarter cycle after the edge that took
  // its start, to a quarter cycle after cal_done. flip numbers the decision
  // (from 1) that the model turns the wrong way, and coarse_flip a coarse
  // decision turned as well.
  task automatic follow_calibration(input real offset, input int flip, input int coarse_flip = 0);
    logic [6:0] coarse_trial [0:DECISIONS-1];
    logic [6:0] fine_below   [0:DECISIONS-1];
    logic       kept         [0:DECISIONS-1];
    logic [5:0] gain_held;
    logic [6:0] expected, final_coarse, final_fine;
    int         decision, step, length, index, trial, move, margin;
    realtime    taken_at;
    real        remainder, distance;

    runs++;
    taken_at  = $realtime - 0.25;
    gain_held = gain;

    for (int cycle = 0; cycle < CAL_CYCLES; cycle++) begin
      if (cycle < COARSE_CYCLES) begin
        decision = cycle / COARSE_LENGTH;
        step     = cycle % COARSE_LENGTH;
        length   = COARSE_LENGTH;
      end else begin
        decision = CODE_BITS + (cycle - COARSE_CYCLES) / FINE_LENGTH;
        step     = (cycle - COARSE_CYCLES) % FINE_LENGTH;
        length   = FINE_LENGTH;
      end
      for (int half = 0; half < 2; half++) begin
        `CHECK({rst_int, az, intg, gain_intg, thr, latch} === phase(step, length, half, decision == 0, 1'b0),
               $sformatf("rst_int az intg gain_intg thr latch = %b in cycle %0d, half %0d",
                         {rst_int, az, intg, gain_intg, thr, latch}, cycle, half))
        `CHECK({busy, cal_done, ref_valid, valid, cal_error} === {4'b1000, gain_flag},
               $sformatf("busy cal_done ref_valid valid cal_error = %b in cycle %0d",
                         {busy, cal_done, ref_valid, valid, cal_error}, cycle))
        `CHECK(gain === gain_held, $sformatf("gain code moved to %0d in a calibration", gain))
        if (step == 0 && half == 0) begin
          coarse_trial[decision] = coarse;
          fine_below[decision]   = fine;
        end else begin
          `CHECK(coarse === coarse_trial[decision], $sformatf("coarse code moved inside decision %0d", decision))
        end
        if (decision < CODE_BITS) begin
          `CHECK(fine === 7'(FINE_HOLD), $sformatf("fine code %0d in coarse decision %0d", fine, decision))
        end else if (step < FINE_HALF) begin
          `CHECK(fine === fine_below[decision],
                 $sformatf("fine code moved in the first half of decision %0d", decision))
        end else begin
          `CHECK(fine === fine_below[decision] + 7'd1,
                 $sformatf("fine code %0d in the second half of decision %0d, one above %0d expected",
                           fine, decision, fine_below[decision]))
        end
        if (step == length - 1 && half == 1) kept[decision] = cmp;
        #0.5;
      end
    end

    // End of the search
    calibration_cycles = done_at > taken_at ? $rtoi(done_at - taken_at + 0.5) : 0;
    `CHECK(done_at - taken_at == CAL_CYCLES && CAL_CYCLES <= CAL_LIMIT,
           $sformatf("cal_done rose %.2f cycles after the start was taken", done_at - taken_at))
    `CHECK({busy, cal_done, ref_valid, valid} === 4'b0100,
           $sformatf("busy cal_done ref_valid valid = %b after the calibration", {busy, cal_done, ref_valid, valid}))
    `CHECK({rst_int, az, intg, gain_intg, thr, latch} === 6'b100001,
           $sformatf("rst_int az intg gain_intg thr latch = %b after the last decision",
                     {rst_int, az, intg, gain_intg, thr, latch}))

    // Each trial against the comparator's answer to the one before
    for (decision = 0; decision < CODE_BITS; decision++) begin
      index    = CODE_BITS - 1 - decision;
      expected = 7'(COARSE_FIRST);
      if (decision > 0) begin
        expected = coarse_trial[decision - 1];
        expected[index + 1] = kept[decision - 1];
        expected[index] = 1'b1;
      end
      `CHECK(coarse_trial[decision] === expected,
             $sformatf("coarse trial %0d in decision %0d, %0d expected", coarse_trial[decision], decision, expected))
    end
    final_coarse    = coarse_trial[CODE_BITS - 1];
    final_coarse[0] = kept[CODE_BITS - 1];
    trial = FINE_FIRST;
    for (decision = CODE_BITS; decision < DECISIONS; decision++) begin
      index = decision - CODE_BITS;
      if (index > 0) begin
        move  = fine_move(index - 1);
        trial = kept[decision - 1] ? trial + move : trial - move;
        trial = trial > CODE_TOP ? CODE_TOP : (trial < 1 ? 1 : trial);
      end
      `CHECK(int'(fine_below[decision]) + 1 === trial,
             $sformatf("fine trial %0d in decision %0d, %0d expected", fine_below[decision] + 1, decision, trial))
      `CHECK(coarse_trial[decision] === final_coarse,
             $sformatf("coarse code %0d in fine decision %0d", coarse_trial[decision], decision))
    end
    final_fine = kept[DECISIONS - 1] ? 7'(trial) : 7'(trial - 1);
    `CHECK(coarse === final_coarse && fine === final_fine,
           $sformatf("codes %0d, %0d where the decisions give %0d, %0d", coarse, fine, final_coarse, final_fine))

    // Results. Without a wrong decision the coarse code is the last one below
    // the offset with the fine code held, and the fine code the nearest. A
    // wrong fine decision close enough to its comparison point is undone.
    if ((flip < 1 || flip > CODE_BITS) && coarse_flip == 0) begin
      `CHECK(int'(coarse) === scan_coarse(offset),
             $sformatf("coarse code %0d where %0d is right (offset %.3f nA, flip %0d)",
                       coarse, scan_coarse(offset), offset, flip))
    end
    index = flip - 1 - CODE_BITS;
    margin = 0;
    distance = 0.0;
    if (index >= 0 && index < FINE_DECISIONS) begin
      remainder = offset - coarse_na(coarse);
      distance  = magnitude(remainder - (fine_na(fine_below[flip - 1]) + fine_na(fine_below[flip - 1] + 1)) / 2.0);
      margin    = fine_margin(index);
    end
    if (index < 0 || index >= FINE_DECISIONS || distance < (margin - 0.3) * FINE_UNIT_NA) begin
      if (index >= 0 && index < FINE_DECISIONS) recovered++;
      `CHECK(int'(fine) === nearest_fine(offset, coarse),
             $sformatf("fine code %0d where %0d is nearest (offset %.3f nA, coarse %0d, flip %0d)",
                       fine, nearest_fine(offset, coarse), offset, coarse, flip))
    end
    offset_flag = coarse == 0 || coarse == CODE_TOP || fine == 0 || fine == CODE_TOP;
    `CHECK(cal_error === (offset_flag | gain_flag),
           $sformatf("cal_error %b at codes %0d, %0d with gain flag %b", cal_error, coarse, fine, gain_flag))
    `CHECK(gain === gain_held, "gain code moved at the end of a calibration")
  endtask

  task automatic calibrate(input real offset, input int flip, input int coarse_flip = 0);
    model.prepare(offset, flip);
    if (coarse_flip > 0) model.flip_also(coarse_flip);
    @(negedge clk) cal_start = 1'b1;
    @(posedge clk) #0.25;
    cal_start = 1'b0;
    follow_calibration(offset, flip, coarse_flip);
  endtask

  // --------------------------------------------------------------------------
  // Gain trim
  // --------------------------------------------------------------------------

  task automatic follow_trim(input real threshold, input int flip);
    logic [5:0] trial [0:GAIN_BITS-1];
    logic       kept  [0:GAIN_BITS-1];
    logic [13:0] codes_held;
    logic       done_held;
    logic [5:0] expected;
    int         decision, step, index;
    realtime    taken_at;

    runs++;
    taken_at   = $realtime - 0.25;
    codes_held = {coarse, fine};
    done_held  = cal_done;

    for (int cycle = 0; cycle < GAIN_CYCLES; cycle++) begin
      decision = cycle / GAIN_LENGTH;
      step     = cycle % GAIN_LENGTH;
      for (int half = 0; half < 2; half++) begin
        `CHECK({rst_int, az, intg, gain_intg, thr, latch} === phase(step, GAIN_LENGTH, half, decision == 0, 1'b1),
               $sformatf("rst_int az intg gain_intg thr latch = %b in trim cycle %0d, half %0d",
                         {rst_int, az, intg, gain_intg, thr, latch}, cycle, half))
        `CHECK({busy, gain_done, ref_valid, valid, cal_error, cal_done} === {4'b1000, offset_flag, done_held},
               $sformatf("busy gain_done ref_valid valid cal_error cal_done = %b in trim cycle %0d",
                         {busy, gain_done, ref_valid, valid, cal_error, cal_done}, cycle))
        `CHECK({coarse, fine} === codes_held, "offset codes moved in a gain trim")
        if (step == 0 && half == 0) begin
          trial[decision] = gain;
        end else begin
          `CHECK(gain === trial[decision], $sformatf("gain code moved inside trim decision %0d", decision))
        end
        if (step == GAIN_LENGTH - 1 && half == 1) kept[decision] = cmp;
        #0.5;
      end
    end

    trim_cycles = gain_done_at > taken_at ? $rtoi(gain_done_at - taken_at + 0.5) : 0;
    `CHECK(gain_done_at - taken_at == GAIN_CYCLES && GAIN_CYCLES <= GAIN_LIMIT,
           $sformatf("gain_done rose %.2f cycles after the start was taken", gain_done_at - taken_at))
    `CHECK({busy, gain_done, ref_valid, valid, cal_done} === {4'b0100, done_held},
           $sformatf("busy gain_done ref_valid valid cal_done = %b after the trim",
                     {busy, gain_done, ref_valid, valid, cal_done}))
    `CHECK({rst_int, az, intg, gain_intg, thr, latch} === 6'b100001,
           $sformatf("rst_int az intg gain_intg thr latch = %b after the last trim decision",
                     {rst_int, az, intg, gain_intg, thr, latch}))

    for (decision = 0; decision < GAIN_BITS; decision++) begin
      index    = GAIN_BITS - 1 - decision;
      expected = 6'(GAIN_FIRST);
      if (decision > 0) begin
        expected = trial[decision - 1];
        expected[index + 1] = kept[decision - 1];
        expected[index] = 1'b1;
      end
      `CHECK(trial[decision] === expected,
             $sformatf("gain trial %0d in decision %0d, %0d expected", trial[decision], decision, expected))
    end
    expected    = trial[GAIN_BITS - 1];
    expected[0] = kept[GAIN_BITS - 1];
    `CHECK(gain === expected, $sformatf("gain code %0d where the decisions give %0d", gain, expected))
    if (flip == 0) begin
      `CHECK(int'(gain) === scan_gain(threshold),
             $sformatf("gain code %0d where %0d is right (threshold %.4f V)", gain, scan_gain(threshold), threshold))
    end
    gain_flag = gain == 0 || gain == GAIN_TOP;
    `CHECK(cal_error === (offset_flag | gain_flag),
           $sformatf("cal_error %b at gain code %0d with offset flag %b", cal_error, gain, offset_flag))
    `CHECK({coarse, fine} === codes_held, "offset codes moved at the end of a gain trim")
  endtask

  task automatic trim(input real threshold, input int flip);
    model.prepare(0.0, flip, threshold);
    @(negedge clk) gain_start = 1'b1;
    @(posedge clk) #0.25;
    gain_start = 1'b0;
    follow_trim(threshold, flip);
  endtask

  // --------------------------------------------------------------------------
  // Measurement and code load
  // --------------------------------------------------------------------------

  // One cycle of held reset level with ref_valid, ten of ramp, then valid
  task automatic follow_measurement();
    logic [19:0] codes;
    logic [2:0]  flags;
    realtime     taken_at;
    codes    = {gain, coarse, fine};
    flags    = {cal_done, gain_done, cal_error};
    taken_at = $realtime - 0.25;
    runs++;
    for (int cycle = 0; cycle < MEASURE_CYCLES; cycle++) begin
      for (int half = 0; half < 2; half++) begin
        `CHECK({rst_int, az, intg, gain_intg, thr, latch, ref_valid, valid, busy} ===
               {cycle < RESET_CYCLES, 1'b0, cycle > RESET_CYCLES, 3'b000, cycle == RESET_CYCLES, 1'b0, 1'b1},
               $sformatf("rst_int az intg gain_intg thr latch ref_valid valid busy = %b in measurement cycle %0d",
                         {rst_int, az, intg, gain_intg, thr, latch, ref_valid, valid, busy}, cycle))
        `CHECK({gain, coarse, fine, cal_done, gain_done, cal_error} === {codes, flags},
               "codes or flags moved in a measurement")
        #0.5;
      end
    end
    `CHECK(valid_at - taken_at == MEASURE_CYCLES,
           $sformatf("valid rose %.2f cycles after the start was taken", valid_at - taken_at))
    `CHECK({rst_int, az, intg, gain_intg, thr, latch, ref_valid, valid, busy} === 9'b000000010,
           $sformatf("rst_int az intg gain_intg thr latch ref_valid valid busy = %b after a measurement",
                     {rst_int, az, intg, gain_intg, thr, latch, ref_valid, valid, busy}))
    `CHECK({gain, coarse, fine, cal_done, gain_done, cal_error} === {codes, flags},
           "codes or flags moved at the end of a measurement")
  endtask

  task automatic measure();
    @(negedge clk) meas_start = 1'b1;
    @(posedge clk) #0.25;
    meas_start = 1'b0;
    follow_measurement();
  endtask

  // The code is taken on the load edge, and a later code_in is ignored.
  task automatic check_loaded(input logic [19:0] code);
    `CHECK({gain, coarse, fine} === code, $sformatf("codes %0d, %0d, %0d after loading %h", gain, coarse, fine, code))
    `CHECK({cal_done, gain_done, cal_error, busy, rst_int, intg, gain_intg, ref_valid, valid} === 9'b110010000,
           $sformatf("cal_done gain_done cal_error busy rst_int intg gain_intg ref_valid valid = %b after a load",
                     {cal_done, gain_done, cal_error, busy, rst_int, intg, gain_intg, ref_valid, valid}))
    offset_flag = 1'b0;
    gain_flag   = 1'b0;
  endtask

  task automatic load(input logic [19:0] code);
    @(negedge clk) begin
      code_in   = code;
      code_load = 1'b1;
    end
    @(posedge clk) #0.25;
    code_load = 1'b0;
    code_in   = ~code;
    check_loaded(code);
    repeat (3) @(posedge clk);
    #0.25;
    `CHECK({gain, coarse, fine} === code, "codes followed code_in after the load edge")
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

  int seed;

  function automatic real random_offset();
    return -40.0 + 2200.0 * ($unsigned($random(seed)) % 1000003) / 1000003.0;
  endfunction

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  real offset;
  int  rises, cycles_in, fine_cases;

  initial begin
    #2.2 check_reset_state("power-up reset");
    @(negedge clk) #0.2 rst_n = 1'b1;
    idle_for(3);
    check_reset_state("idle after reset");

    // Preconditions: both DACs rise with every code, and C_int with every
    // gain code
    scope = "model";
    for (int code = 0; code < CODE_TOP; code++) begin
      `CHECK(coarse_na(code + 1) > coarse_na(code), $sformatf("coarse DAC falls at code %0d", code))
      `CHECK(fine_na(code + 1) > fine_na(code), $sformatf("fine DAC falls at code %0d", code))
    end
    for (int code = 0; code < GAIN_TOP; code++)
      `CHECK(trim_ramp(code + 1) < trim_ramp(code), $sformatf("trim ramp rises at gain code %0d", code))
    for (int index = 0; index < FINE_MOVE_COUNT; index++)
      `CHECK(fine_margin(index) >= 0, $sformatf("fine move %0d cannot be undone", index))

    scope = "offset sweep";
    for (offset = -40.0137; offset < 2160.0; offset += 1.913) calibrate(offset, 0);

    scope = "coarse boundaries";
    for (int code = 0; code <= CODE_TOP; code++) begin
      calibrate(coarse_na(code) + fine_na(FINE_HOLD) - 0.021, 0);
      calibrate(coarse_na(code) + fine_na(FINE_HOLD) + 0.019, 0);
    end

    // Half a fine step either side of each midpoint that the fine search
    // compares against
    scope = "fine midpoints";
    for (int code = 1; code <= CODE_TOP; code++) begin
      calibrate(coarse_na(31) + (fine_na(code - 1) + fine_na(code)) / 2.0 + 0.013, 0);
      calibrate(coarse_na(96) + (fine_na(code - 1) + fine_na(code)) / 2.0 - 0.017, 0);
    end

    scope = "random offsets";
    seed = 1801;
    repeat (300) calibrate(random_offset(), 0);

    // A wrong keep of the last coarse bit, two and a half fine steps from
    // the boundary, is undone by the fine codes below the hold.
    scope = "wrong coarse keep";
    for (int code = 0; code < CODE_TOP - 1; code += 2) begin
      calibrate(coarse_na(code + 1) + fine_na(FINE_HOLD) - 1.3, CODE_BITS);
      `CHECK(coarse === 7'(code + 1) && fine < 7'(FINE_HOLD) && fine > 7'd0 && cal_error === 1'b0,
             $sformatf("wrong keep at coarse %0d left codes %0d, %0d, cal_error %b", code, coarse, fine, cal_error))
    end
    calibrate(coarse_na(41) + fine_na(FINE_HOLD) - 9.0, CODE_BITS);
    `CHECK(fine === 7'd0 && cal_error === 1'b1, "a wrong keep beyond the hold's reach did not raise cal_error")

    // Every decision turned the wrong way at random offsets. The fine code
    // must still be the nearest wherever the redundancy covers the error.
    scope = "wrong decisions";
    seed = 2719;
    for (int flip = 1; flip <= DECISIONS; flip++)
      repeat (16) calibrate(random_offset(), flip);

    // Each fine decision that has moves after it turned the wrong way, with
    // the last or the last but one coarse decision turned too, so that the
    // fine targets span the whole fine range. Cases within reach must have
    // been met.
    scope = "wrong fine decisions";
    for (int index = 0; index < FINE_MOVE_COUNT; index++) begin
      if (fine_margin(index) == 0) continue;
      fine_cases = recovered;
      for (int coarse_flip = CODE_BITS - 2; coarse_flip <= CODE_BITS; coarse_flip++)
        for (offset = coarse_na(50) + fine_na(FINE_HOLD) + 0.37; offset < coarse_na(52) + fine_na(FINE_HOLD);
             offset += 0.61)
          calibrate(offset, CODE_BITS + 1 + index, coarse_flip < CODE_BITS - 1 ? 0 : coarse_flip);
      `CHECK(recovered - fine_cases >= 5,
             $sformatf("only %0d wrong fine decisions %0d within reach", recovered - fine_cases, index))
    end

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
    calibrate(1200.0, 1);
    `CHECK(coarse === 7'd63 && fine === 7'd127 && cal_error === 1'b1, "fine code at its top did not raise cal_error")

    scope = "gain trim";
    calibrate(900.3, 0);
    for (int code = 0; code <= GAIN_TOP; code++) begin
      trim(trim_threshold(code) + 0.0004, 0);
      trim(trim_threshold(code) - 0.0004, 0);
    end
    trim(trim_ramp(0) + 0.01, 0);
    `CHECK(gain === 6'd0 && cal_error === 1'b1, "a threshold above every ramp did not end at 0 with cal_error")
    trim(trim_ramp(GAIN_TOP) - 0.01, 0);
    `CHECK(gain === 6'(GAIN_TOP) && cal_error === 1'b1, "a threshold below every ramp did not end at the top")
    trim(trim_threshold(20), 0);
    `CHECK(gain === 6'd20 && cal_error === 1'b0, "mid-range gain trim")
    for (int flip = 1; flip <= GAIN_BITS; flip++)
      for (int code = 3; code < GAIN_TOP; code += 11) trim(trim_threshold(code), flip);

    // Each flag survives the other sequence and is cleared by its own, by a
    // load and by reset.
    scope = "error flags";
    calibrate(900.3, 0);
    trim(trim_threshold(30), 0);
    `CHECK(cal_error === 1'b0, "cal_error after two sequences in range")
    trim(trim_ramp(0) + 0.01, 0);
    calibrate(901.7, 0);
    `CHECK(cal_error === 1'b1, "a calibration cleared the gain flag")
    measure();
    `CHECK(cal_error === 1'b1, "a measurement cleared the gain flag")
    trim(trim_threshold(30), 0);
    `CHECK(cal_error === 1'b0, "a gain trim in range left the gain flag")
    calibrate(-25.0, 0);
    trim(trim_threshold(31), 0);
    `CHECK(cal_error === 1'b1, "a gain trim cleared the offset flag")
    calibrate(902.9, 0);
    `CHECK(cal_error === 1'b0, "a calibration in range left the offset flag")
    calibrate(2500.0, 0);
    trim(trim_ramp(GAIN_TOP) - 0.01, 0);
    `CHECK(cal_error === 1'b1, "both flags set, cal_error low")
    load({6'd21, 7'd90, 7'd17});
    `CHECK(cal_error === 1'b0, "a load left a flag")
    calibrate(-25.0, 0);
    trim(trim_ramp(0) + 0.01, 0);
    @(negedge clk) #0.13 rst_n = 1'b0;
    #0.01 check_reset_state("reset with both flags set");
    offset_flag = 1'b0;
    gain_flag   = 1'b0;
    @(negedge clk) #0.2 rst_n = 1'b1;
    idle_for(4);
    `CHECK(cal_error === 1'b0, "reset left a flag")

    scope = "code load";
    for (int index = 0; index < 20; index++) load(20'd1 << index);
    load(20'h00000);
    load(20'hfffff);
    load({6'd17, 7'd33, 7'd99});
    measure();
    `CHECK({gain, coarse, fine} === {6'd17, 7'd33, 7'd99}, "a measurement moved the loaded code")

    scope = "measurement";
    calibrate(900.3, 0);
    measure();
    repeat (5) @(posedge clk);
    #0.25 `CHECK(valid === 1'b1 && busy === 1'b0, "valid did not hold after the measurement")
    calibrate(901.7, 0);
    `CHECK(valid === 1'b0, "valid held through a calibration")
    measure();
    trim(trim_threshold(40), 0);
    `CHECK(valid === 1'b0, "valid held through a gain trim")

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
    model.prepare(0.0, 0, trim_threshold(44));
    @(negedge clk) gain_start = 1'b1;
    @(posedge clk) #0.25;
    follow_trim(trim_threshold(44), 0);
    repeat (150) @(negedge clk);
    gain_start = 1'b0;
    idle_for(20);
    `CHECK(busy_rises == rises + 1, $sformatf("a held gain_start ran %0d gain trims", busy_rises - rises))
    rises = busy_rises;
    @(negedge clk) meas_start = 1'b1;
    @(posedge clk) #0.25;
    follow_measurement();
    repeat (40) @(negedge clk);
    meas_start = 1'b0;
    idle_for(20);
    `CHECK(busy_rises == rises + 1, $sformatf("a held meas_start ran %0d measurements", busy_rises - rises))
    @(negedge clk) begin
      code_in   = {6'd5, 7'd12, 7'd34};
      code_load = 1'b1;
    end
    repeat (30) @(negedge clk);
    code_in = {6'd50, 7'd56, 7'd78};
    repeat (30) @(negedge clk);
    code_load = 1'b0;
    idle_for(5);
    `CHECK({gain, coarse, fine} === {6'd5, 7'd12, 7'd34}, "a held code_load took a later code_in")
    offset_flag = 1'b0;
    gain_flag   = 1'b0;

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
    idle_for(220);
    `CHECK(busy_rises == rises + 2, $sformatf("%0d calibrations for a start and two queued in its run", busy_rises - rises))

    // Every other start during a calibration, each served after it in the
    // order gain trim, load, measurement, with the code taken on its edge.
    scope = "queued in a calibration";
    rises = busy_rises;
    model.threshold_v = trim_threshold(12);
    fork
      begin
        repeat (20) @(negedge clk);
        code_in    = {6'd9, 7'd45, 7'd67};
        code_load  = 1'b1;
        meas_start = 1'b1;
        @(negedge clk) begin
          code_load  = 1'b0;
          meas_start = 1'b0;
          code_in    = 20'd0;
        end
        repeat (100) @(negedge clk);
        gain_start = 1'b1;
        @(negedge clk) gain_start = 1'b0;
      end
    join_none
    calibrate(333.3, 0);
    await_start(3, "the gain trim queued in a calibration");
    model.prepare(0.0, 0, trim_threshold(12));
    follow_trim(trim_threshold(12), 0);
    @(posedge clk) #0.25;
    check_loaded({6'd9, 7'd45, 7'd67});
    await_start(3, "the measurement queued in a calibration");
    follow_measurement();
    idle_for(20);
    `CHECK(busy_rises == rises + 3, $sformatf("%0d sequences for three starts", busy_rises - rises))

    scope = "queued in a gain trim";
    rises = busy_rises;
    fork
      begin
        repeat (9) @(negedge clk);
        meas_start = 1'b1;
        @(negedge clk) meas_start = 1'b0;
        repeat (40) @(negedge clk);
        cal_start = 1'b1;
        gain_start = 1'b1;
        @(negedge clk) begin
          cal_start  = 1'b0;
          gain_start = 1'b0;
        end
      end
    join_none
    trim(trim_threshold(50), 0);
    await_start(3, "the calibration queued in a gain trim");
    model.prepare(1500.2, 0);
    follow_calibration(1500.2, 0);
    await_start(3, "the gain trim queued in a gain trim");
    model.prepare(0.0, 0, trim_threshold(51));
    follow_trim(trim_threshold(51), 0);
    await_start(3, "the measurement queued in a gain trim");
    follow_measurement();
    idle_for(20);
    `CHECK(busy_rises == rises + 4, $sformatf("%0d sequences for four starts", busy_rises - rises))

    scope = "queued in a measurement";
    rises = busy_rises;
    fork
      begin
        repeat (5) @(negedge clk);
        meas_start = 1'b1;
        @(negedge clk) meas_start = 1'b0;
        gain_start = 1'b1;
        code_in    = {6'd60, 7'd2, 7'd3};
        code_load  = 1'b1;
        @(negedge clk) begin
          gain_start = 1'b0;
          code_load  = 1'b0;
        end
        cal_start = 1'b1;
        @(negedge clk) cal_start = 1'b0;
      end
    join_none
    measure();
    await_start(3, "the calibration queued in a measurement");
    model.prepare(1100.4, 0);
    follow_calibration(1100.4, 0);
    await_start(3, "the gain trim queued in a measurement");
    model.prepare(0.0, 0, trim_threshold(7));
    follow_trim(trim_threshold(7), 0);
    @(posedge clk) #0.25;
    check_loaded({6'd60, 7'd2, 7'd3});
    await_start(3, "the measurement queued in a measurement");
    follow_measurement();
    idle_for(20);
    `CHECK(busy_rises == rises + 4, $sformatf("%0d sequences for four starts", busy_rises - rises))

    // All four starts on one edge in idle
    scope = "starts on one edge";
    rises = busy_rises;
    model.prepare(640.6, 0, trim_threshold(25));
    @(negedge clk) begin
      cal_start  = 1'b1;
      gain_start = 1'b1;
      meas_start = 1'b1;
      code_load  = 1'b1;
      code_in    = {6'd1, 7'd2, 7'd4};
    end
    @(posedge clk) #0.25;
    {cal_start, gain_start, meas_start, code_load} = 4'b0000;
    follow_calibration(640.6, 0);
    await_start(3, "the gain trim started with a calibration");
    model.prepare(0.0, 0, trim_threshold(25));
    follow_trim(trim_threshold(25), 0);
    @(posedge clk) #0.25;
    check_loaded({6'd1, 7'd2, 7'd4});
    await_start(3, "the measurement started with a calibration");
    follow_measurement();
    idle_for(20);
    `CHECK(busy_rises == rises + 3, $sformatf("%0d sequences for four starts on one edge", busy_rises - rises))

    // rst_n at an arbitrary point of a sequence returns every output to its
    // reset state at once, drops starts that were waiting, and the next
    // sequence runs right.
    scope = "reset in a calibration";
    seed = 4423;
    repeat (12) begin
      cycles_in = 1 + $unsigned($random(seed)) % (CAL_CYCLES - 2);
      model.prepare(1000.0 + cycles_in, 0);
      @(negedge clk) cal_start = 1'b1;
      @(negedge clk) cal_start = 1'b0;
      repeat (cycles_in) @(negedge clk);
      meas_start = 1'b1;
      gain_start = 1'b1;
      @(negedge clk) {meas_start, gain_start} = 2'b00;
      #0.37 rst_n = 1'b0;
      #0.01 check_reset_state($sformatf("reset %0d cycles into a calibration", cycles_in));
      offset_flag = 1'b0;
      gain_flag   = 1'b0;
      repeat (2) @(posedge clk);
      #0.25 check_reset_state("held reset");
      @(negedge clk) #0.2 rst_n = 1'b1;
      idle_for(20);
      check_reset_state("idle after a reset in a calibration");
      calibrate(1750.0 - 3.3 * cycles_in, 0);
    end

    scope = "reset in a gain trim";
    seed = 5521;
    repeat (8) begin
      cycles_in = 1 + $unsigned($random(seed)) % (GAIN_CYCLES - 2);
      model.prepare(0.0, 0, trim_threshold(33));
      @(negedge clk) gain_start = 1'b1;
      @(negedge clk) gain_start = 1'b0;
      repeat (cycles_in) @(negedge clk);
      cal_start = 1'b1;
      @(negedge clk) cal_start = 1'b0;
      #0.29 rst_n = 1'b0;
      #0.01 check_reset_state($sformatf("reset %0d cycles into a gain trim", cycles_in));
      offset_flag = 1'b0;
      gain_flag   = 1'b0;
      @(negedge clk) #0.2 rst_n = 1'b1;
      idle_for(20);
      check_reset_state("idle after a reset in a gain trim");
      trim(trim_threshold(cycles_in % 64), 0);
    end

    scope = "reset in a measurement";
    for (int cycle = 0; cycle < MEASURE_CYCLES; cycle += 4) begin
      @(negedge clk) meas_start = 1'b1;
      @(negedge clk) meas_start = 1'b0;
      repeat (cycle) @(negedge clk);
      #0.13 rst_n = 1'b0;
      #0.01 check_reset_state($sformatf("reset %0d cycles into a measurement", cycle));
      offset_flag = 1'b0;
      gain_flag   = 1'b0;
      @(negedge clk) #0.2 rst_n = 1'b1;
      idle_for(10);
      calibrate(600.0 + cycle, 0);
      measure();
    end

    $display("sequences = %0d", runs);
    $display("recovered_fine_decisions = %0d", recovered);
    $display("calibration_cycles = %0d", calibration_cycles);
    $display("gain_trim_cycles = %0d", trim_cycles);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // The bench simulates about 0.8 s.
  initial begin
    #3e6;
    fail("time-out");
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $fatal(1, "the logic bench ran out of time");
  end

endmodule

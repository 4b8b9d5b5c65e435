// ============================================================================
// readout_model.sv
// Behavioural integrator, DACs, trim array and comparator
// ============================================================================

`timescale 1us / 1ns

// ----------------------------------------------------------------------------
// DAC and trim array weights
// ----------------------------------------------------------------------------

package readout_dacs;

  // Currents in nA. A coarse step is about 31.6 fine steps, so that no power
  // of two maps one DAC onto the other. Every bit and segment has its own
  // error, small enough to keep both DACs monotonic, so a swapped bit moves
  // the result.
  localparam real COARSE_UNIT_NA = 16.1;
  localparam real FINE_UNIT_NA   = 0.51;

  function automatic real coarse_segment(input int index);
    case (index)
      0: return 16.21;
      1: return 15.87;
      2: return 16.05;
      3: return 15.93;
      4: return 16.12;
      5: return 15.98;
      default: return 16.09;
    endcase
  endfunction

  function automatic real fine_segment(input int index);
    case (index)
      0:  return 8.04;
      1:  return 7.95;
      2:  return 8.07;
      3:  return 7.97;
      4:  return 8.02;
      5:  return 7.93;
      6:  return 8.05;
      7:  return 7.99;
      8:  return 8.06;
      9:  return 7.96;
      10: return 8.03;
      11: return 7.94;
      12: return 8.01;
      13: return 7.98;
      default: return 8.04;
    endcase
  endfunction

  // Four binary bits and seven thermometer segments of 16 units
  function automatic real coarse_na(input int code);
    real units;
    units = (code & 1) * 1.013 + ((code >> 1) & 1) * 1.987 +
            ((code >> 2) & 1) * 4.021 + ((code >> 3) & 1) * 7.962;
    for (int segment = 0; segment < (code >> 4); segment++) units += coarse_segment(segment);
    return units * COARSE_UNIT_NA;
  endfunction

  // Three binary bits and fifteen thermometer segments of 8 units
  function automatic real fine_na(input int code);
    real units;
    units = (code & 1) * 0.985 + ((code >> 1) & 1) * 2.018 + ((code >> 2) & 1) * 3.991;
    for (int segment = 0; segment < (code >> 3); segment++) units += fine_segment(segment);
    return units * FINE_UNIT_NA;
  endfunction

  // The ramp rises, and the comparator says "too little", when the offset
  // current exceeds what the codes subtract.
  function automatic bit too_little(input real offset, input int coarse_code, input int fine_code);
    return offset - coarse_na(coarse_code) - fine_na(fine_code) > 0.0;
  endfunction

  // C_int in pF: a fixed part and six binary bits of 67 fF units, each with
  // its own error
  localparam real FIXED_PF = 6.0;
  localparam real UNIT_PF  = 0.067;

  function automatic real capacitance_pf(input int code);
    real units;
    units = (code & 1) * 1.021 + ((code >> 1) & 1) * 1.968 + ((code >> 2) & 1) * 4.032 +
            ((code >> 3) & 1) * 7.951 + ((code >> 4) & 1) * 16.09 + ((code >> 5) & 1) * 31.93;
    return FIXED_PF + units * UNIT_PF;
  endfunction

  // Gain-trim current in nA and its window in us
  localparam real TRIM_NA     = 300.0;
  localparam real TRIM_WINDOW = 10.0;

  // Ramp of one gain-trim window in V
  function automatic real trim_ramp(input int code);
    return TRIM_NA * TRIM_WINDOW / capacitance_pf(code) * 1e-3;
  endfunction

endpackage

// ----------------------------------------------------------------------------
// Integrator and comparator
// ----------------------------------------------------------------------------

module readout_model
  import readout_dacs::*;
(
  input  logic       rst_int,
  input  logic       az,
  input  logic       intg,
  input  logic       gain_intg,
  input  logic       thr,
  input  logic       latch,
  input  logic [5:0] gain,
  input  logic [6:0] coarse,
  input  logic [6:0] fine,
  output logic       cmp
);

  // vout is taken from vref in volts, and 1 nA for 1 us moves it by 1 mV on
  // 1 pF. The current follows the codes that cal_fsm drives at every moment,
  // so a code that moves inside a window is integrated as it moves. The
  // reset switch settles with 0.57 us, so a large ramp leaves a released
  // level that the comparator must store.
  localparam real RESET_TAU_US = 0.57;
  localparam real SWING_V      = 0.8;

  real     offset_na    = 0.0;
  real     threshold_v  = 0.3;
  longint  flips        = 0;
  int      strobes      = 0;
  real     vout         = 0.0;
  real     stored       = 0.0;
  realtime last_time    = 0;
  logic    was_reset    = 1'b1;
  logic    was_intg     = 1'b0;
  logic    was_trim     = 1'b0;
  real     current_na   = 0.0;
  real     capacitor_pf = FIXED_PF;

  initial cmp = 1'b0;

  task automatic advance();
    real span;
    span = $realtime - last_time;
    if (was_reset === 1'b1) begin
      vout = vout * $exp(-span / RESET_TAU_US);
    end else begin
      if (was_intg === 1'b1) vout = vout + current_na * span / capacitor_pf * 1e-3;
      if (was_trim === 1'b1) vout = vout + TRIM_NA * span / capacitor_pf * 1e-3;
      if (vout > SWING_V) vout = SWING_V;
      if (vout < -SWING_V) vout = -SWING_V;
    end
    last_time = $realtime;
  endtask

  task automatic follow();
    was_reset    = rst_int;
    was_intg     = intg;
    was_trim     = gain_intg;
    current_na   = offset_na - coarse_na(coarse) - fine_na(fine);
    capacitor_pf = capacitance_pf(gain);
  endtask

  always @(rst_int or intg or gain_intg or gain or coarse or fine) begin
    advance();
    follow();
  end

  // Auto-zero stores vout when it ends. In a gain-trim decision the threshold
  // drop is switched in for the latch. Bit n of flips turns the decision of
  // strobe n + 1 the wrong way, as noise near a boundary would.
  always @(negedge az) begin
    advance();
    stored = vout;
  end

  always @(posedge latch) begin
    advance();
    strobes = strobes + 1;
    cmp = vout - stored > (thr === 1'b1 ? threshold_v : 0.0);
    if (strobes <= 64 && flips[strobes - 1]) cmp = ~cmp;
  end

  // Start of a sequence, with the offset current to cancel, the strobe to
  // turn (from 1, none at 0) and the gain-trim threshold
  task automatic prepare(input real offset, input int flip, input real threshold = 0.3);
    offset_na   = offset;
    flips       = flip > 0 ? 64'd1 << (flip - 1) : 64'd0;
    threshold_v = threshold;
    strobes     = 0;
    advance();
    follow();
  endtask

  // A further strobe to turn in the same sequence
  task automatic flip_also(input int flip);
    flips[flip - 1] = 1'b1;
  endtask

endmodule

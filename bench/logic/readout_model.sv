// ============================================================================
// readout_model.sv
// Behavioural integrator, DACs and comparator around cal_fsm
// ============================================================================

`timescale 1us / 1ns

// ----------------------------------------------------------------------------
// DAC weights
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
  input  logic       latch,
  input  logic [6:0] coarse,
  input  logic [6:0] fine,
  output logic       cmp
);

  // vout is taken from vref in volts. 1 nA for 1 us moves it by 1/6000 V on
  // 6 pF. The reset switch settles with 0.57 us (95 kohm into 6 pF), so a
  // large ramp leaves a released level that the comparator must store.
  localparam real VOLTS_PER_NA_US = 1.0 / 6000.0;
  localparam real RESET_TAU_US    = 0.57;
  localparam real SWING_V         = 0.8;

  real     offset_na  = 0.0;
  int      flip_at    = 0;
  int      strobes    = 0;
  real     vout       = 0.0;
  real     stored     = 0.0;
  realtime last_time  = 0;
  logic    was_reset  = 1'b1;
  logic    was_intg   = 1'b0;
  real     current_na = 0.0;

  initial cmp = 1'b0;

  task automatic advance();
    real span;
    span = $realtime - last_time;
    if (was_reset === 1'b1) begin
      vout = vout * $exp(-span / RESET_TAU_US);
    end else if (was_intg === 1'b1) begin
      vout = vout + current_na * span * VOLTS_PER_NA_US;
      if (vout > SWING_V) vout = SWING_V;
      if (vout < -SWING_V) vout = -SWING_V;
    end
    last_time = $realtime;
  endtask

  always @(rst_int or intg or coarse or fine) begin
    advance();
    was_reset  = rst_int;
    was_intg   = intg;
    current_na = offset_na - coarse_na(coarse) - fine_na(fine);
  end

  // Auto-zero stores vout when it ends. flip_at turns the decision of that
  // strobe the wrong way, as noise near a boundary would.
  always @(negedge az) begin
    advance();
    stored = vout;
  end

  always @(posedge latch) begin
    advance();
    strobes = strobes + 1;
    cmp = vout > stored;
    if (strobes == flip_at) cmp = ~cmp;
  end

  // Start of a calibration, with the offset current to cancel
  task automatic prepare(input real offset, input int flip);
    offset_na  = offset;
    flip_at    = flip;
    strobes    = 0;
    advance();
    current_na = offset_na - coarse_na(coarse) - fine_na(fine);
  endtask

endmodule

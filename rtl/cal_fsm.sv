// ============================================================================
// cal_fsm.sv
// Sequencer, offset searches and gain trim
// ============================================================================

`timescale 1us / 10ns

module cal_fsm (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic        gain_start,
  input  logic        meas_start,
  input  logic        code_load,
  input  logic [19:0] code_in,
  input  logic        cmp,
  output logic        rst_int,
  output logic        az,
  output logic        intg,
  output logic        gain_intg,
  output logic        thr,
  output logic        latch,
  output logic [5:0]  gain,
  output logic [6:0]  coarse,
  output logic [6:0]  fine,
  output logic        cal_done,
  output logic        gain_done,
  output logic        cal_error,
  output logic        busy,
  output logic        ref_valid,
  output logic        valid
);

  `include "rembric_constants.svh"

  // --------------------------------------------------------------------------
  // Decision phases
  // --------------------------------------------------------------------------

  // Cycles 0 and 1 reset, cycle 2 holds the released level, the window
  // follows, and its last cycle is the hold, in which the latch strobes.
  localparam int WINDOW_FIRST  = RESET_CYCLES + 1;
  localparam int MEASURE_LAST  = WINDOW_FIRST + FINE_WINDOW;
  localparam int FINE_HALF     = WINDOW_FIRST + FINE_WINDOW / 2;
  localparam int CODE_TOP      = (1 << CODE_BITS) - 1;
  localparam int GAIN_TOP      = (1 << GAIN_BITS) - 1;

  typedef enum logic [1:0] {IDLE, CALIBRATE, TRIM, MEASURE} mode_t;

  mode_t      mode;
  logic       fine_stage;
  logic [3:0] decision;
  logic [3:0] cycle;
  logic [6:0] fine_trial;
  logic       offset_flag;
  logic       gain_flag;

  logic [3:0] window;
  logic [3:0] hold_cycle;
  logic [3:0] next_cycle;

  always_comb begin
    if (mode == TRIM)
      window = 4'(GAIN_WINDOW);
    else if (fine_stage)
      window = 4'(FINE_WINDOW);
    else
      window = 4'(COARSE_WINDOW);
  end

  assign hold_cycle = 4'(WINDOW_FIRST) + window;
  assign next_cycle = cycle + 4'd1;
  assign cal_error  = offset_flag | gain_flag;

  // --------------------------------------------------------------------------
  // Search steps
  // --------------------------------------------------------------------------

  // A decision keeps its trial when cmp is 1: the offset code still sends too
  // little current, or the gain-trim ramp still exceeds the threshold.
  logic [6:0] coarse_bit, coarse_kept;
  logic [5:0] gain_bit, gain_kept;

  assign coarse_bit  = 7'(COARSE_FIRST) >> decision;
  assign coarse_kept = cmp ? coarse : (coarse & ~coarse_bit);
  assign gain_bit    = 6'(GAIN_FIRST) >> decision;
  assign gain_kept   = cmp ? gain : (gain & ~gain_bit);

  function automatic logic [7:0] fine_move(input logic [3:0] index);
    fine_move = 8'd0;
    for (int move = 0; move < FINE_MOVE_COUNT; move++)
      if (index == 4'(move)) fine_move = FINE_MOVES[8 * (FINE_MOVE_COUNT - 1 - move) +: 8];
  endfunction

  // Up or down by the move, clamped to 1..127 so that t - 1 stays a code
  logic [7:0] move;
  logic [8:0] fine_raised;
  logic [6:0] fine_up, fine_down, fine_next, fine_final;

  assign move        = fine_move(decision);
  assign fine_raised = 9'(fine_trial) + 9'(move);
  assign fine_up     = (fine_raised > 9'(CODE_TOP)) ? 7'(CODE_TOP) : fine_raised[6:0];
  assign fine_down   = (8'(fine_trial) > move) ? fine_trial - move[6:0] : 7'd1;
  assign fine_next   = cmp ? fine_up : fine_down;

  // The last decision centres the code between t - 1 and t.
  assign fine_final = cmp ? fine_trial : fine_trial - 7'd1;

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------

  // rst_n clears both stages at once and is released through them, so every
  // other register leaves reset on the same clock edge.
  logic reset_meta_n, reset_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta_n <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_sync_n <= reset_meta_n;
    end
  end

  // --------------------------------------------------------------------------
  // Start requests
  // --------------------------------------------------------------------------

  // Each start acts on its rising edge. An edge during a sequence waits for
  // its end, and waiting starts are served calibration first, then gain trim,
  // code load and measurement. code_in is taken on the code_load edge.
  logic        cal_last, gain_last, meas_last, load_last;
  logic        cal_waiting, gain_waiting, meas_waiting, load_waiting;
  logic [19:0] code_held;

  logic        cal_pending, gain_pending, meas_pending, load_pending;
  logic        start_cal, start_gain, take_load, start_meas;
  logic        idle;
  logic [19:0] code_loaded;

  assign cal_pending  = (cal_start & ~cal_last) | cal_waiting;
  assign gain_pending = (gain_start & ~gain_last) | gain_waiting;
  assign meas_pending = (meas_start & ~meas_last) | meas_waiting;
  assign load_pending = (code_load & ~load_last) | load_waiting;

  assign idle       = mode == IDLE;
  assign start_cal  = idle & cal_pending;
  assign start_gain = idle & ~cal_pending & gain_pending;
  assign take_load  = idle & ~cal_pending & ~gain_pending & load_pending;
  assign start_meas = idle & ~cal_pending & ~gain_pending & ~load_pending & meas_pending;

  assign code_loaded = (code_load & ~load_last) ? code_in : code_held;

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      cal_last     <= 1'b0;
      gain_last    <= 1'b0;
      meas_last    <= 1'b0;
      load_last    <= 1'b0;
      cal_waiting  <= 1'b0;
      gain_waiting <= 1'b0;
      meas_waiting <= 1'b0;
      load_waiting <= 1'b0;
      code_held    <= 20'd0;
      mode         <= IDLE;
      fine_stage   <= 1'b0;
      decision     <= 4'd0;
      cycle        <= 4'd0;
      fine_trial   <= 7'(FINE_FIRST);
      gain         <= 6'(GAIN_FIRST);
      coarse       <= 7'(COARSE_FIRST);
      fine         <= 7'(FINE_HOLD);
      offset_flag  <= 1'b0;
      gain_flag    <= 1'b0;
      rst_int      <= 1'b1;
      intg         <= 1'b0;
      gain_intg    <= 1'b0;
      thr          <= 1'b0;
      cal_done     <= 1'b0;
      gain_done    <= 1'b0;
      busy         <= 1'b0;
      ref_valid    <= 1'b0;
      valid        <= 1'b0;
    end else begin
      cal_last     <= cal_start;
      gain_last    <= gain_start;
      meas_last    <= meas_start;
      load_last    <= code_load;
      cal_waiting  <= cal_pending & ~start_cal;
      gain_waiting <= gain_pending & ~start_gain;
      meas_waiting <= meas_pending & ~start_meas;
      load_waiting <= load_pending & ~take_load;
      code_held    <= code_loaded;

      case (mode)

        IDLE: begin
          if (start_cal) begin
            mode        <= CALIBRATE;
            fine_stage  <= 1'b0;
            decision    <= 4'd0;
            cycle       <= 4'd0;
            coarse      <= 7'(COARSE_FIRST);
            fine        <= 7'(FINE_HOLD);
            offset_flag <= 1'b0;
            cal_done    <= 1'b0;
            busy        <= 1'b1;
            rst_int     <= 1'b1;
            ref_valid   <= 1'b0;
            valid       <= 1'b0;
          end else if (start_gain) begin
            mode      <= TRIM;
            decision  <= 4'd0;
            cycle     <= 4'd0;
            gain      <= 6'(GAIN_FIRST);
            gain_flag <= 1'b0;
            gain_done <= 1'b0;
            busy      <= 1'b1;
            rst_int   <= 1'b1;
            ref_valid <= 1'b0;
            valid     <= 1'b0;
          end else if (take_load) begin
            gain        <= code_loaded[19:14];
            coarse      <= code_loaded[13:7];
            fine        <= code_loaded[6:0];
            offset_flag <= 1'b0;
            gain_flag   <= 1'b0;
            cal_done    <= 1'b1;
            gain_done   <= 1'b1;
            rst_int     <= 1'b1;
            ref_valid   <= 1'b0;
            valid       <= 1'b0;
          end else if (start_meas) begin
            mode      <= MEASURE;
            cycle     <= 4'd0;
            busy      <= 1'b1;
            rst_int   <= 1'b1;
            ref_valid <= 1'b0;
            valid     <= 1'b0;
          end
        end

        CALIBRATE: begin
          if (cycle == hold_cycle) begin
            cycle   <= 4'd0;
            rst_int <= 1'b1;

            if (!fine_stage) begin
              if (decision == 4'(CODE_BITS - 1)) begin
                coarse     <= coarse_kept;
                fine_stage <= 1'b1;
                decision   <= 4'd0;
                fine_trial <= 7'(FINE_FIRST);
                fine       <= 7'(FINE_FIRST - 1);
              end else begin
                coarse   <= coarse_kept | (coarse_bit >> 1);
                decision <= decision + 4'd1;
              end
            end else if (decision == 4'(FINE_MOVE_COUNT)) begin
              fine        <= fine_final;
              mode        <= IDLE;
              busy        <= 1'b0;
              cal_done    <= 1'b1;
              offset_flag <= (coarse == 7'd0) || (coarse == 7'(CODE_TOP)) ||
                             (fine_final == 7'd0) || (fine_final == 7'(CODE_TOP));
            end else begin
              fine_trial <= fine_next;
              fine       <= fine_next - 7'd1;
              decision   <= decision + 4'd1;
            end
          end else begin
            cycle   <= next_cycle;
            rst_int <= next_cycle < 4'(RESET_CYCLES);
            intg    <= next_cycle >= 4'(WINDOW_FIRST) && next_cycle < hold_cycle;
            // The first half of a fine window runs at t - 1 and the second
            // at t, so the decision compares half a step below t.
            if (fine_stage && next_cycle == 4'(FINE_HALF)) fine <= fine_trial;
          end
        end

        TRIM: begin
          if (cycle == hold_cycle) begin
            cycle   <= 4'd0;
            rst_int <= 1'b1;
            thr     <= 1'b0;
            if (decision == 4'(GAIN_BITS - 1)) begin
              gain      <= gain_kept;
              mode      <= IDLE;
              busy      <= 1'b0;
              gain_done <= 1'b1;
              gain_flag <= (gain_kept == 6'd0) || (gain_kept == 6'(GAIN_TOP));
            end else begin
              gain     <= gain_kept | (gain_bit >> 1);
              decision <= decision + 4'd1;
            end
          end else begin
            cycle     <= next_cycle;
            rst_int   <= next_cycle < 4'(RESET_CYCLES);
            gain_intg <= next_cycle >= 4'(WINDOW_FIRST) && next_cycle < hold_cycle;
            thr       <= next_cycle == hold_cycle;
          end
        end

        MEASURE: begin
          cycle     <= next_cycle;
          rst_int   <= next_cycle < 4'(RESET_CYCLES);
          ref_valid <= next_cycle == 4'(RESET_CYCLES);
          intg      <= next_cycle >= 4'(WINDOW_FIRST) && next_cycle < 4'(MEASURE_LAST);
          if (next_cycle == 4'(MEASURE_LAST)) begin
            mode  <= IDLE;
            busy  <= 1'b0;
            valid <= 1'b1;
          end
        end

      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Half-cycle phases
  // --------------------------------------------------------------------------

  // Auto-zero ends half a cycle after the reset switch opens, so the
  // comparator stores the released level, charge injection included, from
  // which the ramp starts. The latch strobes half a cycle into the hold.
  logic deciding;

  assign deciding = mode == CALIBRATE || mode == TRIM;

  always_ff @(negedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      az    <= 1'b0;
      latch <= 1'b0;
    end else begin
      az    <= deciding && cycle < 4'(RESET_CYCLES);
      latch <= deciding && cycle == hold_cycle;
    end
  end

endmodule

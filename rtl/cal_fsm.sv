// ============================================================================
// cal_fsm.sv
// Calibration sequencer and two-step SAR search
// ============================================================================

`timescale 1us / 10ns

module cal_fsm (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic        meas_start,
  input  logic        code_load,
  input  logic [13:0] code_in,
  input  logic        cmp,
  output logic        rst_int,
  output logic        az,
  output logic        intg,
  output logic        latch,
  output logic [6:0]  coarse,
  output logic [6:0]  fine,
  output logic        cal_done,
  output logic        cal_error,
  output logic        busy,
  output logic        ref_valid,
  output logic        valid
);

  // --------------------------------------------------------------------------
  // Sequence lengths in clock cycles
  // --------------------------------------------------------------------------

  localparam int RESET_CYCLES  = 2;
  localparam int RELEASE_CYCLE = RESET_CYCLES;
  localparam int COARSE_WINDOW = 4;
  localparam int FINE_WINDOW   = 10;
  localparam int MEASURE_LAST  = RESET_CYCLES + 1 + FINE_WINDOW;

  localparam logic [6:0] COARSE_FIRST = 7'd64;
  localparam logic [6:0] FINE_HOLD    = 7'd8;
  localparam logic [6:0] FINE_FIRST   = 7'd64;
  localparam logic [6:0] CODE_TOP     = 7'd127;

  typedef enum logic [1:0] {IDLE, CALIBRATE, MEASURE} mode_t;

  mode_t      mode;
  logic       fine_stage;
  logic [2:0] bit_index;
  logic [3:0] cycle;

  logic [3:0] window;
  logic [3:0] decision_last;
  logic [3:0] next_cycle;
  logic [6:0] trial;
  logic [6:0] coarse_kept;
  logic [6:0] fine_kept;

  assign window        = fine_stage ? 4'(FINE_WINDOW) : 4'(COARSE_WINDOW);
  assign decision_last = 4'(RELEASE_CYCLE + 1) + window;
  assign next_cycle    = cycle + 4'd1;
  assign trial         = 7'd1 << bit_index;

  // A decision keeps its trial bit when the ramp rose, because the code then
  // still sends too little current into the summing node.
  assign coarse_kept = cmp ? coarse : (coarse & ~trial);
  assign fine_kept   = cmp ? fine   : (fine & ~trial);

  // --------------------------------------------------------------------------
  // Start requests
  // --------------------------------------------------------------------------

  // Each start acts on its rising edge. An edge that arrives while a sequence
  // runs is kept and served when the sequence ends, calibration first, then a
  // code load, then a measurement. code_in is captured on the code_load edge.
  logic        cal_last, meas_last, load_last;
  logic        cal_waiting, meas_waiting, load_waiting;
  logic [13:0] code_held;

  logic cal_edge, meas_edge, load_edge;
  logic cal_request, meas_request, load_request;
  logic [13:0] code_loaded;

  assign cal_edge     = cal_start & ~cal_last;
  assign meas_edge    = meas_start & ~meas_last;
  assign load_edge    = code_load & ~load_last;
  assign cal_request  = cal_edge | cal_waiting;
  assign meas_request = meas_edge | meas_waiting;
  assign load_request = load_edge | load_waiting;
  assign code_loaded  = load_edge ? code_in : code_held;

  // --------------------------------------------------------------------------
  // Sequencer and search
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_last     <= 1'b0;
      meas_last    <= 1'b0;
      load_last    <= 1'b0;
      cal_waiting  <= 1'b0;
      meas_waiting <= 1'b0;
      load_waiting <= 1'b0;
      code_held    <= 14'd0;
      mode         <= IDLE;
      fine_stage   <= 1'b0;
      bit_index    <= 3'd6;
      cycle        <= 4'd0;
      coarse       <= COARSE_FIRST;
      fine         <= FINE_HOLD;
      rst_int      <= 1'b1;
      intg         <= 1'b0;
      cal_done     <= 1'b0;
      cal_error    <= 1'b0;
      busy         <= 1'b0;
      ref_valid    <= 1'b0;
      valid        <= 1'b0;
    end else begin
      cal_last  <= cal_start;
      meas_last <= meas_start;
      load_last <= code_load;
      if (load_edge) begin
        code_held <= code_in;
      end

      case (mode)

        IDLE: begin
          cal_waiting  <= 1'b0;
          load_waiting <= 1'b0;
          meas_waiting <= 1'b0;

          if (cal_request) begin
            load_waiting <= load_request;
            meas_waiting <= meas_request;
            mode       <= CALIBRATE;
            fine_stage <= 1'b0;
            bit_index  <= 3'd6;
            cycle      <= 4'd0;
            coarse     <= COARSE_FIRST;
            fine       <= FINE_HOLD;
            rst_int    <= 1'b1;
            intg       <= 1'b0;
            cal_done   <= 1'b0;
            cal_error  <= 1'b0;
            busy       <= 1'b1;
            ref_valid  <= 1'b0;
            valid      <= 1'b0;
          end else if (load_request) begin
            meas_waiting <= meas_request;
            coarse    <= code_loaded[13:7];
            fine      <= code_loaded[6:0];
            rst_int   <= 1'b1;
            intg      <= 1'b0;
            cal_done  <= 1'b1;
            cal_error <= 1'b0;
            ref_valid <= 1'b0;
            valid     <= 1'b0;
          end else if (meas_request) begin
            mode      <= MEASURE;
            cycle     <= 4'd0;
            rst_int   <= 1'b1;
            intg      <= 1'b0;
            busy      <= 1'b1;
            ref_valid <= 1'b0;
            valid     <= 1'b0;
          end
        end

        CALIBRATE: begin
          cal_waiting  <= cal_waiting | cal_edge;
          meas_waiting <= meas_waiting | meas_edge;
          load_waiting <= load_waiting | load_edge;

          if (cycle == decision_last) begin
            cycle   <= 4'd0;
            rst_int <= 1'b1;
            intg    <= 1'b0;

            if (!fine_stage) begin
              coarse <= coarse_kept;
              if (bit_index == 3'd0) begin
                fine_stage <= 1'b1;
                bit_index  <= 3'd6;
                fine       <= FINE_FIRST;
              end else begin
                bit_index <= bit_index - 3'd1;
                coarse    <= coarse_kept | (trial >> 1);
              end
            end else begin
              fine <= fine_kept;
              if (bit_index == 3'd0) begin
                mode      <= IDLE;
                busy      <= 1'b0;
                cal_done  <= 1'b1;
                cal_error <= (coarse == 7'd0) || (coarse == CODE_TOP) ||
                             (fine_kept == 7'd0) || (fine_kept == CODE_TOP);
              end else begin
                bit_index <= bit_index - 3'd1;
                fine      <= fine_kept | (trial >> 1);
              end
            end
          end else begin
            cycle   <= next_cycle;
            rst_int <= next_cycle < 4'(RESET_CYCLES);
            intg    <= next_cycle > 4'(RELEASE_CYCLE) && next_cycle < decision_last;
          end
        end

        MEASURE: begin
          cal_waiting  <= cal_waiting | cal_edge;
          meas_waiting <= meas_waiting | meas_edge;
          load_waiting <= load_waiting | load_edge;

          cycle     <= next_cycle;
          rst_int   <= next_cycle < 4'(RESET_CYCLES);
          ref_valid <= next_cycle == 4'(RELEASE_CYCLE);
          intg      <= next_cycle > 4'(RELEASE_CYCLE) && next_cycle < 4'(MEASURE_LAST);
          if (next_cycle == 4'(MEASURE_LAST)) begin
            mode  <= IDLE;
            busy  <= 1'b0;
            valid <= 1'b1;
          end
        end

        default: mode <= IDLE;

      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Half-cycle phases
  // --------------------------------------------------------------------------

  // Auto-zero ends half a cycle after the reset switch opens, so the comparator
  // stores the released level, charge injection included, from which the ramp
  // starts. The reset need not settle for that. The latch strobes half a cycle
  // into the hold.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      az    <= 1'b0;
      latch <= 1'b0;
    end else begin
      az    <= (mode == CALIBRATE) && (cycle < 4'(RELEASE_CYCLE));
      latch <= (mode == CALIBRATE) && (cycle == decision_last);
    end
  end

endmodule

// ============================================================================
// table_readout.sv
// cal_fsm deciding on tabulated chain currents
// ============================================================================

`timescale 1us / 1ns

// The file named by +tables= holds the count of offsets, then for each
// offset the thresholds of the coarse and the fine window, the current at
// every coarse code with the fine code at its hold, and the current at every
// fine code with the coarse code held, all in amperes. Each decision keeps
// its trial when the mean over the window cycles of
//
//   I(coarse, fine) = coarse_table[coarse] + fine_table[fine] - fine_table[FINE_HOLD]
//
// lies below the window's threshold, with the codes that cal_fsm drives in
// each cycle.
module table_readout;

  `include "rembric_constants.svh"

  localparam int CODES = 1 << CODE_BITS;

  logic        clk        = 1'b0;
  logic        rst_n      = 1'b0;
  logic        cal_start  = 1'b0;
  logic        gain_start = 1'b0;
  logic        meas_start = 1'b0;
  logic        code_load  = 1'b0;
  logic [19:0] code_in    = 20'd0;
  logic        cmp        = 1'b0;

  wire       rst_int, az, intg, gain_intg, thr, latch;
  wire       cal_done, gain_done, cal_error, busy, ref_valid, valid;
  wire [5:0] gain;
  wire [6:0] coarse, fine;

  cal_fsm dut (.*);

  always #0.5 clk = ~clk;

  // --------------------------------------------------------------------------
  // Tables
  // --------------------------------------------------------------------------

  int  file;
  real coarse_table [0:CODES-1];
  real fine_table   [0:CODES-1];
  real threshold_coarse, threshold_fine;

  // vvp 13 crashed at start-up when $fscanf wrote into an output of an
  // automatic task, so every value is read into this one variable.
  real value;

  function automatic bit read_value();
    return $fscanf(file, "%f", value) == 1;
  endfunction

  // --------------------------------------------------------------------------
  // Decisions
  // --------------------------------------------------------------------------

  // The current of each window cycle is taken half way through it.
  real sum    = 0.0;
  int  cycles = 0;

  always @(negedge clk) begin
    if (rst_int) begin
      sum    = 0.0;
      cycles = 0;
    end else if (intg) begin
      sum    = sum + coarse_table[coarse] + fine_table[fine] - fine_table[FINE_HOLD];
      cycles = cycles + 1;
    end
  end

  always @(posedge latch) begin
    if (cycles == COARSE_WINDOW)
      cmp = sum / cycles < threshold_coarse;
    else if (cycles == FINE_WINDOW)
      cmp = sum / cycles < threshold_fine;
    else
      $fatal(1, "tables: a decision integrated %0d cycles", cycles);
  end

  // --------------------------------------------------------------------------
  // Calibrations
  // --------------------------------------------------------------------------

  string path;
  int    count;

  initial begin
    if (!$value$plusargs("tables=%s", path)) $fatal(1, "tables: no +tables= file given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tables: %s cannot be opened", path);
    if ($fscanf(file, "%d", count) != 1 || count < 1) $fatal(1, "tables: no count of offsets in %s", path);

    #2.2 rst_n = 1'b1;
    repeat (3) @(negedge clk);

    for (int index = 0; index < count; index++) begin
      if (!read_value()) $fatal(1, "tables: no coarse threshold for offset %0d", index);
      threshold_coarse = value;
      if (!read_value()) $fatal(1, "tables: no fine threshold for offset %0d", index);
      threshold_fine = value;
      for (int code = 0; code < CODES; code++) begin
        if (!read_value()) $fatal(1, "tables: no coarse current %0d for offset %0d", code, index);
        coarse_table[code] = value;
      end
      for (int code = 0; code < CODES; code++) begin
        if (!read_value()) $fatal(1, "tables: no fine current %0d for offset %0d", code, index);
        fine_table[code] = value;
      end
      @(negedge clk) cal_start = 1'b1;
      @(negedge clk) cal_start = 1'b0;
      fork
        @(posedge cal_done);
        begin
          repeat (1000) @(posedge clk);
          $fatal(1, "tables: calibration %0d did not end", index);
        end
      join_any
      disable fork;
      @(negedge clk) $display("calibration %0d %0d %0d %0d", index, coarse, fine, cal_error);
    end

    if (read_value()) $fatal(1, "tables: %s holds more than %0d offsets", path, count);
    $fclose(file);
    $display("calibrations = %0d", count);
    $finish;
  end

endmodule

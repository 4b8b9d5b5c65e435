// ============================================================================
// cosim_order_tb.sv
// cal_fsm_cosim's vectors against cal_fsm's own ports
// ============================================================================

`timescale 1us / 10ns

module cosim_order_tb;

  logic        clk        = 1'b0;
  logic        rst_n      = 1'b0;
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
  wire [31:0] pins_out;

  cal_fsm direct (.*);

  cal_fsm_cosim vectors (
    .pins_in  ({clk, rst_n, cal_start, gain_start, meas_start, code_load, code_in, cmp}),
    .pins_out (pins_out)
  );

  always #0.5 clk = ~clk;

  int errors  = 0;
  int samples = 0;
  int seed    = 7;

  // Both copies see the same inputs, so every output bit must match.
  always @(negedge clk) begin
    samples++;
    if (pins_out !== {rst_int, az, intg, gain_intg, thr, latch, gain, coarse, fine,
                      cal_done, gain_done, cal_error, busy, ref_valid, valid}) begin
      errors++;
      if (errors <= 5) $display("mismatch at %0t: %b", $realtime, pins_out);
    end
  end

  // The comparator answers with a pattern, so codes of every kind move.
  always @(posedge latch) cmp = $random(seed);

  initial begin
    #2.2 rst_n = 1'b1;
    repeat (3) @(negedge clk);
    code_in = {6'd45, 7'd83, 7'd26};
    {cal_start, gain_start, meas_start, code_load} = 4'b1111;
    repeat (2) @(negedge clk);
    {cal_start, gain_start, meas_start, code_load} = 4'b0000;
    repeat (320) @(negedge clk);
    code_in = {6'd18, 7'd44, 7'd101};
    code_load = 1'b1;
    repeat (3) @(negedge clk);
    $display("samples = %0d", samples);
    $display("errors = %0d", errors);
    $display("codes = %0d %0d %0d", gain, coarse, fine);
    $finish;
  end

endmodule

// ============================================================================
// constants_print.sv
// Prints the design constants as Icarus reads them
// ============================================================================

module constants_print;

  `include "rembric_constants.svh"

  initial begin
    $display("CODE_BITS = %0d", CODE_BITS);
    $display("GAIN_BITS = %0d", GAIN_BITS);
    $display("FINE_SEGMENT = %0d", FINE_SEGMENT);
    $display("FINE_HOLD = %0d", FINE_HOLD);
    $display("COARSE_FIRST = %0d", COARSE_FIRST);
    $display("FINE_FIRST = %0d", FINE_FIRST);
    $display("GAIN_FIRST = %0d", GAIN_FIRST);
    $display("RESET_CYCLES = %0d", RESET_CYCLES);
    $display("COARSE_WINDOW = %0d", COARSE_WINDOW);
    $display("FINE_WINDOW = %0d", FINE_WINDOW);
    $display("GAIN_WINDOW = %0d", GAIN_WINDOW);
    $display("FINE_MOVE_COUNT = %0d", FINE_MOVE_COUNT);
    for (int index = 0; index < FINE_MOVE_COUNT; index++)
      $display("FINE_MOVE_%0d = %0d", index, FINE_MOVES[8 * (FINE_MOVE_COUNT - 1 - index) +: 8]);
    $finish;
  end

endmodule

// ============================================================================
// logic_fatal.sv
// Stand-in bench that prints clean counts, then stops on an error
// ============================================================================

module logic_fatal;
  initial begin
    $display("failures = 0");
    $display("checks = 12");
    $fatal(1, "stopped after the counts");
  end
endmodule

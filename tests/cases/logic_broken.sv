// ============================================================================
// logic_broken.sv
// Stand-in bench that does not compile
// ============================================================================

module logic_broken;
  initial begin
    $display("failures = 0")
  end
endmodule

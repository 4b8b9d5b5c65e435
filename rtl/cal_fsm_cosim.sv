// ============================================================================
// cal_fsm_cosim.sv
// cal_fsm with one input and one output vector for d_cosim
// ============================================================================

// A coarse time precision, because ngspice can step back after Icarus has
// run ahead to an output event, and the shim reports any step back longer
// than one tick as an error.
`timescale 1us / 10ns

module cal_fsm_cosim (
  input  logic [26:0] pins_in,
  output logic [31:0] pins_out
);

  // pins_in, most significant first:
  //   clk rst_n cal_start gain_start meas_start code_load code_in[19:0] cmp
  // pins_out, most significant first:
  //   rst_int az intg gain_intg thr latch gain[5:0] coarse[6:0] fine[6:0]
  //   cal_done gain_done cal_error busy ref_valid valid
  cal_fsm fsm (
    .clk        (pins_in[26]),
    .rst_n      (pins_in[25]),
    .cal_start  (pins_in[24]),
    .gain_start (pins_in[23]),
    .meas_start (pins_in[22]),
    .code_load  (pins_in[21]),
    .code_in    (pins_in[20:1]),
    .cmp        (pins_in[0]),
    .rst_int    (pins_out[31]),
    .az         (pins_out[30]),
    .intg       (pins_out[29]),
    .gain_intg  (pins_out[28]),
    .thr        (pins_out[27]),
    .latch      (pins_out[26]),
    .gain       (pins_out[25:20]),
    .coarse     (pins_out[19:13]),
    .fine       (pins_out[12:6]),
    .cal_done   (pins_out[5]),
    .gain_done  (pins_out[4]),
    .cal_error  (pins_out[3]),
    .busy       (pins_out[2]),
    .ref_valid  (pins_out[1]),
    .valid      (pins_out[0])
  );

endmodule

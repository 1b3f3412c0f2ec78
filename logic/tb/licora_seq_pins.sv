// =============================================================================
// licora_seq_pins.sv    Sequencer with its pins in two vectors
// =============================================================================

`timescale 1ns / 1ps

// The testbenches reach the sequencer through one input vector and one output
// vector, because Verilator does not keep the order of single-bit ports.
module licora_seq_pins (
  input  logic [3:0] pins_in,    // pg, en, rst_n, clk
  output logic [5:0] pins_out    // timeout, ready, ss_run, en_pass, en_amp, en_bias
);

  licora_seq seq (
    .clk     (pins_in[0]),
    .rst_n   (pins_in[1]),
    .en      (pins_in[2]),
    .pg      (pins_in[3]),
    .en_bias (pins_out[0]),
    .en_amp  (pins_out[1]),
    .en_pass (pins_out[2]),
    .ss_run  (pins_out[3]),
    .ready   (pins_out[4]),
    .timeout (pins_out[5])
  );

endmodule

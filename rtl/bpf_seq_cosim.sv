// =============================================================================
// bpf_seq_cosim.sv : bpf_seq with vector ports for d_cosim
// =============================================================================

`timescale 1ns / 1ps

// d_cosim maps ports by position, so one input and one output vector keep
// the order fixed: in = {pd, clk}, out = {ready, hold, en_cells, en_bias}.
module bpf_seq_cosim (
  input  logic [1:0] in,
  output logic [3:0] out
);

  bpf_seq sequencer (
    .clk      (in[0]),
    .pd       (in[1]),
    .en_bias  (out[0]),
    .en_cells (out[1]),
    .hold     (out[2]),
    .ready    (out[3])
  );

endmodule

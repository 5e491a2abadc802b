// -----------------------------------------------------------------------------
// krihad_seq_cosim.sv: krihad_seq with vector ports for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim takes the instance's nodes in index order, first node to bit 0
module krihad_seq_cosim (
  input  logic [0:2] inputs,
  output logic [0:1] outputs
);

  krihad_seq sequencer (
    .CLK    (inputs[0]),
    .RST_N  (inputs[1]),
    .FRAME  (inputs[2]),
    .SAMPLE (outputs[0]),
    .READY  (outputs[1])
  );

endmodule

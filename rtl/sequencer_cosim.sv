// Sequencer ports for co-simulation
`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic [3:0] in,
  output logic [2:0] out
);

  logic boost, freeze, valid;

  sequencer core (
    .clk    (in[3]),
    .rst_n  (in[2]),
    .\cross (in[1]),
    .mode   (in[0]),
    .boost  (boost),
    .freeze (freeze),
    .valid  (valid)
  );

  // Invert boost
  // The co-simulator holds every output at 0 through the operating point, while
  // boost must be asserted at t = 0. The harness inverts it back.
  assign out = {~boost, freeze, valid};

endmodule

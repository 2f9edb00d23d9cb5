// mantx_seq_cosim: the sequencer on one input and one output vector
`timescale 1ns / 1ps

// d_cosim maps its node lists onto the top module's ports by position, most significant bit first:
// inputs [clk rst_n pulse tx dead2 dead1 dead0], outputs [hs_on ls_on keep restore_n rx_on]
module mantx_seq_cosim (
    input  logic [6:0] in,
    output logic [4:0] out
);

  // Send restore inverted. XSPICE starts every digital node at zero, and the deck's inverter back to
  // restore then puts restore's reset value, high, into the operating point.
  logic restore;

  assign out[1] = ~restore;

  mantx_seq sequencer (
      .clk    (in[6]),
      .rst_n  (in[5]),
      .pulse  (in[4]),
      .tx     (in[3]),
      .dead   (in[2:0]),
      .hs_on  (out[4]),
      .ls_on  (out[3]),
      .ready  (),
      .keep   (out[2]),
      .restore(restore),
      .rx_on  (out[0])
  );

endmodule

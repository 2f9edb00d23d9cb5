// mantx_beam_burst_cosim: four beamformer channels, one 64-pulse burst
`timescale 1ns / 1ps

// d_cosim maps its node lists onto the top module's ports by position, most significant bit first:
// inputs [clk rst_n tx fire],
// outputs [hs_on3..hs_on0 ls_on3..ls_on0 keep3..keep0 restore3..restore0 rx_on3..rx_on0 ready]
module mantx_beam_burst_cosim (
    input  logic [3:0]  in,
    output logic [20:0] out
);

  logic       clk;
  logic       rst_n;
  logic       tx;
  logic       fire;
  logic [3:0] hs_on;
  logic [3:0] ls_on;
  logic [3:0] keep;
  logic [3:0] restore;
  logic [3:0] rx_on;
  logic       ready;

  assign {clk, rst_n, tx, fire} = in;

  // count 0 gives 64 pulses of 560 ns (half = 28) at dead 0; delays 0, 1, 2, 3 cycles
  mantx_beam #(.N(4)) beam (
      .clk    (clk),
      .rst_n  (rst_n),
      .tx     (tx),
      .fire   (fire),
      .count  (6'd0),
      .half   (6'd28),
      .delay  ({6'd3, 6'd2, 6'd1, 6'd0}),
      .dead   (3'd0),
      .hs_on  (hs_on),
      .ls_on  (ls_on),
      .keep   (keep),
      .restore(restore),
      .rx_on  (rx_on),
      .ready  (ready)
  );

  assign out = {hs_on, ls_on, keep, restore, rx_on, ready};

endmodule

// mantx_beam_array_cosim: four beamformer channels on one input and one output vector
`timescale 1ns / 1ps

// d_cosim maps its node lists onto the top module's ports by position, most significant bit first:
// inputs [clk rst_n tx fire steer quiet],
// outputs [hs_on3..hs_on0 ls_on3..ls_on0 keep3..keep0 restore3..restore0 rx_on3..rx_on0 ready]
module mantx_beam_array_cosim (
    input  logic [5:0]  in,
    output logic [20:0] out
);

  logic       clk;
  logic       rst_n;
  logic       tx;
  logic       fire;
  logic       steer;
  logic       quiet;
  logic [3:0] beam_hs;
  logic [3:0] beam_ls;
  logic [3:0] beam_keep;
  logic [3:0] beam_restore;
  logic [3:0] beam_rx;
  logic       beam_ready;
  logic       quiet_hs;
  logic       quiet_ls;
  logic       quiet_keep;
  logic       quiet_restore;
  logic       quiet_rx;
  logic       quiet_ready;

  assign {clk, rst_n, tx, fire, steer, quiet} = in;

  // one pulse of 560 ns (half = 28) at dead 0; delays 0, 1, 2, 3 cycles when steered
  mantx_beam #(.N(4)) beam (
      .clk    (clk),
      .rst_n  (rst_n),
      .tx     (tx),
      .fire   (fire),
      .count  (6'd1),
      .half   (6'd28),
      .delay  (steer ? {6'd3, 6'd2, 6'd1, 6'd0} : 24'd0),
      .dead   (3'd0),
      .hs_on  (beam_hs),
      .ls_on  (beam_ls),
      .keep   (beam_keep),
      .restore(beam_restore),
      .rx_on  (beam_rx),
      .ready  (beam_ready)
  );

  // channel 4 taken into receive by a sequencer of its own when quiet rises: mantx_beam has one tx for
  // all channels
  mantx_seq receive_hold (
      .clk    (clk),
      .rst_n  (rst_n),
      .pulse  (1'b0),
      .tx     (~quiet),
      .dead   (3'd0),
      .hs_on  (quiet_hs),
      .ls_on  (quiet_ls),
      .ready  (quiet_ready),
      .keep   (quiet_keep),
      .restore(quiet_restore),
      .rx_on  (quiet_rx)
  );

  // The select is a gate after the flip-flops. Raise quiet only while the beamformer's channel 4 idles
  // with hs_on high: both sources then give the same controls, and channel 4's own sequencer runs the
  // receive sequence from there (restore, then rx_on with hs_on low).
  assign out[20]    = quiet ? quiet_hs : beam_hs[3];
  assign out[19:17] = beam_hs[2:0];
  assign out[16]    = quiet ? quiet_ls : beam_ls[3];
  assign out[15:13] = beam_ls[2:0];
  assign out[12]    = quiet ? quiet_keep : beam_keep[3];
  assign out[11:9]  = beam_keep[2:0];
  assign out[8]     = quiet ? quiet_restore : beam_restore[3];
  assign out[7:5]   = beam_restore[2:0];
  assign out[4]     = quiet ? quiet_rx : beam_rx[3];
  assign out[3:1]   = beam_rx[2:0];
  assign out[0]     = beam_ready & quiet_ready;

endmodule

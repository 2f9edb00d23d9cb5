// mantx_seq reference model
`timescale 1ns / 1ps

module mantx_seq_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pulse,
    input  logic       tx,
    input  logic [2:0] dead,
    output logic       hs_on,
    output logic       ls_on,
    output logic       ready
);

  localparam int SyncStages = 2;
  localparam int LongestDead = 8;
  localparam int FirstHigh = 8;

  typedef enum {Off, High, Low} side_t;

  side_t               on = Off;
  side_t               want;
  int                  edges_since_release;
  int                  dead_in_force;
  int                  edges_off;
  int                  wait_edges;
  int                  edges_high;
  bit                  first_done;
  bit [SyncStages-1:0] tx_seen;
  bit [SyncStages-1:0] pulse_seen;

  assign hs_on = on == High;
  assign ls_on = on == Low;
  assign ready = first_done;

  // rule 5: reset holds both controls low at once
  always @(negedge rst_n) begin
    on = Off;
    edges_since_release = 0;
    first_done = 0;
  end

  // Act in the edge's active region on the inputs as they stood before it; the bench moves no input on
  // a clock edge.
  always @(posedge clk)
    if (rst_n === 1'b1) begin

      // rule 2: act on tx and pulse as they were SyncStages edges ago
      want = tx_seen[SyncStages-1] && pulse_seen[SyncStages-1] ? Low : High;
      tx_seen = {tx_seen, tx};
      pulse_seen = {pulse_seen, pulse};

      // rules 4 and 6: read dead until the synchronised release, then wait the longest dead time
      if (edges_since_release < SyncStages) begin
        edges_since_release++;
        dead_in_force = int'(dead) + 1;
        if (edges_since_release == SyncStages) begin
          edges_off = 0;
          wait_edges = LongestDead;
        end
      end

      // rule 7: after each release hs_on comes first and holds FirstHigh edges; ready on the last
      else if (on == High && !first_done) begin
        edges_high++;
        if (edges_high == FirstHigh - 1) first_done = 1;
      end

      // rule 1: the conducting side turns off on this edge, the other side (dead + 1) edges later
      else if (on != Off && on != want) begin
        on = Off;
        edges_off = 0;
        wait_edges = dead_in_force;
      end else if (on == Off) begin
        edges_off++;
        if (edges_off >= wait_edges) begin
          on = first_done ? want : High;
          edges_high = 0;
        end
      end
    end

endmodule

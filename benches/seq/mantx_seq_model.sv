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
    output logic       ready,
    output logic       keep,
    output logic       restore,
    output logic       rx_on
);

  localparam int SyncStages = 2;
  localparam int LongestDead = 8;
  localparam int FirstHigh = 8;
  localparam int RestoreCycles = 100;
  localparam int GapCycles = 2;
  localparam int SettleCycles = 4;

  typedef enum {Off, High, Low} side_t;
  typedef enum {Transmit, Restoring, Crossing, Receiving} mode_t;

  side_t               on = Off;
  mode_t               mode = Transmit;
  side_t               want;
  bit                  transmit;
  int                  edges_since_release;
  int                  dead_in_force;
  int                  edges_off;
  int                  wait_edges;
  int                  edges_high;
  int                  edges_in_mode;
  bit                  first_done;
  bit                  parked = 1;
  bit                  settled;
  bit [SyncStages-1:0] tx_seen;
  bit [SyncStages-1:0] pulse_seen;

  assign hs_on = on == High;
  assign ls_on = on == Low;
  assign keep = mode != Transmit;
  assign restore = mode == Restoring || parked;
  assign rx_on = mode == Receiving;
  assign ready = settled;

  // rule 5: reset holds every control low at once, but restore, which holds the output at VDDH
  always @(negedge rst_n) begin
    parked = 1;
    on = Off;
    mode = Transmit;
    edges_since_release = 0;
    first_done = 0;
    settled = 0;
  end

  // rule 9: hs_on is high, so settle in transmit or start the restore
  function automatic void enter_mode();
    if (transmit) settled = 1;
    else begin
      mode = Restoring;
      edges_in_mode = 0;
    end
  endfunction

  // Act in the edge's active region on the inputs as they stood before it; the bench moves no input on
  // a clock edge.
  always @(posedge clk)
    if (rst_n === 1'b1) begin

      // rule 2: act on tx and pulse as they were SyncStages edges ago
      transmit = tx_seen[SyncStages-1];
      want = transmit && pulse_seen[SyncStages-1] ? Low : High;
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

      // rules 9 and 11: 100 cycles of restore, then hs_on off; tx back high keeps hs_on
      else if (mode == Restoring) begin
        if (transmit) begin
          mode = Transmit;
          settled = 1;
        end else if (++edges_in_mode == RestoreCycles) begin
          on = Off;
          mode = Crossing;
          edges_in_mode = 0;
        end
      end

      // rules 9 to 11: two cycles with neither hs_on nor rx_on, then the mode that tx says
      else if (mode == Crossing) begin
        if (++edges_in_mode == GapCycles) begin
          settled = 1;
          if (transmit) begin
            mode = Transmit;
            on = High;
            edges_high = 0;
          end else mode = Receiving;
        end
      end

      // rules 10 and 12: in receive only tx counts
      else if (mode == Receiving) begin
        if (transmit) begin
          mode = Crossing;
          edges_in_mode = 0;
          settled = 0;
        end
      end

      // rule 7: after each release hs_on comes first and holds FirstHigh edges
      else if (on == High && !first_done) begin
        edges_high++;
        if (edges_high == FirstHigh - 1) begin
          first_done = 1;
          enter_mode();
        end
      end

      // rule 9: hs_on back after a tx change, or a tx fall with hs_on high: the mode after
      // SettleCycles edges with hs_on high
      else if (on == High && !settled) begin
        if (++edges_high >= SettleCycles) enter_mode();
      end
      else if (on == High && !transmit) begin
        settled = 0;
        edges_high = 0;
      end

      // rules 1 and 8: the conducting side turns off on this edge, the other side (dead + 1) edges
      // later; a tx fall drops ready
      else if (on != Off && on != want) begin
        on = Off;
        edges_off = 0;
        wait_edges = dead_in_force;
        if (!transmit) settled = 0;
      end else if (on == Off) begin
        if (!transmit) settled = 0;
        edges_off++;
        if (edges_off >= wait_edges) begin
          parked = 0;
          on = settled && want == Low ? Low : High;
          edges_high = 0;
        end
      end
    end

endmodule

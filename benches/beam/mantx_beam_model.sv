// mantx_beam reference model
`timescale 1ns / 1ps

module mantx_beam_model #(
    parameter int N = 4
) (
    input  logic           clk,
    input  logic           rst_n,
    input  logic           tx,
    input  logic           fire,
    input  logic [5:0]     count,
    input  logic [5:0]     half,
    input  logic [6*N-1:0] delay,
    input  logic [2:0]     dead,
    output logic [N-1:0]   hs_on,
    output logic [N-1:0]   ls_on,
    output logic [N-1:0]   keep,
    output logic [N-1:0]   restore,
    output logic [N-1:0]   rx_on,
    output logic           ready
);

  localparam int SyncStages = 2;

  // edges from a taken fire's decision to a channel's first pulse rise, at delay 0
  localparam int DecisionToPulse = 1;

  // The burst generator works on edge numbers: edge is the number of rising edges since the reset
  // release, and a channel's pulse follows from its distance to the channel's first rise.
  int  edge_number;
  int  edges_since_release;
  int  dead_in_force;
  bit  fire_seen[SyncStages + 1];
  bit  running;
  bit  was_running;
  int  burst_end;
  int  first_rise[N];
  int  pulses;
  int  half_cycles;
  bit  ready_before;
  int  since;
  bit  tx_seen[SyncStages];
  bit  tx_next;
  int  edges_steady;

  // what a taken fire started, for the bench
  int      taken;
  realtime taken_time;
  int      taken_count;
  int      taken_half;
  int      taken_delay[N];
  bit      taken_tx;

  logic [N-1:0] pulse = '0;
  logic         tx_sent = 1'b0;
  logic [N-1:0] sequencer_ready;

  // Ready also waits for tx to settle: the synchronised tx passed on, and then through the sequencers'
  // SyncStages stages to the edge they act on (design review Y3).
  assign ready = &sequencer_ready && !running && tx_sent == tx_seen[SyncStages - 1] &&
                 edges_steady > SyncStages;

  // reset: no burst, nothing seen; the sequencer models clear their own state
  always @(negedge rst_n) begin
    edges_since_release = 0;
    edge_number = 0;
    running = 0;
    ready_before = 0;
    edges_steady = SyncStages + 1;
    for (int stage = 0; stage <= SyncStages; stage++) fire_seen[stage] = 0;
    for (int stage = 0; stage < SyncStages; stage++) tx_seen[stage] = 0;
    pulse <= '0;
    tx_sent <= 1'b0;
  end

  // read the sequencers' ready between edges, so the edge below sees its value from before the edge
  always @(negedge clk) ready_before = ready;

  // Drive pulse and tx with nonblocking updates: the sequencer models read them in the edge's active
  // region, so they see the values from before the edge, as flip-flops would.
  always @(posedge clk)
    if (rst_n === 1'b1) begin
      edge_number++;

      // follow the sequencers' dead sampling, which ends at the synchronised release
      if (edges_since_release < SyncStages) begin
        edges_since_release++;
        dead_in_force = int'(dead);
      end

      // end the burst after the last channel's last low half
      was_running = running;
      if (running && edge_number >= burst_end) running = 0;

      // decide a fire first seen SyncStages edges ago, then sample this edge's
      if (fire_seen[SyncStages - 1] && !fire_seen[SyncStages] && !was_running && ready_before &&
          int'(half) >= dead_in_force + 2) begin
        running = 1;
        pulses = count == 6'd0 ? 64 : int'(count);
        half_cycles = int'(half);
        burst_end = 0;
        for (int k = 0; k < N; k++) begin
          first_rise[k] = edge_number + DecisionToPulse + int'(delay[6*k+:6]);
          taken_delay[k] = int'(delay[6*k+:6]);
          if (first_rise[k] + 2 * pulses * half_cycles > burst_end)
            burst_end = first_rise[k] + 2 * pulses * half_cycles;
        end
        taken++;
        taken_time = $realtime;
        taken_count = pulses;
        taken_half = half_cycles;
        taken_tx = tx_sent;
      end
      for (int stage = SyncStages; stage > 0; stage--) fire_seen[stage] = fire_seen[stage - 1];
      fire_seen[0] = fire;

      // pass the synchronised tx on every edge that begins outside a burst
      tx_next = !was_running ? tx_seen[SyncStages - 1] : tx_sent;
      if (tx_next != tx_sent) edges_steady = 0;
      else if (edges_steady <= SyncStages) edges_steady++;
      tx_sent <= tx_next;
      for (int stage = SyncStages - 1; stage > 0; stage--) tx_seen[stage] = tx_seen[stage - 1];
      tx_seen[0] = tx;

      // each channel high for the first half of every period of its burst
      for (int k = 0; k < N; k++) begin
        since = edge_number - first_rise[k];
        pulse[k] <= running && since >= 0 && since < 2 * pulses * half_cycles &&
                    (since / half_cycles) % 2 == 0;
      end
    end

  for (genvar k = 0; k < N; k++) begin : channel
    mantx_seq_model sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .pulse  (pulse[k]),
        .tx     (tx_sent),
        .dead   (dead),
        .hs_on  (hs_on[k]),
        .ls_on  (ls_on[k]),
        .ready  (sequencer_ready[k]),
        .keep   (keep[k]),
        .restore(restore[k]),
        .rx_on  (rx_on[k])
    );
  end

endmodule

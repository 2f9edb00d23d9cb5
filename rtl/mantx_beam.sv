// mantx_beam: transmit beamformer
`timescale 1ns / 1ps

module mantx_beam #(
    parameter int N = 8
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

  // Cycles from the first clock edge that samples fire high to a channel's first ls_on, at delay 0,
  // plus dead: two synchroniser edges, the decision, the pulse register, then mantx_seq's 4 + dead.
  localparam int FireLatency = 7;

  logic [1:0]         rst_sync;
  logic [2:0]         dead_cycles;
  logic [1:0]         fire_sync;
  logic               fire_last;
  logic               fire_rose;
  logic               half_ok;
  logic               start;
  logic [N-1:0]       active;
  logic [N-1:0]       started;
  logic [N-1:0]       pulse;
  logic [N-1:0][5:0]  timer;
  logic [N-1:0][6:0]  halves_left;
  logic [N-1:0]       channel_ready;
  logic               burst;
  logic [5:0]         half_held;
  logic [1:0]         tx_sync;
  logic               tx_held;
  logic [2:0]         tx_passing;
  logic               tx_settled;

  // mirror the sequencers' dead setting: sampled until the synchronised reset release, as mantx_seq does
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  always_ff @(posedge clk)
    if (!rst_sync[1]) dead_cycles <= dead;

  // synchronise fire and find its rising edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fire_sync <= 2'b00;
      fire_last <= 1'b0;
    end else begin
      fire_sync <= {fire_sync[0], fire};
      fire_last <= fire_sync[1];
    end

  assign fire_rose = fire_sync[1] & ~fire_last;

  // Synchronise tx by two flip-flops of its own: ready compares tx_held with it, and a first-stage
  // sample would carry metastability into the decision.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) tx_sync <= 2'b00;
    else        tx_sync <= {tx_sync[0], tx};

  // Follow tx_held through the sequencers' two synchroniser stages to the edge they act on, where their
  // ready falls. A fire decided before then would start its burst just as the channels change mode, and
  // the mode change would swallow the first pulses of the channels with the shortest delays (design
  // review Y3).
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) tx_passing <= 3'b000;
    else        tx_passing <= {tx_passing[1:0], tx_held};

  // ready also waits while tx_held lags tx_sync, so no decision edge moves tx_held
  assign tx_settled = (tx_held == tx_sync[1]) & (tx_passing == {3{tx_held}});

  // take a fire only when idle, tx settled, every channel ready and half at least dead + 2 (design
  // review X3, X4, Y3)
  assign burst   = |active;
  assign ready   = &channel_ready & ~burst & tx_settled;
  assign half_ok = {1'b0, half} >= {4'b0000, dead_cycles} + 7'd2;
  assign start   = fire_rose & ready & half_ok;

  // hold half and tx for the burst; tx passes to the sequencers only between bursts
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      half_held <= 6'd0;
      tx_held   <= 1'b0;
    end else if (!burst) begin
      if (start) half_held <= half;
      tx_held <= tx_sync[1];
    end

  for (genvar k = 0; k < N; k++) begin : channel

    // Count the delay, then each half-period, in one timer. A burst has 2 * count - 1 pulse edges after
    // its first rise, and count = 0 wraps to 127 of them, 64 pulses.
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        active[k]      <= 1'b0;
        started[k]     <= 1'b0;
        pulse[k]       <= 1'b0;
        timer[k]       <= 6'd0;
        halves_left[k] <= 7'd0;
      end else if (start) begin
        active[k]      <= 1'b1;
        started[k]     <= 1'b0;
        pulse[k]       <= 1'b0;
        timer[k]       <= delay[6*k+:6];
        halves_left[k] <= {count - 6'd1, 1'b1};
      end else if (active[k]) begin
        if (timer[k] != 6'd0) begin
          timer[k] <= timer[k] - 6'd1;
        end else if (!started[k]) begin
          started[k] <= 1'b1;
          pulse[k]   <= 1'b1;
          timer[k]   <= half_held - 6'd1;
        end else if (halves_left[k] != 7'd0) begin
          pulse[k]       <= ~pulse[k];
          timer[k]       <= half_held - 6'd1;
          halves_left[k] <= halves_left[k] - 7'd1;
        end else begin
          active[k] <= 1'b0;
        end
      end

    mantx_seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .pulse  (pulse[k]),
        .tx     (tx_held),
        .dead   (dead),
        .hs_on  (hs_on[k]),
        .ls_on  (ls_on[k]),
        .ready  (channel_ready[k]),
        .keep   (keep[k]),
        .restore(restore[k]),
        .rx_on  (rx_on[k])
    );
  end

endmodule

// mantx_seq: non-overlap and mode sequencer
`timescale 1ns / 1ps

module mantx_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pulse,
    input  logic       tx,
    input  logic [2:0] dead,
    output logic       hs_on,
    output logic       ls_on,
    output logic       ready
);

  // longest dead time, in cycles less one: the wait after reset release
  localparam logic [2:0] DeadLongest = 3'd7;

  // hs_on holds 8 cycles after each release: the cycle it rises, six counts and the cycle ready rises
  localparam logic [2:0] FirstHigh = 3'd6;

  logic [1:0] rst_sync;
  logic [1:0] pulse_sync;
  logic [1:0] tx_sync;
  logic       running;
  logic       want_low;
  logic [2:0] dead_cycles;
  logic       waiting;
  logic [2:0] count;

  // synchronise the reset release; assertion stays asynchronous
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign running = rst_sync[1];

  // synchronise the controls
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pulse_sync <= 2'b00;
      tx_sync    <= 2'b00;
    end else begin
      pulse_sync <= {pulse_sync[0], pulse};
      tx_sync    <= {tx_sync[0], tx};
    end

  assign want_low = tx_sync[1] & pulse_sync[1];

  // sample the dead-time pins while the synchronised reset holds, so a change in operation is ignored
  always_ff @(posedge clk)
    if (!running) dead_cycles <= dead;

  // four exclusive states: high (hs_on), low (ls_on), dead (waiting) and, in reset, off (dead with the
  // longest count). The controls are the state flip-flops themselves, with no gate after them.
  // Until ready, the first side after the wait is hs_on, whatever tx and pulse say: power-up leaves the
  // output below VL, and an ls_on first would take MN's gate-source voltage past 3.6 V.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hs_on   <= 1'b0;
      ls_on   <= 1'b0;
      waiting <= 1'b1;
      count   <= DeadLongest;
      ready   <= 1'b0;
    end else if (!running) begin
      hs_on   <= 1'b0;
      ls_on   <= 1'b0;
      waiting <= 1'b1;
      count   <= DeadLongest;
      ready   <= 1'b0;
    end else if (waiting) begin
      if (count == 3'd0) begin
        waiting <= 1'b0;
        hs_on   <= !ready || !want_low;
        ls_on   <= ready && want_low;
        if (!ready) count <= FirstHigh;
      end else begin
        count <= count - 3'd1;
      end
    end else if (!ready) begin
      if (count == 3'd0) ready <= 1'b1;
      else count <= count - 3'd1;
    end else if (hs_on && want_low) begin
      hs_on   <= 1'b0;
      waiting <= 1'b1;
      count   <= dead_cycles;
    end else if (ls_on && !want_low) begin
      ls_on   <= 1'b0;
      waiting <= 1'b1;
      count   <= dead_cycles;
    end

endmodule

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
    output logic       ready,
    output logic       keep,
    output logic       restore,
    output logic       rx_on
);

  // longest dead time, in cycles less one: the wait after reset release
  localparam logic [6:0] DeadLongest = 7'd7;

  // hs_on holds 8 cycles after each release: the cycle it rises, six counts and the cycle ready rises
  localparam logic [6:0] FirstHigh = 7'd6;

  // restore length, about 1 us at 100 MHz
  localparam int RestoreCycles = 100;
  localparam logic [6:0] RestoreLast = 7'(RestoreCycles - 1);

  // Wait 4 cycles with hs_on high before a restore, counted less one: the output rises for about 15 ns
  // after hs_on, and the restore sets the DC block's nodes against the output at VDDH.
  localparam logic [6:0] HighSettle = 7'd3;

  // two cycles between hs_on and rx_on, either way
  localparam logic [6:0] GapLast = 7'd1;

  logic [1:0] rst_sync;
  logic [1:0] pulse_sync;
  logic [1:0] tx_sync;
  logic       running;
  logic       transmit;
  logic       want_low;
  logic [2:0] dead_cycles;
  logic       waiting;
  logic       first;
  logic [6:0] count;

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

  assign transmit = tx_sync[1];
  assign want_low = transmit & pulse_sync[1];

  // sample the dead-time pins while the synchronised reset holds, so a change in operation is ignored
  always_ff @(posedge clk)
    if (!running) dead_cycles <= dead;

  // The states are exclusive: high, low, dead (waiting), off (in reset: dead with the longest count and
  // first set), restore, gap (waiting with keep) and receive. The controls are the state flip-flops
  // themselves, with no gate after them.
  // In the off state restore alone is high, from reset until the first hs_on: the driver then holds the
  // output at VDDH through its hand-over PMOS, so a long reset cannot leave the output floating below
  // VDDH while the DC block's nodes leak to the top of their swing.
  // Until ready, the first side after a wait is hs_on, whatever tx and pulse say: power-up leaves the
  // output below VL, and an ls_on first would take MN's gate-source voltage past 3.6 V.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hs_on   <= 1'b0;
      ls_on   <= 1'b0;
      keep    <= 1'b0;
      restore <= 1'b1;
      rx_on   <= 1'b0;
      waiting <= 1'b1;
      first   <= 1'b1;
      count   <= DeadLongest;
      ready   <= 1'b0;
    end else if (!running) begin
      hs_on   <= 1'b0;
      ls_on   <= 1'b0;
      keep    <= 1'b0;
      restore <= 1'b1;
      rx_on   <= 1'b0;
      waiting <= 1'b1;
      first   <= 1'b1;
      count   <= DeadLongest;
      ready   <= 1'b0;
    end else if (waiting) begin

      // count the dead time or the gap; a tx change drops ready at once
      if (count != 7'd0) begin
        count <= count - 7'd1;
        if (!transmit) ready <= 1'b0;

      // end the gap in the mode tx asks for now
      end else if (keep) begin
        waiting <= 1'b0;
        ready   <= 1'b1;
        hs_on   <= transmit;
        keep    <= !transmit;
        rx_on   <= !transmit;

      // end the dead time, and the hold of the off state
      end else begin
        waiting <= 1'b0;
        first   <= 1'b0;
        restore <= 1'b0;
        hs_on   <= !(ready && want_low);
        ls_on   <= ready && want_low;
        ready   <= ready && transmit;
        count   <= first ? FirstHigh : HighSettle;
      end

    end else if (restore) begin

      // tx back high: stay on hs_on, the transition has ended
      if (transmit) begin
        restore <= 1'b0;
        keep    <= 1'b0;
        ready   <= 1'b1;

      // restore done: the keeper, already on, holds the output
      end else if (count == 7'd0) begin
        restore <= 1'b0;
        hs_on   <= 1'b0;
        waiting <= 1'b1;
        count   <= GapLast;
      end else begin
        count <= count - 7'd1;
      end

    end else if (rx_on) begin

      // leave receive; pulse is ignored until hs_on is back
      if (transmit) begin
        rx_on   <= 1'b0;
        ready   <= 1'b0;
        waiting <= 1'b1;
        count   <= GapLast;
      end

    end else if (!ready) begin

      // hs_on after a release or a tx change: hold it, then enter the mode tx asks for
      if (count != 7'd0) begin
        count <= count - 7'd1;
      end else if (transmit) begin
        ready <= 1'b1;
      end else begin
        restore <= 1'b1;
        keep    <= 1'b1;
        count   <= RestoreLast;
      end

    // start the restore once hs_on has held a while
    end else if (hs_on && !transmit) begin
      ready <= 1'b0;
      count <= HighSettle;

    // follow pulse
    end else if (hs_on && want_low) begin
      hs_on   <= 1'b0;
      waiting <= 1'b1;
      count   <= 7'(dead_cycles);
    end else if (ls_on && !want_low) begin
      ls_on   <= 1'b0;
      waiting <= 1'b1;
      count   <= 7'(dead_cycles);
      ready   <= transmit;
    end

endmodule

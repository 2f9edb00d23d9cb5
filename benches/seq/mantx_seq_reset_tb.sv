// mantx_seq reset test
`timescale 1ns / 1ps

module mantx_seq_reset_tb;

  localparam realtime Period = 10.0;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'bx;
  logic       pulse = 1'bx;
  logic       tx = 1'bx;
  logic [2:0] dead = 3'bxxx;
  logic       hs_on;
  logic       ls_on;
  logic       ready;
  logic       keep;
  logic       restore;
  logic       rx_on;

  mantx_seq dut (.*);

  int    checks;
  int    unknowns;
  bit    checking;
  string phase = "power-up";

  // clock, held low until started
  always #(Period / 2) clk = clock_on ? ~clk : 1'b0;

  // count the unknown output bits of one check
  function automatic void check();
    int bad = $countbits({hs_on, ls_on, ready, keep, restore, rx_on}, 1'bx, 1'bz);
    checks++;
    unknowns += bad;
    if (bad > 0 && unknowns <= 20)
      $display("seq_reset: FAIL at %0.3f ns (%s): hs_on %b ls_on %b ready %b keep %b restore %b rx_on %b",
               $realtime, phase, hs_on, ls_on, ready, keep, restore, rx_on);
  endfunction

  // check every event once its time step has settled
  always @(clk or rst_n or pulse or tx or dead or hs_on or ls_on or ready or keep or restore or rx_on) begin
    #0.001;
    if (checking) check();
  end

  // check each rising edge too, in case nothing else moves
  always @(posedge clk) begin
    #2.0;
    if (checking) check();
  end

  initial begin
    $display("seq_reset: mantx_seq from power-up, every flip-flop unknown");

    // assert reset with no clock: the outputs must clear at once
    #1.0 rst_n = 1'b0;
    checking = 1'b1;
    phase = "reset, no clock";
    #10.0;

    // clock under reset with unknown inputs
    phase = "reset, inputs unknown";
    clock_on = 1'b1;
    repeat (5) @(posedge clk);

    // settle the inputs, then release
    phase = "release";
    #3.0;
    dead = 3'd2;
    pulse = 1'b0;
    tx = 1'b1;
    repeat (3) @(posedge clk);
    #4.0 rst_n = 1'b1;

    // run a few transmit pulses
    phase = "running";
    repeat (12) @(posedge clk);
    repeat (3) begin
      #2.5 pulse = 1'b1;
      repeat (6) @(posedge clk);
      #2.5 pulse = 1'b0;
      repeat (6) @(posedge clk);
    end

    // a reset of 1 ns in the middle of a pulse, with the inputs unknown again
    phase = "short reset";
    #2.5 pulse = 1'b1;
    repeat (8) @(posedge clk);
    #6.0 rst_n = 1'b0;
    pulse = 1'bx;
    tx = 1'bx;
    #1.0 rst_n = 1'b1;
    phase = "after the short reset";
    pulse = 1'b0;
    tx = 1'b0;
    repeat (16) @(posedge clk);

    // into receive: the first hs_on, the restore, the gap and rx_on
    phase = "receive";
    repeat (120) @(posedge clk);

    // a reset of 1 ns in mid-restore, with the inputs unknown again
    phase = "reset in the restore";
    #2.5 tx = 1'b1;
    repeat (20) @(posedge clk);
    #2.5 tx = 1'b0;
    repeat (50) @(posedge clk);
    #6.0 rst_n = 1'b0;
    pulse = 1'bx;
    tx = 1'bx;
    #1.0 rst_n = 1'b1;
    phase = "after the reset in the restore";
    pulse = 1'b1;
    tx = 1'b0;
    repeat (140) @(posedge clk);

    // a reset of 1 ns in receive, then back to transmit
    phase = "reset in receive";
    #6.0 rst_n = 1'b0;
    pulse = 1'bx;
    tx = 1'bx;
    #1.0 rst_n = 1'b1;
    phase = "after the reset in receive";
    pulse = 1'b0;
    tx = 1'b1;
    repeat (30) @(posedge clk);

    $display("seq_reset: %0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

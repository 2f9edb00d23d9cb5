// mantx_beam reset test
`timescale 1ns / 1ps

module mantx_beam_reset_tb;

  localparam int N = 4;
  localparam realtime Period = 10.0;

  logic           clk = 1'b0;
  logic           clock_on = 1'b0;
  logic           rst_n = 1'bx;
  logic           tx = 1'bx;
  logic           fire = 1'bx;
  logic [5:0]     count = 'x;
  logic [5:0]     half = 'x;
  logic [6*N-1:0] delay = 'x;
  logic [2:0]     dead = 'x;
  logic [N-1:0]   hs_on;
  logic [N-1:0]   ls_on;
  logic [N-1:0]   keep;
  logic [N-1:0]   restore;
  logic [N-1:0]   rx_on;
  logic           ready;

  mantx_beam #(.N(N)) dut (.*);

  int    checks;
  int    unknowns;
  bit    checking;
  string phase = "power-up";

  // clock, held low until started
  always #(Period / 2) clk = clock_on ? ~clk : 1'b0;

  // count the unknown output bits of one check
  function automatic void check();
    int bad = $countbits({hs_on, ls_on, keep, restore, rx_on, ready}, 1'bx, 1'bz);
    checks++;
    unknowns += bad;
    if (bad > 0 && unknowns <= 20)
      $display("beam_reset: FAIL at %0.3f ns (%s): hs_on %b ls_on %b keep %b restore %b rx_on %b ready %b",
               $realtime, phase, hs_on, ls_on, keep, restore, rx_on, ready);
  endfunction

  // check every event once its time step has settled
  always @(clk or rst_n or tx or fire or count or half or delay or dead or hs_on or ls_on or keep or
           restore or rx_on or ready) begin
    #0.001;
    if (checking) check();
  end

  // check each rising edge too, in case nothing else moves
  always @(posedge clk) begin
    #2.0;
    if (checking) check();
  end

  // wait for ready, at most 200 cycles; a test that cannot go on prints no figure
  task automatic wait_ready();
    for (int edges = 0; ready !== 1'b1; edges++) begin
      if (edges == 200) begin
        $display("beam_reset: ready still %b 200 cycles on (%s); stopped", ready, phase);
        $finish;
      end
      @(posedge clk);
    end
  endtask

  // fire once, held three cycles
  task automatic fire_burst();
    #2.5 fire = 1'b1;
    repeat (3) @(posedge clk);
    #2.5 fire = 1'b0;
  endtask

  initial begin
    $display("beam_reset: mantx_beam (N = %0d) from power-up, every flip-flop and input unknown", N);

    // assert reset with no clock: the outputs must clear at once
    #1.0 rst_n = 1'b0;
    checking = 1'b1;
    phase = "reset, no clock";
    #10.0;

    // clock under reset with unknown inputs
    phase = "reset, inputs unknown";
    clock_on = 1'b1;
    repeat (5) @(posedge clk);

    // release with the inputs still unknown
    phase = "released, inputs unknown";
    #4.0 rst_n = 1'b1;
    repeat (6) @(posedge clk);

    // settle the inputs under a second reset, then release
    phase = "release";
    #3.0 rst_n = 1'b0;
    dead = 3'd1;
    fire = 1'b0;
    tx = 1'b1;
    count = 6'd3;
    half = 6'd6;
    delay = {6'd3, 6'd2, 6'd1, 6'd0};
    repeat (3) @(posedge clk);
    #4.0 rst_n = 1'b1;

    // run a burst to its end
    phase = "running";
    wait_ready();
    fire_burst();
    repeat (60) @(posedge clk);

    // a reset of 1 ns in mid-burst, with the inputs unknown again
    phase = "short reset";
    wait_ready();
    fire_burst();
    repeat (10) @(posedge clk);
    #6.0 rst_n = 1'b0;
    tx = 1'bx;
    fire = 1'bx;
    count = 'x;
    half = 'x;
    delay = 'x;
    #1.0 rst_n = 1'b1;
    phase = "after the short reset";
    repeat (4) @(posedge clk);
    #2.5 fire = 1'b0;
    tx = 1'b1;
    count = 6'd2;
    half = 6'd4;
    delay = '0;
    wait_ready();
    fire_burst();
    repeat (40) @(posedge clk);

    // into receive and a burst there
    phase = "receive";
    #2.5 tx = 1'b0;
    repeat (4) @(posedge clk);
    wait_ready();
    fire_burst();
    repeat (40) @(posedge clk);

    // a reset of 1 ns in mid-restore, with the inputs unknown again
    phase = "reset in the restore";
    #2.5 tx = 1'b1;
    repeat (4) @(posedge clk);
    wait_ready();
    #2.5 tx = 1'b0;
    repeat (60) @(posedge clk);
    #6.0 rst_n = 1'b0;
    tx = 1'bx;
    fire = 1'bx;
    #1.0 rst_n = 1'b1;
    phase = "after the reset in the restore";
    repeat (4) @(posedge clk);
    #2.5 fire = 1'b0;
    tx = 1'b0;
    wait_ready();
    repeat (10) @(posedge clk);

    $display("beam_reset: %0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

// mantx_seq self-checking bench
`timescale 1ns / 1ps

module mantx_seq_tb;

  localparam realtime Period = 10.0;
  localparam int LongestDead = 8;
  localparam int Seed = 1801;
  localparam int RandomSteps = 20000;
  localparam int ReportLimit = 20;
  localparam realtime Never = 1.0e12;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       pulse = 1'b0;
  logic       tx = 1'b0;
  logic [2:0] dead = 3'd0;
  logic       hs_on;
  logic       ls_on;
  logic       ready;

  mantx_seq dut (.*);

  logic       model_hs;
  logic       model_ls;
  logic       model_ready;

  mantx_seq_model model (.clk, .rst_n, .pulse, .tx, .dead, .hs_on(model_hs), .ls_on(model_ls),
                         .ready(model_ready));

  int    checks;
  int    failures;
  bit    checking;
  string group = "power-up";
  int    seed = Seed;
  real   phase;
  int    action;

  // clock, rising edges at 5 ns + k * 10 ns
  always #(Period / 2) clk = ~clk;

  typedef enum {BothHigh, ShortPulse, HoldOff, Gap, First, Model, Coverage} kind_t;

  int failed[Coverage+1];

  // count one check, report the first failures
  function automatic void check(kind_t kind, bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      failed[kind]++;
      if (failures <= ReportLimit)
        $display("seq_bench: FAIL at %0.3f ns (%s): %s", $realtime, group, what);
    end
  endfunction

  // follow the release of reset and the dead time in force (rules 4 and 6)
  realtime hold_until = Never;
  bit      first_owed;
  bit      first_high;
  int      edges_released;
  int      dead_in_force = LongestDead;

  always @(negedge rst_n) begin
    hold_until = Never;
    edges_released = 0;
    first_owed = 1'b1;
    first_high = 1'b0;
  end

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      edges_released++;
      if (edges_released <= 2) dead_in_force = int'(dead) + 1;
      if (edges_released == 2) hold_until = $realtime + LongestDead * Period;
    end

  // judge each edge of a control: width of the pulse it ends, gap from the other's fall, hold-off, and
  // after each release hs_on first for 8 cycles (design review W1)
  bit      after_first;
  int      firsts_seen;
  int      firsts_then_low;
  realtime rise_time[2];
  realtime fall_time[2] = '{-1.0, -1.0};
  realtime gap_owed[2];
  logic    was[2] = '{1'bx, 1'bx};
  int      gaps_seen[2][1:LongestDead];
  int      pulses_cut;

  task automatic control_edge(int side, logic now);
    int other = 1 - side;
    string name = side == 0 ? "hs_on" : "ls_on";
    realtime gap;

    if (checking && was[side] === 1'b0 && now === 1'b1) begin
      check(HoldOff, $realtime >= hold_until,
            $sformatf("%s rose %0.1f ns before 8 cycles after the synchronised release", name,
                      hold_until - $realtime));
      if (fall_time[other] >= 0.0) begin
        gap = $realtime - fall_time[other];
        check(Gap, gap >= gap_owed[other] - 0.001,
              $sformatf("%s rose %0.1f ns after the other control fell; %0.1f ns owed", name, gap,
                        gap_owed[other]));
        gaps_seen[other][int'(gap_owed[other] / Period)]++;
      end
      if (first_owed) begin
        check(First, side == 0, "ls_on rose first after a reset release");
        first_high = side == 0;
        first_owed = 1'b0;
      end else if (side == 1 && after_first) firsts_then_low++;
      after_first = 1'b0;
      rise_time[side] = $realtime;
    end

    if (checking && was[side] === 1'b1 && now === 1'b0) begin
      if (rst_n === 1'b0) pulses_cut++;
      else begin
        check(ShortPulse, $realtime - rise_time[side] >= Period - 0.001,
              $sformatf("%s pulse of %0.1f ns, under one cycle", name, $realtime - rise_time[side]));
        if (side == 0 && first_high) begin
          check(First, $realtime - rise_time[side] >= 8 * Period - 0.001,
                $sformatf("first hs_on after a release lasted %0.1f ns, under 8 cycles",
                          $realtime - rise_time[side]));
          firsts_seen++;
          after_first = 1'b1;
        end
      end
      if (side == 0) first_high = 1'b0;
      fall_time[side] = $realtime;
      gap_owed[side] = (rst_n === 1'b0 ? LongestDead : dead_in_force) * Period;
    end

    was[side] = now;
  endtask

  always @(hs_on) control_edge(0, hs_on);
  always @(ls_on) control_edge(1, ls_on);

  // never both high, even between two updates of one time step
  always @(hs_on or ls_on)
    if (checking) check(BothHigh, !(hs_on === 1'b1 && ls_on === 1'b1), "hs_on and ls_on both high");

  // judge every event once its time step has settled: 1 ps on, where no stimulus falls
  always @(clk or rst_n or pulse or tx or dead or hs_on or ls_on or ready) begin
    #0.001;
    if (checking) begin
      check(BothHigh, !(hs_on === 1'b1 && ls_on === 1'b1), "hs_on and ls_on both high");
      check(HoldOff, $realtime >= hold_until || (hs_on === 1'b0 && ls_on === 1'b0),
            "a control high before 8 cycles after the synchronised release");
      check(First, ls_on !== 1'b1 || ready === 1'b1, "ls_on high before ready");
      check(Model, hs_on === model_hs && ls_on === model_ls && ready === model_ready,
            $sformatf("hs_on %b ls_on %b ready %b, model %b %b %b", hs_on, ls_on, ready, model_hs,
                      model_ls, model_ready));
    end
  end

  // wait n rising edges, then phase ns
  task automatic after(int n, realtime phase);
    repeat (n) @(posedge clk);
    #(phase);
  endtask

  // hold reset over three edges with a new dead setting, then release
  task automatic restart(logic [2:0] setting);
    after(1, 3.0);
    rst_n = 1'b0;
    dead = setting;
    after(3, 3.0);
    rst_n = 1'b1;
  endtask

  // pull rst_n low for width ns from now
  task automatic short_reset(realtime width);
    rst_n = 1'b0;
    #(width);
    rst_n = 1'b1;
  endtask

  // wait out the longest dead time and the synchronisers
  task automatic settle();
    after(LongestDead + 5, 2.5);
  endtask

  function automatic int pick(int n);
    return $unsigned($random(seed)) % n;
  endfunction

  // move a length so that an edge it ends does not fall on a clock edge
  function automatic realtime off_edge(realtime phase, realtime length);
    realtime end_phase = phase + length;
    while (end_phase >= Period) end_phase -= Period;
    return (end_phase < 0.01 || end_phase > Period - 0.01) ? length + 0.25 : length;
  endfunction

  function automatic void progress();
    $display("seq_bench: %s: %0d checks, %0d failures so far", group, checks, failures);
  endfunction

  // pulse trains, runts and dead pins moved in operation, at one dead setting
  task automatic train(logic [2:0] setting);
    restart(setting);
    settle();
    tx = 1'b1;

    // pulses of 1 to 4 cycles with gaps of 1 to 4
    for (int high = 1; high <= 4; high++)
      for (int low = 1; low <= 4; low++) begin
        pulse = 1'b1;
        after(high, 2.5);
        pulse = 1'b0;
        after(low, 2.5);
      end
    settle();

    // a 3 ns runt between two edges, then one across an edge
    pulse = 1'b1;
    #3.0;
    pulse = 1'b0;
    after(1, 8.5);
    pulse = 1'b1;
    #3.0;
    pulse = 1'b0;
    settle();

    // dead pins moved while running are ignored
    pulse = 1'b1;
    dead = ~setting;
    settle();
    pulse = 1'b0;
    settle();
    dead = setting;
  endtask

  // hs on, tx high, pulse low; then one short reset at a state and phase
  task automatic reset_at(logic [2:0] setting, int state, realtime phase, realtime width);
    case (state)
      // hs_on high
      0: after(1, phase);

      // ls_on high
      1: begin
        pulse = 1'b1;
        after(LongestDead + 4, phase);
      end

      // dead time after hs_on fell
      2: begin
        after(1, 2.5);
        pulse = 1'b1;
        after(3, phase);
      end

      // dead time after ls_on fell
      default: begin
        pulse = 1'b1;
        after(LongestDead + 4, 2.5);
        pulse = 1'b0;
        after(3, phase);
      end
    endcase

    dead = setting;
    short_reset(width);
    pulse = 1'b0;
    settle();
  endtask

  // from ls on, tx falls, then rises again after some cycles
  task automatic mode_change(int cycles);
    pulse = 1'b1;
    settle();
    tx = 1'b0;
    after(cycles, 4.5);
    tx = 1'b1;
    settle();
    pulse = 1'b0;
    settle();
  endtask

  initial begin
    $display("seq_bench: mantx_seq against its reference model, seed %0d", Seed);

    // reset from power-up
    #1.0 rst_n = 1'b0;
    checking = 1'b1;

    group = "pulse trains";
    for (int d = 0; d < 8; d++) train(d[2:0]);
    progress();

    // Assert reset on a clock edge and at 0.5 ns steps between; a release on an edge is left out, as its
    // outcome in zero-delay simulation is the simulator's order of events.
    group = "resets of 1 and 2 ns";
    for (int d = 0; d < 8; d++) begin
      restart(3'(7 - d));
      settle();
      tx = 1'b1;
      settle();
      for (int width = 1; width <= 2; width++)
        for (int state = 0; state < 4; state++)
          for (int step = 0; step <= 10; step++)
            reset_at(d[2:0], state, step == 0 ? 0.0 : step - 0.5, width);
    end
    progress();

    // release reset into a transmit pulse: hs_on must still come first
    group = "release with tx and pulse high";
    for (int d = 0; d < 8; d++) begin
      tx = 1'b1;
      pulse = 1'b1;
      restart(d[2:0]);
      settle();
      settle();
      pulse = 1'b0;
      settle();
    end
    progress();

    group = "mode changes in mid-pulse";
    for (int d = 0; d < 8; d++) begin
      restart(d[2:0]);
      settle();
      tx = 1'b1;
      for (int cycles = 1; cycles <= d + 3; cycles++) mode_change(cycles);
    end
    progress();

    group = "random";
    restart(3'd0);
    for (int step = 0; step < RandomSteps; step++) begin
      phase = 0.5 + pick(19) * 0.5;
      action = pick(100);

      after(1 + pick(12), phase);
      if (action < 55) pulse = ~pulse;
      else if (action < 75) tx = ~tx;
      else if (action < 83) dead = 3'(pick(8));
      else if (action < 93) begin
        dead = 3'(pick(8));
        short_reset(off_edge(phase, 0.5 + pick(60) * 0.5));
      end else begin
        pulse = ~pulse;
        #(off_edge(phase, 0.5 + pick(19) * 0.5));
        pulse = ~pulse;
      end
    end
    settle();
    progress();

    // every dead time and the reset-cut pulses were exercised
    group = "coverage";
    for (int cycles = 1; cycles <= LongestDead; cycles++)
      check(Coverage, gaps_seen[0][cycles] > 0 && gaps_seen[1][cycles] > 0,
            $sformatf("no gap of %0d cycles checked in both directions", cycles));
    check(Coverage, pulses_cut > 0, "no control pulse cut by reset");
    check(Coverage, firsts_then_low > 0, "no first hs_on after a release was followed by ls_on");
    $display("seq_bench: first hs_on pulses after a release: %0d, %0d of them followed by ls_on",
             firsts_seen, firsts_then_low);
    $display("seq_bench: gaps checked, hs to ls, by cycles owed: %0d %0d %0d %0d %0d %0d %0d %0d",
             gaps_seen[0][1], gaps_seen[0][2], gaps_seen[0][3], gaps_seen[0][4],
             gaps_seen[0][5], gaps_seen[0][6], gaps_seen[0][7], gaps_seen[0][8]);
    $display("seq_bench: gaps checked, ls to hs, by cycles owed: %0d %0d %0d %0d %0d %0d %0d %0d",
             gaps_seen[1][1], gaps_seen[1][2], gaps_seen[1][3], gaps_seen[1][4],
             gaps_seen[1][5], gaps_seen[1][6], gaps_seen[1][7], gaps_seen[1][8]);
    $display("seq_bench: control pulses cut by reset: %0d", pulses_cut);

    $display("seq_bench: failures by check: both high %0d, short pulse %0d, hold-off %0d, gap %0d, first %0d, model %0d, coverage %0d",
             failed[BothHigh], failed[ShortPulse], failed[HoldOff], failed[Gap], failed[First], failed[Model],
             failed[Coverage]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// mantx_seq self-checking bench
`timescale 1ns / 1ps

module mantx_seq_tb;

  localparam realtime Period = 10.0;
  localparam int LongestDead = 8;
  localparam int RestoreCycles = 100;
  localparam int GapCycles = 2;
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
  logic       keep;
  logic       restore;
  logic       rx_on;

  mantx_seq dut (.*);

  logic       model_hs;
  logic       model_ls;
  logic       model_ready;
  logic       model_keep;
  logic       model_restore;
  logic       model_rx;

  mantx_seq_model model (.clk, .rst_n, .pulse, .tx, .dead, .hs_on(model_hs), .ls_on(model_ls),
                         .ready(model_ready), .keep(model_keep), .restore(model_restore),
                         .rx_on(model_rx));

  int    checks;
  int    failures;
  bit    checking;
  string group = "power-up";
  int    seed = Seed;
  real   phase;
  int    action;

  // clock, rising edges at 5 ns + k * 10 ns
  always #(Period / 2) clk = ~clk;

  typedef enum {BothHigh, ShortPulse, HoldOff, Gap, First, Model, Exclusive, Receive, Ready, Coverage}
      kind_t;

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

  // these pairs never move on one edge, so judge them between two updates of one time step too
  always @(hs_on or ls_on or keep or rx_on)
    if (checking) begin
      check(BothHigh, !(hs_on === 1'b1 && ls_on === 1'b1), "hs_on and ls_on both high");
      check(Exclusive, !(rx_on === 1'b1 && (hs_on === 1'b1 || ls_on === 1'b1)),
            "rx_on high with hs_on or ls_on");
      check(Exclusive, !(keep === 1'b1 && ls_on === 1'b1), "keep high with ls_on");
    end

  // Sort the sequencer's state as it stood before an edge, to count where tx changes and resets
  // landed.
  typedef enum {HighReady, HighFirst, HighAfterChange, LowSide, DeadAfterHigh, DeadAfterLow, Hold,
                Restoring, GapToReceive, GapToTransmit, Receiving} state_t;

  bit gap_to_receive;

  function automatic state_t state_now();
    if (restore === 1'b1 && keep === 1'b1) return Restoring;
    if (rx_on === 1'b1) return Receiving;
    if (keep === 1'b1) return gap_to_receive ? GapToReceive : GapToTransmit;
    if (ls_on === 1'b1) return LowSide;
    if (hs_on === 1'b1) return ready === 1'b1 ? HighReady : first_high ? HighFirst : HighAfterChange;
    if (first_owed) return Hold;
    return fall_time[0] > fall_time[1] ? DeadAfterHigh : DeadAfterLow;
  endfunction

  function automatic string state_name(state_t state);
    case (state)
      HighReady:       return "hs_on, ready";
      HighFirst:       return "first hs_on";
      HighAfterChange: return "hs_on after a tx change";
      LowSide:         return "ls_on";
      DeadAfterHigh:   return "dead after hs_on";
      DeadAfterLow:    return "dead after ls_on";
      Hold:            return "hold after release";
      Restoring:       return "restore";
      GapToReceive:    return "gap to receive";
      GapToTransmit:   return "gap to transmit";
      default:         return "receive";
    endcase
  endfunction

  // tx at each edge, newest first: the sequencer acts at an edge on tx as it was two edges before
  logic [3:0] tx_history;
  realtime    edge_at = -1.0;

  always @(posedge clk) begin
    tx_history = {tx_history[2:0], tx};
    edge_at = $realtime;
  end

  // count where each reset lands
  state_t last_state = Hold;
  int     resets_in[Receiving+1];

  always @(negedge rst_n)
    if (checking) resets_in[last_state]++;

  // Judge each clocked change of the controls by the receive rules: restore and keep rise together with
  // hs_on already high; restore holds 100 cycles and falls with hs_on, or falls early with keep when tx
  // rises; each gap lasts two cycles and ends in rx_on, or in hs_on with keep falling; ready rises at
  // each of those ends and falls only on a tx change.
  logic [5:0] last = '0;
  realtime    judged_at = -1.0;
  realtime    restore_rose;
  realtime    gap_began;
  int         tx_falls_in[Receiving+1];
  int         tx_rises_in[Receiving+1];
  int         restores_done;
  int         restores_cut;
  int         gaps_turned[2];
  int         receives_left;

  function automatic bit near(realtime a, realtime b);
    return a > b - 0.001 && a < b + 0.001;
  endfunction

  task automatic judge_change();
    logic [5:0] now = {hs_on, ls_on, keep, restore, rx_on, ready};
    bit         clocked = $realtime - edge_at < 0.0015;
    bit         acting = edges_released >= 3;
    bit         tx_fell;
    bit         tx_rose;
    realtime    held;

    if ($realtime == judged_at) return;
    judged_at = $realtime;

    // outputs move only on a clock edge or at reset
    if (rst_n === 1'b1 && !clocked) check(Receive, now === last, "a control moved between clock edges");

    if (rst_n === 1'b1 && clocked && acting) begin
      tx_fell = tx_history[3] === 1'b1 && tx_history[2] === 1'b0;
      tx_rose = tx_history[3] === 1'b0 && tx_history[2] === 1'b1;
      if (tx_fell) tx_falls_in[last_state]++;
      if (tx_rose) tx_rises_in[last_state]++;

      // ready falls on each tx change and on nothing else
      if (last[0] && (tx_fell || tx_rose))
        check(Ready, ready === 1'b0, "ready still high on the edge that acts on a tx change");
      if (last[0] && ready === 1'b0)
        check(Ready, tx_fell || tx_rose, "ready fell with no tx change");

      // restore and keep rise together, hs_on already high
      if (!last[2] && restore === 1'b1 && keep === 1'b1) begin
        check(Receive, !last[3] && keep === 1'b1 && last[5] && hs_on === 1'b1 && ready === 1'b0,
              $sformatf("restore rose with keep %b->%b, hs_on %b->%b, ready %b", last[3], keep, last[5],
                        hs_on, ready));
        restore_rose = $realtime;
      end
      if (!last[3] && keep === 1'b1) check(Receive, restore === 1'b1, "keep rose without restore");

      // the park ends as the first hs_on after a release rises
      if (last[2] && !last[3] && restore === 1'b0)
        check(Receive, hs_on === 1'b1 && first_high && !last[5] && keep === 1'b0,
              $sformatf("restore without keep (the park) fell with hs_on %b, keep %b, first %b", hs_on, keep,
                        first_high));

      // restore ends after 100 cycles with hs_on, or with keep when tx rises
      if (last[2] && last[3] && restore === 1'b0) begin
        held = $realtime - restore_rose;
        if (hs_on === 1'b0) begin
          check(Receive, keep === 1'b1 && near(held, RestoreCycles * Period),
                $sformatf("restore ended with hs_on after %0.1f ns, keep %b; %0d cycles owed", held,
                          keep, RestoreCycles));
          restores_done++;
          gap_began = $realtime;
          gap_to_receive = 1'b1;
        end else begin
          check(Receive, keep === 1'b0 && ready === 1'b1 && tx_rose,
                $sformatf("restore dropped with hs_on high: keep %b, ready %b, tx rose %b", keep, ready,
                          tx_rose));
          restores_cut++;
        end
      end

      // rx_on falls into a gap, only when tx rises
      if (last[1] && rx_on === 1'b0) begin
        check(Receive, keep === 1'b1 && hs_on === 1'b0 && tx_rose,
              $sformatf("rx_on fell with keep %b, hs_on %b, tx rose %b", keep, hs_on, tx_rose));
        receives_left++;
        gap_began = $realtime;
        gap_to_receive = 1'b0;
      end

      // a gap ends two cycles on, in rx_on or in hs_on with keep falling
      if (last[3] && !last[2] && !last[1] && (rx_on === 1'b1 || hs_on === 1'b1)) begin
        check(Receive, near($realtime - gap_began, GapCycles * Period),
              $sformatf("gap of %0.1f ns; %0d cycles owed", $realtime - gap_began, GapCycles));
        check(Receive, ready === 1'b1, "ready still low at the end of a gap");
        check(Receive, rx_on === 1'b1 ? keep === 1'b1 && hs_on === 1'b0 : keep === 1'b0,
              $sformatf("gap ended with rx_on %b, hs_on %b, keep %b", rx_on, hs_on, keep));
        if (gap_to_receive != rx_on) gaps_turned[rx_on]++;
      end

      // keep falls at a gap's end or with restore
      if (last[3] && keep === 1'b0)
        check(Receive, hs_on === 1'b1 && (!last[5] || last[2]), "keep fell outside a gap's end or a restore");
    end

    last = now;
    last_state = state_now();
  endtask

  // judge every event once its time step has settled: 1 ps on, where no stimulus falls
  always @(clk or rst_n or pulse or tx or dead or hs_on or ls_on or ready or keep or restore or rx_on) begin
    #0.001;
    if (checking) begin
      check(BothHigh, !(hs_on === 1'b1 && ls_on === 1'b1), "hs_on and ls_on both high");
      check(Exclusive, rx_on !== 1'b1 || (hs_on === 1'b0 && ls_on === 1'b0), "rx_on high with hs_on or ls_on");
      check(Exclusive, keep !== 1'b1 || ls_on === 1'b0, "keep high with ls_on");
      check(Exclusive, restore !== 1'b1 || (hs_on === 1'b1 && keep === 1'b1) ||
                       (first_owed && {hs_on, ls_on, keep, rx_on} === 4'b0000),
            "restore high without hs_on and keep, outside the park that lasts until the first hs_on");
      check(Exclusive, rx_on !== 1'b1 || keep === 1'b1, "rx_on high without keep");
      check(HoldOff, $realtime >= hold_until || {hs_on, ls_on, keep, restore, rx_on} === 5'b00010,
            "a control other than restore (the park) high before 8 cycles after the synchronised release");
      check(First, ls_on !== 1'b1 || ready === 1'b1, "ls_on high before ready");
      check(Ready, ready !== 1'b1 || keep !== 1'b1 || rx_on === 1'b1, "ready high in a restore or a gap");
      check(Ready, rx_on !== 1'b1 || ready === 1'b1, "rx_on high without ready");
      check(Model, {hs_on, ls_on, ready, keep, restore, rx_on} ===
                   {model_hs, model_ls, model_ready, model_keep, model_restore, model_rx},
            $sformatf("hs_on %b ls_on %b ready %b keep %b restore %b rx_on %b, model %b %b %b %b %b %b",
                      hs_on, ls_on, ready, keep, restore, rx_on, model_hs, model_ls, model_ready,
                      model_keep, model_restore, model_rx));
      judge_change();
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

  // wait at most 1000 edges for ready, then two more edges
  task automatic wait_ready();
    int edges = 0;
    while (ready !== 1'b1 && edges < 1000) begin
      @(posedge clk);
      edges++;
    end
    check(Ready, ready === 1'b1, "ready still low 1000 cycles on");
    after(2, 2.5);
  endtask

  // set tx, then wait until the sequencer has settled in that mode
  task automatic enter(bit mode);
    tx = mode;
    after(4, 2.5);
    wait_ready();
  endtask

  // skip n whole cycles from 2.5 ns past an edge
  task automatic skip(int n);
    if (n > 0) after(n, 2.5);
  endtask

  // count every move of a control and every pulse edge in receive
  int control_moves;
  int pulses_in_receive;

  always @(hs_on or ls_on or keep or restore or rx_on or ready) control_moves++;
  always @(pulse) if (rx_on === 1'b1) pulses_in_receive++;

  // tx falls k cycles after a pulse edge, so the sequencer meets it in hs_on, ls_on or a dead time
  task automatic fall_near_pulse(bit rising, int k);
    enter(1'b1);
    pulse = !rising;
    settle();
    pulse = rising;
    skip(k);
    enter(1'b0);
    pulse = 1'b0;
  endtask

  // tx falls k cycles after the release: in the hold, the first hs_on or after it
  task automatic fall_after_release(logic [2:0] setting, int k);
    tx = 1'b1;
    restart(setting);
    if (k > 0) after(k, 3.0);
    tx = 1'b0;
    after(4, 2.5);
    wait_ready();
  endtask

  // tx rises k cycles after a release in receive: in the hold, the first hs_on or the restore
  task automatic rise_after_release(logic [2:0] setting, int k);
    tx = 1'b0;
    restart(setting);
    if (k > 0) after(k, 3.0);
    tx = 1'b1;
    after(4, 2.5);
    wait_ready();
  endtask

  // from hs_on in transmit tx falls, then rises j cycles later: in the restore, a gap or receive
  task automatic rise_after_fall(int j);
    enter(1'b1);
    tx = 1'b0;
    skip(j);
    enter(1'b1);
  endtask

  // from receive tx rises, then falls m cycles later: in the gap or just after hs_on returns
  task automatic fall_after_rise(int m);
    enter(1'b0);
    tx = 1'b1;
    skip(m);
    enter(1'b0);
  endtask

  // from ls_on tx falls, rises a cycles later and falls again b cycles after that
  task automatic fall_twice(int a, int b);
    enter(1'b1);
    pulse = 1'b1;
    settle();
    tx = 1'b0;
    skip(a);
    tx = 1'b1;
    skip(b);
    enter(1'b0);
    pulse = 1'b0;
  endtask

  // Reach a point of the receive sequence, then reset for width ns at phase ns past an edge. Points 0
  // to 5 count from the edge that acts on tx falling: restore start, middle and last cycle, both gap
  // cycles, receive. Points 6 and 7 are the gap cycles after tx rises.
  task automatic reset_in(int point, logic [2:0] setting, realtime phase, realtime width);
    int offsets[6] = '{0, 50, RestoreCycles - 1, RestoreCycles, RestoreCycles + 1, RestoreCycles + 10};

    enter(point < 6);
    tx = point >= 6;
    after(3 + (point < 6 ? offsets[point] : point - 6), phase);
    dead = setting;
    short_reset(width);
    after(1, 2.5);
    wait_ready();
  endtask

  // pulse trains and runts in receive move nothing; leave receive with pulse high
  task automatic pulse_in_receive();
    int moves_before;

    enter(1'b0);
    moves_before = control_moves;
    for (int high = 1; high <= 4; high++)
      for (int low = 1; low <= 4; low++) begin
        pulse = 1'b1;
        after(high, 2.5);
        pulse = 1'b0;
        after(low, 2.5);
      end
    pulse = 1'b1;
    #3.0;
    pulse = 1'b0;
    after(1, 8.5);
    pulse = 1'b1;
    settle();
    check(Receive, control_moves == moves_before, "a control moved in receive under pulse");
    enter(1'b1);
    pulse = 1'b0;
    settle();
  endtask

  // the states where tx must have fallen, risen and reset must have landed
  state_t fall_owed[8] = '{HighReady, HighFirst, HighAfterChange, LowSide, DeadAfterHigh, DeadAfterLow,
                           Hold, GapToTransmit};
  state_t rise_owed[5] = '{Hold, HighFirst, Restoring, GapToReceive, Receiving};
  state_t reset_owed[4] = '{Restoring, GapToReceive, GapToTransmit, Receiving};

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

    // release in receive, with pulse low and high: the first hs_on, then the restore and receive
    group = "release into receive";
    for (int d = 0; d < 8; d++) begin
      tx = 1'b0;
      pulse = d[0];
      restart(d[2:0]);
      wait_ready();
      pulse = 1'b0;
    end
    progress();

    group = "tx falling in each state";
    for (int d = 0; d < 8; d += 7) begin
      restart(3'(d));
      for (int k = 0; k <= d + 4; k++) begin
        fall_near_pulse(1'b1, k);
        fall_near_pulse(1'b0, k);
      end
      for (int k = 0; k <= 20; k++) fall_after_release(3'(d), k);
      for (int a = 1; a <= d + 2; a++)
        for (int b = 1; b <= d + 3; b++) fall_twice(a, b);
      for (int m = 1; m <= 4; m++) fall_after_rise(m);
    end
    progress();

    group = "tx rising in each state";
    for (int d = 0; d < 8; d += 7) begin
      for (int k = 0; k <= 24; k++) rise_after_release(3'(d), k);
      for (int j = 1; j <= RestoreCycles + 6; j++) rise_after_fall(j);
    end
    progress();

    group = "resets in the receive sequence";
    for (int d = 0; d < 8; d += 7)
      for (int point = 0; point < 8; point++)
        for (int width = 1; width <= 2; width++)
          for (int step = 0; step <= 10; step++)
            reset_in(point, 3'(d), step == 0 ? 0.0 : step - 0.5, width);
    progress();

    group = "pulses in receive";
    for (int d = 0; d < 8; d += 7) begin
      restart(3'(d));
      pulse_in_receive();
    end
    progress();

    // random moves of every pin; one step in ten waits long enough for a restore to end
    group = "random";
    restart(3'd0);
    for (int step = 0; step < RandomSteps; step++) begin
      phase = 0.5 + pick(19) * 0.5;
      action = pick(100);

      after(pick(10) == 0 ? 80 + pick(60) : 1 + pick(12), phase);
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

    // every dead time, the reset-cut pulses and each part of the receive sequence were exercised
    group = "coverage";
    for (int cycles = 1; cycles <= LongestDead; cycles++)
      check(Coverage, gaps_seen[0][cycles] > 0 && gaps_seen[1][cycles] > 0,
            $sformatf("no gap of %0d cycles checked in both directions", cycles));
    check(Coverage, pulses_cut > 0, "no control pulse cut by reset");
    check(Coverage, firsts_then_low > 0, "no first hs_on after a release was followed by ls_on");
    foreach (fall_owed[i])
      check(Coverage, tx_falls_in[fall_owed[i]] > 0, $sformatf("tx never fell in %s", state_name(fall_owed[i])));
    foreach (rise_owed[i])
      check(Coverage, tx_rises_in[rise_owed[i]] > 0, $sformatf("tx never rose in %s", state_name(rise_owed[i])));
    foreach (reset_owed[i])
      check(Coverage, resets_in[reset_owed[i]] > 0, $sformatf("no reset in %s", state_name(reset_owed[i])));
    check(Coverage, restores_done > 0 && restores_cut > 0, "no restore run to its end, or none cut by tx");
    check(Coverage, gaps_turned[0] > 0 && gaps_turned[1] > 0, "no gap turned back by tx, one way or both");
    check(Coverage, receives_left > 0, "receive never left");
    check(Coverage, pulses_in_receive > 0, "no pulse edge in receive");
    $display("seq_bench: first hs_on pulses after a release: %0d, %0d of them followed by ls_on",
             firsts_seen, firsts_then_low);
    $display("seq_bench: gaps checked, hs to ls, by cycles owed: %0d %0d %0d %0d %0d %0d %0d %0d",
             gaps_seen[0][1], gaps_seen[0][2], gaps_seen[0][3], gaps_seen[0][4],
             gaps_seen[0][5], gaps_seen[0][6], gaps_seen[0][7], gaps_seen[0][8]);
    $display("seq_bench: gaps checked, ls to hs, by cycles owed: %0d %0d %0d %0d %0d %0d %0d %0d",
             gaps_seen[1][1], gaps_seen[1][2], gaps_seen[1][3], gaps_seen[1][4],
             gaps_seen[1][5], gaps_seen[1][6], gaps_seen[1][7], gaps_seen[1][8]);
    $display("seq_bench: control pulses cut by reset: %0d", pulses_cut);
    for (int state = HighReady; state <= Receiving; state++)
      $display("seq_bench: in %s: tx fell %0d, tx rose %0d, resets %0d", state_name(state_t'(state)),
               tx_falls_in[state], tx_rises_in[state], resets_in[state]);
    $display("seq_bench: restores run out %0d, cut by tx %0d; gaps turned back to transmit %0d, to receive %0d; receive left %0d; pulse edges in receive %0d",
             restores_done, restores_cut, gaps_turned[0], gaps_turned[1], receives_left,
             pulses_in_receive);

    $display("seq_bench: failures by check: both high %0d, short pulse %0d, hold-off %0d, gap %0d, first %0d, model %0d, exclusive %0d, receive %0d, ready %0d, coverage %0d",
             failed[BothHigh], failed[ShortPulse], failed[HoldOff], failed[Gap], failed[First], failed[Model],
             failed[Exclusive], failed[Receive], failed[Ready], failed[Coverage]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

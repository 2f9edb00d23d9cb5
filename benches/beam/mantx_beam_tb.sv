// mantx_beam self-checking bench
`timescale 1ns / 1ps

module mantx_beam_tb;

  localparam int N = 4;
  localparam realtime Period = 10.0;
  localparam int Seed = 2207;
  localparam int RandomBursts = 300;
  localparam int RandomSteps = 6000;
  localparam int ReportLimit = 20;

  // the fixed latency, cycles from fire's first sampling edge to ls_on at delay 0 and dead 0, and the
  // edge after reset release on which every mantx_seq raises ready (2 + 8 + 7)
  localparam int FireLatency = 7;
  localparam int ReadyEdge = 17;

  // edges from the one that first samples a tx change to the one where the sequencers act on it: the
  // beamformer's two synchroniser stages, tx_held and the sequencers' two stages; and the gap that a
  // receive-to-transmit change then takes
  localparam int TxToAct = 5;
  localparam int GapCycles = 2;

  logic           clk = 1'b0;
  logic           rst_n;
  logic           tx = 1'b0;
  logic           fire = 1'b0;
  logic [5:0]     count = 6'd1;
  logic [5:0]     half = 6'd10;
  logic [6*N-1:0] delay = '0;
  logic [2:0]     dead = 3'd0;
  logic [N-1:0]   hs_on;
  logic [N-1:0]   ls_on;
  logic [N-1:0]   keep;
  logic [N-1:0]   restore;
  logic [N-1:0]   rx_on;
  logic           ready;

  mantx_beam #(.N(N)) dut (.*);

  logic [N-1:0] model_hs;
  logic [N-1:0] model_ls;
  logic [N-1:0] model_keep;
  logic [N-1:0] model_restore;
  logic [N-1:0] model_rx;
  logic         model_ready;

  mantx_beam_model #(.N(N)) model (.clk, .rst_n, .tx, .fire, .count, .half, .delay, .dead,
                                   .hs_on(model_hs), .ls_on(model_ls), .keep(model_keep),
                                   .restore(model_restore), .rx_on(model_rx), .ready(model_ready));

  int    checks;
  int    failures;
  bit    checking;
  string group = "power-up";
  int    seed = Seed;

  // clock, rising edges at 5 ns + k * 10 ns
  always #(Period / 2) clk = ~clk;

  typedef enum {BothHigh, ShortPulse, First, Model, Schedule, Refusal, Exclusive, Coverage} kind_t;

  int failed[Coverage+1];

  // count one check, report the first failures
  function automatic void check(kind_t kind, bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      failed[kind]++;
      if (failures <= ReportLimit)
        $display("beam_bench: FAIL at %0.3f ns (%s): %s", $realtime, group, what);
    end
  endfunction

  // follow the dead setting in force, sampled by the sequencers up to the synchronised release
  int edges_released;
  int dead_in_force;

  always @(negedge rst_n) edges_released = 0;

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      edges_released++;
      if (edges_released <= 2) dead_in_force = int'(dead);
    end

  // note the edge that first samples each rise of fire; reset clears the synchroniser
  logic    fire_sampled;
  realtime fire_seen_at = -1.0;

  always @(negedge rst_n) fire_sampled = 1'b0;

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      if (fire === 1'b1 && fire_sampled !== 1'b1) fire_seen_at = $realtime;
      fire_sampled = fire;
    end

  // Each taken burst sets what every channel's ls_on must do: its first rise FireLatency + dead +
  // delay cycles after fire's first sampling edge, then count rises 2 * half cycles apart, each held
  // half - (dead + 1) cycles; none in receive, which is the tx passed to the sequencers when the fire
  // was taken.
  bit      live[N];
  int      owed[N];
  int      seen[N];
  realtime first_rise[N];
  realtime spacing;
  realtime width;
  int      bursts_taken;
  int      bursts_cut;
  int      longest_burst;
  int      pulses_scheduled;

  // check each channel's pulse count of the burst that ends
  function automatic void close_bursts();
    for (int k = 0; k < N; k++) begin
      if (live[k])
        check(Schedule, seen[k] == owed[k],
              $sformatf("channel %0d gave %0d ls_on pulses, %0d asked", k, seen[k], owed[k]));
      live[k] = 1'b0;
    end
  endfunction

  // Set up the new burst 2 ps after the model takes it: a last ls_on fall of the burst before may fall
  // on the same edge, and must be judged against that burst.
  always @(model.taken) begin
    #0.002;
    close_bursts();
    bursts_taken++;
    spacing = 2 * int'(half) * Period;
    width = (int'(half) - dead_in_force - 1) * Period;
    for (int k = 0; k < N; k++) begin
      live[k] = 1'b1;
      owed[k] = model.taken_tx ? (count == 6'd0 ? 64 : int'(count)) : 0;
      seen[k] = 0;
      first_rise[k] = fire_seen_at + (FireLatency + dead_in_force + int'(delay[6*k+:6])) * Period;
    end
    if (owed[0] > longest_burst) longest_burst = owed[0];
  end

  // count a burst that reset cuts short, and drop its schedule
  always @(negedge rst_n) begin
    for (int k = 0; k < N; k++) begin
      if (live[k] && seen[k] < owed[k]) begin
        bursts_cut++;
        break;
      end
    end
    for (int k = 0; k < N; k++) live[k] = 1'b0;
  end

  // judge each edge of a control: hs_on first after each reset, no pulse under a cycle unless reset
  // cut it, and ls_on on the burst's schedule
  bit      first_owed[N];
  realtime rise_time[N][2];
  logic    was[N][2];
  int      pulses_cut;

  initial
    for (int k = 0; k < N; k++) begin
      was[k][0] = 1'bx;
      was[k][1] = 1'bx;
    end

  always @(negedge rst_n)
    for (int k = 0; k < N; k++) first_owed[k] = 1'b1;

  task automatic control_edge(int k, int side, logic now);
    string name = $sformatf("%s[%0d]", side == 0 ? "hs_on" : "ls_on", k);
    realtime due;

    if (checking && was[k][side] === 1'b0 && now === 1'b1) begin
      if (first_owed[k]) begin
        check(First, side == 0, $sformatf("%s rose first after a reset", name));
        first_owed[k] = 1'b0;
      end
      if (side == 1) begin
        if (!live[k]) check(Schedule, 1'b0, $sformatf("%s rose outside a burst", name));
        else begin
          due = first_rise[k] + seen[k] * spacing;
          check(Schedule, seen[k] < owed[k], $sformatf("%s pulse %0d, %0d asked", name, seen[k] + 1,
                                                       owed[k]));
          check(Schedule, $realtime > due - 0.001 && $realtime < due + 0.001,
                $sformatf("%s pulse %0d rose %0.1f ns from its time", name, seen[k] + 1,
                          $realtime - due));
          seen[k]++;
          pulses_scheduled++;
        end
      end
      rise_time[k][side] = $realtime;
    end

    if (checking && was[k][side] === 1'b1 && now === 1'b0) begin
      if (rst_n === 1'b0) pulses_cut++;
      else begin
        check(ShortPulse, $realtime - rise_time[k][side] >= Period - 0.001,
              $sformatf("%s pulse of %0.1f ns, under one cycle", name, $realtime - rise_time[k][side]));
        if (side == 1 && live[k])
          check(Schedule, $realtime - rise_time[k][side] > width - 0.001 &&
                          $realtime - rise_time[k][side] < width + 0.001,
                $sformatf("%s pulse of %0.1f ns, %0.1f ns asked", name,
                          $realtime - rise_time[k][side], width));
      end
    end

    was[k][side] = now;
  endtask

  for (genvar k = 0; k < N; k++) begin : monitor
    always @(hs_on[k]) control_edge(k, 0, hs_on[k]);
    always @(ls_on[k]) control_edge(k, 1, ls_on[k]);

    // these pairs never move on one edge, so judge them between two updates of one time step too
    always @(hs_on[k] or ls_on[k] or keep[k] or rx_on[k])
      if (checking) begin
        check(BothHigh, !(hs_on[k] === 1'b1 && ls_on[k] === 1'b1),
              $sformatf("hs_on[%0d] and ls_on[%0d] both high", k, k));
        check(Exclusive, !(rx_on[k] === 1'b1 && (hs_on[k] === 1'b1 || ls_on[k] === 1'b1)),
              $sformatf("rx_on[%0d] high with hs_on or ls_on", k));
        check(Exclusive, !(keep[k] === 1'b1 && ls_on[k] === 1'b1),
              $sformatf("keep[%0d] high with ls_on", k));
      end
  end

  // check one channel's controls against each other once a time step has settled
  function automatic void check_channel(int k);
    check(BothHigh, !(hs_on[k] === 1'b1 && ls_on[k] === 1'b1),
          $sformatf("hs_on[%0d] and ls_on[%0d] both high", k, k));
    check(Exclusive, rx_on[k] !== 1'b1 || (hs_on[k] === 1'b0 && ls_on[k] === 1'b0 && keep[k] === 1'b1),
          $sformatf("rx_on[%0d] high with hs_on %b, ls_on %b, keep %b", k, hs_on[k], ls_on[k], keep[k]));
    check(Exclusive, keep[k] !== 1'b1 || ls_on[k] === 1'b0, $sformatf("keep[%0d] high with ls_on", k));
    // restore alone, with ready low, is the park that holds the output from reset to the first hs_on
    check(Exclusive, restore[k] !== 1'b1 || (hs_on[k] === 1'b1 && keep[k] === 1'b1) ||
                     ({hs_on[k], ls_on[k], keep[k], rx_on[k], ready} === 5'b00000),
          $sformatf("restore[%0d] high with hs_on %b, keep %b", k, hs_on[k], keep[k]));
  endfunction

  // judge every event once its time step has settled: 1 ps on, where no stimulus falls
  always @(clk or rst_n or tx or fire or count or half or delay or dead or hs_on or ls_on or keep or
           restore or rx_on or ready) begin
    #0.001;
    if (checking) begin
      for (int k = 0; k < N; k++) check_channel(k);
      check(Model, {hs_on, ls_on, keep, restore, rx_on, ready} ===
                   {model_hs, model_ls, model_keep, model_restore, model_rx, model_ready},
            $sformatf("hs_on %b ls_on %b keep %b restore %b rx_on %b ready %b, model %b %b %b %b %b %b",
                      hs_on, ls_on, keep, restore, rx_on, ready, model_hs, model_ls, model_keep,
                      model_restore, model_rx, model_ready));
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

  // wait for ready, then to 2.5 ns past the next edge
  task automatic wait_ready();
    int edges = 0;
    while (ready !== 1'b1 && edges < 10000) begin
      @(posedge clk);
      edges++;
    end
    check(Refusal, ready === 1'b1, "ready did not rise within 10000 cycles");
    after(1, 2.5);
  endtask

  function automatic int pick(int n);
    return $unsigned($random(seed)) % n;
  endfunction

  // set the burst's pins; delays of channels 0 to N-1
  task automatic configure(int pulses, int half_cycles, int d0, int d1, int d2, int d3);
    count = 6'(pulses);
    half = 6'(half_cycles);
    delay = {6'(d3), 6'(d2), 6'(d1), 6'(d0)};
  endtask

  // reasons for a refused fire
  typedef enum {Taken, HalfShort, NotReady, InBurst, OnRelease, HeldOver, TxChange} reason_t;

  int refused[TxChange+1];

  function automatic string reason_name(reason_t reason);
    case (reason)
      HalfShort: return "half below dead + 2";
      NotReady:  return "before ready";
      InBurst:   return "during a burst";
      OnRelease: return "on the reset release";
      HeldOver:  return "held across a burst's end";
      TxChange:  return "during a tx change";
      default:   return "none";
    endcase
  endfunction

  // Raise fire now (2.5 ns past an edge) and judge its decision two edges after the one that samples it:
  // taken, ready falls; refused, the model takes nothing and a ready that was high stays high. A fire
  // refused for a tx change must find ready low just before its decision edge.
  task automatic fire_once(bit taken, reason_t reason);
    int   taken_then = model.taken;
    logic ready_was = ready;
    logic ready_at_decision;

    fire = 1'b1;
    after(2, 7.0);
    ready_at_decision = ready;
    after(1, 0.5);
    check(Refusal, (model.taken - taken_then == 1) == taken,
          $sformatf("fire %s by the model, %s expected (%s)",
                    model.taken - taken_then == 1 ? "taken" : "refused", taken ? "taken" : "refused",
                    reason_name(reason)));
    check(Refusal, taken ? ready === 1'b0 :
                   reason == TxChange ? ready_at_decision === 1'b0 : (ready_was !== 1'b1 || ready === 1'b1),
          $sformatf("ready %b, %b before the decision, after a fire that should be %s (%s)", ready,
                    ready_at_decision, taken ? "taken" : "refused", reason_name(reason)));
    if (!taken) refused[reason]++;
    #2.0;
    fire = 1'b0;
  endtask

  // move a length so that an edge it ends does not fall on a clock edge
  function automatic realtime off_edge(realtime phase, realtime length);
    realtime end_phase = phase + length;
    while (end_phase >= Period) end_phase -= Period;
    return (end_phase < 0.01 || end_phase > Period - 0.01) ? length + 0.25 : length;
  endfunction

  // one burst from idle, run to its end
  task automatic burst(bit taken, reason_t reason);
    fire_once(taken, reason);
    wait_ready();
    after(4, 2.5);
    close_bursts();
  endtask

  // set tx; if it changes, wait until every channel has settled in the new mode
  task automatic set_tx(bit mode);
    if (tx !== mode) begin
      tx = mode;
      after(3, 2.5);
      wait_ready();
    end
  endtask

  // skip n whole cycles from 2.5 ns past an edge
  task automatic skip(int n);
    if (n > 0) after(n, 2.5);
  endtask

  // Fire offset cycles after tx changes (before it, if negative). A fire decided before the change is
  // passed on is taken in the old mode; from the cycle of the change it is refused until every channel
  // has settled in the new mode.
  int y3_taken_at_ready;

  task automatic fire_against_tx(bit rising, int offset);
    bit taken = offset < 0 || (rising && offset >= TxToAct + GapCycles - 1);

    if (offset >= 0) begin
      tx = rising;
      skip(offset);
      fire_once(taken, TxChange);
    end else
      fork
        fire_once(taken, TxChange);
        begin
          skip(-offset);
          tx = rising;
        end
      join
    if (rising && offset == TxToAct + GapCycles - 1) y3_taken_at_ready++;
  endtask

  function automatic void progress();
    $display("beam_bench: %s: %0d checks, %0d failures so far", group, checks, failures);
  endfunction

  int      taken_before;
  int      action;
  realtime phase;

  initial begin
    $display("beam_bench: mantx_beam (N = %0d) against its reference model, seed %0d", N, Seed);

    // reset from power-up
    #1.0 rst_n = 1'b0;
    checking = 1'b1;
    restart(3'd0);
    wait_ready();
    tx = 1'b1;
    progress();

    // X3: every half from 1 to 12 at dead 0 and 7; bursts of 3 and 1 pulses, staggered delays
    group = "half and dead";
    for (int setting = 0; setting <= 7; setting += 7) begin
      restart(3'(setting));
      wait_ready();
      for (int half_cycles = 1; half_cycles <= 12; half_cycles++)
        for (int pulses = 1; pulses <= 3; pulses += 2) begin
          configure(pulses, half_cycles, 0, 3, 1, 2 + half_cycles);
          burst(half_cycles >= setting + 2, HalfShort);
        end
    end
    progress();

    // X4: fire first sampled on each edge around the sequencers' ready, and on the release itself
    group = "fire after reset";
    for (int setting = 0; setting <= 7; setting += 7)
      for (int sampled = 0; sampled <= ReadyEdge + 3; sampled++) begin
        configure(2, 10, 0, 1, 2, 3);
        if (sampled == 0) begin
          restart(3'(setting));
          taken_before = model.taken;
          fire = 1'b1;
          after(3, 0.5);
          check(Refusal, model.taken == taken_before && ready === 1'b0,
                "fire rising with the reset release was taken");
          refused[OnRelease]++;
          fire = 1'b0;
          wait_ready();
          after(40, 2.5);
          check(Refusal, model.taken == taken_before && ready === 1'b1,
                "fire on the reset release was queued");
        end else begin
          after(1, 3.0);
          rst_n = 1'b0;
          dead = 3'(setting);
          after(3, 3.0);
          rst_n = 1'b1;
          after(sampled - 1, 2.5);
          burst(sampled + 2 > ReadyEdge, NotReady);
        end
      end
    progress();

    // fire again inside a burst, at its start, in the middle and on its last cycles; then held across
    // its end
    group = "fire during a burst";
    restart(3'd2);
    wait_ready();
    for (int offset = 0; offset <= 90; offset += 5) begin
      configure(4, 10, 3, 0, 7, 1);
      fire_once(1'b1, Taken);
      after(offset, 2.5);
      fire_once(ready === 1'b1, InBurst);
      wait_ready();
      after(4, 2.5);
      close_bursts();
    end
    configure(3, 8, 0, 0, 0, 0);
    fire_once(1'b1, Taken);
    after(10, 2.5);
    taken_before = model.taken;
    fire = 1'b1;
    wait_ready();
    after(20, 2.5);
    check(Refusal, ready === 1'b1 && model.taken == taken_before,
          "a fire held across a burst's end was queued");
    refused[HeldOver]++;
    fire = 1'b0;
    after(4, 2.5);
    close_bursts();
    progress();

    // the pins that a burst holds are ignored once it runs: count, half, delays and tx
    group = "pins moved in mid-burst";
    restart(3'd1);
    wait_ready();
    for (int moved = 0; moved < 4; moved++) begin
      configure(5, 9, 6, 2, 0, 4);
      tx = 1'b1;
      fire_once(1'b1, Taken);
      after(20 + 7 * moved, 2.5);
      case (moved)
        0: count = 6'd9;
        1: half = 6'd3;
        2: delay = {6'd1, 6'd2, 6'd3, 6'd4};
        default: tx = 1'b0;
      endcase
      wait_ready();
      after(4, 2.5);
      close_bursts();
    end

    // a burst in receive gives no ls_on, and raising tx inside it changes nothing
    configure(3, 6, 0, 1, 2, 3);
    tx = 1'b0;
    fire_once(1'b1, Taken);
    after(12, 2.5);
    tx = 1'b1;
    wait_ready();
    after(4, 2.5);
    close_bursts();

    // tx raised in time passes to the next burst
    burst(1'b1, Taken);

    // dead pins moved without a reset change neither the sequencers nor the half check
    dead = 3'd6;
    configure(2, 3, 0, 1, 2, 3);
    burst(1'b1, Taken);
    dead = 3'd1;
    progress();

    // the longest bursts and delays: count 0 is 64 pulses
    group = "count and delay limits";
    restart(3'd0);
    wait_ready();
    configure(0, 2, 0, 63, 1, 62);
    burst(1'b1, Taken);
    configure(63, 3, 63, 0, 63, 0);
    burst(1'b1, Taken);
    configure(64, 63, 5, 0, 0, 5);
    burst(1'b1, Taken);
    progress();

    // Y3: fire on the cycles around a tx change, delays 0 to 3 at dead 0; after each, a burst in the new
    // mode must keep its schedule
    group = "fire against a tx change";
    restart(3'd0);
    wait_ready();
    for (int rising = 1; rising >= 0; rising--)
      for (int offset = -3; offset <= (rising ? TxToAct + GapCycles + 2 : 8); offset++) begin
        set_tx(!rising);
        configure(2, 10, 0, 1, 2, 3);
        fire_against_tx(rising, offset);
        wait_ready();
        after(4, 2.5);
        close_bursts();
        configure(3, 4, 0, 1, 2, 3);
        burst(1'b1, Taken);
      end
    set_tx(1'b1);
    progress();

    // Reset at each phase of a burst, 1, 2 and 40 ns long. A release on an edge is left out, as its
    // outcome in zero-delay simulation is the simulator's order of events.
    group = "resets in mid-burst";
    for (int setting = 0; setting <= 7; setting += 7) begin
      restart(3'(setting));
      wait_ready();
      for (int offset = 0; offset < 40; offset += 3)
        for (int length = 0; length < 3; length++) begin
          phase = pick(20) * 0.5;
          configure(3, setting + 4, 0, 2, 4, 6);
          fire_once(1'b1, Taken);
          after(offset + 1, phase);
          rst_n = 1'b0;
          #(off_edge(phase, length == 2 ? 40.0 : length + 1.0));
          rst_n = 1'b1;
          check(Refusal, ready === 1'b0, "ready high after a reset");
          after(2, 2.5);
          wait_ready();
        end
    end
    progress();

    // random configurations, each burst run to its end
    group = "random bursts";
    for (int step = 0; step < RandomBursts; step++) begin
      if (step % 25 == 0) begin
        restart(3'(pick(8)));
        wait_ready();
      end
      set_tx(pick(8) != 0);
      configure(pick(64), dead_in_force + 2 + pick(14), pick(64), pick(64), pick(64), pick(64));
      if (pick(4) == 0) count = 6'(1 + pick(4));
      burst(1'b1, Taken);
    end
    progress();

    // random steps: any pin at any time, resets of any length
    group = "random steps";
    restart(3'd0);
    for (int step = 0; step < RandomSteps; step++) begin
      action = pick(100);
      phase = 0.5 + pick(19) * 0.5;
      after(1 + pick(30), phase);
      if (action < 35) fire = ~fire;
      else if (action < 45) tx = ~tx;
      else if (action < 60) half = 6'(1 + pick(12));
      else if (action < 70) count = 6'(pick(6));
      else if (action < 80) delay = {6'(pick(64)), 6'(pick(64)), 6'(pick(64)), 6'(pick(64))};
      else if (action < 88) dead = 3'(pick(8));
      else if (action < 96) begin
        rst_n = 1'b0;
        #(off_edge(phase, pick(3) == 0 ? 0.5 + pick(60) * 0.5 : 0.5 + pick(3)));
        rst_n = 1'b1;
      end else begin
        fire = ~fire;
        #(off_edge(phase, 0.5 + pick(8) * 0.5));
        fire = ~fire;
      end
    end
    fire = 1'b0;
    wait_ready();
    after(4, 2.5);
    close_bursts();
    progress();

    // the cases above reached every refusal, a cut burst and the longest burst
    group = "coverage";
    $display("beam_bench: fires refused: half below dead + 2 %0d, before ready %0d, during a burst %0d, on the reset release %0d, held across a burst's end %0d, during a tx change %0d",
             refused[HalfShort], refused[NotReady], refused[InBurst], refused[OnRelease],
             refused[HeldOver], refused[TxChange]);
    check(Coverage, refused[HalfShort] > 0, "no fire refused for half below dead + 2");
    check(Coverage, refused[NotReady] > 0, "no fire refused before ready");
    check(Coverage, refused[InBurst] > 0, "no fire refused during a burst");
    check(Coverage, refused[TxChange] > 0, "no fire refused during a tx change");
    check(Coverage, y3_taken_at_ready > 0, "no fire taken on the first cycle after a tx change settled");
    check(Coverage, bursts_cut > 0, "no burst cut by reset");
    check(Coverage, pulses_cut > 0, "no control pulse cut by reset");
    check(Coverage, longest_burst == 64, "no burst of 64 pulses");
    check(Coverage, pulses_scheduled > 10000, "under 10000 ls_on pulses checked against their schedule");
    $display("beam_bench: bursts taken %0d, cut by reset %0d, control pulses cut by reset %0d",
             bursts_taken, bursts_cut, pulses_cut);
    $display("beam_bench: ls_on pulses checked against their schedule: %0d", pulses_scheduled);

    $display("beam_bench: failures by check: both high %0d, short pulse %0d, first %0d, model %0d, schedule %0d, refusal %0d, exclusive %0d, coverage %0d",
             failed[BothHigh], failed[ShortPulse], failed[First], failed[Model], failed[Schedule],
             failed[Refusal], failed[Exclusive], failed[Coverage]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

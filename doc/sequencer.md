# mantx_seq: the non-overlap and mode sequencer

`rtl/mantx_seq.sv` makes the driver's two controls from a transmit pulse and a mode pin. It is
synthesisable SystemVerilog for the sky130hd cells of the core domain, about 40 cells.

Ports: `clk rst_n pulse tx dead[2:0] hs_on ls_on ready`. Clock 100 MHz (10 ns a cycle).

| tx | pulse | hs_on | ls_on | out |
|---|---|---|---|---|
| 0 (receive) | any | 1 | 0 | VDDH |
| 1 (transmit) | 0 | 1 | 0 | VDDH |
| 1 (transmit) | 1 | 0 | 1 | VL |
| in reset | any | 0 | 0 | high impedance |

Rules:
1. On every change the conducting side turns off on the next clock edge, and the other side turns on
   (dead + 1) clock cycles later.
2. `pulse` and `tx` are synchronised by two flip-flops each.
3. `hs_on` and `ls_on` come straight from flip-flops of mutually exclusive states (high, dead, low,
   off), with no gate after them (design review R9).
4. `dead[2:0]` is sampled only in reset.
5. Reset is asynchronous and holds both controls low.
6. **Reset release counts as a dead time.** After reset, both controls stay low for the longest dead
   time (8 cycles), counted from the synchronised release of `rst_n`, whatever `dead[2:0]` says and
   however short the reset was. Without this rule a reset shorter than a cycle drops `ls_on` at once,
   clears the synchronisers, and lets `hs_on` rise at the next edge, 2 ns later: at `tt` MP's gate turns
   on about 4.7 ns after `ls_on` fell while MN's off edge may take 8 ns, so both output devices would
   conduct. The off state ("no side conducting") must not be taken as needing no wait.
7. **After every reset release `hs_on` comes first**, for 8 cycles, whatever `pulse` and `tx` say, and
   `ready` rises on the last of them; only then may `ls_on` follow (design review W1). Power-up leaves
   the output 0.2 to 0.45 V below VL, charged only through MN's p-well diode, so MN's source is the
   output; an `ls_on` first then takes MN's gate-source voltage past 3.6 V (3.617 V at `ff`, 0 C, VL
   3.135 V, floating 3.465 V). `ready` is low in reset and tells a beamformer when the channel follows
   `pulse`.

## How it is built

Seven flip-flops hold the state: `hs_on` and `ls_on` themselves, `waiting` (the dead state), a
3-bit `count` and `ready`. While `ready` is low, the wait ends in `hs_on` whatever `pulse` and `tx`
say, and `count` then times its 8 cycles. In reset the state is "waiting with the longest count", so the off state and the dead
state are one. A two-stage synchroniser releases reset. Assertion acts at once on the state and the
synchronisers: both controls low, `waiting` set, the longest count. The dead-time pins are copied
into `dead_cycles`, which has no reset, on each clock edge while the synchronised reset holds.

| dead[2:0] | gap from one control falling to the other rising |
|---|---|
| 0 | 1 cycle (10 ns), the shortest |
| n | n + 1 cycles |
| after reset, any setting | 8 cycles from the synchronised release, then `hs_on` for 8 cycles |

## Verification

Run `make seq`: it compiles the design and two benches from source in Icarus and prints `failures`
and `reset_unknowns` (the `seq` bench of `signoff/mantx.toml`, rows `seq_bench` and `seq_reset`).

- `benches/seq/mantx_seq_tb.sv` checks the design against `benches/seq/mantx_seq_model.sv`, a
  behavioural model written from the rules above, at every event: the controls are never both high;
  no control pulse is shorter than one cycle, except one cut short by reset assertion (design review
  U4); both controls stay low until 8 cycles after the synchronised release; the gap from one control
  falling to the other rising is at least the dead time in force; after each release the first
  control to rise is `hs_on`, it holds at least 8 cycles unless reset cuts it, and `ls_on` is never
  high before `ready`; the outputs and `ready` match the model. Its cases are pulse trains and runts
  at every `dead` setting, resets of 1 ns and 2 ns asserted at each 0.5 ns phase of the clock in each
  state, releases with `tx` and `pulse` already high, mode changes in mid-pulse, and 20,000 random
  steps from a fixed seed. It fails unless gaps of 1 to 8 cycles were seen both ways, a pulse was cut
  by reset, and a first `hs_on` after a release was followed by `ls_on`.
- `benches/seq/mantx_seq_reset_tb.sv` starts with every flip-flop and input unknown and counts the
  unknown output bits (`hs_on`, `ls_on`, `ready`) under reset and after release.
- Fault D (`tests/faults/seq_reset_skips_dead_time.patch`) resets the dead counter to zero, the usual
  habit for counters; the bench then counts tens of thousands of failures.

The bench never releases reset exactly on a clock edge: in zero-delay simulation the outcome would
be Icarus's order of events, not the design's.

Run `make flow` to take the design through the kit's stock OpenROAD flow on sky130hd (`flow/`,
100 MHz, slow and fast corners with a 5% derate); it prints the four slacks and the routing
violations (the `flow` bench). Its parasitics come from the platform's nominal extraction rules at
both corners.

In the driver's `function` bench the design runs inside ngspice through d_cosim, and its controls
drive the translators through 200 ohm with 200 ps edges.

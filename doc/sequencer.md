# mantx_seq: the non-overlap and mode sequencer (not built yet)

This is the description that `rtl/mantx_seq.sv` will be built to. Nothing here is built or simulated
yet; every rule below stands in `signoff/pending` until the logic and its bench exist.

Ports: `clk rst_n pulse tx dead[2:0] hs_on ls_on`. Clock 100 MHz (10 ns a cycle).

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

The self-checking bench will assert, at every event: `hs_on` and `ls_on` are never both high; no
control pulse is shorter than one cycle; and the gap from one control falling to the opposite control
rising is at least the dead time in force, including across resets shorter than a cycle (rst_n low for
1 ns and for 2 ns, placed at each phase of the clock) and mid-pulse mode changes.

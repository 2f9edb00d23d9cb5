# mantx_seq: the non-overlap and mode sequencer

`rtl/mantx_seq.sv` makes the driver's two controls from a transmit pulse and a mode pin, and the
controls of the receive path: the keeper, the restore devices and the series switch to the receiver.
It is synthesisable SystemVerilog for the sky130hd cells of the core domain, about 150 cells.

## Ports

Clock 100 MHz (10 ns a cycle). Every output comes straight from a flip-flop.

| port | direction | width | function |
|---|---|---|---|
| `clk` | in | 1 | 100 MHz clock |
| `rst_n` | in | 1 | asynchronous reset: every output low but `restore`, which is high (the park) |
| `pulse` | in | 1 | transmit pulse: 1 gives `ls_on` (output at VL) in transmit; ignored in receive |
| `tx` | in | 1 | 1 transmit, 0 receive |
| `dead` | in | 3 | dead time, sampled only in reset |
| `hs_on` | out | 1 | high-side control: output PMOS MP on, output at VDDH |
| `ls_on` | out | 1 | low-side control: output NMOS on, output at VL |
| `ready` | out | 1 | the sequencer follows its inputs: low in reset, in the first `hs_on` after it and through every mode change |
| `keep` | out | 1 | the keeper that holds the output at VDDH while MP is off, and the DC-block switch that joins the receive path's DC block to the output; its inverse turns on the receive clamp, which holds the coupling node at VSS while `keep` is low |
| `restore` | out | 1 | with `keep`, sets the DC-block nodes of the receive path while `hs_on` holds the output at VDDH; alone, from reset to the first `hs_on`, holds the output at VDDH (the park) |
| `rx_on` | out | 1 | closes the series switch to the receiver |

| state | tx | hs_on | ls_on | keep | restore | rx_on | out |
|---|---|---|---|---|---|---|---|
| transmit, `pulse` low | 1 | 1 | 0 | 0 | 0 | 0 | VDDH through MP |
| transmit, `pulse` high | 1 | 0 | 1 | 0 | 0 | 0 | VL |
| restore, 100 cycles | 0 | 1 | 0 | 1 | 1 | 0 | VDDH through MP |
| gap, 2 cycles | either | 0 | 0 | 1 | 0 | 0 | VDDH through the keeper |
| receive | 0 | 0 | 0 | 1 | 0 | 1 | VDDH through the keeper |
| in reset, and after it until the first `hs_on` | any | 0 | 0 | 0 | 1 | 0 | VDDH through the hand-over PMOS |

Rules:
1. On every change the conducting side turns off on the next clock edge, and the other side turns on
   (dead + 1) clock cycles later.
2. `pulse` and `tx` are synchronised by two flip-flops each.
3. Every output comes straight from a flip-flop of mutually exclusive states (high, dead, low, off,
   restore, gap, receive), with no gate after it (design review R9).
4. `dead[2:0]` is sampled only in reset.
5. **Reset parks the output.** Reset is asynchronous and holds every output low but `restore`, which
   it holds high until the first `hs_on` after the release. The driver takes `restore` without `keep`
   as the park: its hand-over PMOS holds the output at VDDH, and the DC block's restore devices stay
   off. With `keep` low the DC block is off the output (the keeper cell's DC-block switch), so the park
   holds the element at its bias through a reset of any length and the first control finds the output
   at VDDH (design notes, entries 49 and 50).
6. **Reset release counts as a dead time.** After reset, both controls stay low for the longest dead
   time (8 cycles), counted from the synchronised release of `rst_n`, whatever `dead[2:0]` says and
   however short the reset was. Without this rule a reset shorter than a cycle drops `ls_on` at once,
   clears the synchronisers, and lets `hs_on` rise at the next edge, 2 ns later: at `tt` MP's gate turns
   on about 4.7 ns after `ls_on` fell while MN's off edge may take 8 ns, so both output devices would
   conduct. The off state ("no side conducting") must not be taken as needing no wait.
7. **After every reset release `hs_on` comes first**, for 8 cycles, whatever `pulse` and `tx` say, and
   `ready` rises on the last of them; only then may `ls_on` follow (design review W1). Power-up leaves
   the output below VL, down to 0.56 V below it with the benches' 10 us ramps (`powerup` and
   `reset_first` at `ss_cold`, the clean-clone CI run of 206844a, extracted), charged only through
   MN's p-well diode, until the park has lifted it; MN's source is then the output, and an `ls_on`
   first then takes MN's gate-source voltage past 3.6 V (3.617 V at `ff`, 0 C, VL 3.135 V, floating
   3.465 V). `ready` is low in reset and tells a beamformer when the channel follows
   `pulse`. If `tx` is low when the 8 cycles end, the receive sequence of rule 9 starts instead, and
   `ready` stays low until `rx_on` rises.

The receive sequence (the architecture, "Receive path"; design review Y3) adds five rules. Each acts
on the synchronised `tx`, on the same edge where a change of `pulse` would act.

8. **`ready` falls on every change of `tx`**, on the first edge that acts on it, and rises when the
   transition has ended: with `rx_on` in receive, or with `hs_on` high and `keep` low in transmit.
9. **Transmit to receive.** The sequencer first reaches `hs_on` by rule 1: a conducting `ls_on`
   turns off and `hs_on` follows the dead time. Four cycles after `hs_on` rises, or after the first
   edge that acts on the change if `hs_on` is already high, so that the output has settled at VDDH,
   `restore` and `keep` rise together. `restore` stays high for `RestoreCycles` = 100 cycles
   (1 us) with `hs_on` high; then `restore` and `hs_on` fall on one edge, the keeper, already on,
   holds the output, and `rx_on` rises two cycles later, with `ready`.
10. **Receive to transmit.** `rx_on` falls first. Two cycles later `hs_on` rises and `keep` falls on one
    edge, so the clamp turns on, and `ready` rises. From the next edge the sequencer follows `pulse`
    as in rules 1 and 2, dead time included.
11. **Changes of mind.** If `tx` rises during the restore, `restore` and `keep` fall, `hs_on` stays high
    and `ready` rises. A gap always lasts its two cycles and then ends in the mode that `tx` gives at
    its end: `rx_on` if receive, `hs_on` with `keep` falling if transmit. Nothing pulses while `keep`
    is high, so a return to receive from a gap needs no new restore.
12. **In receive `pulse` is ignored.** Reset clears `keep` and `rx_on` with `hs_on` and `ls_on`, and
    holds `restore` alone (rule 5).

These rules keep the following true at every instant: `rx_on` never with `hs_on` or `ls_on`; `restore`
never without `hs_on` but alone, in the park; `keep` never with `ls_on`; `rx_on` only with `keep`, and `restore` with it outside the park; `hs_on`
and `ls_on` never together.

## How it is built

Fifteen flip-flops hold the state: the five outputs themselves, `waiting` (the dead state and the
gap), `first` (the reset hold is owed), a 7-bit `count` and `ready`. The gap is `waiting` with `keep`
high; `count` times the dead time, the 8 cycles of the first `hs_on`, the restore and the gap. While
`ready` is low, a dead time ends in `hs_on` whatever `pulse` and `tx` say; the next edge then settles
in transmit or starts the restore. In reset the state is "waiting with the longest count and
`first`", with `restore` high, so the off state and the dead state are one; the edge that ends the
wait clears `restore` as `hs_on` rises. A two-stage synchroniser releases reset.
Assertion acts at once on the state and the synchronisers: every output low but `restore`, `waiting` and `first`
set, the longest count. The dead-time pins are copied into `dead_cycles`, which has no reset, on each
clock edge while the synchronised reset holds.

| dead[2:0] | gap from one control falling to the other rising |
|---|---|
| 0 | 1 cycle (10 ns), the shortest |
| n | n + 1 cycles |
| after reset, any setting | 8 cycles from the synchronised release, then `hs_on` for 8 cycles |

| change | edges from the first that acts on the synchronised `tx` |
|---|---|
| transmit to receive, from `hs_on` | `ready` falls at 0, `restore` and `keep` rise at 4, `restore` and `hs_on` fall at 104, `rx_on` and `ready` rise at 106 |
| transmit to receive, from `ls_on` | `ls_on` and `ready` fall at 0, `hs_on` rises at `dead` + 1, `restore` and `keep` at `dead` + 5, `restore` and `hs_on` fall at `dead` + 105, `rx_on` and `ready` rise at `dead` + 107 |
| receive to transmit | `rx_on` and `ready` fall at 0, `hs_on` and `ready` rise and `keep` falls at 2, `pulse` followed from 3 |
| after reset with `tx` low, counted from the first `hs_on`'s rise | the park's `restore` falls at 0, `restore` and `keep` rise at 7 (the 8th cycle of that `hs_on`), `restore` and `hs_on` fall at 107, `rx_on` and `ready` rise at 109 |

## Verification

Run `make seq`: it compiles the design and two benches from source in Icarus and prints `failures`
and `reset_unknowns` (the `seq` bench of `signoff/mantx.toml`, rows `seq_bench` and `seq_reset`).

`benches/seq/mantx_seq_tb.sv` checks the design against `benches/seq/mantx_seq_model.sv`, a
behavioural model written from the rules above. It compares all six outputs with the model at every
event and judges these on its own:

| check | what it holds |
|---|---|
| both high | `hs_on` and `ls_on` never high together, even between two updates of one time step |
| short pulse | no `hs_on` or `ls_on` pulse under one cycle, except one cut by reset assertion (design review U4) |
| hold-off | every output but `restore` low until 8 cycles after the synchronised release; `restore` alone high (the park) |
| gap | from one control falling to the other rising, at least the dead time in force |
| first | after each release `hs_on` rises first and holds at least 8 cycles unless reset cuts it; `ls_on` never high before `ready` |
| exclusive | `rx_on` never with `hs_on` or `ls_on`, `keep` never with `ls_on` (both also between two updates of one time step); `restore` only with `hs_on` and `keep`, or alone until the first `hs_on` after a release; `rx_on` only with `keep` |
| receive | `restore` and `keep` rise together with `hs_on` already high; `restore` lasts 100 cycles and falls with `hs_on`, or falls early with `keep` on a `tx` rise; `rx_on` falls only into a gap on a `tx` rise; every gap lasts 2 cycles and ends in `rx_on`, or in `hs_on` with `keep` falling; `keep` rises only with `restore`; the park's `restore` falls only as the first `hs_on` after a release rises; no output moves between clock edges |
| ready | `ready` falls on the edge that acts on a `tx` change and on no other; never high in a restore or a gap; always high with `rx_on` |
| model | all six outputs equal the model's |

| group | cases |
|---|---|
| pulse trains | pulses and gaps of 1 to 4 cycles, runts, `dead` pins moved in operation, at every `dead` setting |
| resets of 1 and 2 ns | asserted at each 0.5 ns phase of the clock in `hs_on`, `ls_on` and both dead times |
| release with `tx` and `pulse` high | at every `dead` setting |
| mode changes in mid-pulse | `tx` low for 1 to `dead` + 3 cycles while `ls_on` is high |
| release into receive | `tx` low at the release, `pulse` low and high |
| `tx` falling in each state | in `hs_on`, `ls_on` and both dead times (0 to `dead` + 4 cycles after a `pulse` edge), in the hold after release and the first `hs_on` (0 to 20 cycles after the release), in `hs_on` after a `tx` change (a fall, a rise and a fall), in the gap to transmit; at `dead` 0 and 7 |
| `tx` rising in each state | 1 to 106 cycles after a fall: every cycle of the restore, both gap cycles, receive; 0 to 24 cycles after a release into receive |
| resets in the receive sequence | 1 and 2 ns, at each 0.5 ns phase, at the restore's first, middle and last cycle, in both cycles of each gap and in receive; at `dead` 0 and 7 |
| pulses in receive | trains and runts while `rx_on` is high move no output; receive left with `pulse` high |
| random | 20,000 random steps from seed 1801: `pulse`, `tx`, `dead`, runts and resets of any length; one step in ten waits 80 to 139 cycles so that restores run out |

The bench fails unless gaps of 1 to 8 cycles were seen both ways, a pulse was cut by reset, a first
`hs_on` after a release was followed by `ls_on`, `tx` fell in each transmit state, the gap to
transmit and the hold, `tx` rose in the hold, the first `hs_on`, the restore, the gap to receive and
receive, a reset landed in the restore, each gap and receive, restores both ran out and were cut, a
gap was turned back each way, receive was left, and `pulse` moved in receive.

`benches/seq/mantx_seq_reset_tb.sv` starts with every flip-flop and input unknown and counts the
unknown output bits (all six) under reset, after release, through the receive sequence, and around
resets of 1 ns in mid-pulse, mid-restore and receive with the inputs unknown again.

The bench never releases reset exactly on a clock edge: in zero-delay simulation the outcome would
be Icarus's order of events, not the design's.

| run (`python3 -m mantx.seq`, 2026-12-24, with the park) | figure |
|---|---|
| bench checks | 10,239,274 |
| bench failures | 0 |
| reset test checks | 1,335 |
| reset_unknowns | 0 |

Fault D (`tests/faults/seq_reset_skips_dead_time.patch`) resets the dead counter to zero, the usual
habit for counters. Applied to a copy of `rtl/` and `benches/` and run through `python3 -m mantx.seq`,
it gave 156,251 failures, of which 48,416 hold-off, 576 gap and 107,259 model (2026-12-24, with the park).

## Flow

Run `make flow` to take the design through the kit's stock OpenROAD flow on sky130hd (`flow/`,
100 MHz, slow and fast corners with a 5% derate); it prints the four slacks and the routing
violations (the `flow` bench). Its parasitics come from the platform's nominal extraction rules at
both corners.

| run (`python3 -m mantx.flow`, the clean-clone CI run of e9df09c, 2026-12-24) | figure | limit |
|---|---|---|
| setup slack, slow corner, 5% derate, routed | 4.135 ns | at least 0 |
| hold slack, slow corner | 0.644 ns | at least 0 |
| setup slack, fast corner | 6.828 ns | at least 0 |
| hold slack, fast corner | 0.163 ns | at least 0 |
| routing violations | 0 | 0 |
| cells after synthesis | 146 (1,393 um2), 24 of them flip-flops | |
| placed area | 1,575 um2 in a 60 um × 60 um core | |

The worst setup path runs from `count` through its decrement into `count`'s own load multiplexer, and
the worst hold path is the `tx` synchroniser. `keep`, `restore` and `rx_on` are not yet in the
constraints' output list (`flow/mantx_seq.sdc`), so their output delay is not timed; each comes
straight from a flip-flop.

## In the driver's benches

In the driver's `function` bench the design runs inside ngspice through d_cosim, and its controls
drive the translators through 200 ohm with 200 ps edges. The wrapper
`benches/cosim/mantx_seq_cosim.sv` puts it on one input and one output vector:

| vector | bits, most significant first |
|---|---|
| `in[6:0]` | `clk rst_n pulse tx dead[2] dead[1] dead[0]` |
| `out[4:0]` | `hs_on ls_on keep restore_n rx_on` |

`restore` leaves the wrapper inverted, and each deck turns it back with an XSPICE inverter: XSPICE
starts every digital node at zero before the first event, so the inverter's output puts `restore`'s
reset value, high, into the operating point, where a bench takes the state of a long reset.

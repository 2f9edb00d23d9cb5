# mantx_beam: the transmit beamformer

`rtl/mantx_beam.sv` drives N mantx channels of an array from one `fire` pin. On each burst, every
channel waits its own delay and then gives `count` pulses of `half` cycles high and `half` cycles low.
Each channel's pulse goes through its own `mantx_seq` (`doc/sequencer.md`), so the non-overlap, dead
time and reset rules hold channel by channel. It is synthesisable SystemVerilog for the sky130hd cells
of the core domain; the array bench uses N = 4 and the flow N = 8.

## Ports

Clock 100 MHz (10 ns a cycle).

| port | direction | width | function |
|---|---|---|---|
| `clk` | in | 1 | 100 MHz clock |
| `rst_n` | in | 1 | asynchronous reset: every channel's outputs low but `restore`, which parks each output at VDDH (`doc/sequencer.md`, rule 5); any burst dropped |
| `tx` | in | 1 | 1 transmit, 0 receive (every channel runs the receive sequence); synchronised by two flip-flops and passed to the sequencers only between bursts |
| `fire` | in | 1 | starts a burst on its rising edge; synchronised by two flip-flops |
| `count` | in | 6 | pulses per burst, 1 to 64; 0 encodes 64 |
| `half` | in | 6 | half-period in cycles, at least `dead` + 2 |
| `delay` | in | 6 × N | start delay of each channel, 0 to 63 cycles; channel k in bits 6k+5:6k |
| `dead` | in | 3 | dead time, passed to every `mantx_seq`, which samples it in reset |
| `hs_on` | out | N | each channel's high-side control |
| `ls_on` | out | N | each channel's low-side control |
| `keep` | out | N | each channel's keeper, and inverted its receive clamp |
| `restore` | out | N | each channel's restore of the DC-block nodes |
| `rx_on` | out | N | each channel's series switch to the receiver |
| `ready` | out | 1 | `tx` has settled, every channel's `mantx_seq` is ready and no burst runs: a `fire` is taken |

Channel k's five outputs come from its own `mantx_seq` (`doc/sequencer.md`, rules 8 to 12). `ready` is
the one port beyond the plan's table (the architecture, "Array mode"): an array controller needs it
to know when a `fire` will be taken.

## Firing a burst

Set `count`, `half`, `delay` and `tx`, wait for `ready`, and raise `fire`. After a change of `tx`,
`ready` falls within two cycles, so wait at least that long before you look for it. The first clock edge that
sees `fire` high is its sampling edge; two edges later the beamformer decides, and if it takes the
fire it copies `count`, `half`, `delay` and `tx` and drops `ready`. Hold them steady from the rise of
`fire` until `ready` falls; changes after that reach only the next burst. Lower `fire` at any time
after the decision; each rising edge gives at most one burst.

Channel k's `pulse` then rises `delay[k]` cycles after the decision edge plus one, and toggles every
`half` cycles until it has given `count` pulses. Its `mantx_seq` turns that into `ls_on` pulses of
`half` - (`dead` + 1) cycles, 2 × `half` cycles apart, with `hs_on` between them. At 100 MHz,
`half` = 28 gives 1.786 MHz (560 ns) and `half` = 10 gives 5 MHz.

### Fixed latency

Each channel's first `ls_on` rises `FireLatency` + `dead` + `delay[k]` cycles after `fire`'s
sampling edge, with `FireLatency` = 7 (the name in the RTL): two synchroniser edges and the decision,
the channel's pulse register, and the sequencer's own 4 + `dead` cycles (its two synchroniser stages,
`hs_on` falling, the dead time). At `dead` = 0 and delay 0 that is 70 ns. Since `fire` is asynchronous,
its rise comes up to one cycle before the sampling edge; the steering between channels is exact in
whole cycles.

### The half-period limit

`mantx_seq` gives `ls_on` only `half` - (`dead` + 1) cycles, so a shorter `half` would lose its pulses
(design review X3). A fire with `half` < `dead` + 2 is ignored.

| dead | least half | highest pulse frequency |
|---|---|---|
| 0 | 2 cycles | 25 MHz |
| 7 | 9 cycles | 5.56 MHz |

The check uses the dead setting in force: the value that every `mantx_seq` took while reset was
held. The beamformer keeps its own copy, sampled the same way, so moving the `dead` pins in operation
changes neither the sequencers nor the check.

### Ready and what fire ignores

`ready` is high when `tx` has settled, every channel's `mantx_seq` has raised its own `ready` and no
burst runs. A burst runs from the decision edge to the edge that ends the last channel's last low
half, 3 + the largest delay + 2 × `half` × `count` cycles after the sampling edge.

| at the decision edge | the fire is |
|---|---|
| `ready` high, `half` at least `dead` + 2 | taken |
| a burst runs | ignored, not queued |
| a sequencer not yet ready: in reset, or within 17 cycles (170 ns) of the reset release | ignored, not queued (design review X4) |
| `tx` changing: the second edge after the one that first samples the change, or later, until every channel has ended its transition | ignored, not queued (design review Y3) |
| `half` below `dead` + 2 | ignored |
| `fire` held high from earlier | no new rising edge: nothing |

After a reset release every `mantx_seq` gives `hs_on` first for 8 cycles and raises `ready` on the
17th edge, so the first burst you can fire keeps its delays; a fire taken sooner would lose them in
the post-reset hold. With `tx` low at the release, every channel starts its restore on the
17th edge, in the last of those 8 cycles, and `ready` rises with `rx_on` on the 119th edge.

### Transmit and receive

`tx` goes through a two-stage synchroniser of its own and then `tx_held`, which follows it only while
no burst runs and feeds every `mantx_seq`. A change of `tx` inside a burst takes effect when the burst
ends. A burst fired in receive runs its timing and gives no `ls_on`: every channel stays in receive.

`ready` falls on every change of `tx` and stays low until every channel's transition has ended
(design review Y3). Counted in edges after the one that first samples the change:

| edge | what happens |
|---|---|
| 1 | the synchroniser's second stage takes the change; `ready` falls |
| 2 | `tx_held` takes it |
| 3, 4 | each `mantx_seq`'s synchroniser takes it |
| 5 | each `mantx_seq` acts on it and drops its own `ready` |
| 7 | receive to transmit: every channel has `hs_on` high and `keep` low; `ready` rises |
| 9 | transmit to receive from `hs_on`: every channel's `restore` and `keep` rise |
| 111 | transmit to receive from `hs_on`: every channel has `rx_on` high; `ready` rises |

Without this, a `fire` raised in the cycle that `tx` rises would be decided two edges later, before
any sequencer has seen the change. Every channel's first `pulse` would then arrive while its sequencer
was still leaving receive, `hs_on` would last one cycle, and the first `ls_on` edges of channels with
delays 0 to 3 would start within one cycle of each other, with the first low pulses 10 to 30 ns short.
To cover the gap, the beamformer follows `tx_held` through three flip-flops that match the sequencers'
two synchroniser stages and the edge they act on, and holds `ready` low until all of them, `tx_held`
and its own synchronised `tx` agree. Since `ready` also waits while `tx_held` lags the synchronised
`tx`, no decision edge ever moves `tx_held`: a fire whose decision comes first keeps the mode in force
and the change waits for the burst's end. The comparison uses only synchronised flip-flops, so a
metastable first-stage sample never reaches the decision.

## How it is built

The shared part is the `fire` synchroniser and edge detector, the decision, the `tx` synchroniser,
`tx_held` and the three flip-flops that follow it, a copy of `half` for the burst, and the copy of
`dead`. Each channel has one 6-bit timer that counts its delay and then
each half-period, a 7-bit count of the pulse edges left, the `pulse` flip-flop, two state flags and
its `mantx_seq`. Reset clears every flip-flop but the `dead` copy, which, as in the sequencer, is
loaded on each edge until the synchronised release.

## Verification

Run `make seq`, or `python3 -m mantx.seq --design beam` alone: it compiles the design, the sequencer and
two benches from source in Icarus and prints `failures`, `checks` and `reset_unknowns` (the `beam`
bench of `signoff/mantx.toml`, rows `beam_bench` and `beam_reset`).

`benches/beam/mantx_beam_tb.sv` runs N = 4 against `benches/beam/mantx_beam_model.sv`, a cycle-level
model that works out each channel's pulse from its distance to its first rise and feeds one
`mantx_seq_model` a channel. At every event it checks that all five outputs of every channel and
`ready` match the model, and that each channel keeps the sequencer's invariants: `hs_on` and `ls_on`
never together, `rx_on` never with `hs_on` or `ls_on`, `keep` never with `ls_on`, `restore` only with
`hs_on` and `keep` or alone before the first `hs_on` after a reset (the park), `rx_on` only with `keep`. On each control edge it checks that `hs_on` comes
first after every reset, that no pulse is shorter than a cycle unless reset cut it, and that each
channel's `ls_on` gives exactly `count` pulses, the first at the fixed latency plus its delay, each
`half` - (`dead` + 1) cycles long and 2 × `half` cycles apart. Each directed fire also states whether
it must be taken; a fire refused for a `tx` change must find `ready` low just before its decision
edge.

| group | cases |
|---|---|
| half and dead | `half` 1 to 12 at `dead` 0 and 7, bursts of 1 and 3 pulses |
| fire after reset | fire on the reset release, and first sampled on each edge up to 20 after it |
| fire during a burst | a second fire every 5 cycles of a burst, and one held across its end |
| pins moved in mid-burst | `count`, `half`, `delay` and `tx` changed inside a burst; a burst in receive; `dead` pins moved without a reset |
| fire against a `tx` change | delays 0 to 3 at `dead` 0: `fire` from 3 cycles before `tx` rises to 9 cycles after, and from 3 before `tx` falls to 8 after; each followed by a burst of 3 pulses in the new mode |
| count and delay limits | 64 pulses (`count` 0), delays 0 and 63, `half` 63 |
| resets in mid-burst | resets of 1, 2 and 40 ns at each 0.5 ns phase across a burst, at `dead` 0 and 7 |
| random bursts | 300 bursts of random `count`, `half`, delays, `tx` and `dead`, seed 2207; each `tx` change waited out |
| random steps | 6,000 random moves of every pin, with resets of any length |

The fire that rises in the cycle of `tx` rising, and the five after it, are refused; the one 6 cycles
after is the first taken, and its burst keeps its schedule. The bench fails unless fires were refused
for a short `half`, before `ready`, during a burst and during a `tx` change, a fire was taken on the
first cycle after a `tx` change settled, a burst and a control pulse were cut by reset, a 64-pulse
burst ran, and over 10,000 `ls_on` pulses were checked against their schedule.
`benches/beam/mantx_beam_reset_tb.sv` starts with every flip-flop and input unknown and counts the
unknown output bits (all five per channel and `ready`) under reset, after release, around a 1 ns
reset in mid-burst, in receive and around a 1 ns reset in mid-restore.

| run (`python3 -m mantx.seq --design beam`, the clean-clone CI run of e9df09c, 2026-12-24) | figure |
|---|---|
| bench checks | 10,969,498 |
| bench failures | 0 |
| ls_on pulses checked against their schedule | 29,887 |
| fires refused during a `tx` change | 15 |
| reset test checks | 1,590 |
| reset_unknowns | 0 |

Fault E (`tests/faults/beam_delay_off_by_one.patch`) loads each channel's delay timer with one cycle
too many. Applied to a copy of `rtl/` and `benches/` and run through
`python3 -m mantx.seq --design beam`, it was caught: the bench counted 230,030 failures.

## Flow

Run `make flow`, or `python3 -m mantx.flow --design beam` alone: it takes N = 8 through the kit's
stock OpenROAD flow on sky130hd in `build/flow/mantx_beam` (`flow/mantx_beam/`: 100 MHz, slow and fast
corners with a 5% derate, the same port treatment as the sequencer) and prints the four slacks and the
routing violations (the `beam_flow` bench). The slack session `flow/slack.tcl` is the sequencer's,
reading the design's constraints from `MANTX_SDC`.

| run (`python3 -m mantx.flow --design beam`, the clean-clone CI run of e9df09c, 2026-12-24) | figure | limit |
|---|---|---|
| setup slack, slow corner, 5% derate, routed | 2.217 ns | at least 0 |
| hold slack, slow corner | 0.574 ns | at least 0 |
| setup slack, fast corner | 6.129 ns | at least 0 |
| hold slack, fast corner | 0.131 ns | at least 0 |
| routing violations | 0 | 0 |
| cells after synthesis | 2,049 (17,860 um2) | |
| placed area | 20,298 um2 in a 160 um × 160 um core | |

The worst setup path ends at `ready`, which is a gate after the channels' flip-flops; the worst hold
path runs between the two stages of a sequencer's `pulse` synchroniser. The receive sequence's 7-bit
counters took the design from 1,255 to 2,047 cells, and the fixed core from 56% to 81% use: it
routed cleanly, but `flow/mantx_beam/config.mk` still sizes the core for about 1,200 cells. `keep`,
`restore` and `rx_on` are not yet in the constraints' output list (`flow/mantx_beam/mantx_beam.sdc`),
so their output delay is not timed; each comes straight from a sequencer's flip-flop.

## In the array bench

`benches/cosim/mantx_beam_array_cosim.sv` puts `mantx_beam` with N = 4 on one input and one output
vector for ngspice's d_cosim; `make cosim` compiles it to `build/cosim/mantx_beam_array.vvp`. Its
burst is fixed: `count` 1, `half` 28, `dead` 0.

| vector | bits, most significant first |
|---|---|
| `in[5:0]` | `clk rst_n tx fire steer quiet` |
| `out[20:0]` | `hs_on[3:0] ls_on[3:0] keep[3:0] restore[3:0] rx_on[3:0] ready`, each group channel 4 first |

With `steer` low every delay is 0; with `steer` high channels 1 to 4 wait 0, 1, 2 and 3 cycles. With
`quiet` high, channel 4's five controls come from a second `mantx_seq` held with `tx` low, since
`mantx_beam` has one `tx` for all channels. That sequencer runs the receive sequence after every
release: `hs_on` for 8 cycles, the restore, then `rx_on` with `hs_on` low, about 1.2 us after the
release. The select is a gate, so a move of `quiet` switches channel 4 between two sequencers at once
and skips the restore and the gaps. Set `quiet` before the reset release and hold it, or move it only
while both sources give the same controls.

`benches/cosim/mantx_beam_burst_cosim.sv`, the 64-pulse burst of `make array-model`, has the inputs
`clk rst_n tx fire` and the same 21-bit output vector.

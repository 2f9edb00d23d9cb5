# mantx datasheet

mantx drives one CMUT element of an ultrasound transmit channel on SKY130. Its output switches between
a high DC bias, VDDH (8.5 to 9.5 V), and a pulse level, VL (3.3 V), into a 15 pF Butterworth-Van Dyke
load, so you need no external bias tee. In receive it holds the output at VDDH through a keeper of
0.9 to 2.1 Mohm with the output PMOS off, and passes the echo to a receiver. Each edge follows its
control within 4.52 ns at the slowest corner (`ss`, falling output; see "Electrical
characteristics"), and no rail draws static current: a dynamic floating level shifter (a
cross-coupled latch in a 3.3 V floating domain) drives each side of the push-pull stage and draws
current only while its latch flips.

The IP has four parts:

| part | what it is | source |
|---|---|---|
| `mantx_driver` | the analog driver: two translators, two floating level shifters with pre-drivers, the output stage and the VL switch, on g5v0d10v5 devices | `cells/*.spice`; every block drawn in `layout/*.tcl` |
| `mantx_seq` | the non-overlap and mode sequencer, sky130hd logic at 100 MHz | `rtl/mantx_seq.sv` |
| `mantx_beam` | the transmit beamformer of an array: N channels, each a delay and its own `mantx_seq` | `rtl/mantx_beam.sv` |
| `mantx_driver.va` | an event-free Verilog-A model of the driver, for system simulation | `model/mantx_driver.va` |

## Pins

### Driver (`mantx_driver`)

| pin | direction | domain | min | max | function |
|---|---|---|---|---|---|
| `hs_on` | input | core | 0 V | VDD | high turns the output PMOS on (output to VDDH) |
| `ls_on` | input | core | 0 V | VDD | high turns the output NMOS on (output to VL) |
| `keep` | input | core | 0 V | VDD | high turns the keeper on (holds the output at VDDH with MP off), joins the DC block to the output through the DC-block switch, and turns the receive clamp off |
| `restore` | input | core | 0 V | VDD | high with `keep` sets the DC block's nodes at the top of their swing, only while `hs_on` holds the output at VDDH; high alone (in reset) holds the output at VDDH through the hand-over PMOS |
| `rx_on` | input | core | 0 V | VDD | high closes the series switch from the DC block to `rx` |
| `rx` | output | receiver | 0 V | VDD | the echo, to the receiver's input through the DC block and the series switch |
| `rx_bias` | input | receiver | 0 V | VDD | the receiver's input bias; carries only the restore's charge |
| `out` | output | VL to VDDH | 0 V | VDDH | to the CMUT element; below VL only after power-up until `restore` or `hs_on` lifts it (near ground until the VL switch closes, then down to VL - 0.56 V), and while VDDH is off (under 1 V above ground; see "Supplies and start-up") |
| `vddh` | supply | high rail | 8.5 V | 9.5 V | the receive bias |
| `vfh` | supply | high floating | VDDH - 3.465 V | VDDH - 3.135 V | low rail of the high floating domain |
| `vfl` | supply | low floating | VL + 3.135 V | VL + 3.465 V | high rail of the low floating domain |
| `vl` | supply | pulse level | 3.135 V | 3.465 V | the output's low level |
| `vdd` | supply | core | 1.71 V | 1.89 V | core |
| `vss` | ground | substrate | 0 V | 0 V | substrate |

Never drive `hs_on` and `ls_on` high together: the driver does not arbitrate. Use `mantx_seq`, which
makes the two controls with a dead time between them. If you drive the controls directly, raise
`hs_on` first after every power-up and hold it until the output has reached VDDH (`mantx_seq` holds
it 80 ns) before any `ls_on` (see "Supplies and start-up").

### Sequencer (`mantx_seq`)

| pin | direction | function |
|---|---|---|
| `clk` | input | 100 MHz clock |
| `rst_n` | input | asynchronous reset, active low; both controls, `keep` and `rx_on` low at once, `restore` high until the first `hs_on` after the release |
| `pulse` | input | transmit pulse: high takes the output to VL in transmit |
| `tx` | input | mode: 1 transmit, 0 receive |
| `dead[2:0]` | input | dead time, (dead + 1) clock cycles; read only in reset |
| `hs_on`, `ls_on` | output | the driver's controls, straight from flip-flops |
| `ready` | output | rises in the last of the 8 cycles of the first `hs_on` after a reset release; from the next cycle the channel follows `pulse`. Low from each synchronised `tx` change until the move between modes has ended |
| `keep`, `restore`, `rx_on` | output | the driver's receive controls, straight from flip-flops (see "Receive") |

### Beamformer (`mantx_beam`)

Core-domain logic (sky130hd, VDD); every pin swings from 0 V to VDD. N is a parameter, 8 by default.

| pin | direction | width | function |
|---|---|---|---|
| `clk` | input | 1 | 100 MHz clock |
| `rst_n` | input | 1 | asynchronous reset, active low: every channel's controls as `mantx_seq`'s in reset, any burst dropped |
| `tx` | input | 1 | 1 transmit, 0 receive (every channel holds VDDH); taken only between bursts |
| `fire` | input | 1 | starts a burst on its rising edge; synchronised by two flip-flops |
| `count[5:0]` | input | 6 | pulses a burst, 1 to 64; 0 encodes 64 |
| `half[5:0]` | input | 6 | half-period in cycles, at least `dead` + 2 |
| `delay` | input | 6 x N | each channel's start delay, 0 to 63 cycles; channel k in bits 6k+5 to 6k |
| `dead[2:0]` | input | 3 | dead time of every channel's `mantx_seq`, read only in reset |
| `hs_on`, `ls_on` | output | N each | each channel's controls, to its `mantx_driver` |
| `keep`, `restore`, `rx_on` | output | N each | each channel's receive controls, to its `mantx_driver` |
| `ready` | output | 1 | every channel ready, no burst running and no `tx` change under way: a `fire` is taken |

## Normal operation

| tx | pulse | hs_on | ls_on | keep | restore | rx_on | out |
|---|---|---|---|---|---|---|---|
| 1 (transmit) | 0 | 1 | 0 | 0 | 0 | 0 | VDDH (MP) |
| 1 (transmit) | 1 | 0 | 1 | 0 | 0 | 0 | VL |
| 0, the restore (about 1 us) | any | 1 | 0 | 1 | 1 | 0 | VDDH (MP) |
| 0 (receive hold) | any | 0 | 0 | 1 | 0 | 1 | VDDH (keeper) |
| in reset, and until the first `hs_on` | any | 0 | 0 | 0 | 1 | 0 | VDDH (hand-over PMOS) |

`pulse` and `tx` pass through two synchronising flip-flops. On a change, the side that conducts turns
off on the third clock edge after it (20 to 30 ns), and the other side turns on (dead + 1) cycles
later. With `dead` = 0 the gap is 10 ns, and the output gates still leave at least 5.9 ns between one
device turning off and the other turning on (the `gate_dead` rows below). Set `dead[2:0]` while
`rst_n` is low; a change during operation is ignored.

After reset is released, both controls stay low for 8 cycles from the synchronised release, whatever
`dead` says. Then `hs_on` rises and holds for 8 cycles, whatever `pulse` and `tx` say; `ready` rises
in the last of them, and from the next cycle the output stays at VDDH (receive) or follows `pulse`
(transmit). `restore`, high alone since the reset, falls as that first `hs_on` rises.

A reset during a transmit pulse cuts the control at once, and the hand-over PMOS, turning on over
0.3 to 0.6 us, starts to lift the output from VL; the first `hs_on` after the release completes the
rise. A 30 ns reset in a pulse had lifted the output from VL to 4.0 V (`ss`), 4.3 V (`tt`) or 5.2 V
(`ff`) when that `hs_on` rose (`reset_held_tx`, the clean-clone CI run of 206844a on 2026-12-25;
extracted blocks, the receive path and keeper from their schematics). A 2 ns control cut by reset moves the output
about 4 V (`make runts`, `doc/design-notes.md`, entry 22, a run before the park). The output devices
never conduct together in either case.

## Supplies and start-up

Bring the supplies up in either order: core first, then VL with its floating rail, then VDDH with its
floating rail; or VDDH and VL with their floating rails first and the core last. Hold `rst_n` low
until every supply is in range. Without the core, the translators hold both pull-downs off, each
floating latch wakes off, and the receive clamp holds the DC block's far end at VSS. Without VDDH, the VL switch keeps the output NMOS's source apart from VL and
holds the low-side translator's outputs low, so `ls_on` cannot turn the output NMOS on whatever it
says.

Ramp every supply over 10 us or longer at power-up, and VDDH over 10 us or longer each time it
returns, as the benches do. A faster rise of VDDH was seen to take the DC-block switch's gate-source
voltage far past 3.6 V: while `keep` is low its gate follows VDDH at once, but only the 1 um PMOS in
`mantx_keep` pulls the DC block's top plate up after it. With `hs_on` high it was also seen to make
both output devices conduct together (design notes, entry 51).

Each floating swing must scale with its reference rail: VDDH - VFH stays the same share of VDDH, and
VFL - VL the same share of VL, at power-up, at power-down and while VDDH is switched off and back
(3.3 V of 9 V and 3.3 V of 3.3 V at `tt`). No floating rail then rises above its reference rail. Every
bench ramps the rails this way, and every figure in this datasheet but those in the list below is for
it. Two other ways of feeding the high floating rail fail:

- **The high swing held at its value until VDDH falls below it** (VFH at VDDH - 3.3 V, and at 0 V
  below that). As VDDH returns, VFH passes VL later in the ramp, so the VL switch closes later: with
  2 us ramps (faster than the operating conditions now allow), a transmit pulse 1 us after VDDH was
  back was lost at `ss` and `ss_cold`, where the
  same pulse with the swing in proportion was followed at every corner. In these runs the output
  devices never conducted together by the benches' measure.
- **The high floating supply switched off before VDDH**, so that VFH follows VDDH down. The VL switch
  senses VFH against VL, so it opens only once VDDH itself is a PMOS threshold below VL, after the
  junction path from VL to VDDH has begun to conduct at VL - 0.3 V, and VL drives current into the
  falling VDDH through MN's p-well junction. Meanwhile the switch's set-sense PMOS, gated at VL with
  its source at VFH, sees VDDH - VL: 5.0 to 6.4 V over the operating conditions, past 3.6 V.

No bench of CI runs either supply. The first was run as `powerdown` run b (VDDH off and back with VL
and the core up, `hs_on` high) with the high swing so held, with 10 us and 2 us ramps at every corner
(2026-12-25, outside CI, on the revision before the DC-block switch, on the CI run's netlists: every
block extracted but the receive path and
keeper); the second is read from the circuit and the operating conditions, not run.

Until the core and VDDH are both up, the output sits below VL. In order A, before VDDH has risen, it
sits 0.21 to 0.23 V above ground. In order B it stays near ground until the VL switch closes late
in the ramps (the output passes 0.5 V with VDDH at 5.3 to 7.2 V), then trails VL, charged only
through the output NMOS's p-well diode: 0.41 to 0.56 V below VL with the rails up, most at `ss_cold`
as the ramps end, until the park lifts it. (`powerup` and `reset_first`, 10 us ramps, the clean-clone CI run of 206844a on 2026-12-25;
every block extracted but the receive path and keeper, which are schematics.) An `ls_on` with the switch closed and the output there
would see the output as the output NMOS's source and take its gate-source voltage past 3.6 V, so the
first control after power-up must be `hs_on` or `restore` alone, either of which lifts the output to VDDH. `mantx_seq` holds `restore` in reset and
raises `hs_on` first after every reset release; if you drive the controls directly, do the same.

While `rst_n` is low, `mantx_seq` parks the output. `restore` alone is high: the hand-over PMOS in
`mantx_keep` holds the output at VDDH at about 1.5 kohm, the DC block's restore devices are off, the
DC-block switch is open, the clamp holds the block's far end at VSS, and both output devices and the
keeper are off. From the operating point with `rst_n` low, the output sits at
VDDH at every corner (8.5000 V at `ss` and `ss_cold`, 9.0000 V at `tt`, 9.5000 V at `ff`; `reset_held`
and `reset_held_tx`, the clean-clone CI run of 206844a on 2026-12-25, every block extracted but the
receive path and keeper, which are schematics). After power-up the park lifts
the output from below VL to 90% of its swing within 0.87 us of the core reaching 1 V (`ss_cold`), and
VDDH supplies at most 1.69 mA meanwhile (`reset_first` at `ff`, 0 C, VL 3.135 V, floating 3.465 V, the same run). Whenever `keep` is low (in reset, in
transmit, through a held pulse of any length) the DC-block switch keeps the DC block off the output,
and its nodes leak only toward the levels that its restore sets; VDDH switched off for seconds is the
exception (Known limits).

A shorted element is outside the operating conditions: with the output held at 0 V, an `ls_on` takes
the output NMOS's gate-source voltage to the whole floating swing plus VL (6.9 V was seen), and an
`hs_on` shorts VDDH to ground through the output PMOS.

If you switch VDDH off with VL up (between bursts, or at power-down), the VL switch opens again as VDDH
falls, before VDDH is 0.3 V below VL, where the junction path from VL to VDDH starts to conduct
(`vlsw_reopen` row). From then on the low side is turned off, whatever state it was in and whatever
`ls_on` says: a pull-down gated by the switch's `hold` flag commands the low-side latch off, so the
output NMOS's gate sits at VL. The output and MN's source follow VDDH down through the output PMOS's
drain junction and keep falling slowly once VDDH is off: from up to 0.81 V as VDDH reaches 0 V (the
output at VL as VDDH fell) to 0.29 to 0.58 V above ground at the end of the 3 to 14 us that the
`powerdown` runs hold VDDH off (the same run, extracted as above). VL, the low floating rail and the core each draw at most
2 uA meanwhile (`vddh_off_ua` row; 0.037 uA at `ff`, the clean-clone CI run of 206844a on 2026-12-25).

When VDDH returns, the switch closes, but the low side stays off until `hs_on` has been high: its first
turn-on then finds the output at VDDH, not below VL, where it would take MN's gate-source voltage past
3.6 V. An `ls_on` held high across VDDH's return does nothing until then, and the output stays where
VDDH's fall left it, below VL. So after VDDH returns, raise `hs_on` first, as after power-up. If the
high side was on as VDDH fell and `hs_on` stays high, its latch holds and the output follows VDDH back
up. If `hs_on` rose while VDDH was off, the output follows VDDH once the high side's swing lets its
latch flip, in one step that charges the load (VDDH at 4.6 V at `ff`, 5.5 V at `tt` and 6.1 V at
`ss_cold`; `powerdown` run c, the same run, extracted). The same latch holds the low side off after every
power-up until the first `hs_on`, since the switch wakes open.

Take the first `ls_on` at least 2 us after VDDH is back in range, as the benches do. The low side
stays off until the switch has closed and `hold` has fallen, and an `ls_on` before then is lost. With
the benches' 10 us ramps and the high side commanded on, `hold` fell before VDDH reached its level,
with VDDH at 7.3 to 8.1 V (`powerdown` runs b and c and `vlsw_cycle`, the same run; the VL switch
extracted in both).

Feed each floating rail through at most 10 ohm. On-chip MIM capacitors decouple VDDH to VFH and VFL to
VL.

## Receive

In receive the output PMOS is off and the keeper holds the element's bias at VDDH at high impedance;
the receiver takes the echo through the DC-block switch (400 um, joined while `keep` is high), the DC
block and the series switch. With MP holding the output at
about 46 ohm, the echo current would flow into MP and its noise would cost a receiver beside the driver
about 28 dB (architecture, "Receive path"); the keeper's 0.9 to 2.1 Mohm costs under 1 nV/rtHz at the
output.

### The sequence

`mantx_seq` runs it from `tx` (`doc/sequencer.md`, rules 8 to 12):

1. `tx` falls: the output returns to VDDH on `hs_on` as after any pulse. Four cycles after `hs_on`
   rises, or after the change takes effect if `hs_on` is already high, `keep` and `restore` rise:
   the keeper turns on and the DC-block switch joins the DC block to the output. For
   100 cycles (1 us) the restore sets the DC block's nodes at the top of their transmit swing (n1 to
   VFL, n2 to VL, x to `rx_bias`) while MP holds the output.
2. `restore` and `hs_on` fall together; the keeper, already on, holds the output, and a hand-over
   device inside `mantx_keep` holds it firmly until 0.17 to 0.47 us after `rx_on` (`ff` at 0 C to `ss`,
   the array runs of 2026-12-24 before the clean-clone CI), so that MP's turn-off charge does not
   settle through the keeper while the receiver listens.
3. Two cycles later `rx_on` rises: the series switch closes. `ready` rises with it.
4. `tx` rises: `rx_on` falls first; two cycles later `hs_on` rises and `keep` falls, which opens the
   DC-block switch and turns the clamp on, and only then does the channel follow `pulse`.

Reset clears `keep` and `rx_on` with the output controls and parks the output with `restore` alone
(see "Supplies and start-up"); after the release the first `hs_on` comes first as always, and with
`tx` low `keep` and `restore` rise in its 8th cycle and the sequence goes on as above.

### The receiver port

Connect `rx` to a voltage-mode amplifier's input and `rx_bias` to that input's bias (about 0.6 V). The
IP charges `rx_bias` only during the restore and just after `rx_on`; it draws no DC current from it.
The benches load `rx` with 0.5 pF and the gate of a kit 1.8 V NMOS, held at `rx_bias` through about
11 Mohm of kit devices (`benches/rx.inc`): a receiver biased at 0 V would pass every row while switched
off. In transmit the DC block is off the output, the clamp holds its far end at VSS and `rx` is held at
`rx_bias`.

### Receive rows

The figures (tt / ff / ss / ss_cold) are from the clean-clone CI run of 206844a on 2026-12-25 (`bash .ci/run`; every row
met but `array_quiet`, pending, and `rx_isolation`, whose figures below signoff took for a unit slip),
as is the characteristics table below. The receive path and keeper are
simulated from their schematics, every other block from its extraction.

| row | limit | bench | what it judges |
|---|---|---|---|
| `noise` (locked) | at most 2.5 nV/rtHz | `noise` | output noise at 1.8 MHz in the receive hold, with the receiver attached: 0.693 / 0.789 / 0.666 / 0.642 |
| `bias_hold` | within 50 mV | `rxhold` | the output against VDDH in the receive hold, from an operating point that the inputs force: 0.21 / 12.6 / 2.39 / 0.06 mV |
| `rx_gain` | at least 0.85 | `rxac` | v(rx)/v(out) at 1.8 MHz: 0.884 / 0.869 / 0.894 / 0.895 |
| `rx_noise` | at most 8 nV/rtHz | `rxac` | noise at `rx` referred to the echo source, Rm and the sources excluded (Rm's own is 22 nV/rtHz): 6.11 / 7.19 / 5.71 / 5.67; the DC-block switch's channel adds about 2.8 at `tt` |
| `rx_isolation` | within 10 mV | `rxburst` | `rx` during four transmit pulses, from its value before them: 0.027 / 0.030 / 0.022 / 0.024 mV |
| `rx_recovery` | within 10 mV | `rxburst` | `rx` 2 us after `rx_on` against 10 us later: 1.37 / 7.49 / 1.99 / 0.97 mV |
| `mim_max` | at most 4.0 V | `rxburst` | the largest voltage across any MIM of the IP: 3.39 / 3.57 / 3.21 / 3.22 V; 3.56 V at `ff`, 0 C with VL 3.135 V and floating 3.465 V |
| `held_pulse`, `held_pulse_mim` | 1; at most 4.0 V | `held_pulse` | from the state that a held pulse of any length leaves (the output at VL), the end of the pulse and the receive sequence: stress, overlap, the receive order and hold; largest MIM voltage 3.39 / 3.57 / 3.21 / 3.22 V; 3.56 V at `ff`, 0 C with VL 3.135 V and floating 3.465 V |
| `held_pulse_1s`, `held_pulse_1s_mim` | 1; at most 4.0 V | `held_pulse_1s` | a pulse held 1 s in one transient at `ff`, then the same: 1; 3.57 V |
| `powerup_rx`, `powerup_rx_mim` | 1; at most 4.0 V | `powerup_rx` | power-up in order B, the park, the first `hs_on` and the first receive sequence: 1 at every corner and at the crossing; largest MIM voltage 3.38 / 3.57 / 3.21 / 3.21 V |
| `static_*_receive` | at most 2 uA | `static` | each rail's current in the receive hold (`ff`): at most 0.054 uA (VDDH) |
| `array_quiet_rx` | within 10 mV | `array` | a channel's `rx` in its receive hold while three others pulse on shared rails: 4.28 / 4.69 / 3.51 / 3.88 mV |
The 64-pulse burst with receive (`make rxburst-64`, design review Y4) is a record outside CI, at `ff`,
0 C with VL 3.135 V and floating 3.465 V. Its one run (2026-12-24, 41 minutes, on a revision before the DC-block switch and before
the park) gave every commanded
gate transition (130 / 128), `rx_isolation` 1.36 mV, `rx_recovery` 2.21 mV, the largest MIM voltage
3.556 V (the high-side core's decoupling in a transmit edge; the DC block's are lower), |VGS| at most
3.556 V and |VDS| at most 9.524 V.

## Array mode

An array chip places one `mantx_driver` an element and one `mantx_beam` for all of them
(`doc/beamformer.md`). On `fire`, each channel waits its own `delay`, gives `count` pulses of `half`
cycles high and `half` cycles low through its own `mantx_seq`, and then holds VDDH (receive). Each
channel's non-overlap, dead time and reset rules are its sequencer's.

| setting | range | what it sets |
|---|---|---|
| `count` | 1 to 64 (0 encodes 64) | pulses a burst |
| `half` | `dead` + 2 to 63 cycles | half-period: 28 gives 1.786 MHz, 10 gives 5 MHz |
| `delay[k]` | 0 to 63 cycles | channel k's start, in steps of 10 ns |
| `dead` | 0 to 7 | each sequencer's dead time, (`dead` + 1) cycles, read in reset |

### Burst timing

Channel k's first `ls_on` rises 7 + `dead` + `delay[k]` cycles after the first clock edge that sees
`fire` high: 70 ns at `dead` = 0 and no delay. Its output then falls within the driver's delay. The
burst lasts 3 + the largest delay + 2 x `half` x `count` cycles from that edge, and `ready` returns when
it ends. A `fire` is ignored, not queued, while a burst runs, until every channel is ready after a reset
(17 cycles from the release), and when `half` is below `dead` + 2.

Keep `half` at least `dead` + 2. Each sequencer gives `ls_on` only `half` - (`dead` + 1) cycles, so a
shorter `half` would lose its pulses (design review X3); the beamformer refuses such a fire.

| `dead` | least `half` | highest pulse rate |
|---|---|---|
| 0 | 2 cycles | 25 MHz |
| 7 | 9 cycles | 5.56 MHz |

### Shared rails

Feed the channels' rails from one feed each: VDDH and VL through at most 1 ohm, each floating rail
through at most 10 ohm, the core through 1 ohm. Each channel carries its own decoupling, 23.4 pF from
VDDH to VFH and 19.8 pF from VFL to VL. When several channels switch on one edge, their output
currents step the on-chip VDDH down and VL up: 92 mV and 74 mV with four channels at
`tt`. The floating swings follow, and each dips from its own value before the edge by at most the
`array_dip` figure below. A channel held in receive sits on its keeper with MP off: its output stays
within a few mV of the supply's VDDH (`quiet_supply_mv`) and does not follow the on-chip dips, so the
`array_quiet` row, written when MP held that channel, is missed and listed in `signoff/pending`; the
channel's receive is judged at its `rx` (`array_quiet_rx`).

The array bench (`benches/array.sp`) puts four `mantx_driver`s, each with its CMUT, on such feeds, with
`mantx_beam` (N = 4) driving them through ngspice's d_cosim and each control through 200 ohm. In one
run it fires three one-pulse bursts at `half` = 28 and `dead` = 0, each on the first cycle that `ready`
allows: delays of 0, 1, 2 and 3 cycles first after reset, then the four together, then three with
channel 4 held in receive. Every block is extracted but the receive path and keeper (schematics).
Rows of the clean-clone CI run of 206844a on 2026-12-25 (`bash .ci/run`; the `ff`, 0 C column is `array_cold`, whose one row is
`array`):

| row | limit | tt | ss | ss_cold | ff | ff, 0 C |
|---|---|---|---|---|---|---|
| `array`: every channel follows each control within 12 ns with its gate transitions, no stress, no overlap, the quiet channel's latches hold | 1 | 1 | 1 | 1 | 1 | 1 (`array_cold`) |
| `array_skew`: edge spacing less the programmed steps | at most 0.5 ns | 0.0063 | 0.0077 | 0.0064 | 0.0065 | 0.0055 |
| `array_dip`: largest floating swing dip at an edge, high / low swing | at most 100 mV | 82.7 / 79.3 | 66.2 / 64.2 | 72.3 / 71.9 | 91.6 / 82.3 | 99.6 / 91.8 (not judged) |
| `array_quiet`: the held output against the on-chip VDDH (missed, `signoff/pending`) | at most 50 mV | 65.3 | 51.3 | 56.6 | 72.1 | 79.9 |
| `quiet_supply_mv`: the same against the supply (printed, no row) | | 2.9 | 2.4 | 2.6 | 3.2 | 3.6 |
| `array_quiet_rx`: the held channel's `rx`, largest move during burst C | at most 10 mV | 4.28 | 3.51 | 3.88 | 4.69 | 5.04 |
| largest delay of any channel's edge | at most 12 ns | 3.59 | 4.58 | 4.29 | 3.35 | 2.98 |
| largest VGS / VDS of any device of any channel | 3.6 / 10 V | 3.387 / 9.021 | 3.212 / 8.516 | 3.214 / 8.521 | 3.565 / 9.513 | 3.558 / 9.522 |

MSW's gate-source voltage (its gate sits at VSS, so it is `vls`) is largest with four falling edges
together on the shared VL feed: 3.520 V at `ff` and 3.521 V at `ff`, 0 C in the same run, within 3.6 V
with MSW as drawn for one channel (design review X2).

### The long record on the model

The transistor bench gives each channel one pulse a burst. The long record runs on the fitted
Verilog-A model instead (`make array-model`, outside CI): a 64-pulse burst at 1.786 MHz on four
channels steered 10 ns apart, on one VDDH and one VL feed of 1 ohm each. At `tt` every channel gives
all 64 pulses, each output edge keeps its programmed 10 ns step to within 0.01 ns across the burst, and
the worst delays stay at 4.28 ns (rise) and 4.39 ns (fall). Since the steered edges do not overlap,
the shared VDDH droops at most 25 mV and VL lifts at most 22 mV. After the last pulse each output
settles within 1 mV of VDDH in about 0.3 us (the record holds `hs_on` high after the burst; it does
not enter the receive hold). On the array bench's own stimulus the model's skew is 0.0081 ns against
the transistors' 0.0072 ns at `tt`. These figures come from one model run of 2026-12-24, on the revision before the DC-block switch (`python3 -m
mantx.array_model` with the fit and the transistor array of the clean-clone CI run's `tt`).

## Absolute maximum ratings

mantx was not simulated outside its operating conditions, so no rating beyond them is given. Over the
operating conditions every transistor stays within the limits that the design holds: |VGS| at most
3.6 V and |VDS| at most 10 V at every instant. In the clean-clone CI run of 206844a on 2026-12-25
(every block extracted but the receive path and keeper), over the four corners and the rows' own
crossings, the largest values are 3.566 V of |VGS|, on the PMOS of the receive path's `rx_on`
translator in `rxburst`, `reset_held`, `reset_held_tx`, `held_pulse`, `held_pulse_1s` and
`powerup_rx` at `ff`, and 9.536 V of |VDS|, on the hand-over shifter's NMOS in `powerup`,
`powerdown` and `powerup_rx` at `ff`, as the park lifts the output. At the
locked corners alone they are 3.565 V and 9.515 V (`function`, `ff`). The wider crossing runs of `doc/crossings.md` are an earlier revision's
(2026-12-22: 3.562 V and 9.521 V, without the receive path) and were not run on this one.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDH | 8.5 | 9.0 | 9.5 | V |
| VL | 3.135 | 3.3 | 3.465 | V |
| floating swing, VDDH - VFH and VFL - VL | 3.135 | 3.3 | 3.465 | V |
| core, VDD | 1.71 | 1.8 | 1.89 | V |
| rise time of each supply from 0 to its level at power-up, and of VDDH each time it returns | 10 | | | us |
| temperature | 0 | 27 | 85 | C |
| clock | | 100 | | MHz |
| load | | 15 pF BVD: C0 12 pF, Rm 29.5 kohm, Lm 2.606 mH, Cm 3 pF | | |

The corners are `tt` (27 C, typical supplies), `ss` (85 C, low supplies, resistors and capacitors
high), `ss_cold` (the same at 0 C) and `ff` (85 C, high supplies, resistors and capacitors low).

## Electrical characteristics

Every figure below comes from one run, the clean-clone CI run of 206844a on 2026-12-25
(`bash .ci/run`, which runs `make test`; `build/signoff/mantx`, SIGNOFF FAIL: every row met but
`array_quiet`, listed in `signoff/pending`, and `rx_isolation`, failed as a unit slip; see below the
table). The transistor figures come from the whole driver with
**every block extracted** from its layout (the translators, both cores, the output stage and the VL
switch) but the receive path and keeper, simulated from their schematics; only the loads of the nets
between blocks are estimates, and the decoupling MIMs are schematic devices. The `function`,
`reset_first`, `reset_held`, `reset_held_tx` and `rxburst` benches are driven by the sequencer (`held_pulse`,
`held_pulse_1s` and `powerup_rx` replay its edges from sources), the `array` bench by the
beamformer, through ngspice's d_cosim; the other benches drive the controls directly, through 200 ohm with 200 ps edges. "typ" is
the `tt` value; min and max are over the corners in the condition column. The noise figure is an
estimate from .noise, since ngspice has no periodic noise analysis.

<!-- characteristics: generated by `make datasheet` (mantx/datasheet.py); do not edit by hand -->
| parameter | condition | min | typ (tt) | max | limit | unit | from |
|---|---|---|---|---|---|---|---|
| Delay, control 50% to output 50%, rising output | every corner | 3.198 | 3.503 | 4.504 | at most 12 | ns | transistors, every block extracted but the receive path and keeper (schematics) |
| Delay, control 50% to output 50%, falling output | every corner | 3.303 | 3.534 | 4.516 | at most 12 | ns | transistors, every block extracted but the receive path and keeper (schematics) |
| Output rise time, 10% to 90% | every corner | 2.728 | 2.785 | 3.402 | at most 20 | ns | transistors, every block extracted but the receive path and keeper (schematics) |
| Output fall time, 90% to 10% | every corner | 3.106 | 3.106 | 3.735 | at most 20 | ns | transistors, every block extracted but the receive path and keeper (schematics) |
| Output rise time at 5 MHz (stretch row, gates nothing) | every corner | 2.726 | 2.782 | 3.399 | at most 15 | ns | transistors, every block extracted but the receive path and keeper (schematics) |
| Output fall time at 5 MHz (stretch row, gates nothing) | every corner | 3.106 | 3.106 | 3.734 | at most 15 | ns | transistors, every block extracted but the receive path and keeper (schematics) |
| Gap between the output gates, 10 ns between the controls | every corner | 6.295 | 7.526 | 8.071 | at least 5 | ns | transistors, every block extracted but the receive path and keeper (schematics) |
| The same gap, least of 40 mismatch samples | ss_cold | 6.164 |  | 6.407 | at least 5 | ns | transistors, every block extracted but the receive path and keeper (schematics) |
| Output devices conducting together | every corner | 0 | 0 | 0 | at most 0 | ns | transistors, every block extracted but the receive path and keeper (schematics) |
| Largest VGS of any transistor | every corner | 3.213 | 3.386 | 3.565 | at most 3.6 | V | transistors, every block extracted but the receive path and keeper (schematics) |
| Largest VDS of any transistor | every corner | 8.517 | 9.022 | 9.515 | at most 10 | V | transistors, every block extracted but the receive path and keeper (schematics) |
| Power from VDDH, floating rails and core, 1.8 MHz | tt | 1.546 | 1.546 | 1.546 | at most 3 | mW | transistors, every block extracted but the receive path and keeper (schematics) |
| Receive-hold output noise at 1.8 MHz (estimated from .noise) | every corner | 0.6422 | 0.6933 | 0.7889 | at most 2.5 | nV/rtHz | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, VDDH, output high | ff | 0.06283 |  | 0.06283 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, VDDH, output low | ff | 0.07082 |  | 0.07082 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, VL, output high | ff | 0.01267 |  | 0.01267 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, VL, output low | ff | 0.006535 |  | 0.006535 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, high floating rail, output high | ff | 0.001035 |  | 0.001035 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, high floating rail, output low | ff | 0.0009788 |  | 0.0009788 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, low floating rail, output high | ff | 0.00714 |  | 0.00714 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, low floating rail, output low | ff | 0.009579 |  | 0.009579 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, core, output high | ff | 0.001184 |  | 0.001184 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, core, output low | ff | 0.001184 |  | 0.001184 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, VDDH, receive hold | ff | 0.05361 |  | 0.05361 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, VL, receive hold | ff | 0.013 |  | 0.013 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, high floating rail, receive hold | ff | 0.001537 |  | 0.001537 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, low floating rail, receive hold | ff | 0.007142 |  | 0.007142 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Static current, core, receive hold | ff | 0.001157 |  | 0.001157 | at most 2 | uA | transistors, every block extracted but the receive path and keeper (schematics) |
| Output against VDDH in the receive hold | every corner | 0.0559 | 0.211 | 12.64 | at most 50 | mV | transistors, every block extracted but the receive path and keeper (schematics) |
| Receive gain, rx over out, 1.8 MHz | every corner | 0.8694 | 0.8837 | 0.8951 | at least 0.85 | V/V | transistors, every block extracted but the receive path and keeper (schematics) |
| Noise at rx referred to the echo, 1.8 MHz (estimated from .noise) | every corner | 5.672 | 6.113 | 7.187 | at most 8 | nV/rtHz | transistors, every block extracted but the receive path and keeper (schematics) |
| rx during a transmit burst, from its value before | every corner | | | | at most 10 | mV | not in run /tmp/ci2.AnRb/mantx/build/signoff/mantx |
| rx 2 us after rx_on against 10 us later | every corner | 0.9651 | 1.369 | 7.495 | at most 10 | mV | transistors, every block extracted but the receive path and keeper (schematics) |
| Largest voltage across any MIM | every corner | 3.214 | 3.386 | 3.566 | at most 4 | V | transistors, every block extracted but the receive path and keeper (schematics) |
| Model delay error against the transistors, worse edge | every corner | 2.481 | 3.057 | 3.455 | at most 15 | % | model against transistors |
<!-- end of characteristics -->

The row "rx during a transmit burst" is blank: in this run signoff took the figure, 0.027 mV at `tt`
and at most 0.030 mV (`ff`) in the `rxburst` post logs, for a unit slip against its 10 mV limit and
failed the row; the bench now declares it as printed in mV (`as_printed`).

Output devices, fitted by the model bench from ngspice runs of the transistors (run above; the
`model` bench's log at each corner):

| figure | tt | ss | ss_cold | ff | unit |
|---|---|---|---|---|---|
| output PMOS saturation current | 20.0 | 15.6 | 17.5 | 21.7 | mA |
| output PMOS on-resistance (receive hold) | 45.4 | 57.6 | 46.4 | 47.7 | ohm |
| output NMOS saturation current | 17.6 | 14.5 | 16.6 | 17.5 | mA |
| output NMOS on-resistance | 35.8 | 46.4 | 35.4 | 39.7 | ohm |

The output stage is drawn with the schematic's widths (LVS holds them), so these fits are the same as
with the stage simulated from its schematic.

Sequencer (the `seq` and `flow` benches of the same run; logic, not corners of the driver):

| figure | value | limit |
|---|---|---|
| failed checks of the self-checking bench, of 10,239,274 | 0 | 0 |
| unknown output bits in the reset test | 0 | 0 |
| setup slack, slow corner, 5% derate, routed | 4.135 ns | at least 0 |
| hold slack, slow corner | 0.644 ns | at least 0 |
| setup slack, fast corner | 6.828 ns | at least 0 |
| hold slack, fast corner | 0.163 ns | at least 0 |
| routing violations | 0 | 0 |

Beamformer (the `beam` and `beam_flow` benches of the same run, N = 4 in the bench and 8 in the flow):

| figure | value | limit |
|---|---|---|
| failed checks of the self-checking bench, of 10,969,498 | 0 | 0 |
| unknown output bits in the reset test | 0 | 0 |
| setup slack, slow corner, 5% derate, routed | 2.217 ns | at least 0 |
| hold slack, slow corner | 0.574 ns | at least 0 |
| setup slack, fast corner | 6.129 ns | at least 0 |
| hold slack, fast corner | 0.131 ns | at least 0 |
| routing violations | 0 | 0 |

## Typical curves

![One transmit pulse at tt](img/pulse_tt.png)

One transmit pulse at `tt` (`pulse` bench of the run above). The output PMOS's gate drive falls
before the NMOS's rises, and the other way round at the pulse's end.

![Delay and edges at each corner](img/corners.png)

Delay and edges at each corner (the rows of the run above). The worst delay, 4.52 ns at `ss`, leaves
7.5 ns to the 12 ns limit.

![The model's 64-pulse burst](img/burst.png)

The model running a 64-pulse burst at 1.8 MHz and the receive hold after it (`model` bench at `tt`).
On the keeper, the output settles within 1 mV of its final value (9.003 V) 1.71 us after the last
`hs_on` rise; the motional branch of the CMUT rings for a few hundred nanoseconds.

![The drawn blocks](img/mantx_blocks.png)

The blocks as drawn (`make layout-picture`), each from its own Magic Tcl script: the two cores with
their pull-downs in the substrate inside a VSS ring, the protection PMOS each in an n-well of its own
and the floating domain in one deep n-well; the output stage with MN in its own p-well inside a deep
n-well at VDDH; the VL switch with its 1800 um PMOS along the edge that meets MN's source; the
translator, drawn once and used twice.

## Design

### Latch flip

Each floating level shifter flips when its pull-down path, the ground-referenced NMOS M1 in series with
the protection PMOS M3, pulls the latch node below the point where the cross-coupled latch PMOS M5
gives way. The node must fall at least one PMOS threshold below the floating domain's top rail while M5
is still fully on. Setting the current of M3 (saturated, gate at the domain's bottom rail) or of M1
(saturated, gate at the translator's output) equal to that of M5 (in triode, at a drain-source voltage
of one threshold of M6) gives the two least aspect ratios, equations (1) and (2) of "A Two-Level, High
Voltage Driver Circuit with Nanosecond Delay for Ultrasonic Transducers" (section II-B):

    (W/L)3 / (W/L)5  >=  2 Kp5 (Vswing - Vth5) Vth6 / [ Kp3 (Vswing - Vth6 - Vth3)^2 ]    (1)
    (W/L)1 / (W/L)5  >=  2 Kp5 (Vswing - Vth5) Vth6 / [ Kp1 (Vin - Vth1)^2 ]               (2)

Vswing is the floating swing (VDDH - VFH or VFL - VL, 3.135 to 3.465 V), Vin the translator's output
(VL), Kp each device's process transconductance and Vth each threshold as a magnitude. The translator's
latch meets the same form of (2), with its NMOS gated at the core supply against PMOS at VL.

The `sizing` bench recomputes both ratios at each corner from ngspice runs of the kit's models: it
extracts Vth and Kp of each drawn device at the body bias it has at the flip point (M3 and M4 sit in
n-wells tied to their own sources, so they have none), and prints each ratio as drawn over its least
value. Since the rails vary independently, each ratio is also taken at its own worst crossing of the
rail ranges (the shifters at VL 3.135 V against a 3.465 V swing, the translator at core 1.71 V against
VL 3.465 V). The least of all these margins is the `sizing_margin` row, which must be at least 1.5.

## The model

`model/mantx_driver.va` (ports `hs_on ls_on keep out vddh vl vss`) is continuous-time Verilog-A for
OpenVAF. Each control passes through three first-order lags that give the fitted delay to its output
device's gate; each output device is a smooth switch whose current is V/Ron at low VDS, limited to a
saturation current that rises slightly with VDS. With `keep` high a fitted resistance from VDDH, the
keeper, holds the output; the model has no receive port. The `model` bench fits every parameter at
each corner from transistor runs and prints them. Compile it with `openvaf model/mantx_driver.va` and
load the `.osdi` file in ngspice with `pre_osdi` in the `.control` section.

From the `model` bench of the clean-clone CI run of 206844a on 2026-12-25 (the transistor delays are the characteristics
table's):

| corner | model delay, rising / falling | transistors, rising / falling | error, worse edge | keeper, fitted | settling after the burst |
|---|---|---|---|---|---|
| tt | 3.474 / 3.426 ns | 3.503 / 3.534 ns | 3.06% | 1.29 Mohm | 1711 ns |
| ss | 4.474 / 4.391 ns | 4.504 / 4.516 ns | 2.78% | 1.82 Mohm | 1429 ns |
| ss_cold | 4.091 / 4.135 ns | 4.118 / 4.241 ns | 2.48% | 1.39 Mohm | 1419 ns |
| ff | 3.174 / 3.189 ns | 3.198 / 3.303 ns | 3.46% | 1.32 Mohm | 1979 ns |

The model is faster than the transistors on both edges: 0.7 to 0.8% on the rising edge and 2.5 to
3.5% on the falling edge, the worse edge at every corner. Settling is the time from the last `hs_on`
rise of the 64-pulse burst, through the 1 us restore and onto the keeper, until the output stays
within 1 mV of its final value.

## Known limits

- After every power-up the first control must be `hs_on` (above); `mantx_seq` sees to it, a user who
  drives the controls directly must too.
- A shorted element is outside the operating conditions (above).
- Do not leave VDDH switched off for long with VL up. The DC-block switch ties the DC block's top
  plate to VDDH's well, so the block follows VDDH down, and meanwhile its nodes leak toward the top
  of their swing; on VDDH's return n1 ends above VFL. After 1 s off at `ff`, n1 had risen 2.0 V, the
  return left it 0.82 V above VFL with a MIM at 4.05 V, and the next restore took n1's PMOS to
  3.975 V, 74 ns over 3.6 V (`make rest-1s`, one run of 2026-12-25; every block extracted but the
  receive path and keeper, which are schematics). VDDH off lies outside the operating conditions;
  `rest_below_vddh` in `signoff/pending` (design review C6). The core missing for 1 s with VDDH and
  VL up, then the park and the receive sequence, stayed within 3.566 V of |VGS| and on every MIM in
  the same make target's other run.
- A runt on a control, or a control cut by reset, moves the output 2 to 4 V without flipping the
  latch (design review C3, `make runts` with the sequencer before the `hs_on`-first rule); the
  sequencer makes no pulse shorter than a cycle except one cut by reset.
- The decoupling MIMs (23.4 pF from VDDH to VFH and 19.8 pF from VFL to VL, 24 MIMs of 30 x 30 um)
  are not drawn; the drawn blocks cover about 9,700 um2, the translator counted twice.
- The beamformer allows `half` down to `dead` + 2 (25 MHz at `dead` = 0); the highest pulse rate that
  the output metal carries is not yet stated (design review T5, with the channel tile).

# mantx

mantx is a transistor-level CMUT transmit driver on SKY130 (g5v0d10v5 devices). Its output pulses
between VL (3.3 V) and VDDH (8.5 to 9.5 V) into a 15 pF Butterworth-Van Dyke CMUT load, and holds VDDH
in receive, within 12 ns of its control, with no static current from any rail. A dynamic floating level
shifter (a cross-coupled latch in a 3.3 V floating domain, flipped by ground-referenced pull-downs
through protection PMOS) drives each side of the push-pull stage, and draws current only while it flips.

Three rules of use come first. After every power-up the first control must be `hs_on`, held until the
output has reached VDDH: power-up leaves the output below VL, and an `ls_on` first would take the output
NMOS past its 3.6 V gate-source limit. The sequencer `mantx_seq` does this after every reset release,
and in reset it parks the output at VDDH with `restore` alone high.
VDDH must rise over 10 us or longer, at power-up and each time it returns: a faster rise takes the
DC-block switch in `mantx_keep` past its 3.6 V gate-source limit.
And a shorted element is outside the operating conditions: an `ls_on` into it takes the output NMOS's
gate-source voltage to the floating swing plus VL. The datasheet (`doc/datasheet.md`) gives all three.

```
 core 1.8 V           VL domain (0..VL)       floating domains                       output
                                   ┌──────── VDDH .. VFH = VDDH-3.3 ────────┐
                                   │ mantx_hs_core                          │
 hs_on ─► mantx_xlat ─ a,ab ─► mantx_hs_shift ─ q ─► mantx_hs_drv ─ gp ────┐
                                   └────────────────────────────────────────┘ │
                                   ┌ mantx_ls_core ─────────────────────────┐ │
 ls_on ─► mantx_xlat ─ a,ab ─► mantx_ls_shift ─ q ─► mantx_ls_drv ─ gn ─────┤ mantx_out ─ out ─► CMUT (BVD)
            ▲ hold                 └──────── VFL = VL+3.3 .. VL ────────────┘          │ vls
            └───────────────── mantx_vlsw (VL to MN's source: closed while VDDH is up; open, and
                               holding the low side off, without it)

 keep ───────────► mantx_keep (keeper at VDDH, MP off, in the receive hold; ────────────┤ out
                   hand-over PMOS on restore, and alone in reset: the park;
                   DC-block switch, out to dc while keep is high)
 restore, rx_on ─► mantx_rxsw: dc ─ C1 ─ n1 ─ C2 ─ n2 ─ C3 ─ x ─┬─ series switch ─ rx ─► receiver
                     restore with keep: n1 to VFL, n2 to VL,    └─ clamp to VSS while keep is low
                     x to rx_bias                                  or the core is missing
```

In an array, one beamformer starts every channel's burst on a shared `fire`, each after its own delay:

```
              ┌ mantx_beam ─────────────────────────────┐
 fire, count, │ channel 1: delay 1 ─► pulse ─► mantx_seq ├─ hs_on1, ls_on1 ─► mantx_driver ─ out1 ─► CMUT 1
 half, delay, │ channel 2: delay 2 ─► pulse ─► mantx_seq ├─ hs_on2, ls_on2 ─► mantx_driver ─ out2 ─► CMUT 2
 tx, dead ───►│   ...                                    │   ...
 ready ◄──────│ channel N: delay N ─► pulse ─► mantx_seq ├─ hs_onN, ls_onN ─► mantx_driver ─ outN ─► CMUT N
              └──────────────────────────────────────────┘   shared VDDH, VL, VFH, VFL and core feeds
```

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the
device, and each is drawn by one short Magic Tcl script in `layout/` from the kit's device generators,
with wires at explicit coordinates (routines that the scripts share are in `layout/lib.tcl`). Each
drawn block is signed off alone by its own configuration, with one row of its own on that block;
`make layout` draws them all from source.

| block | what it does | area | configuration (its row) |
|---|---|---|---|
| `mantx_xlat` | 1.8-to-3.3 V translator: DCVS latch, core-good gate, release devices that pull the idle output down from the core side, and a hold input that keeps both outputs low; drawn once, used twice | 1826 um2 | `signoff/mantx_xlat.toml` (`xlat_edges`) |
| `mantx_hs_core` | the high-side dynamic floating level shifter (`mantx_hs_shift`, M1 to M8) and its tapered pre-driver (`mantx_hs_drv`) into the output PMOS's gate | 1027 um2 | `signoff/mantx_hs_core.toml` (`core_flip`, locked) |
| `mantx_ls_core` | the same between VFL and VL (`mantx_ls_shift`, `mantx_ls_drv`) into the output NMOS's gate, with a pull-down gated by `hold` that turns the latch off while VDDH is missing | 1156 um2 | `signoff/mantx_ls_core.toml` (`ls_core_flip`) |
| `mantx_out` | output PMOS (150 um) and NMOS (60 um), sized by saturation current; MN in its own p-well at vls inside a deep n-well at VDDH | 382 um2 | `signoff/mantx_out.toml` (`out_stage`) |
| `mantx_vlsw` | VL switch for the output NMOS's source and p-well: closes once VDDH is up, opens again when VDDH falls; its `hold` flag turns the low side off while open and keeps it off after closing until the high side's translator output `ah` rises | 3803 um2 | `signoff/mantx_vlsw.toml` (`vlsw_cycle`) |
| `mantx_keep` | the receive hold: a 0.42 x 40 um PMOS keeper from VDDH to `out`, turned on by `keep` through a translator and a high-side dynamic shifter; a hand-over PMOS that holds `out` from the restore until shortly after `rx_on`, and in reset (the park); and the DC-block switch, a 400 um PMOS that joins the DC block's top plate `dc` to `out` while `keep` is high, with a 1 um PMOS that holds `dc` at VDDH while it is open | not drawn | `signoff/mantx.toml` (`bias_hold`, `noise`, `held_pulse`) |
| `mantx_rxsw` | the receive path: the DC block (three 22 pF MIMs in series, from `dc`), the restore of its nodes to the top of their swing (`restore` with `keep`; off in the park), the clamp of its far end to VSS while `keep` is low or the core is missing, and the series switch to `rx` | not drawn | `signoff/mantx.toml` (`rx_gain`, `rx_noise`, `rx_isolation`, `rx_recovery`, `mim_max`, `reset_held`, `held_pulse`) |
| `mantx_driver` | the top level: the blocks, on-chip MIM decoupling (23.4 pF high, 19.8 pF low, schematic) and estimated loads of the nets between blocks | | `signoff/mantx.toml` (the specification's rows) |
| `mantx_seq` (`rtl/`) | the non-overlap and mode sequencer, sky130hd logic at 100 MHz (`doc/sequencer.md`) | | `signoff/mantx.toml` (`seq`, `flow`) |
| `mantx_beam` (`rtl/`) | the transmit beamformer: N channels (8 by default), each a start delay, `count` pulses of `half` cycles and its own `mantx_seq` (`doc/beamformer.md`) | | `signoff/mantx.toml` (`beam`, `beam_flow`, `array`) |
| `mantx_driver.va` (`model/`) | the event-free Verilog-A model of the driver, fitted at each corner by the `model` bench | | `signoff/mantx.toml` (`model_delay`) |

The areas are each block's `area_um2` as its configuration prints it. The drawn blocks come to about
10,000 um2 with the translator counted twice; the decoupling MIMs of the top level (24 of 30 x 30 um,
21,600 um2, as the schematic has them) are not drawn, nor are the receive path and keeper (schematics;
their DC block alone is 36 MIMs of 30 x 30 um, listed in `signoff/pending`).

![The drawn blocks](doc/img/mantx_blocks.png)

## Results

The receive path (`mantx_keep`, `mantx_rxsw`, the sequencer's receive sequence; `doc/datasheet.md`,
"Receive"; `doc/design-notes.md`, entries 43 to 48) joins its DC block to the output only while
`keep` is high: in transmit the DC-block switch keeps it off, so that its nodes never follow a held
pulse (design notes, entry 50), judged by `held_pulse` and `held_pulse_1s`. Reset parks the output at
VDDH (entry 49), judged by `reset_held` and `reset_held_tx`.

The figures below come from the circuit's run: a clean clone, `bash .ci/run` with an empty HOME on
2026-12-25 (commit 206844a), which runs `make test`: pytest (320 passed), then `signoff run` on each block's own
configuration (all SIGNOFF PASS) and on `signoff/mantx.toml`, which ended SIGNOFF FAIL: every row met
but `array_quiet` (listed in `signoff/pending`) and `rx_isolation`, whose 0.03 mV signoff took for a
unit slip; the `rxburst` bench now declares that figure as printed in mV, and the circuit is unchanged
since. In the driver's run **every block is simulated from its
extracted layout** (the two translators, both cores, the output stage and the VL switch) except the
receive path and keeper, which are not drawn yet and run from their schematics; only the loads of the
nets between blocks are estimates and the decoupling MIMs are schematic devices (signoff calls such
netlists "configured"). The `function`, `reset_first`, `reset_held`, `reset_held_tx`, `rxburst` and
`array` benches are driven
through d_cosim by the sequencer or the beamformer; the other benches drive the controls directly.
"Worst" is over the corners that the row names (tt, ss, ss_cold, ff unless said). The datasheet
(`doc/datasheet.md`) gives min, typical and max of each row from the same run, and the receive rows.

| row | limit | worst (corner) | state |
|---|---|---|---|
| function, typical alone and every corner | 1 | 1 | met, extracted |
| largest VGS, any transistor, any instant | 3.6 V | 3.565 V (ff) | met, extracted |
| largest VDS | 10 V | 9.515 V (ff) | met, extracted |
| output devices conducting together | 0 ns | 0 ns | met, extracted |
| start-up, both supply orders | 1 | 1 | met, extracted |
| delay, rising output | 12 ns | 4.50 ns (ss) | met, extracted |
| delay, falling output | 12 ns | 4.52 ns (ss) | met, extracted |
| output rise 10-90% | 20 ns | 3.40 ns (ss) | met, extracted |
| output fall 90-10% | 20 ns | 3.73 ns (ss) | met, extracted |
| static current, ten rail-state pairs (ff, 85 C) | 2 uA | 0.071 uA (VDDH, output low) | met, extracted |
| power at 1.8 MHz (tt) | 3.0 mW | 1.55 mW | met, extracted |
| receive noise at 1.8 MHz, estimated from .noise, in the keeper's receive hold | 2.5 nV/rtHz | 0.789 nV/rtHz (ff) | met, extracted |
| latch flip, 40 mismatch samples (ss_cold) | 1 | 1 in every sample | met, extracted |
| model delay against extracted transistors, worse edge | 15 % | 3.46 % (ff) | met, **model** against transistors |
| sequencer: failed checks of its self-checking bench | 0 | 0 of 10,239,274 | met |
| sequencer: unknown output bits in the reset test | 0 | 0 | met |
| sequencer routed, setup slack at slow / fast, 5% derate | at least 0 | 4.135 / 6.828 ns | met |
| sequencer routed, hold slack at slow / fast | at least 0 | 0.644 / 0.163 ns | met |
| sequencer: routing violations | 0 | 0 | met |
| stretch: delay at slow | 8 ns | 4.52 ns (ss) | met (gates nothing) |
| stretch: edges at 5 MHz | 15 ns | 3.73 ns (ss) | met (gates nothing) |

The project's own rows (not locked), in the same run:

| row | limit | worst (corner) | state |
|---|---|---|---|
| `gate_dead`: gap between the output gates, 10 ns between the controls (sequencer-driven) | at least 5 ns | 6.29 ns (ss_cold) | met, extracted |
| `gate_dead_flip`: the same, least over 40 samples (ss_cold) | at least 5 ns | 6.16 ns | met, extracted |
| `powerdown`: supplies removed; VDDH cycled with the output at VDDH or at VL, `ls_on` pulsed or held while VDDH is down; rail current, overlap, stress | 1 | 1 (rail peak 1.64 mA, ff, 0 C) | met, extracted |
| `powerdown_crossing`: the same at ff, 0 C, VL 3.135 V, floating 3.465 V | 1 | 1 (3.561 V) | met, extracted |
| `vddh_off_ua`: VL, VFL and core current with VDDH off, either output state | 2 uA | 0.037 uA (ff) | met, extracted |
| `vlsw_reopen`: the VL switch opens before VDDH falls below VL - 0.3 V | at least 0 V | 0.295 V (ss_cold) | met, extracted |
| `reset_first`: reset released into a transmit pulse from the power-up state; stress and overlap | 1 | 1, also at ff, 0 C, VL 3.135 V, floating 3.465 V (3.561 V) | met, extracted |
| `reset_held`, `reset_held_tx`: from the operating point with `rst_n` low (a long reset), released into receive, or into transmit with two pulses, a 30 ns reset in the second and then receive; the output at VDDH in reset, stress, overlap, the receive order | 1 | 1, also at ff, 0 C, VL 3.135 V, floating 3.465 V (3.562 V) | met, extracted but the receive path and keeper |
| `reset_held_mim`, `reset_held_tx_mim`: largest MIM voltage in the same runs | 4.0 V | 3.566 V (ff) | met |
| `held_pulse`, `held_pulse_1s`: from the state that a held pulse of any length leaves, and a pulse held 1 s at ff in one transient; the end of the pulse and the receive sequence, stress, overlap, the receive order | 1 | 1, also at ff, 0 C, VL 3.135 V, floating 3.465 V (3.561 V) | met, extracted but the receive path and keeper |
| `held_pulse_mim`, `held_pulse_1s_mim`: largest MIM voltage in the same runs | 4.0 V | 3.566 V (ff) | met |
| `powerup_rx`: power-up in order B, the park and the first receive sequence | 1 | 1, also at ff, 0 C, VL 3.135 V, floating 3.465 V (3.557 V) | met, extracted but the receive path and keeper |
| `powerup_rx_mim` | 4.0 V | 3.566 V (ff) | met |
| `sizing_margin`: least latch-flip margin, equations (1) and (2) | at least 1.5 | 1.996 (ss_cold) | met, drawn sizes |
| `beam_bench`, `beam_reset`: the beamformer's failed checks and unknown bits | 0 | 0 of 10,969,498; 0 | met |
| `beam_flow_*`: the beamformer (N = 8) routed: setup and hold slack at slow / fast, violations | at least 0; 0 | 2.217 / 6.129 ns; 0.574 / 0.131 ns; 0 | met |
| `array`: four channels on shared rails, each doing its job; stress, overlap, the quiet channel's latches | 1 | 1, also at ff, 0 C (MSW 3.521 V) | met, extracted |
| `array_skew`: edge spacing less the programmed 10 ns steps | 0.5 ns | 0.0077 ns (ss) | met, extracted |
| `array_dip`: floating swing dip at an edge, from its value before it | 100 mV | 91.6 mV (ff) | met, extracted |
| `array_quiet`: the held channel's output against its on-chip VDDH | 50 mV | 72.1 mV (ff); 3.2 mV against the supply | **missed**, in `signoff/pending` (the channel is in its receive hold, on the keeper, by design) |
| `array_quiet_rx`: the held channel's `rx` while the others pulse | 10 mV | 4.69 mV (ff) | met, receive path from its schematic |

Each drawn block's own row, in its own configuration at every corner on its extraction, all met:
`core_flip` and `ls_core_flip` (40 mismatch samples at each corner; slowest flip 3.42 ns),
`out_stage`, `xlat_edges` and `vlsw_cycle`. Every block passes the kit's KLayout DRC deck and Magic's
full rules, and its LVS matches.

The crossings of the supply ranges (`make crossings`, `doc/crossings.md`, outside CI) were last run on
an earlier revision (2026-12-22, without the receive path), where every bench ran and every row held,
and not on this one. In this run, over the corners and the rows' own crossings, the largest |VGS| is
3.566 V (the PMOS of the receive path's `rx_on` translator in `rxburst`, `reset_held`,
`reset_held_tx`, `held_pulse`, `held_pulse_1s` and `powerup_rx` at `ff`), the largest |VDS| 9.536 V
(the hand-over shifter's NMOS in `powerup`, `powerdown` and `powerup_rx` at `ff`, as the park lifts
the output), and the least gate dead time 6.16 ns (`ss_cold`,
mismatch). Each design failure met on the
way is in `doc/design-notes.md`. Faults A to F (a latch sizing slip and the output PMOS's fingers
dropped, each in the schematic and the layout script alike; a well drawn into the deep n-well; the
sequencer's dead counter reset to zero; the beamformer's delay timer loaded one cycle long; the
receive path's series switch gated from the wrong translator output) are each planted in that run;
B to F were caught.
`signoff/pending`, which CI prints, lists `array_quiet`, the two receive blocks not yet drawn, VDDH
removed in the receive hold, which no bench runs yet (review case C4), and VDDH switched off for
seconds, after which the next restore overstresses n1's PMOS (review case C6, `make rest-1s`).
Fault A was not caught in this run: the `function` run ended before the last command's time to
reach, and the post stopped undecided; the bench now runs 277 ns past it (design notes, entry 50).
The run took 99 minutes and 592 minutes of user time on an 8-core machine, over the 200 that CI aims
at (`doc/design-notes.md`, entries 48 to 50).
The benches' steps have changed since: step grids over the control edges alone, longer steps between
them with a tighter truncation-error tolerance (`doc/design-notes.md`, entry 52). The clean-clone CI
of d2f31ab (2026-12-25; every drawn block extracted, the receive path and keeper from their
schematics): every block SIGNOFF PASS, the driver SIGNOFF OPEN on `array_quiet` alone,
faults A to F each caught; no printed figure moved by more than 0.8% from the run of 3780c65 on the
same circuit, but a few by their last digit and the model's delay error (2.73% against 3.06% at
`tt`). It took 94 minutes and 635 minutes of user time on an 8-core machine (222 and 1510 for the
run of 3780c65 there): still over the 200 that CI aims at.

## Commands

The project needs `signoff`, the project's sign-off command, on PATH, with ngspice, Magic, Netgen,
KLayout and the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that fails stands in `signoff/pending`.

- The main job, the whole driver on its extracted blocks at typical: `make tt`. It draws and extracts
  every block, runs each transistor bench of `signoff/mantx.toml` once at `tt` with no mismatch samples,
  the array bench among them, and ends with the table of each row's figure against its limit.
- The tests (what CI runs through `bash .ci/run`): `make test`. It runs pytest, draws every block
  (`make layout`), extracts each and writes the benches' probes (`make probes`), compiles the sequencer
  and the array bench's beamformer for d_cosim (`make cosim`), prints the pending list, then runs `signoff run` on each block's
  configuration and last on `signoff/mantx.toml`. The driver's run also fits the model, runs the
  sequencer's and the beamformer's benches in Icarus and takes both through the kit's stock OpenROAD
  flow.

Other targets: `make crossings` runs the driver's shortest benches at the crossings of the supply ranges
and writes `doc/crossings.md` (outside CI); `make figures` prints the latch-flip sizing margins and the
output devices' saturation current and on-resistance at the four corners; `make layout-picture` draws
`doc/img/mantx_blocks.png` from the built layouts; `make seq`, `make flow` and `make model` run the
sequencer's and the beamformer's benches, their flows and the model bench at the four corners alone;
`make array-model` runs the array on the Verilog-A model with a 64-pulse burst (outside CI); `make runts` runs design
review R9's runts at `ss_cold` and `ff` (outside CI); `make datasheet` draws the datasheet's curves and
writes its characteristics table from the last `make signoff` run.

## Documents

| file | what it holds |
|---|---|
| `doc/design_review.rst` | the review table: every finding, its severity, its fix and the run that covers it |
| `doc/design-notes.md` | each design failure met, with its cause and fix |
| `doc/crossings.md` | the crossing runs (generated by `make crossings`) |
| `doc/datasheet.md` | the datasheet: pins, operation, conditions, characteristics and curves |
| `doc/sequencer.md` | the sequencer: its rules, how it is built and its benches |
| `doc/beamformer.md` | the beamformer: its ports, burst timing, how it is built, its benches and flow |

# mantx design notes

One entry per design failure met while building the driver: what was seen, its cause, the fix. Runs
are `signoff sim signoff/mantx.toml BENCH --corner C` unless named. Entries 1 to 7 are from the first
cut, on the schematic with a 1 ns maximum step; entries 8 on are from the second round (off edge,
power-down, the drawn core). Entries 8 to 14 are on the schematic, each with the step it names (1 ns
before the 0.1 ns step came in); entries 15 to 19 are on the drawn core, extracted, unless they say
schematic.

## 1. High-side latch nearly hung at ss_cold (first sizing)
- Seen: `function` at `ss_cold`, first cut (M3/M4 12 um, M5/M6 2 um, M7/M8 0.42/1): after `hs_on` rose,
  q fell fast to about VFH + 1.3 V and then crawled; the second on-edge took about 20 ns to resolve,
  with q and qb both near mid-domain (6.6 V and 6.3 V at 580 ns).
- Cause: cold, |Vtp| is about 1.15 V, so the protection PMOS M3 (gate at VFH) has almost no overdrive
  once q nears VFH + |Vtp|, while the latch PMOS M5 is still fully on and M6 must also beat M8. The
  zero-bias equation (1) ratio (6) left too little margin at a 3.135 V floating swing.
- Fix: M5/M6 1 um (from 2 um) and M3/M4 16 um (from 12 um): ratio 16. Both shifters changed. With this,
  every corner flips (rise delay 2.2 to 3.1 ns, fall 2.9 to 3.8 ns; same run, four corners).

## 2. VL up before VDDH shorted VL into VDDH (start-up order A)

The switch described here latched closed for good; entry 11 replaces it.
- Seen: `powerup` at `tt`, order A, with MN's source and p-well tied straight to VL: 103 mA from VL into
  VDDH at 20 us, when VL was up and VDDH still at 0 V. The start-up figure itself did not see it (no
  overlap, no over-stress, the output reached VDDH later).
- Cause: MN's p-well (at VL) to drain diode and MP's drain to n-well (at VDDH = 0) diode in series
  conduct from VL into VDDH; MN with its gate at VL also conducts in reverse.
- Fix: new block `mantx_vlsw`: a 300 um PMOS switch (n-well at VL) between VL and MN's source and
  p-well, held off by a self-skewed latch until VFH exceeds VL + |Vtp| (VDDH more than about 4.3 V above
  VL). Same run with the switch: at most 0.73 mA from VL during the ramps (the switch's closing). The
  `powerup` post now also fails on any supply current above its limit before `hs_on` rises.

## 3. The first fault A did not fail
- Seen: the weak reset devices M7/M8 drawn as strong as the latch PMOS (1/0.5) still flipped and passed
  `function` at `tt`.
- Cause: M7/M8 only slow the trip; the pull-down path M1/M3 still overpowers the latch with margin.
- Fix (of the test, not the design): fault A is the slip that does break the flip, the widths of the
  protection PMOS M3/M4 and the latch PMOS M5/M6 swapped (tests/faults/hs_latch_sizes_swapped.patch).

## 4. The power-up switch raised its own |VGS| above 3.6 V
- Seen: `function` at `tt` with MSW 300 um: |VGS| 3.68 V on MSW at the output's falling edge.
- Cause: MN's edge current flows through MSW into VL, lifting vls (MSW's source then) about 0.38 V above
  VL while MSW's gate sits at VSS; at `ff` VL alone is 3.465 V, leaving 0.135 V.
- Fix: MSW 1800 um (120 fingers of 15 um); its gate moves once, at power-up, so only area grows. Same
  bench: 3.38 V at `tt`; the worst device at `ff` is then the translator's latch PMOS at 3.55 V.

## 5. The translator's latch node stepped below VSS
- Seen: `function` at `ss`: node x of the translator fell to -0.30 V when `in` fell, and the latch
  PMOS MP2 (gate x, source VL) reached |VGS| 3.68 V at `tt`, 3.85 V at `ff`.
- Cause: MN1's gate-drain overlap couples the falling input into x at the moment that nothing holds x
  (MN1 turning off, MP1 still off).
- Fix: 8x8 um MIM ballast (~130 fF) on x and y. Only the slow rising latch node is slowed, and it only
  releases the idle pull-down, so neither delay moved by more than 0.4 ns. Same bench: 3.55 V at `ff`.

## 6. With the core last (start-up order B), MP turned on for 0.37 us
- Seen: `powerup` at `tt`, order B: when the core rose at 15 us, MP's gate went on for 0.37 us with the
  controls low (MN stayed off only because its translator happened to wake the other way).
- Cause: the translator's DCVS latch woke in a random state without the core; when the core-good node d
  released the NOR outputs, a = NOR(x, d) pulsed high before the inputs had set the latch.
- Fix: the x ballast capacitor goes to VL, y's to VSS: the latch wakes with x high, the state that the
  controls held low command, so a stays 0 when d releases. Same bench: no MP transition at the core's
  rise; MN never conducts in either order at any corner (`signoff run`).

## 7. Equation (1)'s margin does not say the flip is fast
- Seen: `sizing` at `ss_cold` prints an equation (1) margin of 7 for the final sizing (ratio 16). The
  first cut's ratio, 6, was above its hand-estimated least value of about 3.3 (the sizing bench was not
  run on it), yet that latch needed about 20 ns to flip at `ss_cold` (note 1).
- Cause: equation (1) only asks that M3 can pull the node one threshold below VDDH while M5 is fully
  on; near VFH + |Vtp| M3 has almost no overdrive left, and the latch then resolves slowly.
- Fix: none to the equation; the `flip` bench (40 samples at `ss_cold`, slowest flip printed: 5.6 ns in
  `signoff run`) is what judges the sizing, and the margin is printed beside it.

## 8. The release alone did not widen the dead time at ss_cold
- Seen: `function` at `ss_cold` with the translator's new release NMOS (XMRa/XMRb, 4 um) and the first
  latch: `a` now fell 1.1 ns after `hs_on` (3.6 ns before), yet `gate_dead_ns` stayed at 3.28 ns (tt
  5.63, ss 3.84, ff 6.75). `q` still took about 6 ns to cross the pre-driver's trip point.
- Cause: while M4 holds `qb` at VFH + |Vtp|, the 1 um latch PMOS M5 has only about 2 V of drive; it
  charges `q` with its 50 fF skew MIM and then the idle pull-down's drain `nl1` from 0 V through M3.
- Fix: M5/M6 3 um and the skew MIMs 3x3 um, in both shifters. `gate_dead_ns` 7.50 at `ss_cold` (tt
  8.25, ss 7.68, ff 8.58; 1 ns step). Equation (1)'s margin falls from 7 to 2.0 at `ss_cold`, still
  above 1 at every corner and crossing (`sizing`).

## 9. The release kicked the translator's latch node below VSS
- Seen: `function` at `ff` after entry 8: the worst |VGS| rose from 3.551 V to 3.576 V, on the
  translator's latch PMOS MP2.
- Cause: with the release NMOS pulling `a` down while `x` is still undriven, the gate-drain overlap of
  the NOR's x-gated PMOS (then at the output end of the series stack) coupled `a`'s fall into `x`.
- Fix: the x- and y-gated PMOS moved to the VL end of each NOR stack, the d-gated one to the output:
  3.553 V at `ff`.

## 10. The stronger latch PMOS slowed the on edge
- Seen: after entry 8 the low-side on edge (`ls_on` to `gn` at its mark) grew from 1.77 to 2.31 ns at
  `ss_cold`.
- Cause: M5 now holds `q` further above VFH + |Vtp| while the pull-down drags it, close to the
  pre-driver's first trip point.
- Fix: the first pre-driver stage's PMOS raised (high side 6 to 9 um, low side 3 to 6 um), which lifts
  the trip point. Final: `gate_dead_ns` 7.99 / 7.36 / 7.14 / 8.37 at tt / ss / ss_cold / ff (0.1 ns
  step), least 6.97 ns over `flip`'s 40 samples at `ss_cold`; delays 3.59 / 3.89 ns at `ss`, better
  than the first cut's 3.66 / 4.01 ns. Three attempts are recorded: release alone (3.28 ns at
  `ss_cold`), with M5/M6 and the skew MIMs (7.50), with the NOR order and pre-driver (7.14).

## 11. The VL switch never reopened when VDDH went away
- Seen: the new `powerdown` bench on the first-cut `mantx_vlsw` at `tt` (VDDH ramped down and up with
  VL and the core up): 79.3 mA from VL into VDDH at 50 us, `ok = 0` (the cell swapped into a copy of the
  run folder, post with `--min-devices 72`).
- Cause: the switch's latch was set once by the VDDH sense and nothing reset it, so MN's p-well diode
  and MP's drain diode joined VL to the falling VDDH.
- Fix: a reset sense MPR (source VL, gate VFH), off by at least 2.2 V while VDDH is up, in a
  cross-coupled set-reset pair with the set sense (MDR/MDH, 0.42/8 um), and MPU (20 um) lifting MSW's
  gate when it fires. The same bench: at most 0.36 mA from VL, and `powerdown` met at every corner. The
  switch opens at VDDH 3.50 / 3.34 / 3.11 / 3.99 V (tt / ss / ss_cold / ff) with the bench's floating
  rail falling in proportion to VDDH: 0.1 to 0.6 V below the plan's VL plus a junction drop. No current
  flows there, since the path needs VDDH about 0.6 V below VL; the shortfall stands in
  `signoff/pending` (`vlsw_reopen`).

## 12. Closing the new switch drew 11 mA from VL
- Seen: `powerup` at `tt`, 0.1 ns step: with a regenerative set and a 4 um MS2 the switch closed in 5 ns
  and drew 11.2 mA from VL (a 10 ns ramp step had read 6.1 mA, in one point).
- Cause: with the controls low the output floats near 0 V, and closing MSW charges it to VL through MN.
- Fix: MS2 0.42/4 um and the keeper at L 8 um: the gate now takes about 0.7 us and VL gives 0.25 mA.

## 13. Nodes of the new switch left their rails
- Seen: `powerup` and `powerdown` at `tt` and `ff`: node `r` at 3.69 V (MDH's |VGS|), `swgb` 0.14 V
  below VSS (MBp 3.60 V), `swg` 3.65 V as VDDH returned (1 ns step).
- Cause: each node floats or is weakly held while a neighbour moves through a gate-drain overlap: `r`
  while VFH rises 3.5 V past MPR, `swgb` as `swg` switches, `swg` as `vls` follows the output's step
  with MSW open.
- Fix: an 8x8 um MIM on `r`; MAn 1 um; MPU 20 um holding `swg` at VL. Worst switch device at `ff`:
  3.52 V.

## 14. Power-down in receive drew 9 mA as VDDH came back
- Seen: `powerdown` with `hs_on` held high through the VDDH cycle, at every corner, before entries 8 to
  10 were merged: 7.07 / 5.65 / 8.88 / 5.17 mA (tt / ss / ss_cold / ff) on VDDH about 61 us in, as VDDH
  returned.
- Cause: with the floating rail falling in proportion to VDDH, the high-side latch woke in its skewed
  "off" state between VDDH of about 3 and 5 to 6 V, the output floated, and when the latch flipped back
  MP recharged the 15 pF load in a step.
- Fix: none aimed at it; with the latch of entries 8 to 10 (3 um M5/M6, 3x3 um skew MIMs) the same bench
  draws at most 1.19 / 1.36 / 1.56 / 1.68 mA (ss / ss_cold / tt / ff). MP still leaves and re-enters
  conduction once as the floating domain collapses and returns, so the bench counts 5 PMOS transitions
  in that run, not 7.

## 15. Drawing the core: five slips that LVS and DRC caught
- Seen, while writing `layout/mantx_hs_core.tcl` (`signoff extract signoff/mantx_hs_core.toml`, then
  the whole run): `nl1` shorted to VSS (the pull-down row's source list picked drain contacts); `ab`
  shorted to VSS (its gate stub landed on the dummy); three of M4's gates open (the VFH track ended at
  its first gate); MIMs within 1.34 um of the `q`/`qb` metal3 (capm.11); butted n-taps on M3/M4 passed
  Magic's check in the script but failed diff/tap.20 and .11 after the GDS round trip.
- Cause: coordinates and contact indices written by hand; the butting rule differs once the GDS is
  read back.
- Fix: each index and track corrected; MIMs moved out; M3/M4 keep a tap ring 0.4 um away, and butting
  stays on the pull-down row. Magic's transistor generator also fails its contacts with `units microns`
  set for the whole script, so the script switches units only while it reads a device's outline.

## 16. The drawn core failed core_flip at tt with the first translator
- Seen: `signoff sim signoff/mantx_hs_core.toml core_flip --corner tt`, extracted core, first-cut
  translator: 2 of 40 samples `ok = 0`.
- Cause: `a` rose about 1.5 ns before `ab` fell, so both pull-downs were on and the latch sat
  symmetric, `q - qb` within 1 mV for about 0.75 ns; the measurement counts its three sign changes as
  an incorrect flip, although the latch then settled (design review U1).
- Fix: the translator's release devices (entry 8) remove the overlap: 40 of 40 at every corner
  (`signoff run signoff/mantx_hs_core.toml`).

## 17. Step size
- The transient benches that judge stress, overlap or timing (`function`, `pulse`, `pulse5`, `flip`,
  `static`) step at most 0.1 ns. Halving it once (0.05 ns, one run each) moved every judged figure by
  under 0.5%: `function` at `ss_cold` VGS +0.07%, VDS +0.02%, `gate_dead` +0.35%, overlap 0; at `ff`
  VGS 3.5518 to 3.5537 V (+0.05%); `pulse` at `ss_cold` delays +0.15% and +0.05%, edges -0.03% and
  -0.01%, power 0%; `pulse5` under 0.15%; `flip` slowest flip +0.07%, `a` fall +0.24%, `ab` fall
  +0.43%, `gate_dead` +0.35%; `static` at `ff` under 0.01% (schematic, before the core was extracted).
- The ramp benches (`powerup`, `powerdown`) step at most 0.1 ns over each control edge (a grid of
  pulse-train corners) and 0.5 ns elsewhere. At `tt`, extracted core (`signoff sim signoff/mantx.toml
  powerup powerdown --corner tt` on copies with the ramp step set): from 1 ns to 0.5 ns powerup's rail
  peak moved 0.2713 to 0.2771 mA (+2.1%), so 1 ns was not fine enough; from 0.5 ns to 0.25 ns it moved
  to 0.2764 mA (-0.25%), and powerdown's rail peak (1.5697 mA), both benches' stress (3.4138 and
  3.4143 V, 9.0207 and 9.0209 V) and overlap (0) did not move at all.
- The first 0.25 ns run stopped with "timestep too small" at 70 us + 20 ps: a corner of the step grid
  fell on the control's own corner to within floating-point precision. The grids now sit half a grid
  step off the controls' corners.
- The `function` bench driven by the sequencer through d_cosim was checked the same way at `tt`
  (`signoff sim signoff/mantx.toml function --corner tt` on a copy with `tran 10p 3700n 0 0.05n`):
  |VGS| 3.3846 to 3.3855 V, |VDS| 9.0175 to 9.0204 V, `gate_dead_ns` 7.9579 to 7.9597 ns, each
  under 0.05%.

## 18. Drawing the core hid the high-side shifter from the sizing bench
- Seen: the first `make crossings` run: `sizing` stopped at every crossing with "mantx_hs_shift is not in
  library.cells" once `signoff/mantx.toml` took the drawn core in place of its two children.
- Cause: the bench listed `mantx_hs_shift` in its `cell`, and the netlist that signoff simulates now
  holds the core's extraction, whose devices carry no schematic names.
- Fix: the bench lists `mantx_hs_core` and reads the high-side shifter's sizes from its schematic
  (`--cell-file mantx_hs_shift=cells/mantx_hs_shift.spice`), which LVS holds the layout to within 1%.

## 19. The drawn latch left 9 mV of gate-source margin at the fast, cold crossing
- Seen: `make crossings`, crossing `fast_cold_high_supply` (`ff` at 0 C, supplies high): |VGS| 3.591 V
  on the drawn core's latch PMOS (`xdut.xhs.x5`, gate `qb`) in `powerdown`, 3.573 V in `function`; the
  limit is 3.6 V. On the schematic the same device stays under 3.549 V.
- Cause: as `q` falls about 3 V on the high side's on edge, the extracted 2.6 fF between `q` and `qb`
  kicks `qb` 0.107 V below VFH, where only the weak M8 and the 3x3 um skew MIM hold it. Most of that
  coupling is inside the latch devices (gate poly beside the other node's drain strips): spacing the
  `q` and `qb` gate tracks one track further apart took it only to 2.39 fF, and was not kept.
- Fix: the MIM on `qb` alone grows to 5x5 um (`Cq` stays 3x3, since `q`'s rise is the off edge;
  `qb`'s rise only finishes the flip, which the pre-driver does not wait for). Same crossing: 3.550 V
  in `function`, 3.556 V in `powerdown`. At `ss_cold` `gate_dead_ns` stays 6.95 ns and the least
  over the 40 flip samples 6.82 ns; the rising delay at `ss` moves from 3.473 to 3.477 ns. The low-side
  shifter, still a schematic with no wire coupling, keeps 3x3 um on both nodes.

## 20. The sequencer's first reference model disagreed with the design
- Seen: the first self-checking bench, with its reference model written as a SystemVerilog class,
  turned the high side off one clock edge before `rtl/mantx_seq.sv` did.
- Cause: Icarus 13 reads unpacked-array properties and bit-selects of class properties wrongly
  (`a[1] = 1` reads back 0; `a[N-1]` returns the whole vector). The design was right.
- Fix: the reference model is a behavioural module (`benches/seq/mantx_seq_model.sv`); the design
  was not changed.

## 21. Fitting the model: four misses before the delay error met its row
Each was seen in `signoff sim signoff/mantx.toml model --corner tt` while the model was built; its
transistor runs have the high-side core extracted and every other block from its schematic.
- Seen: a straight line through the square root of the drain current against VGS gave the output
  devices a threshold of -0.24 V. Cause: the 0.5 um g5v0d10v5 devices are velocity-saturated at full
  drive, so the current is linear in VGS above about 1.7 V. Fix: the drive is in step with the
  overdrive, and the threshold comes from a straight line through the current.
- Seen: the output sat 0.13 V off its rail before each edge, and `delay_err_pct` was 4.72. Cause: an
  algebraic 0.3 V knee at threshold left about 0.19 mA in each "off" device. Fix: an exponential
  (softplus) knee of 0.1 V: 2.37.
- Seen: with one saturation current (the harmonic mean over the half swing) the model's edges were 7
  to 10% fast. Cause: the real current falls about 20% from VDS 5 V to 2 V. Fix: the fitted slope
  lambda, Isat (1 + lambda VDS): edges about 4% fast.
- Seen: the gate time constants came out about 5% off. Cause: at a 0.1 ns step the 0.26 ns gate edge
  had about three points. Fix: the gate run (`benches/model/gates.sp`) steps at 20 ps.

The model leaves out the VL switch's series drop: `vls` rises about 0.09 V while MN pulls at `tt`,
which is why the falling edge is always the worse one (the model 2 to 4% fast).

Fault B (`tests/faults/mp_multiplier_dropped.patch`, the output PMOS written without `m=10`) moved the
model's fits with it, in `signoff sim signoff/mantx.toml model --corner tt` on a patched copy:

| figure | clean | fault B |
|---|---|---|
| MP saturation current | 20.00 mA | 2.000 mA |
| MP on-resistance | 45.36 ohm | 453.6 ohm |
| output capacitance | 0.091 pF | 0.034 pF |
| model / transistor rising delay | 2.68 / 2.70 ns | 14.59 / 14.63 ns |
| `delay_err_pct` | 2.339 | 1.946 |

The transistors' rising delay at `tt` (14.63 ns) misses `delay_rise`, which catches the fault.

## 22. Runts and controls cut by reset (design review R9, U4)
`make runts` ran once, outside CI, at `ss_cold` and `ff` (high-side core extracted, every other
block from its schematic): 1 ns and 3 ns runts into each translator
(direct controls, the other control low, `benches/runts.sp`), and a control cut by a 1 ns and a 2 ns
reset asserted 2 ns after it rose (through the sequencer in d_cosim, `benches/runts_reset.sp`).
- Every latch ended off, and the output devices never conducted together: the closest the two came
  was 0.486 V (`ss_cold`) and 0.482 V (`ff`) short of the conduction mark.
- The latch came within millivolts of its trip point three times (the low side's 1 ns runt at `ff`,
  -3 mV; the cut controls at `ss_cold`, -2 mV and +53 mV) and sat there for up to 1.5 ns, yet
  resolved off within 4.4 ns: the control's falling edge turns it back off actively. R9's half-flipped
  latch with its gate mid-rail did not appear.
- Seen: a runt that flips no latch still drives its output gate fully on for 1.7 to 2.1 ns and moves
  the output 2 to 3 V (the low side's 1 ns runt at `ss_cold`: to 6.41 V). Cause: each pre-driver reads
  the latch node that falls first on its "on" edge (design review U2), before the latch decides. A
  2 ns control cut by reset moves the output about 4 V (to 4.4 V, or from VL to 7.9 V) and leaves it
  floating there, held by the CMUT, for about 98 ns until the sequencer's 8-cycle wait ends. Fix: none
  in the circuit. The sequencer makes no pulse shorter than a cycle except one cut by reset, and in
  reset the specification asks for a high-impedance output; the datasheet says what a reset during a
  pulse does (design review C3).

## 23. The VL switch's reopening point against the plan (not met; analysis, not simulated)
- Seen: `mantx_vlsw` reopens at VDDH 3.50 / 3.34 / 3.11 / 3.99 V (tt / ss / ss_cold / ff) in
  `powerdown`, where the bench's high floating rail falls in proportion to VDDH; the plan asks for
  VL plus a junction drop (3.7 to 4.1 V). Only one design was built and simulated (entry 11).
- Cause: the reset sense MPR (source VL, gate VFH) can fire only once VFH is a PMOS threshold below
  VL. A sense that fires earlier needs a reference above VL that stays up while VDDH falls. VFL is the
  only one. A PMOS with its source at VFL and its gate at VFH conducts in normal operation (VFH is up
  to 1.9 V below VFL at VDDH 8.5 V). With its gate at VDDH it would see 6.6 V of gate-source voltage
  once VDDH is gone. A level detector on VDDH itself needs a divider or a biased pull-down, which
  draws static current.
- No fix was made. Junctions conduct only once VDDH is about 0.6 V below VL, and the switch opens
  0.6 V (ss_cold) to 1.1 V (ff) above that; `powerdown` is met (rail peak at most 1.69 mA; at most 0.36 mA
  from VL). The target stays in `signoff/pending` as `vlsw_reopen`.

## 24. Two bench slips in the runt run
- Seen: the first runt deck (`benches/runts.sp`) stopped at its measurements. Cause: a
  control-section `meas ... val=` does not take a brace expression such as `{vdd/2}`. Fix: the deck
  reads the core supply into a vector (`let ctrl_mark = v(vdd_s)[0]/2`) and measures at `$&ctrl_mark`.
- Seen: the first `make runts` kept only the `ff` runs. Cause: each `signoff sim` empties its output
  folder, so the second corner erased the first. Fix: each run writes to its own folder (`--out
  build/runts/BENCH.CORNER`).

## 25. The first control after power-up could be ls_on (design review W1)
- Seen: `reset_first` (power-up in order B, then the sequencer's reset released with `tx` and `pulse`
  high) on the sequencer before the repair: `ls_on` rose first, 8 cycles after the synchronised
  release, with the output 0.21 V (`ff`) to 0.34 V (`ff`, 0 C, VL 3.135 V, floating 3.465 V) below
  VL. MN's gate-source voltage reached 3.617 V at that crossing, and the row failed at `ff` and at the
  crossing (`signoff sim` of the new deck against the old `rtl/mantx_seq.sv`, 2026-12-22).
- Cause: power-up charges the output only through MN's p-well diode, so MN's source is the output,
  below vls, until something lifts it; the sequencer let whichever side `pulse` asked for come first.
- Fix: after every reset release `mantx_seq` gives `hs_on` first, for 8 cycles, and raises `ready`
  when that phase ends (`doc/sequencer.md`, rule 7). The reference model and the bench assert it; the
  bench counted 1,369 "first" failures against the old design.

## 26. ls_on turned MN on while VDDH was missing (design review X1)
- Seen: with `powerup`'s order A pulsing `ls_on` at 20.5 us (VL and the core up, VDDH still 0 V),
  MN's gate-source voltage reached 6.427 V at `tt`; with `powerdown`'s run b pulsing it at 51 us
  (VDDH down), 6.173 V, and MN switched twice more than expected (`signoff sim` at `tt` of the new
  decks on the circuit before the repair).
- Cause: nothing held the low side off without VDDH. With the VL switch open, MN's source follows the
  output, which sits near 0 V, while `gn` goes to VFL.
- Fix: `mantx_vlsw` gives `hold`, high while the switch is open, and the low-side translator's NOR
  gates take it as a third input, so both low-side pull-downs stay off; the high-side instance ties it
  to VSS. The same decks then give 3.497 V (the latch PMOS, as before) at `tt`.

## 27. The hold input kicked below VSS at ff
- Seen: the first cut put each hold-gated PMOS at its NOR gate's output. At `ff` a fast fall of `ab`
  coupled through its gate overlap and took `hold` 0.11 V below VSS; the hold inverter's NMOS then
  saw 3.577 V of gate-source voltage (`reset_first` at `ff`).
- Cause: a 6 um PMOS with its drain on a node that swings 3.5 V in 0.3 ns, against a 1 um pull-down
  on `hold`.
- Fix: the hold-gated PMOS sit in the middle of each NOR stack, where the drain moves little, and the
  pull-down on `hold` is 2 um; the worst device at `ff` is then the translator's latch PMOS again
  (3.550 V).

## 28. The third NOR input cost 0.14 ns of delay
- Seen: at `ss` the delays went from 3.48 / 3.85 ns to 3.62 / 4.00 ns (rising / falling) with the hold
  input in both translators (`pulse` at `ss`).
- Cause: `a` now rises through three series PMOS.
- Fix: none beyond widening the two static-gated PMOS to 6 um; the 12 ns row keeps more than 8 ns of
  margin and the 8 ns stretch row 4 ns.

## 29. Drawing the output stage: a butted tap read back as a p-tap, and the first wire widths
- Seen: Magic's DRC reported 645 diff/tap.20 and 4 diff/tap.11 errors at MP's ends.
- Cause: the kit's PMOS generator draws its p+ implant 0.125 um past the diffusion, over the n-tap
  butted against it in the parent cell; the tap then carried both implants and read back from the GDS
  as a p-tap in the n-well.
- Fix: the butted taps are painted inside MP's own cell, where the implant stops at the tap.
- Seen: with 0.23 um metal-1 strips under metal-2 straps, Magic's resistance extraction put 75 to
  84 mV on the device terminals at 25 mA (the plan allows 50 mV on each wire). Fix: 0.45 um strips on
  both metal 1 and metal 2 under metal-3 straps bring the wires' own drop to at most 7 mV by hand
  (sheet and via resistances in `layout/mantx_out.tcl`). Magic's figure barely moved, so what remains
  is in the diffusion contacts, which only a wider device would change; it is not in the
  capacitance-only netlist that signoff simulates. Magic's resistance extraction also shows MP's two
  end source strips joined through about 190 ohm, which the drawn contacts do not explain; this is
  not resolved.

## 30. The drawn low-side latch left 18 mV of gate-source margin
- Seen: with the low-side core extracted, `reset_first` at `ff`, 0 C, VL 3.135 V, floating 3.465 V
  reached 3.582 V on the latch PMOS M5 (3.579 V in `powerdown` at `ff`): qb dipped 0.12 V below VL as
  `ls_on` rose.
- Cause: the same as entry 19 on the high side. The extracted q-qb coupling (2.65 fF) kicks qb, held
  only by the weak reset M8 and a 3x3 um skew MIM, down as q falls.
- Fix: Cqb 5x5 um on the low side too, in the schematic and the layout script; the same runs then
  give 3.565 V and 3.554 V. The gap between the gates at `ss_cold` is 6.70 ns (`function`, `flip`
  without samples).

## 31. Two handovers 40 ps short at ss_cold
- Seen: in the first sign-off run on every extracted block, `function` failed at `ss_cold` only: two
  of its ten handovers gave 9.965 and 9.957 ns between the controls, against 10 ns within 20 ps. Both
  edges were already early at the sequencer's bridges, before the 200 ohm.
- Cause: the bench's adc bridge senses the clock at the first time step past the clock's 50% point.
  The steps fall on a regular grid except where the solver cuts them, and there two clock edges were
  sensed 35 to 42 ps early; the sequencer's controls followed.
- Fix: a step grid whose corners sit on the clock's 50% points (`benches/function.sp`), so every clock
  edge is sensed within a picosecond of the same point. The least gap is then 9.992 ns at `ss_cold`.

## 32. The circuit faults on drawn blocks, each run once
- Fault A (`tests/faults/ls_latch_sizes_swapped.patch`) now makes its slip in `cells/mantx_ls_shift.spice`
  and in `layout/mantx_ls_core.tcl`, and signoff rebuilds the layouts before simulating. LVS matches
  the slipped views, and `function_tt` fails (the first sign-off run on every extracted block,
  2026-12-22). On the block alone, `ls_core_flip` fails in all 40 samples at `tt`.
- Fault B (`tests/faults/mp_multiplier_dropped.patch`) draws the output PMOS with one 15 um finger in
  both views. `delay_rise` fails at every corner (14.11 to 18.35 ns, the same run). One `signoff sim`
  of `model` and `pulse` at `tt` on a patched copy moved the model's fit of the output PMOS from
  20.0 mA to 2.0 mA of saturation current and from 45.4 to 453.6 ohm; the model then followed the
  transistors' 14.98 ns rising delay within 2.10 %.
- Fault C (`tests/faults/m3_well_joins_vddh.patch`) moved into `layout/lib.tcl`, where the routine
  that draws both cores now lives; LVS of `mantx_hs_core` fails on it (`signoff run
  signoff/mantx_hs_core.toml --only faults`). Its first form no longer applied once the high-side
  script called the shared routine.

## 33. The drawn translator took 0.9 ns of the gap between the gates (not mended)
- Seen: with every block extracted, the least gap between the output gates at `ss_cold` fell from
  6.82 ns (only the high-side core extracted) to 6.08 ns in `function` and 5.96 ns over `flip`'s 40
  samples (the sign-off run of 2026-12-22). The translators' release of `a` as the control falls
  went from 1.07 ns to 1.92 ns (`flip` at `ss_cold`).
- Cause: the drawn translator's wiring, 299 fF in all with the rail shields between x, y and the
  core-good pair, loads `inb` and `a`, so the release device MRa turns on later and pulls a heavier
  node.
- No fix was made this session: the row (at least 5 ns) holds at every corner, crossing and sample.
  Widening MRa/MRb or the core inverter that drives them would win it back at the cost of the on edge
  (see the comment on MRa in `cells/mantx_xlat.spice`).

## 34. Drawing the translator and the VL switch: butted taps, wire coupling, a notch and a step
- Seen: Magic's DRC flagged diff/tap.11 and diff/tap.20 where n-taps were butted against the
  translator's PMOS. Cause: as in entry 29, the PMOS's p+ implant covers the butted tap in the written
  GDS. Fix: the PMOS rows keep 0.4 um from their rings; the NMOS rows stay butted.
- Seen: the first drawn translator took gates over 3.6 V at `ff` in `xlat_edges`: x and y ran side by
  side (11.5 fF), so y's fall kicked the undriven x below VSS (MAp2 3.615 V); after a reorder, d sat
  beside x and y and was kicked to -0.15 V (MEp 3.612 V), and e beside hold rose 87 mV above VL (MEp
  3.599 V). Fix: rail shield tracks (VSS or VL) between x, y and the weakly held d/e pair in every
  channel, and spaced spines; the block's worst is 3.578 V, which the schematic also reaches in
  `vlsw_cycle`, so the remaining 22 mV come from the circuit, not the drawing.
- Seen: metal-3 notches (met3.3c, met3.3d) where the VL ring's via stacks stood 0.05 um out of the
  VL bar of the switch. Fix: the bar was widened over them.
- Seen: in `vlsw_cycle`, halving the 0.5 ns step moved VL's peak current by 4% (0.272 to 0.283 mA at
  `tt`); the peak is the translator's sub-nanosecond edge when hold moves. Fix: 0.1 ns step grids
  over the switch's closing and opening; halving the base step then moved no figure.

## 35. The low side stayed on while VDDH was missing
- Seen: with the output held at VL and VDDH removed with VL and the core up, the VL switch opens at
  VDDH 3.5 V (`tt`) and MN's source and the output follow VDDH down to about 0.5 V through MP's drain
  junction, while the low-side latch keeps `gn` at VFL. The new `powerdown` run c on the circuit
  before the repair (every block extracted, `signoff sim signoff/mantx.toml powerdown --corner tt`
  with runs c and d alone, 2026-12-23) gave 6.108 V of gate-source voltage on MN (`xdut.xout.x2`).
- Cause: `hold` only kept the low-side translator's outputs low. No command reached the latch, but
  nothing turned it off, so it stayed in whatever state VDDH left it.
- Fix: MH, a 4 um NMOS gated by `hold` beside M2 on `nr1`, commands the latch off through M4, as `ab`
  does (`cells/mantx_ls_shift.spice`). It is drawn in the place of the pull-down row's east dummy
  (`layout/lib.tcl`; the high-side core's drawing is unchanged, its .mag files equal but for their
  time stamps). It draws nothing once M8 has taken `qb` to VL and M4 is off. The sizing bench gives
  its equation (2) margin, 3.05 at its worst crossing at `tt`, and `ls_core_flip` now also times the
  off flip that `hold` commands (1.07 ns at `tt`, extracted).
- Seen on the way: the first drawing put MH between M2 and the east dummy, which left that dummy with
  its drain on `nr1`; LVS counted 9 NMOS in the layout against 8 in the schematic. MH now takes the
  dummy's place, and the row ends in MH's drain, 0.4 um from the ring.

## 36. The first low-side turn-on after VDDH returns
- Seen (analysis, then run d): after VDDH returns, the output sits where VDDH's fall left it (0.5 V at
  `tt`) or 0.3 to 0.45 V under VL once the switch has closed. An `ls_on` then takes `gn` to VFL with
  the output as MN's source: more than 3.6 V of gate-source voltage, as after power-up (design note
  25; 3.613 V on MN at `ff` in the review with the latch frozen on).
- Fix: `hold` is now a latch in `mantx_vlsw`: set while the switch is open, and cleared only once the
  switch has closed and the high side's translator output `ah` has risen (hold = NOT((ah OR hb) AND
  swgb), hb = NOT hold, static CMOS). The low side therefore stays off after VDDH returns, and after
  every power-up, until the first `hs_on` has taken the output to VDDH. `powerdown` run d holds
  `ls_on` high across VDDH's return and checks that nothing happens until `hs_on`; the VL switch's own
  bench drives `ah` and judges when `hold` may fall.

## 37. The hold latch's stacks kicked their middle nodes
- Seen, in `vlsw_cycle` and `powerdown` on the extracted switch:
  - with `ah`'s PMOS at `hold` and the `hb` PMOS at VL, `ah`'s rise at the release kicked the node
    between them 0.4 V above VL (MPk 3.70 V at `tt`, 0.3 ns edges);
  - with the two swapped, `ah`'s PMOS turned off at every `hs_on` and left that node floating; its kick
    lifted `hb` 0.19 V above VL (MHk 3.645 V at `ff`, `powerdown`);
  - with the `swgb` NMOS at `hold`, `swgb`'s fast fall as the switch opens kicked the NMOS middle node
    0.23 V below VSS (MHk 3.70 V at `ff`);
  - `vlsw_cycle` drove `ah` with 0.3 ns edges and left out the low-side core's MH on `hold`: `hold`
    rose 0.13 V above VL as `ah` rose with the switch open (MKn 3.595 V at `ff`).
- Cause: each fast input sat on a device whose other end was a weakly held internal node.
- Fix: the `swgb` NMOS at VSS, where its kick lands on `hold` itself; `ah`'s PMOS at `hold`, with the
  `hb` PMOS that ties the middle node to VL made 6 um, three times `ah`'s. The bench drives `ah` with
  0.6 ns edges (the translator's output rises 10-90% in 0.93 ns at `tt`) and loads `hold` with MH.

## 38. The powerdown runs: the output's own step, a lagging gate, time
- Seen: run c (schematic, `tt`): with `hs_on` high as VDDH returns, the high-side latch flips only once
  its swing has grown (VDDH near 6 V at `tt`, 5.2 V at `ff`), and the output steps from 0.5 V to VDDH:
  11.2 mA from VDDH, outside any control edge's settling time. Fix: the post also leaves 200 ns
  unjudged after each output device turns on while its control is high. That is the load's charge,
  as on any edge.
- Seen: run d (extracted, `tt`): with `hs_on` low as VDDH returns, MP's gate lagged VDDH by up to
  1.25 V for 2.2 us (VDDH 2.1 to 3.4 V), so MP counted seven transitions where five are commanded.
  Cause: below a swing of Vth3 + Vth6 (1.6 to 1.9 V) no shifter can be flipped, and its pre-driver's
  output follows leakage and the wake-up skew. Fix: the transitions are counted with each gate held at
  its last state while its floating swing is under 2 V; the overlap is still judged on the gates as
  they move. Run a now counts MP's one turn-on and run b three transitions.
- Seen: the driver's estimated `out` wire put the output devices' drains on a net of their own, so the
  generated save list lost `out`. Fix: the list now holds the driver's ports as well.
- Time: runs c and d power up in order B; runs a and b were moved to the same start and shorter
  plateaus (72 us to 55 us, 71 us to 51 us), so the four runs take 216 us of simulated time against
  the two runs' 143 us before.

## 39. CI over its time budget: the step grids
- Seen: the clean-clone CI of entries 35 to 38 took 205.9 core-minutes, over the 200 budget; `powerdown`
  took 82 of them, 17.7 min a run at `tt`.
- Cause: every corner of a step grid is a breakpoint, and after each breakpoint ngspice cuts its next
  step to a tenth of the gap to the next one. A grid with corners every 0.1 ns is therefore stepped at
  about 0.023 ns: grid 7 (1.3 us over the VL switch's opening) held 57,000 of run a's 75,000 points.
- Tried: ramps at 1, 2 and 4 ns with grid 7 kept, and 0.5 and 1 ns without it, at `tt`. 2 ns moved
  vgs_max 2.6% (3.475 V against 3.388 V, a spike on the low-side core in run c). Without grid 7 at 1
  ns, a step across the hold latch's set read 3.412 V on its keeper, 0.7% over the 0.5 ns figure.
- Fix: ramps at 1 ns, grid 7 with a corner every 0.5 ns. Against the 0.5 ns runs with the 0.1 ns grid
  7, no figure moved by more than 0.01% at `tt`, `ff` and both crossings, and a run takes 7.4 min.
  `reset_first` likewise keeps its 0.1 ns grids over the control edges alone, with ramps at 1 ns:
  every figure within 0.3% at `tt`, `ff` and both crossings, in half the time. `powerup` ramps at 1
  ns: every figure within 0.02% at `tt`, `ff` and `ss_cold`, in 60% of the time.
- Seen: with the array bench added, the next clean-clone CI took 210.3 core-minutes (powerdown 41 of
  them, array 38). Tried: `vlsw_cycle` with ramps at 1 ns and its two long grids at 0.5 ns corners:
  vgs_max at `ff` read 3.606 V against 3.594 V, so its grids keep their 0.1 ns corners. With those
  grids and ramps at 1 ns instead of 0.5 ns, every figure at `tt`, `ff` and `ss_cold` came out the same
  to the printed digit but vls_gap_mv at `tt` (0.0016 against 0.0017 mV, against a 50 mV limit), in
  two thirds of the time; the bench now ramps at 1 ns.
- Open: the clean-clone CI on these steps (61b8c32) passed with the same figures but took 232.4
  core-minutes. Every bench ran slower in that run than in the one before (`function` 8.9 against 5.6
  min, `flip` 29.3 against 22.0), so the machine's speed moved the sum more than the steps did; the
  sum is still over the 200 budget.

## 40. The quiet channel lagged its VDDH in the array
- Seen: `array` (extracted, `ff`): with four channels on one 1 ohm VDDH feed, the rising edges of the
  three pulsing channels pulled the on-chip VDDH down about 70 mV in 1 ns. The held channel's output,
  which MP (about 46 ohm) holds against 12 pF, lagged it by 60.5 mV (54.3 mV at `tt`, 66.5 mV at `ff`,
  0 C), over the 50 mV row. The plan's 15 mV was the settled difference. A first draft of the bench
  with 0.2 ohm rail segments between the channels read 72.7 mV at `tt`; the bench now has the shared
  feeds alone, as the plan states.
- Cause: the lag is MP's time constant times the rate of the VDDH step, and that rate is set by how
  fast MP's gate is pulled down: MD2n, 16 um, in about 0.5 ns. No on-chip capacitor to VSS can slow
  the step: it would take three MIMs in series and nanofarads.
- Fix: MD2n 4 um, so MP turns on over about 2 ns. Schematic runs of the high-side core at `ff` gave
  60.1 mV with 16 um, 52.4 mV with 8 um and 40.5 mV with 4 um. Extracted: 40.2 mV at `ff`, 37.3 mV at
  `tt`; the rising delay at `ss` went from 4.09 ns to 4.47 ns.

## 41. The high floating swing dipped 100 mV in the array
- Seen: `array` (extracted): with four rising edges together, the high floating swing dipped 101.5 mV
  at `ff` from its value before the edge with 20 pF a channel, as design review T1 had worked out, and
  96.7 mV once MP turned on more slowly (entry 40); the low swing dipped 82.4 mV.
- Cause: the swing follows the on-chip VDDH step through its 10 ohm feed only as fast as its
  decoupling allows.
- Fix: the high domain's decoupling is 13 MIMs (23.4 pF) instead of 11: 93.5 mV at `ff` (101.8 mV at
  `ff`, 0 C, where no row is judged). The low domain keeps 11.

## 42. The array on the model: its first run
- Seen: `make array-model` stopped on its first run: the bursts' edge counts did not match. Its deck
  still had the arm times of a two-pulse draft of the array bench, against the one-pulse wrapper.
- Fix: the model deck takes the array bench's stimulus as it stands, and a test fails when the two
  decks' stimulus, feeds or rails differ.
- Run (tt, `build/array_model/`, 4.2 min, on the circuit of entries 40 and 41): on the array bench's
  stimulus, skew_ns 0.0071 ns on the model against 0.0063 ns on the transistors (`array` at `tt`,
  2026-12-23). In the 64-pulse record (delays 0 to 3 cycles) every channel gave 64 pulses, with worst
  delays 3.454 ns (rise) and 3.398 ns (fall), within 0.0087 ns of its 10 ns step over all 128 edges;
  the shared on-chip VDDH drooped 24.1 mV and VL lifted 21.3 mV (steered edges 10 ns apart do not
  overlap; the transistors' common edges step VDDH 92 mV at `tt`), and each output settled within
  1 mV in 294 to 296 ns.

## 43. The DC block from an operating point
- Seen: `function` at `tt`, the first run with the receive path: n1's restore PMOS reached 4.04 V of
  gate-source voltage as the first restore began (1588 ns), and MIMs C2 and C3 of the DC block held
  4.16 V from the first `hs_on` (111 ns). `static` read 0.43 uA from VL and VFL with the output high.
- Cause: the benches start from an operating point with both output devices off, where the output
  floats at mid-swing (5.2 to 5.3 V at `tt`) while the DC block's nodes sit at their wells (n1 at VFL,
  n2 at VL). The first `hs_on` then lifts n1 2.4 V above VFL; its junction to the well bleeds it slowly
  (the 0.43 uA), and at the restore n1's PMOS sees n1 less VL. No sequence reaches that state: after
  power-up the stack divides the output's first rise from 0 V, and after a hold at VDDH its nodes sit
  where the restore leaves them.
- Fix: the benches that start from an operating point with the DC block judged (`function`, `static`,
  `rxburst`) set `.ic v(out)={vddh}`, the state after a long hold. The sequencer was also changed
  before the cause was found, so that a restore starts once `hs_on` has held 4 cycles and the output
  has settled; the rerun still read 4.05 V, which is how the cause was found. The wait is kept: the
  restore then always starts with the output at VDDH.

## 44. A reset right after a pulse
- Seen: `function` at `tt`: in the reset at 3.40 us the output fell to 8.14 V, outside 10% of the swing
  from VDDH.
- Cause: the reset came 25 ns after the last pulse's rising edge. With both output devices off the
  output floats, and the CMUT's motional current (decay time 2 Lm / Rm, 177 ns) discharged C0 and the DC
  block. The earlier deck reset 770 ns after an edge.
- Fix: the bench resets at 3.8 us, 425 ns after the last edge. The driver is unchanged: in reset the
  output is not driven, as the datasheet says.

## 45. The quiet channel between two sequencers
- Seen: in the first array run with the receive path, channel 4's own sequencer (with `tx` tied low)
  was in receive from the reset, so `ready` held every burst back until 1.2 us, and raising `quiet`
  switched channel 4 straight from the beamformer's `hs_on` to a receive hold that had skipped its
  restore.
- Fix: channel 4's sequencer takes `tx` = NOT `quiet`. `quiet` rises at 1.2 us, after burst B, while
  both sources hold `hs_on` high; channel 4 then runs its restore, and burst C waits for its `rx_on`.

## 46. The receive path's first cut
Each was seen in small decks of the receive sequence (four pulses, the restore, `rx_on`, 12 us of
receive) and in `rxac`, with the drawn blocks extracted and the receive path from its schematic.
- `rx_gain` read 0.84 with 16 pF MIMs in the DC block: the receiver's 0.5 pF, the switch's and the
  clamp's junctions and the restore devices' drains load its far end. Fix: 22 pF each (12 MIMs of
  30 x 30 um), 0.884 at `tt`, 0.869 at `ff`.
- The clamp, gated from VL, passed 3.6 V of gate-source voltage when the output's falling edges pushed
  x below VSS. Fix: its gate comes from a core inverter of `keep`; 100 um keeps x above -0.3 V at `ff`,
  and its |VGS| is at most 2.16 V.
- The keeper's gate fell in 1 ns, and the node between its two 20 um channels went to -32 V in the
  model (42.8 V across one of them). Fix: the keeper's last buffer stage is 0.42 x 8 um into a 15 x 15 um
  MIM, so the gate falls over about 200 ns; the node dips to about 2 V.
- MP's turn-off put about 22 mV on the output, which the keeper alone lets settle over about 30 us:
  `rx_recovery` read 10.5 mV at `tt`. Fix: a 4 um hand-over PMOS from VDDH to the output, on from the
  restore until 0.2 to 0.3 us after `rx_on`; the restore command to x is stretched as long, so the
  series switch's turn-on charge also goes into `rx_bias`.
- Each falling edge opened the series switch a little (x below VSS) and took 1.4 mV off `rx` at `ff`,
  about 90 mV over 64 pulses. Fix: a 1 um NMOS holds `rx` at `rx_bias` while `rx_on` is low.
- The n2 restore, gated by the translator's `abr`, held n2 at VL through power-up in order B, and the
  first `hs_on` put 4.47 V across C3. Fix: its gate comes from `ar` through an inverter.
- A bias element at a fixed gate voltage spread from 0.1 to 5 Gohm over the corners, and one in weak
  inversion passed no more than its own 3 nA, so the clamp's leakage took `rx` 0.23 V low at `ff`.
  Fix (in the bench's receiver): a triode PMOS whose gate a replica at 7 nA sets, 10.6 to 12.5 Mohm.
- The noise benches' AC probes (472 of them) kept every probe plot, and ngspice reached 11.6 GB; one
  run was killed. Fix: each probe plot is destroyed once written.

## 47. The array with the receive path
- Seen: the clean-clone CI run of 2026-12-24 gave `array` 0 at every corner. The post first stopped
  on the keeper's latch nodes (named after the shifters' ports, `qk` and `qbk`, not `xshiftk.q`); run
  again by hand on the same rawfiles at `tt` it read: channel 4's n1 restore PMOS at 4.07 V of
  gate-source voltage as its restore began (1268 ns), two latch flips in channel 4's window, the held
  output 72.4 mV from the on-chip VDDH (4.1 mV from the supply), and `rx` 7.5 mV.
- Causes: the operating-point start of entry 43, in all four channels; the hand-over and the n1
  restore latches end 0.2 to 0.3 us after `rx_on`, inside the window that began at 2.55 us; and in the
  receive hold the output sits on the keeper, which by design does not follow VDDH's dips.
- Fixes: the bench starts each output at VDDH (`.ic`), burst C is armed at 2.7 us and judged from
  2.75 us, and the latch nodes are named as the netlist has them. These were not rerun before the stop.
  `array_quiet` stays in `signoff/pending` with its figure: the channel's receive judgement is
  `array_quiet_rx` at its `rx`.

## 48. The landing CI of the receive path: the model's deck and the slow stretch
- Seen: the landing CI run of 3030a29 ended SIGNOFF FAIL. `model_delay` gave no value at any corner:
  ngspice stopped on the model's pulse deck with "unknown subckt" for the bench's receiver. The
  clean-clone run of 0437a79 had the same failure in its model logs; it was missed when that run's
  logs were read. `array` was 0 at `ss` alone: two latch flips in channel 4's quiet window, the
  hand-over and the n1 restore ending at 2756 ns.
- Causes: the model's pulse deck is the transistor bench with the driver replaced by the model, and it
  kept the receiver, whose input NMOS is a kit 1.8 V device that the model run does not load. The
  restore stretch after `rx_on` is a long NMOS discharging a MIM: 170 ns at `ff`, 0 C, 208 ns at
  `ff`, 278 ns at `tt`, 447 ns at `ss_cold` and 471 ns at `ss`, not the 0.2 to 0.3 us of entry 46.
  At `ss` it ended 6 ns into the window that began at 2.75 us.
- Fixes: `mantx/model.py` leaves the receiver and its include out of the model's deck (the model has
  no `rx` port). Burst C is armed at 2.9 us and judged from 2.95 us; the run ends at 3.4 us.
  `array` is 1 at every corner and at `ff`, 0 C (the array runs of 2026-12-24, before the clean-clone
  CI); `model_delay` 2.84% at `tt` (one run).
- Time: the array bench now steps at most 0.1 ns throughout, without grids over the control edges.
  Each grid corner cost about 4.5 steps a 0.1 ns (ngspice cuts the step after a breakpoint to a tenth
  of the gap to the next and climbs back), more than a uniform 0.1 ns step. The clock's step grid had
  1 ps edges on both 50% points, and each cut the step after it to 0.1 fs, some 20 steps a corner; it
  now has one corner 1 ps after each rising 50% point and the others 2 ns from the clock's corners
  (function, rxburst, rxburst64, the array and the model's array decks alike). A first try, a
  triangle wave with no flat top, set no breakpoints in ngspice at all: the model's record moved its
  control edges 50 ps, and `array_skew` read 0.0239 ns at `ss_cold` (0.0075 ns with the grid).
- Checks, each one run: the array at `tt` with uniform steps against the grids, the same stimulus,
  moved no figure by more than 0.1% in 32% less time; the new clock grid against the old moved no
  figure of `function` (`ss_cold`) or `rxburst` (`ff` and its crossing) by more than 0.1%, in 12% and
  11% less time. `array` then met every row at every corner but `array_quiet` (pending), in
  21.5 minutes a run.
- CI time: the clean-clone run of d53bba6 (2026-12-24, 8 cores, the 64-pulse record running beside
  it) took 74 minutes and 448 minutes of user time, against the 200 that CI aims at. The benches'
  own times in that run, summed over their corners: array 122 minutes, powerdown 75, the mismatch
  runs of the flip rows 55, model 37, powerup 22, rxburst 21, function 16, reset_first, pulse and
  static 9 to 11 each; the five faults took 9 minutes. Not met: the array (four channels with their
  receive paths, 1 us of it channel 4's restore) and the ramp benches (about 470 devices against
  about 300 before the receive path) are the places to cut.

## 49. The first restore after a long reset
- Seen: `reset_held` and `reset_held_tx` (new), each from the operating point with `rst_n` low, the
  state that a long reset leaves. The output floated at 5.29 V at `tt`, with n1 at VFL and n2 at VL.
  The first `hs_on` lifted n1 about 1 V above VFL (1.7 V at the edge's peak), and the first restore
  took n1's PMOS MR1 to 4.18 / 3.95 / 4.03 / 4.26 V of gate-source voltage (`tt` / `ss` / `ss_cold` /
  `ff`) and 4.37 V at `ff`, 0 C, VL 3.135 V, floating 3.465 V, released into receive; 3.81 to 4.20 V
  released into transmit with two pulses before the restore. MIM C2 reached 4.16 / 4.10 / 3.75 /
  4.55 V and 4.27 V at the crossing (signoff sim, 2026-12-24; the drawn blocks extracted, the receive
  path and keeper from their schematics).
- Cause: in reset every control was low and the output floated. Leakage moved it, and n1's only DC
  path, MR1's junction and channel, took n1 to VFL whatever the output did. Entry 43 took that state
  for one that no sequence reaches; a reset held for milliseconds reaches it. `reset_first` released
  reset 0.6 us after the core was up, before any leakage had acted.
- Fix: reset parks the output. `mantx_seq` holds `restore` alone high from reset to the first `hs_on`
  (rule 5). In `mantx_rxsw` the restore devices now follow `keep` AND the old command (a second
  translator), so `restore` without `keep` turns on only the keeper cell's hand-over PMOS, which holds
  the output at VDDH; the DC block's nodes then leak to where a restore would put them. A reset taken
  with the output low lets the output rise with the DC block following, as in a transmit edge. A
  trial that turned the restore devices on in the park as well (`tt`, a scratch deck) took MR1 to
  3.81 V as the hand-over lifted the output from 5.3 V: a restore device cannot hold its node while
  the output moves.
- The hand-over PMOS turned on in about 1 ns and drew 6.4 mA from VDDH as the park lifted the output
  after power-up (`reset_first` at `ff`, 0 C, against the 5 mA that the ramp benches allow). Its
  gate now falls over 0.3 to 0.6 us (90% of its swing: 330 ns at `ff`, 364 ns at `tt`, 638 ns at `ss`;
  a 0.42 x 20 um NMOS into a 15 x 15 um MIM): 1.69 mA. Nothing needs it sooner, since MP holds the
  output for the restore's 1 us before the hand-over.
- Benches: a first deck ran both cases as two transients with `alterparam`; the second found the
  sequencer's co-simulation already run ("can not be reused") and ran with its controls stuck, so each
  case is a deck of its own. XSPICE starts digital nodes at zero, so the sequencer's reset values
  reached the driver only after the operating point. The co-simulation wrapper now sends `restore` inverted and each deck
  inverts it back, which puts the park into the operating point; `function` and `rxburst` no longer
  need `.ic`. `powerup` and `powerdown` drive `restore` as the sequencer in reset does, following
  the core until `hs_on`, and `reset_first` drives it through a core-supplied buffer of kit 1.8 V
  devices, since a sequencer cannot drive a pin above its own supply. The posts' check of the receive
  controls' order takes `restore` without `keep` as the park and requires each stretch of it to end
  as `hs_on` rises.
- After the fix, in the clean-clone CI run of e9df09c (2026-12-24): `reset_held` and `reset_held_tx`
  1 at every corner and the crossing, |VGS| at most 3.566 V, MIMs at most 3.566 V, the output at VDDH
  in reset at every corner; `rx_recovery` 7.81 mV at `ff` (8.00 before); `reset_first` 1 everywhere,
  VDDH at most 1.69 mA. The largest |VDS| of the run, 9.536 V, is on the hand-over shifter's NMOS in
  `powerup` and `powerdown` at `ff`, as the park lifts the output.
- CI time: that run took 87 minutes and 552 minutes of user time (448 before). Summed over corners,
  from the run folders' file times, the two new benches took about 27 minutes; the other 77 are
  spread over the old benches (the array 151 minutes against 122, powerdown 89 against 75). The
  likely cause is the 41 transistors added to every run (513 against 472), not measured apart. Still
  over the 200 that CI aims at.
- Not fixed: the same leak acts whenever the output rests below VDDH for seconds (a held pulse, VDDH
  off, the core missing): about 20 pA into n1 at `ff`, 85 C. Review case C6, `rest_below_vddh` in
  `signoff/pending`.

## 50. A held pulse and the next restore
- Seen: `held_pulse` (new), from the operating point of a held pulse (`ls_on` high, the output at VL,
  the DC block's nodes where their leakage takes them), then the sequencer's end of the pulse and its
  receive sequence. n1's restore PMOS MR1 reached 4.107 / 3.861 / 3.975 / 4.165 V of gate-source
  voltage at the restore (`tt` / `ss` / `ss_cold` / `ff`) and 4.288 V at `ff`, 0 C, VL 3.135 V,
  floating 3.465 V; MIM C2 reached 4.420 / 4.145 / 4.190 / 4.633 / 4.727 V as the output rose. After a
  pulse held 1 s at `ff` in one transient (`held_pulse_1s`, new), n1 had risen 0.55 V and MR1 reached
  3.953 V for 59 ns. (signoff sim, 2026-12-25; the drawn blocks extracted, the receive path and keeper
  from their schematics.)
- Cause: in transmit the DC block followed the output, and its nodes' only DC paths, the restore
  devices' junctions and channels to VFL (n1) and VL (n2), are right only with the output at VDDH.
  While the output rests at VL they leak toward the top of their swing; the next rise lifts n1 above
  VFL (2.1 V above at the edge at `tt`, then about 0.9 V, held by MR1's junction), C2 takes n1 less n2,
  and the restore pulls MR1's gate to VL with n1 as its source. The park of entry 49 covered reset
  alone.
- Fix: a DC-block switch in `mantx_keep`, a 400 um PMOS from `out` to the block's top plate `dc`,
  on while `keep` is high (restore, gap, receive), its gate at NOT k1 of the keeper's buffer; a 1 um
  PMOS holds `dc` at VDDH while it is open. With `keep` low the block holds what its restore set and
  each node leaks only toward its own restore level, whatever the output does and for however long.
  The block no longer loads the output in transmit.
- Sizes: 100 um of switch added 4.1 nV/rtHz to `rx_noise` at `tt` (6.79 against 5.31 before; the row
  allows 8), 400 um about 2.8 (6.02). The output's rising edges lift the switch's gate above VDDH
  through its overlap: with an 8 um gate PMOS, 0.13 V at `ff`, 3.596 V on that PMOS; 16 um holds it.
- The first restore after power-up (`powerup_rx`, new: order B, the park, the first `hs_on`, the
  receive sequence): with the clamp gated from the core, the clamp was off through power-up in order
  B, x rose with VDDH and was pulled back to VSS once the core came, and n1 and n2 were left 1.4 V and
  1.9 V below their levels. The first restore lifted `dc` and `out` 0.17 V over VDDH through the
  switch: 3.628 V on it at `ff`, 3.462 V at `tt`. Tried, each one run at `ff`: the switch turned on
  over 0.1 us (a 0.42 x 4 um pull-down on its gate) raised `rx_noise` to 8.24 nV/rtHz at `ss` and the
  output noise to 1.17 nV/rtHz at `tt`; the n1 and n2 restores run in the park too, with the switch
  open, put 4.19 V on the 1 um PMOS holding `dc` as the park's restore moved the block (and in order A
  they would put VFL across C1 before VDDH is up; not run). Fix: the clamp's gate is NOT `ak`, `keep`
  translated to VL in the keeper cell, whose translator holds `ak` low without the core, so the clamp
  holds x at VSS through power-up: `powerup_rx` 3.566 V at `ff`, 3.384 V at `tt`.
- Ways weighed from the figures above and not simulated: a restore that starts safely with n1 above
  VFL leaves 0.135 V of gate drive margin at the crossing and does nothing for C2, which passes 4.0 V
  on the rising edge itself; holding n1 at the core rail and n2 at VSS while the output rests at VL
  puts up to 4.0 V on C2 at the crossing by the divider's ratios (0.66 and 0.33 of the swing).
- Bench slips: the first `held_pulse` found the latches as the operating point leaves them at
  power-up (hold set, the output floating at 5.3 V); `.nodeset` on the low side's nets gives the held
  state. A 1 ns step across the hand-over latch's flip after `rx_on` rang to 3.74 V on its buffer at
  the crossing, and a 1 ms step in `held_pulse_1s` to 3.76 V: both decks keep 0.1 ns there.
- After the fix, in the clean-clone CI run of 206844a (2026-12-25): `held_pulse`, `held_pulse_1s`
  and `powerup_rx` 1 at every corner and crossing that they name, |VGS| and MIMs at most 3.566 V;
  with the block off the output in transmit, the delays at `tt` are 3.50 / 3.53 ns (4.15 / 4.45
  before) and the power 1.55 mW (2.20); `rx_noise` 6.11 / 7.19 / 5.71 / 5.67 nV/rtHz (`tt` / `ff` /
  `ss` / `ss_cold`; 5.31 / 6.29 / 4.65 / 4.90 before); `rx_isolation` 0.03 mV (1.65 at `tt` before),
  which signoff took for a unit slip and failed: the `rxburst` bench now declares it as printed.
  Fault A (the low-side latch's sizes swapped) was not caught in that run: its output missed VDDH
  after six `hs_on` rises, but the `function` run ended 105 ns after the last command, inside its
  277 ns to reach, and the post stopped undecided, which signoff counts as no value; the run now ends
  277 ns after it. The run took 99 minutes and 592 minutes of user time on 8 cores, two one-second
  runs of `make rest-1s` beside it for part of the time (552 before, against the 200 that CI aims at).
- Not covered: VDDH switched off for seconds, outside the specification's ranges. The switch's
  junctions tie `dc` to VDDH's well, so the block follows VDDH down and its nodes leak up meanwhile:
  after 1 s off at `ff` (`benches/rest_vddh_off.sp`, `make rest-1s`, one run of 2026-12-25), n1 had
  risen 2.0 V, the return left it 0.82 V above VFL with C3 at 4.05 V, and the restore took MR1 to
  3.975 V, 74 ns over 3.6 V. `rest_below_vddh` in `signoff/pending`, the datasheet's Known limits.
  The core missing for 1 s with VDDH and VL up, then the park and the receive sequence
  (`benches/rest_core_off.sp`, one run of 2026-12-25), stays within 3.566 V of |VGS| and 3.566 V on any MIM;
  its post failed only on the count of MP's transitions, which missed MP's wake in the rails' ramp and
  was set afterwards as in `powerup_rx`, without a rerun. A first run of both decks had step grids
  with no flat top, which set no breakpoints: it took the ramps in steps up to 0.48 us and read
  4.30 V on a VL-switch NMOS, gone with 0.5 ns steps.

## 51. A fast rise of VDDH and the DC-block switch
- Seen: in review case C8's runs (2026-12-25, outside CI, not repeated here; every drawn block
  extracted, the receive path and keeper from their schematics, the controls from `mantx_seq`),
  rails that rise faster than the benches' 10 us put the DC-block switch MDS in `mantx_keep` far past
  3.6 V of gate-source voltage: 7.20 V at `tt` in order B with each rail over 100 ns (above 3.6 V for
  about 200 ns), 5.77 V in order A, 4.32 V in order B over 300 ns, and 7.46 V with VDDH back over
  0.1 us with VL and the core up. That return with `hs_on` high also had both output devices carry
  more than 0.1 mA for 10 ns at `tt` (0.24 mA at the peak). The revision before the switch stayed
  within 3.55 V on the same 100 ns ramps; with 1 us ramps every device stayed within 3.43 V (`tt`),
  and with 10 us ramps within 3.55 V with no overlap, in both orders at `ff` and the crossing.
- Cause: while `keep` is low, MGSp holds the switch's gate at VDDH, and only the 1 um MDH pulls `dc`
  up after it through the DC block's 7 pF (about 170 uA at `tt`). `dc` starts low at power-up and
  follows VDDH down while it is off, so on a fast rise it lags: the gate is at VDDH while `dc` and the
  output are still low. The benches ramp VDDH over 10 us, where the lag is small.
- Fix: none in the circuit. The datasheet's operating conditions and the README's rules of use now
  ask for every supply to rise over 10 us or longer at power-up and VDDH over 10 us or longer each
  time it returns, as every bench that ramps them does.

## 52. CI past its time: the step grids' cost and longer steps between the edges
- Seen: the landing CI of f36aff6 ran past its 120 minutes. The clean-clone CI of 3780c65 (the same
  circuit and benches, 2026-12-25, 8 cores) took 222 minutes and 1510 minutes of user time, against
  592 for the run of 206844a. Summed over corners from the run folders' file times, eight runs side by
  side: array 272 minutes, powerdown 250, flip 161 (40 samples), powerup_rx 102, rxburst 74, powerup
  71, reset_held_tx 52, function 48, reset_first 39, held_pulse 35, pulse 33, static 26, rxac 23,
  held_pulse_1s 23, noise 21, reset_held 20, pulse5 16. Every step costs about the same; the points
  were the cost.
- Causes: a grid with a corner each 0.1 ns lands about 44 points a nanosecond, since ngspice cuts the
  step after each breakpoint to a tenth of the gap to the next (entry 48), against 10 for a plain
  0.1 ns maximum step (a test deck: an RC and one grid, 80 ns). `powerup_rx`'s one grid over 1.8 us
  held 78,947 of its 100,886 points at `tt`, `held_pulse_1s`'s two 114,027 of 115,127. The array,
  `function`, `flip`, `pulse` and `static` stepped at most 0.1 ns throughout, over hundreds of
  nanoseconds where nothing switches; the ramp benches at 1 ns, 55,000 of `powerdown` run a's 59,352
  points. `powerdown`'s grid 7 had no flat top, so it set no breakpoints (entry 48's triangle): run a
  had one point a nanosecond over its 1.3 us, not a corner each 0.5 ns as entry 39 gave it.
- Tried: KLU, ngspice's other sparse solver: the same figures to the printed digit in `function`,
  `pulse`, `pulse5` and `reset_first` at `tt`, `pulse5` in 90 s against 146. From an operating point
  set by `.ic` or `.nodeset` it stalled: `static` at `ff` took 109,121 iterations over its first 60 ns
  against 1,679, `held_pulse` at `tt` 194,953 over 150 ns against 5,188, the array at `ss_cold` 10,794
  against 4,102; `powerup`'s order A at `ff` had not reached 25 us in 5 minutes where the default
  solver took 100 s. Not used. `powerdown` run c at `tt` with 5 ns ramp steps at ngspice's default
  trtol (7) read vgs_max 3.673 V, a false peak: one step moved a node 9 V as keep's shifter flipped in
  the core's ramp, and the low side read 3.67 V as the VL switch opened. With trtol=1 the same run read
  3.391 V against 3.3915 V, in 34,764 points against 82,214.
- Fix, in the benches alone: grids with a corner each 0.18 ns (steps at most 0.094 ns in the test
  deck, about 25 points a nanosecond), over the control edges only: from 2 ns before each cluster of
  edges to 30 ns after its last in the array, `function`, `flip` and `pulse`, which step up to 2 ns
  between them; from 5 ns before each edge to 32 ns after it in `rxburst`, `reset_held`,
  `reset_held_tx` and `held_pulse` (100 ns before), keeping the windows over the hand-over latch's
  flip after `rx_on` where a bench had one. `powerup_rx` and `held_pulse_1s` keep their grids over
  the edges and that flip, not across the restore's microsecond. The ramp benches (`powerdown`,
  `powerup`, `powerup_rx`, `reset_first`) step up to 5 ns between their grids; grid 7 is gone.
  trtol=1 in every bench whose steps grew, so that a latch flipping inside a long step shortens it,
  but `held_pulse_1s`, whose hold was already stepped by the truncation error alone (up to 1 ms).
  `static`, which judges currents averaged over quiet windows and nothing else, steps up to 1 ns.
  `vlsw_cycle` keeps its 1 ns ramps with the new grids. The model's array deck takes the array
  bench's grids and steps (a test holds its stimulus to the bench's); `make array-model` was not run
  with them.
- Checks, one run of each bench at one corner (`signoff sim`, 2026-12-25, on the same netlists as
  CI: the drawn blocks extracted, the receive path and keeper from their schematics) against the run
  of 3780c65: no judged figure moved by more than 0.8%. At `ff` and, where a row names it, its crossing:
  `powerdown` 0.25%, `powerup` 0.24%, `powerup_rx` 0.20%, `reset_first` 0.36%, `pulse` 0.29% (and
  power_vfl_mw by its last printed digit, 0.0162 to 0.0161 mW), `function` 0.03%, the array 0.15% (at
  `ff` and `ff`, 0 C; quiet_mv 72.06 to 72.06 mV), `static` 0.79% (vl_low_ua, 6.535 to 6.586 nA),
  `rxburst` 0.03% (and rx_isolation_mv by its last digit), `reset_held` and `reset_held_tx` 0.04%,
  `held_pulse` 0.03%, `held_pulse_1s` 0.02%; `flip` at `ss_cold`, mismatch samples 1 and 2, 0.63%;
  `vlsw_cycle` at `ff` 0.25%. `powerdown`, `powerup_rx`, `reset_first`, `pulse` and `function` were
  checked with KLU still in (before the stalls were found); the CI run below has the default solver.
  Points, before and after, at `ff`: `powerdown` 289,700 and 86,500 over its four runs, `powerup_rx`
  100,900 and 27,100, the array 43,500 and 26,300 (the running clock's corners now hold over half),
  `function` 54,800 and 34,300, `pulse` 30,200 and 13,400, `flip` 14,500 and 5,700, `static` 127,100
  and 13,400.
- A step check on the raw files (the largest move of any saved node within one step longer than
  0.1 ns): `powerdown` run c at `tt` 1.16 V with the new steps, 5.48 V with the old, whose 1 ns ramp
  steps crossed keep's shifter flipping in the core's ramp at 15.5 us with no grid there.
- The clean-clone CI of d2f31ab (2026-12-25, 8 cores, nothing else running; every drawn block
  extracted, the receive path and keeper from their schematics): rc 0; every block
  configuration SIGNOFF PASS; `signoff/mantx.toml` SIGNOFF OPEN with 82 of 83 rows met, the open one
  `array_quiet` (72.06 mV at `ff`, in `signoff/pending` as before); faults 5 of 5. Against the run of
  3780c65, over every bench, corner, crossing and mismatch sample: no printed figure moved by more than
  0.8% (`static` vl_low_ua at `ff`; the flip samples up to 0.75%), but three by their last printed
  digit (array_skew at `ss`, 0.0077 to 0.0076 ns; power_vfh_mw at `tt`, 0.0095 to 0.0094 mW;
  rx_isolation_mv at `ff`) and `model_delay`, the model's delay error against the transistors, 3.06%
  to 2.73% at `tt` (3.46% to 3.00% at `ff`; 15% is its limit), a difference of delays that each moved
  under 0.3%. It took 94 minutes and 635 minutes of user time, against 222 and 1510 for the run of
  3780c65 on the same machine; the benches' own times, summed over corners from the run folders' file
  times, 474 minutes against 1266: array 151 (272), powerdown 56 (250), flip 45 (161), rxburst 32
  (74), function 27 (48), powerup_rx 21 (102), reset_held_tx 19 (52), noise 19 (21), powerup 17 (71),
  rxac 16 (23), held_pulse 14 (35), pulse5 13 (16, its deck unchanged), reset_first 12 (39), pulse
  11 (33), reset_held 10 (20), held_pulse_1s 6 (23), static 3 (26); the faults 9 minutes (20).
- Not met: 635 minutes of user time is still over the 200 that CI aims at. The array, now a third of
  the benches' time, steps mostly at the clock's corners (below), and `rxac` and `noise` run an AC
  analysis, with its operating point, for each of the 517 transistors' probes.
- Tried, and not kept: the clock made in the digital domain. Under the sequencer or the beamformer the
  clock's pulse source (corners at 4.9, 5.1, 9.9 and 10.1 ns of each cycle) and its step grid (5.001 ns
  and 2 ns from those) cut the step at every corner: about 420 points each 100 ns wherever the clock
  runs, over half of the array's points at `ff` with the new grids. A NAND gate fed back on itself
  through 5 ns, enabled through the same bridge by a step at 5 ns, sets no breakpoint, and in a test
  deck its rising edges came 1.3 ps before the pulse source's as the bridge saw them. Against the run
  of 3780c65 at `ff` it moved no figure of `function`, `reset_held`, `reset_held_tx`, `rxburst` or the
  array by more than 0.1%, in about half their points (the array 13,500). But the array at `ff`, 0 C
  stopped with "time reversal (2.05009e-07->2.037988117e-07) in Icarus Shim VPI": the co-simulation
  had been called at a clock event beyond a step that ngspice then took back. No run with the pulse
  source has shown it. Not examined further; the benches keep the pulse source and its grid.

# mantx design notes

One entry per design failure met while building the driver: what was seen, its cause, the fix. Runs
are `signoff sim signoff/mantx.toml BENCH --corner C` on the schematic (first cut) unless named.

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

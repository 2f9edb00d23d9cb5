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

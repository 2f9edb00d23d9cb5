# mantx

mantx is a transistor-level CMUT transmit driver on SKY130 (g5v0d10v5 devices). Its output pulses
between VL (3.3 V) and VDDH (8.5 to 9.5 V) into a 15 pF Butterworth-Van Dyke CMUT load, and holds VDDH
in receive, within 12 ns of its control, with no static current from any rail. A dynamic floating level
shifter (a cross-coupled latch in a 3.3 V floating domain, flipped by ground-referenced pull-downs
through protection PMOS) drives each side of the push-pull stage, and draws current only while it flips.

```
 core 1.8 V             VL domain (0..VL)        floating domains                      output
                                           ┌──── VDDH .. VFH = VDDH-3.3 ────┐
 hs_on ─► mantx_xlat ─ a,ab ─► mantx_hs_shift ─ q ─► mantx_hs_drv ─ gp ─┐
 ls_on ─► mantx_xlat ─ a,ab ─► mantx_ls_shift ─ q ─► mantx_ls_drv ─ gn ─┤ mantx_out ─ out ─► CMUT (BVD)
                                           └──── VFL = VL+3.3 .. VL ────────┘     │ vls
                                                       mantx_vlsw (VL to MN's source, closed once VDDH is up)
```

Blocks (cells/, one hand-written SPICE subcircuit each, sizes explained beside the devices):
`mantx_xlat` (1.8-to-3.3 V translator with a core-good gate), `mantx_hs_shift` and `mantx_ls_shift`
(the floating shifters, M1 to M8), `mantx_hs_drv` and `mantx_ls_drv` (tapered pre-drivers),
`mantx_out` (MP 150 um, MN 60 um), `mantx_vlsw` (power-up switch), and the levels `mantx_hs_core`
(high-side shifter and pre-driver) and `mantx_driver` (top, with MIM decoupling and estimated wire loads).

## Results

Every figure below is from one run, `signoff run signoff/mantx.toml` (SIGNOFF OPEN), on the **schematic**
(transistors with junction areas and estimated wire loads; nothing is extracted yet and there is no
model yet). "Worst" is over the corners the row names (tt, ss, ss_cold, ff unless said).

| row | limit | worst (corner) | state |
|---|---|---|---|
| function, typical alone and every corner | 1 | 1 | met, schematic |
| largest VGS, any transistor, any instant | 3.6 V | 3.551 V (ff) | met, schematic |
| largest VDS | 10 V | 9.511 V (ff) | met, schematic |
| output devices conducting together | 0 ns | 0 ns | met, schematic |
| start-up, both supply orders | 1 | 1 | met, schematic |
| delay, rising output (high-side path extracted) | 12 ns | 3.66 ns (ss) | met on the schematic; extraction not done |
| delay, falling output (high-side path extracted) | 12 ns | 4.01 ns (ss) | met on the schematic; extraction not done |
| output rise 10-90% | 20 ns | 3.26 ns (ss) | met on the schematic; extraction not done |
| output fall 90-10% | 20 ns | 3.63 ns (ss) | met on the schematic; extraction not done |
| static current, ten rail-state pairs (ff, 85 C) | 2 uA | 0.028 uA (VDDH, output high) | met, schematic |
| power at 1.8 MHz (tt) | 3.0 mW | 1.52 mW | met, schematic |
| receive noise at 1.8 MHz, estimated from .noise | 2.5 nV/rtHz | 0.97 nV/rtHz (ss) | met, schematic |
| latch flip, 40 mismatch samples (ss_cold) | 1 | 1 in every sample | met, schematic |
| model delay against extracted transistors | 15 % | not measured | not built yet (pending) |
| sequencer bench, reset test, flow slacks and violations | 0 | not measured | not built yet (pending) |
| stretch: delay at slow | 8 ns | 4.01 ns (ss) | met, schematic (gates nothing) |
| stretch: edges at 5 MHz | 15 ns | 3.63 ns (ss) | met, schematic (gates nothing) |

What is not met or not built stands in `signoff/pending`, which CI prints. The high-side core is not
drawn yet, so the delay and edge rows, which the specification names on the high-side path extracted,
are schematic figures only. Design notes: `docs/design-notes.md`; the review table: `docs/review.md`
and `doc/design_review.rst`; the sequencer to be built: `docs/sequencer.md`.

## Commands (fresh machine)

The project needs `signoff`, the project's sign-off command, on PATH (with ngspice and the SKY130 kit
under `$PDK_ROOT`). Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
that fails stands in `signoff/pending`.

- The main job, the whole driver on transistors at typical, printing its figures:
  `make tt`
- The tests (what CI runs through `bash .ci/run`): pytest of the measurements, then the whole
  sign-off run, printing the pending list first:
  `make test`

`make figures` prints the sizing bench (latch-flip ratios over their least values, at each corner and at
the specification's crossings) and the output devices' saturation current and on-resistance at the four
corners; those figures are printed, not locked.

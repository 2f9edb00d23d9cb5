# mantx review table

Each finding of the design review of the plan (R1 to R9), with the test or run that shows it here, or
plainly "not built yet" with its pending row. Runs are `signoff run signoff/mantx.toml` (CI, every
corner of each row) unless a command is named; every figure is from the schematic (transistors, with
junction areas and estimated wire loads). The cases of the second review of the plan are in
`doc/design_review.rst`.

| id | finding | what shows it here | state |
|---|---|---|---|
| R1 | output stage budgeted as a resistor | `pulse` delay and edge rows at every corner; `outdev` bench prints each output device's Idsat (VGS = vfloat, VDS at mid-swing) and Ron per corner: MP 18.1 mA, MN 16.0 mA at `ss` (budget 14 mA); Ron 37 to 59 ohm | shown on the schematic; extracted rerun pending (`hs_core_layout`) |
| R2 | flip time leaves out the idle pull-down's drain | pre-drivers read the node that falls on the "on" edge (cells/mantx_hs_drv.spice, mantx_ls_drv.spice); `flip` prints `flip_slowest_ns`; `function` prints `gate_dead_ns` at every corner | shown |
| R3 | sizing ignores the protection PMOS body effect | M3/M4 in n-wells tied to their own sources (cells/mantx_hs_shift.spice, mantx_ls_shift.spice); `sizing` bench at every corner reads M3's body connection from the netlist simulated and takes its body bias from it; `latch_flip` row, 40 samples at `ss_cold` | shown |
| R4 | ratios checked only where rails move together | `sizing` prints each ratio at its own worst crossing (`*_cross_margin`: translator at core 1.71 V against VL 3.465 V, shifters at VL 3.135 V against a 3.465 V swing) | sizing shown; the crossing runs of `flip` and `pulse` outside CI are not run yet (pending `crossings`) |
| R5 | power-up leaves the latches in random states | translators gate both outputs with a core-good latch and wake in the state that controls held low command; floating latches skewed by kit MIMs; `powerup` bench, `startup` row, both orders, every corner | shown; the sequencer's reset is not built yet (pending `sequencer`) |
| R6 | stress and overlap can pass on data they never saw | mantx/stress.py reads the netlist simulated (run.sp and its includes) and fails on any unresolved node or fewer devices than `--min-devices`; overlap uses on-chip rails, interpolates and fails without the expected gate transitions; pytest: tests/test_stress.py, tests/test_waves.py (missing node, planted 10.2 V point, planted 1 ns overlap) | shown on the schematic; the stress post on an extracted netlist is pending (`hs_core_layout`) |
| R7 | static current sign undefined | mantx/supply.py takes the magnitude of the mean current through each rail's own source; pytest tests/test_supply.py (signed currents both ways, missing vector); `static` rows at `ff` | shown |
| R8 | a resistor-switch model cannot meet 15% | not built yet | pending `model`, `mantx:spec:model_delay` |
| R9 | runts and overlaps from the sequencer | not built yet | pending `sequencer`, `seq_runts`, `mantx:spec:seq_bench` |

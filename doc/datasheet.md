# mantx datasheet

mantx drives one CMUT element of an ultrasound transmit channel on SKY130. Its output switches between
a high DC bias, VDDH (8.5 to 9.5 V), and a pulse level, VL (3.3 V), into a 15 pF Butterworth-Van Dyke
load, so you need no external bias tee. In receive it holds the output at VDDH through the output
PMOS. Each edge follows its control within 4 ns, and no rail draws static current: a dynamic floating
level shifter (a cross-coupled latch in a 3.3 V floating domain) drives each side of the push-pull
stage and draws current only while its latch flips.

The IP has two parts:

| part | what it is | source |
|---|---|---|
| `mantx_driver` | the analog driver: two translators, two floating level shifters with pre-drivers, the output stage and the VL switch, on g5v0d10v5 devices | `cells/*.spice`; the high-side core drawn in `layout/mantx_hs_core.tcl` |
| `mantx_seq` | the non-overlap and mode sequencer, sky130hd logic at 100 MHz | `rtl/mantx_seq.sv` |
| `mantx_driver.va` | an event-free Verilog-A model of the driver, for system simulation | `model/mantx_driver.va` |

## Pins

### Driver (`mantx_driver`)

| pin | direction | domain | function |
|---|---|---|---|
| `hs_on` | input | core, 1.8 V | high turns the output PMOS on (output to VDDH) |
| `ls_on` | input | core, 1.8 V | high turns the output NMOS on (output to VL) |
| `out` | output | VL to VDDH | to the CMUT element |
| `vddh` | supply | 8.5 to 9.5 V | high rail, the receive bias |
| `vfh` | supply | VDDH - 3.3 V | low rail of the high floating domain |
| `vfl` | supply | VL + 3.3 V | high rail of the low floating domain |
| `vl` | supply | 3.3 V | pulse level |
| `vdd` | supply | 1.8 V | core |
| `vss` | ground | 0 V | substrate |

Never drive `hs_on` and `ls_on` high together: the driver does not arbitrate. Use `mantx_seq`, which
makes the two controls with a dead time between them.

### Sequencer (`mantx_seq`)

| pin | direction | function |
|---|---|---|
| `clk` | input | 100 MHz clock |
| `rst_n` | input | asynchronous reset, active low; both controls low at once |
| `pulse` | input | transmit pulse: high takes the output to VL in transmit |
| `tx` | input | mode: 1 transmit, 0 receive |
| `dead[2:0]` | input | dead time, (dead + 1) clock cycles; read only in reset |
| `hs_on`, `ls_on` | output | the driver's controls, straight from flip-flops |

## Normal operation

| tx | pulse | hs_on | ls_on | out |
|---|---|---|---|---|
| 0 (receive) | any | 1 | 0 | VDDH |
| 1 (transmit) | 0 | 1 | 0 | VDDH |
| 1 (transmit) | 1 | 0 | 1 | VL |
| in reset | any | 0 | 0 | high impedance |

`pulse` and `tx` pass through two synchronising flip-flops. On a change, the side that conducts turns
off on the third clock edge after it (20 to 30 ns), and the other side turns on (dead + 1) cycles
later. With `dead` = 0 the gap is 10 ns, and the output gates still leave at least 6.8 ns between one
device turning off and the other turning on (the `gate_dead` rows below). Set `dead[2:0]` while
`rst_n` is low; a change during operation is ignored.

After reset is released, both controls stay low for 8 cycles from the synchronised release, whatever
`dead` says, and then the output goes to VDDH (receive) or follows `pulse` (transmit).

A reset during a transmit pulse cuts the control at once. The output then stays where the pulse left
it, held by the CMUT's capacitance, until the 8-cycle wait ends: a 2 ns control cut by reset moves the
output about 4 V (`make runts`, `doc/design-notes.md`, entry 22). The output devices never conduct
together in that case.

## Supplies and start-up

Bring the supplies up in either order that the specification allows: core first, then VL with its
floating rail, then VDDH with its floating rail; or VDDH and VL with their floating rails first and the
core last. Hold `rst_n` low until the core is up. Without the core, the translators hold both
pull-downs off and each floating latch wakes off; the VL switch keeps the output NMOS's source apart
from VL until VDDH is up. Each floating rail must follow its reference rail and never rise above it.

If you switch VDDH off with VL up (between bursts, or at power-down), the VL switch opens again as VDDH
falls, at 3.1 to 4.0 V over the corners, so no junction joins VL to VDDH. The supply current stays
below 1.7 mA at every corner (`powerdown` row). The plan asked for the switch to open before VDDH falls
below VL plus a junction drop; it opens 0.1 to 0.6 V later than that, where no junction conducts
yet. That target is listed as not met in `signoff/pending`.

Feed each floating rail through at most 10 ohm. On-chip MIM capacitors decouple VDDH to VFH and VFL to
VL.

## Absolute maximum ratings

mantx was not simulated outside its operating conditions, so no rating beyond them is given. Over the
operating conditions every transistor stays within the limits that the design holds: |VGS| at most
3.6 V and |VDS| at most 10 V at every instant. The largest values seen are 3.554 V and 9.515 V, at
`ff` (table below).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDH | 8.5 | 9.0 | 9.5 | V |
| VL | 3.135 | 3.3 | 3.465 | V |
| floating swing, VDDH - VFH and VFL - VL | 3.135 | 3.3 | 3.465 | V |
| core, VDD | 1.71 | 1.8 | 1.89 | V |
| temperature | 0 | 27 | 85 | C |
| clock | | 100 | | MHz |
| load | | 15 pF BVD: C0 12 pF, Rm 29.5 kohm, Lm 2.606 mH, Cm 3 pF | | |

The corners are `tt` (27 C, typical supplies), `ss` (85 C, low supplies, resistors and capacitors
high), `ss_cold` (the same at 0 C) and `ff` (85 C, high supplies, resistors and capacitors low).

## Electrical characteristics

Every figure below comes from one run, `make signoff` of this revision on 2026-12-22
(`build/signoff/mantx`, SIGNOFF PASS). The transistor figures come from the whole driver with the
high-side core **extracted** from its layout and every other block from its **schematic**, with
junction areas and estimated wire loads. The `function` bench is driven by the sequencer through
ngspice's d_cosim; the other benches drive the controls directly, through 200 ohm with 200 ps edges.
"typ" is the `tt` value; min and max are over the corners in the condition column. The noise figure is
an estimate from .noise, since ngspice has no periodic noise analysis.

<!-- characteristics: generated by `make datasheet` (mantx/datasheet.py); do not edit by hand -->
| parameter | condition | min | typ (tt) | max | limit | unit | from |
|---|---|---|---|---|---|---|---|
| Delay, control 50% to output 50%, rising output | every corner | 2.424 | 2.702 | 3.477 | at most 12 | ns | transistors, core extracted |
| Delay, control 50% to output 50%, falling output | every corner | 2.866 | 3.068 | 3.85 | at most 12 | ns | transistors, core extracted |
| Output rise time, 10% to 90% | every corner | 2.586 | 2.651 | 3.232 | at most 20 | ns | transistors, core extracted |
| Output fall time, 90% to 10% | every corner | 3.009 | 3.009 | 3.618 | at most 20 | ns | transistors, core extracted |
| Output rise time at 5 MHz (stretch row, gates nothing) | every corner | 2.584 | 2.648 | 3.229 | at most 15 | ns | transistors, core extracted |
| Output fall time at 5 MHz (stretch row, gates nothing) | every corner | 3.008 | 3.008 | 3.617 | at most 15 | ns | transistors, core extracted |
| Gap between the output gates, 10 ns between the controls | every corner | 6.966 | 7.958 | 8.408 | at least 5 | ns | transistors, core extracted |
| The same gap, least of 40 mismatch samples | ss_cold | 6.821 |  | 7.106 | at least 5 | ns | transistors, core extracted |
| Output devices conducting together | every corner | 0 | 0 | 0 | at most 0 | ns | transistors, core extracted |
| Largest VGS of any transistor | every corner | 3.212 | 3.385 | 3.554 | at most 3.6 | V | transistors, core extracted |
| Largest VDS of any transistor | every corner | 8.516 | 9.018 | 9.515 | at most 10 | V | transistors, core extracted |
| Power from VDDH, floating rails and core, 1.8 MHz | tt | 1.512 | 1.512 | 1.512 | at most 3 | mW | transistors, core extracted |
| Receive-hold output noise at 1.8 MHz (estimated from .noise) | every corner | 0.7591 | 0.7879 | 0.9712 | at most 2.5 | nV/rtHz | transistors, core extracted |
| Static current, VDDH, output high | ff | 0.0319 |  | 0.0319 | at most 2 | uA | transistors, core extracted |
| Static current, VDDH, output low | ff | 0.02604 |  | 0.02604 | at most 2 | uA | transistors, core extracted |
| Static current, VL, output high | ff | 0.003019 |  | 0.003019 | at most 2 | uA | transistors, core extracted |
| Static current, VL, output low | ff | 0.002872 |  | 0.002872 | at most 2 | uA | transistors, core extracted |
| Static current, high floating rail, output high | ff | 0.0008163 |  | 0.0008163 | at most 2 | uA | transistors, core extracted |
| Static current, high floating rail, output low | ff | 0.0003829 |  | 0.0003829 | at most 2 | uA | transistors, core extracted |
| Static current, low floating rail, output high | ff | 0.003127 |  | 0.003127 | at most 2 | uA | transistors, core extracted |
| Static current, low floating rail, output low | ff | 0.003552 |  | 0.003552 | at most 2 | uA | transistors, core extracted |
| Static current, core, output high | ff | 0.0001669 |  | 0.0001669 | at most 2 | uA | transistors, core extracted |
| Static current, core, output low | ff | 0.0001669 |  | 0.0001669 | at most 2 | uA | transistors, core extracted |
| Model delay error against the transistors, worse edge | every corner | 2.036 | 2.339 | 3.719 | at most 15 | % | model against transistors |
<!-- end of characteristics -->

Output devices, fitted by the model bench from ngspice runs of the transistors (run above; the
`model` bench's log at each corner):

| figure | tt | ss | ss_cold | ff | unit |
|---|---|---|---|---|---|
| output PMOS saturation current | 20.0 | 15.6 | 17.5 | 21.7 | mA |
| output PMOS on-resistance (receive hold) | 45.4 | 57.6 | 46.4 | 47.7 | ohm |
| output NMOS saturation current | 17.6 | 14.5 | 16.6 | 17.5 | mA |
| output NMOS on-resistance | 35.8 | 46.4 | 35.4 | 39.7 | ohm |

Sequencer (the `seq` and `flow` benches of the same run; logic, not corners of the driver):

| figure | value | limit |
|---|---|---|
| failed checks of the self-checking bench, of 1,031,190 | 0 | 0 |
| unknown output bits in the reset test | 0 | 0 |
| setup slack, slow corner, 5% derate, routed | 5.908 ns | at least 0 |
| hold slack, slow corner | 0.629 ns | at least 0 |
| setup slack, fast corner | 7.159 ns | at least 0 |
| hold slack, fast corner | 0.156 ns | at least 0 |
| routing violations | 0 | 0 |

## Typical curves

![One transmit pulse at tt](img/pulse_tt.png)

One transmit pulse at `tt` (`pulse` bench of the run above). The output PMOS's gate drive falls
before the NMOS's rises, and the other way round at the pulse's end.

![Delay and edges at each corner](img/corners.png)

Delay and edges at each corner (the rows of the run above). The worst delay, 3.85 ns at `ss`, leaves
8 ns to the 12 ns limit.

![The model's 64-pulse burst](img/burst.png)

The model running a 64-pulse burst at 1.8 MHz and the receive hold after it (`model` bench at `tt`).
The output settles within 1 mV of VDDH 294 ns after the last `hs_on` rise; the motional branch of the
CMUT rings for a few hundred nanoseconds.

![The drawn high-side core](img/mantx_hs_core.png)

The high-side core as drawn, 1027 um2: the pull-downs in the substrate inside a VSS ring, the
protection PMOS each in an n-well of its own, and the floating domain in one deep n-well at VDDH.

## The model

`model/mantx_driver.va` (ports `hs_on ls_on out vddh vl vss`) is continuous-time Verilog-A for
OpenVAF. Each control passes through three first-order lags that give the fitted delay to its output
device's gate; each output device is a smooth switch whose current is V/Ron at low VDS, limited to a
saturation current that rises slightly with VDS. The `model` bench fits every parameter at each
corner from transistor runs and prints them. Compile it with `openvaf model/mantx_driver.va` and load
the `.osdi` file in ngspice with `pre_osdi` in the `.control` section.

| corner | model delay, rising / falling | transistors, rising / falling | error, worse edge | settling after the burst |
|---|---|---|---|---|
| tt | 2.682 / 2.997 ns | 2.702 / 3.068 ns | 2.34% | 294 ns |
| ss | 3.467 / 3.756 ns | 3.477 / 3.850 ns | 2.44% | 481 ns |
| ss_cold | 3.238 / 3.638 ns | 3.242 / 3.714 ns | 2.04% | 293 ns |
| ff | 2.405 / 2.759 ns | 2.424 / 2.866 ns | 3.72% | 456 ns |

The model leaves out the VL switch's series drop, so its falling edge is 2 to 4% fast. Settling is
the time from the last `hs_on` rise until the output stays within 1 mV of its final value; it jumps
between corners as the ringing's last excursion crosses the band on one half-cycle or the next.

## Known limits

- A runt on a control, or a control cut by reset, moves the output 2 to 4 V without flipping the
  latch (design review C3); the sequencer makes no pulse shorter than a cycle except one cut by
  reset.
- The VL switch opens later than the plan's target at power-down (above, and `signoff/pending`).
- Only the high-side core is drawn; every other block is simulated from its schematic with
  estimated wire loads.

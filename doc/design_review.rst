mantx design review table
=========================

This is the project's one review table. It holds every finding of the design review
(R1 to R9 on the plan, L1 to L5 on the whole driver at typical, U1 to U5 on the updated plan, W1 to W6
on the signed-off driver, X1 to X5 on the plan for drawn blocks and the array mode, F1 to F5 on the drawn
blocks, Y1 to Y5 on the receive path, and T1 to T5 on the channel tile plan, T1 partly built) and the cases
filed for review (C1 to C8). For each you find the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. Severity: *high* where the driver would miss a
row of the specification, damage itself or pass a check on data it never saw; *medium* where a margin
or a check's reach is at stake; *low* for how the files read.

Unless a command is named, a run is ``signoff run signoff/mantx.toml`` (every corner of each row) in
CI. Figures are from the runs named in ``README.md`` and ``doc/design-notes.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - Output stage budgeted as a resistor: a device sized to 200 ohm at ``ss`` takes about 9 ns to
       50% into 12.5 pF, so both delay rows fail.
     - high
     - MP 150 um and MN 60 um, sized by saturation current (at least 14 mA at VGS 3.135 V at ``ss``
       and ``ss_cold``); 200 ohm kept as the noise ceiling only.
     - ``pulse`` delay and edge rows at every corner; ``outdev`` prints each device's Idsat and Ron
       per corner (``make figures``).
   * - R2
     - Flip time leaves out the idle pull-down's drain: the rising latch node stalls until the weak
       latch PMOS charges it.
     - high
     - Each pre-driver reads the node that falls on its "on" edge; the off edge is budgeted as
       translator, rising node and pre-driver (see L1, U1).
     - ``flip`` prints ``flip_slowest_ns``; ``gate_dead`` rows in ``function`` and ``flip``.
   * - R3
     - Sizing ignores the protection PMOS body effect (M3/M4 in the VDDH n-well need 3 to 5 times
       equation (1)'s ratio at ``ss_cold``).
     - high
     - M3/M4 in n-wells of their own tied to their sources (drawn so in the high-side core, U3);
       ``mantx/sizing.py`` reads M3's body from the netlist simulated.
     - ``sizing`` at every corner (``make figures``); ``latch_flip`` row, 40 samples at ``ss_cold``;
       LVS of ``mantx_hs_core``.
   * - R4
     - Ratios checked only where the rails move together; independent rails cost the translator and
       the shifters margin.
     - medium
     - ``sizing`` prints each ratio at its own worst crossing; the shortest benches run at every
       crossing.
     - ``make crossings`` (``doc/crossings.md``); ``*_cross_margin`` figures of ``sizing``.
   * - R5
     - Power-up leaves the latches in random states; with the core last both output devices can
       conduct.
     - high
     - Translators hold both pull-downs off without the core and wake in the "controls low" state;
       floating latches skewed to wake off; the sequencer's asynchronous reset holds the controls
       low.
     - ``startup`` row (``powerup``, both orders, every corner); ``seq_reset`` row (the Icarus reset
       test, every flip-flop unknown at power-up).
   * - R6
     - Stress and overlap can pass on data they never saw (extracted names dropped, an overlap of 0
       from a run with no edge).
     - high
     - Stress reads every transistor from the netlist simulated, extracted cells included, and fails
       on an unresolved device or a count below the netlist's; overlap uses on-chip rails and fails
       without the expected gate transitions.
     - pytest ``tests/test_stress.py``, ``tests/test_waves.py``; every post of the driver's benches
       on the extracted core (107 transistors resolved, 37 of them the drawn core's, with its shorted
       dummies).
   * - R7
     - Static current sign undefined: a rail that sinks leakage fails a lone max, and a clamp at zero
       would pass a rail sinking 10 uA.
     - medium
     - The figure is the magnitude of the mean current through the rail's own source.
     - pytest ``tests/test_supply.py``; the ten ``static`` rows at ``ff``.
   * - R8
     - A resistor-switch model cannot meet 15%.
     - high
     - The model's output devices are smooth current-limited switches (V/Ron, limited by a tanh to
       Isat (1 + lambda VDS)); delay, saturation current and on-resistance are separate fits from
       block runs at each corner (``mantx/model.py``, ``doc/design-notes.md``, entry 21).
     - ``model_delay`` row at every corner; pytest ``tests/test_model.py``; fault B moves the fits
       (entry 21).
   * - R9
     - Runts and overlaps from the sequencer.
     - high
     - Controls straight from the state flip-flops, ``dead[2:0]`` sampled in reset
       (``doc/sequencer.md``). The runt run: every latch ends off and the output devices never
       conduct together, but a runt still moves the output (C3).
     - ``seq_bench`` row (both controls never high, no pulse under a cycle, at every event);
       ``make runts`` at ``ss_cold`` and ``ff``, outside CI (``doc/design-notes.md``, entry 22).
   * - L1
     - The off edge eats the dead time: at ``ss_cold`` only 3.29 ns of the 10 ns control gap remain
       between the output gates.
     - high
     - The idle pull-down is released from the core side (U1), the latch PMOS is 3 um with 3x3 um skew
       MIMs, and the first pre-driver stage is larger (``doc/design-notes.md``, entries 8 to 10).
       ``gate_dead_ns`` 6.95 ns at ``ss_cold``, 8.38 ns at ``ff``; least 6.82 ns over the 40 samples
       (``signoff run signoff/mantx.toml``, high-side core extracted).
     - ``gate_dead`` in ``function`` at every corner and ``gate_dead_flip`` over ``flip``'s 40 samples
       at ``ss_cold``; ``make crossings``.
   * - L2
     - A 1 ns maximum step makes stress numerical (3.59 V read where a 0.1 ns step reads 3.51 V).
     - medium
     - Every transient bench that judges stress, overlap or timing steps at most 0.1 ns over its
       control edges (step grids); between them it steps longer, with trtol=1 so that a latch flipping
       inside a long step shortens it, only where that moves no judged figure by 1% against finer steps.
     - every transient bench; the step-halving runs in ``doc/design-notes.md``, entry 17 (every judged
       figure moved under 0.5%), and entry 52's runs against 0.1 ns steps (under 0.8%).
   * - L3
     - Removing VDDH with VL up shorts VL into VDDH again (78.5 mA at ``tt``): ``mantx_vlsw`` never
       reopens.
     - high
     - ``mantx_vlsw`` has a reset sense (MPR, source VL, gate VFH) in a set-reset pair with its set
       sense; it reopens as VDDH falls (``doc/design-notes.md``, entries 11 to 13). The old switch drew
       79.3 mA in ``powerdown`` at ``tt``, the new one at most 0.36 mA from VL (``signoff sim
       signoff/mantx.toml powerdown``, schematic, before the core was extracted). It reopens 0.1 to
       0.6 V below the plan's VL plus a junction drop, where no current flows yet: listed in
       ``signoff/pending`` as ``vlsw_reopen``.
     - ``powerdown`` row (the project's own), every corner.
   * - L4
     - The start-up deck asked for repeated PWL points.
     - low
     - Ramps written without repeated points.
     - ``powerup`` logs at every corner: no warning at ``tt``, ``ss``, ``ss_cold``
       or ``ff`` (the old deck warned five times at ``tt``).
   * - L5
     - Files open with summaries.
     - low
     - Openings trimmed to a title as each file was touched.
     - read at review. Files not touched this round keep their openings
       (``cells/mantx_driver.spice``, ``cells/mantx_out.spice``, ``mantx/netlist.py``, ``mantx/noise.py``
       and others).
   * - U1
     - The off edge waits for the translator: ``a = NOR(x, d)`` falls only when ``x`` rises, about 3
       of the 8 ns.
     - high
     - NMOS XMRa (``a`` to VSS, gate ``inb``) and XMRb (``ab`` to VSS, gate ``in``), 4 um, in each
       translator; off in both held states. ``a`` now falls 1.06 to 1.16 ns after the control at
       ``ss_cold`` over the 40 ``flip`` samples (3.6 ns before; ``signoff sim signoff/mantx.toml flip
       --corner ss_cold``, high-side core extracted).
     - ``flip`` prints the time from each control edge to the fall of ``a`` and ``ab``; ``gate_dead``
       rows.
   * - U2
     - A pre-driver that reads both latch nodes cannot tell the edges apart.
     - medium
     - Not taken: each pre-driver still reads the one node that falls on its "on" edge, and the rising
       node is made fast instead (L1).
     - ``gate_dead`` rows; ``delay_*`` rows.
   * - U3
     - The floor plan put M3/M4's source-tied wells in the VDDH deep n-well, shorting ``q``/``qb`` to
       VDDH.
     - high
     - M3/M4 each in an n-well of its own in the substrate, outside the deep n-well; MN in its own
       isolated p-well at ``vls``.
     - LVS of ``mantx_hs_core`` (``signoff run signoff/mantx_hs_core.toml``); fault C.
   * - U4
     - An asynchronous reset cuts a control pulse shorter than the one cycle that the bench allows.
     - medium
     - The bench allows a pulse cut by reset assertion and asserts both controls low until 8 cycles
       after the synchronised release, across 1 ns and 2 ns resets at each 0.5 ns phase of the
       clock; the cut pulse joined the runt run.
     - ``seq_bench`` row; ``make runts`` (``doc/design-notes.md``, entry 22).
   * - U5
     - Fault A stops reaching any simulation once the core is drawn.
     - medium
     - Fault A moved to the low-side shifter (the same slip), still simulated from its schematic.
     - faults check of ``signoff run signoff/mantx.toml``
       (``tests/faults/ls_latch_sizes_swapped.patch``: ``function_tt`` missed, 2449 ns of overlap at
       ``tt`` in one ``signoff sim`` run of the patched copy, on the schematic).
   * - C1
     - VL up before VDDH shorts VL into VDDH through the output devices' junctions (103 mA at ``tt``
       in start-up order A).
     - high
     - ``mantx_vlsw`` holds MN's source and p-well apart from VL until VDDH is up (see L3 for its
       reopening).
     - ``powerup``'s measurement fails on any supply current above 5 mA before ``hs_on`` rises;
       ``startup`` row.
   * - C2
     - A short reset during a transmit pulse bypasses the dead time.
     - high
     - Reset puts the sequencer in its dead state with the longest count, so both controls stay low
       for 8 cycles from the synchronised release (``doc/sequencer.md``, rule 6).
     - ``seq_bench`` row; fault D (``tests/faults/seq_reset_skips_dead_time.patch``, the counter
       reset to zero) is caught by it.
   * - C3
     - A runt, or a control cut by reset, moves the output without flipping its latch: the low
       side's 1 ns runt at ``ss_cold`` takes the output to 6.41 V; a 2 ns control cut by reset leaves
       it at 4.4 V, floating, for about 98 ns.
     - low
     - None in the circuit: each pre-driver reads the latch node that falls first (U2), and in reset
       the output is high impedance as specified; the sequencer makes no shorter pulse. The
       datasheet says what a reset during a pulse does.
     - ``make runts`` (``doc/design-notes.md``, entry 22).
   * - C4
     - VDDH removed and returned while the output is in its receive hold (MP off, the keeper on,
       ``rx_on`` high) is allowed by the datasheet (VDDH off between bursts) and runs in no bench:
       ``powerdown`` holds the receive controls low.
     - medium
     - Not built yet: listed in ``signoff/pending`` (``powerdown_receive``).
     - none yet (a ``powerdown`` run with the receive controls high, when built).
   * - C5
     - A long reset left the output floating below VDDH; the first restore took MR1 to 4.18 V.
     - high
     - Reset parks the output at VDDH through the hand-over PMOS (design notes, entry 49).
     - ``reset_held``, ``reset_held_tx``, every corner and crossing.
   * - C6
     - A held pulse let the DC block's nodes leak up; the restore took MR1 to 4.29 V.
     - high
     - The block leaves the output while ``keep`` is low (design notes, entry 50). VDDH off:
       Known limits.
     - ``held_pulse``, ``held_pulse_1s``; ``make rest-1s``.
   * - C7
     - The datasheet was silent on the floating rails with VDDH off and the wait after VDDH returns,
       and gave false delay, model, edge-table and output-level figures.
     - low
     - Stated; corrected.
     - The e9df09c CI run, the RTL, scratch ``powerdown`` and ``vlsw_cycle`` runs.
   * - C8
     - VDDH rising faster than 10 us takes the DC-block switch past 3.6 V (7.46 V seen) and, with
       ``hs_on`` high, overlaps the output devices.
     - high
     - Documented: every supply rises over 10 us or longer (design notes, entry 51).
     - ``powerup``, ``powerup_rx``, ``reset_first``, ``powerdown``: 10 us ramps.
   * - W1
     - The first ``ls_on`` after power-up overstresses MN: power-up leaves the output below VL, and a
       reset released with ``tx`` = 1 and ``pulse`` = 1 let ``ls_on`` come first, taking MN's
       gate-source voltage past 3.6 V while its source is the output.
     - high
     - ``mantx_seq`` gives ``hs_on`` first after every reset release, for 8 cycles, whatever ``pulse``
       and ``tx`` say, and raises ``ready`` when that phase ends; its reference model and bench assert
       the rule (``doc/sequencer.md``, rule 7). The datasheet gives the same rule for direct drive.
     - ``reset_first`` rows at every corner and at ``ff``, 0 C, VL 3.135 V, floating 3.465 V
       (``benches/reset_first.sp``, through d_cosim); ``seq_bench`` (its check "first"). With the
       sequencer before the repair, ``reset_first`` failed at ``ff`` and at that crossing (MN 3.617 V),
       and the bench counted 1,369 "first" failures (``doc/design-notes.md``, entry 25).
   * - W2
     - The documents understated the worst stress, quoting the locked corners' 3.554 V where the
       crossings reached 3.573 V.
     - low
     - The datasheet and README quote the largest \|VGS\| and \|VDS\| over the corners and every crossing
       run, and name the case.
     - ``doc/datasheet.md`` ("Absolute maximum ratings") against ``doc/crossings.md`` and the runs it
       names.
   * - W3
     - ``core_flip`` left out the Miller load of the real output: MP's drain sat at VDDH.
     - low
     - MP's drain is on an output node with the CMUT and an output NMOS to VL, both switched as the
       driver switches them; ``ls_core_flip`` loads the low-side core the same way.
     - ``core_flip`` (``signoff/mantx_hs_core.toml``) and ``ls_core_flip``
       (``signoff/mantx_ls_core.toml``), 40 samples at each corner.
   * - W4
     - The locked ``core_flip`` row ran at ``tt`` alone.
     - medium
     - The lock names the four corners; the project's copy follows it and ``core_flip_corners`` is
       retired.
     - ``signoff run signoff/mantx_hs_core.toml``; ``signoff lock``.
   * - W5
     - The VL switch's reopening target assumed the wrong junction (VL plus a junction drop).
     - low
     - Target corrected to "reopen before VDDH falls below VL - 0.3 V"; ``powerdown`` prints the VDDH
       at which the switch's open flag rises and judges the margin.
     - ``vlsw_reopen`` row on ``powerdown.reopen_margin_v`` at every corner; ``vlsw_cycle`` of
       ``signoff/mantx_vlsw.toml``.
   * - W6
     - The latch-flip conditions were checked nowhere in CI and written nowhere in the project.
     - low
     - A row on the least sizing margin at every corner; the two conditions, with their citation, in
       the datasheet's "Design" section.
     - ``sizing_margin`` row (at least 1.5) on ``sizing.least_margin``.
   * - X1
     - ``ls_on`` can turn MN on while VDDH is missing: the output sits near 0 V and ``gn`` goes to VFL,
       6 V or more above MN's source.
     - high
     - The low-side translator's outputs are held low while ``mantx_vlsw`` is open, through a hold
       input (a third input of each output NOR gate) that the switch drives and the high-side
       instance ties to VSS. ``powerup`` order A pulses ``ls_on`` while VDDH is missing and
       ``powerdown`` run b pulses it while VDDH is down; both judge stress.
     - ``startup`` and ``powerdown`` rows at every corner. On the circuit before the repair the same
       decks gave 6.427 V (``powerup``) and 6.173 V (``powerdown``) on MN at ``tt``
       (``doc/design-notes.md``, entry 26).
   * - X2
     - The array's shared VL feed takes MSW's gate-source voltage past 3.6 V with four channels
       (the review worked out 3.600 to 3.62 V at ``ff``).
     - medium
     - No change to MSW was needed: with four falling edges together on one 1 ohm VL feed, MSW's
       \|VGS\| is 3.519 V at ``ff`` and 3.520 V at ``ff``, 0 C (extracted, ``array`` run of
       2026-12-23, ``signoff sim``); the review's figure started from 3.551 V for one channel, where
       this run reads 3.52 V with four.
     - ``array`` (every corner) and ``array_cold`` (``ff``, 0 C) judge stress on every device of
       every channel; the post prints MSW's \|VGS\| as ``msw_vgs_v``.
   * - X3
     - Bursts with ``half`` up to ``dead`` + 1 lose their pulses.
     - medium
     - ``mantx_beam`` ignores a ``fire`` with ``half`` below ``dead`` + 2, with ``dead`` as the
       sequencers sampled it in reset; the datasheet and ``doc/beamformer.md`` state the limit.
     - ``beam_bench``: the beamformer's bench counts each channel's ``ls_on`` pulses against
       ``count`` over ``half`` 1 to 12 at ``dead`` 0 and 7, and checks each refused fire (0 failures
       in 3,251,484 checks).
   * - X4
     - A burst fired soon after reset is not steered.
     - medium
     - ``mantx_seq`` gives ``ready``; ``mantx_beam`` takes a ``fire`` only once every channel is
       ready and no burst runs, and gives its own ``ready``. The array bench fires its steered burst
       on the cycle that ``ready`` first allows after reset.
     - ``beam_bench`` (fire on the reset release refused, first edges at fire + delay + the fixed
       latency); ``array_skew`` on the steered burst (0.008 ns at ``ff``).
   * - X5
     - Two array rows fail as first defined (a band row at the band's floor; the quiet output judged
       against the supply).
     - medium
     - Each floating swing's dip is judged from its own value just before the edge, and the quiet
       output against the on-chip VDDH; its step against the supply is printed apart
       (``quiet_supply_mv``). Both rows then failed on the circuit as it stood (``doc/design-notes.md``,
       entries 40 and 41): MP now turns on over about 2 ns and the high domain has 23.4 pF.
     - ``array_dip`` (at most 100 mV) and ``array_quiet`` (at most 50 mV) at every corner: 93.5 mV
       and 40.2 mV at ``ff`` before CI. Since the receive path the quiet channel is in its receive
       hold, on the keeper with MP off, and its output does not follow the on-chip VDDH's dips:
       ``array_quiet`` reads 57.3 to 79.9 mV and stays in ``signoff/pending``; ``array_quiet_rx``
       judges that channel at its ``rx`` (1.4 to 2.2 mV; the array runs of 2026-12-24 at every
       corner, before the clean-clone CI).
   * - F1
     - ``hold`` froze the low-side latch instead of turning it off: with the output at VL as VDDH goes,
       MN's gate-source voltage stays near 6 V while VDDH is off; VDDH returning with ``ls_on`` high
       turns MN on with the output below VL (3.613 V on MN at ``ff`` in the review).
     - high
     - A ``hold``-gated pull-down MH beside M2 commands the latch off (schematic and layout script
       alike); ``hold`` is now a latch in ``mantx_vlsw``, cleared only once the switch has closed and
       ``ah`` has risen, so the low side stays off after VDDH returns until the first ``hs_on``.
     - ``powerdown`` runs c and d at every corner (``powerdown`` row) and at ``ff``, 0 C, VL 3.135 V,
       floating 3.465 V (``powerdown_crossing``); ``vddh_off_ua``; ``ls_core_flip`` times the
       ``hold``-commanded flip; ``vlsw_cycle`` judges the release. Before the repair run c gave
       6.108 V on MN at ``tt`` (``doc/design-notes.md``, entry 35).
   * - F2
     - The blocks' rails reach their final stages only through local-interconnect tap rings (185 to
       340 ohm).
     - medium
     - Not built yet: belongs to the channel tile, which is not drawn.
     - none yet (the tile's resistance extraction, when drawn).
   * - F3
     - The decoupling does not fit the area stated.
     - medium
     - Not built yet: belongs to the channel tile, which is not drawn.
     - none yet (the tile's area and the array's ``dip_mv``, when built).
   * - F4
     - ``vls``, ``hold`` and ``out`` had no estimated wire load.
     - low
     - Estimated R and C of those routes, and of ``ah`` on to the VL switch, in ``mantx_driver``.
     - Every row of ``signoff/mantx.toml`` runs with them.
   * - F5
     - The datasheet had ``ready`` rising after the first ``hs_on`` and the output's minimum at
       VL - 0.45 V.
     - low
     - Corrected: ``ready`` rises in the last cycle of the first ``hs_on``; the output's minimum covers
       the VDDH-off state (0.3 to 0.6 V above ground).
     - Reading.
   * - Y1
     - The receive path's n1 restore cannot sit in the high floating domain.
     - high
     - Each DC-block node is restored to the top of its transmit swing while ``hs_on`` holds the
       output at VDDH: n1 to VFL through a PMOS at VFL gated by a low-side dynamic shifter, n2 to VL,
       x to ``rx_bias`` (``cells/mantx_rxsw.spice``). The restore starts once ``hs_on`` has held 4
       cycles, with the output settled at VDDH.
     - ``mim_max`` in ``rxburst`` at every corner and at the ``ff``, 0 C crossing with VL 3.135 V and
       floating 3.465 V; stress in ``rxburst`` and ``function``.
   * - Y2
     - Holding x at VSS trades the receiver's recovery against noise.
     - high
     - x is restored to the receiver's bias during the restore; the clamp holds x at VSS only while
       ``keep`` is low. The benches' receiver (``benches/rx.inc``) sits at its working bias, about
       0.6 V, through about 10 Mohm of kit devices.
     - ``rx_recovery`` and ``rx_isolation`` (``rxburst``), ``rx_noise`` and ``rx_gain`` (``rxac``),
       every corner.
   * - Y3
     - The receive-to-transmit change swallows the beamformer's delays.
     - medium
     - ``ready`` falls on every synchronised ``tx`` change until the move ends; ``mantx_beam``
       synchronises ``tx`` itself and refuses a ``fire`` until every channel is ready.
     - ``beam`` bench (fires on the cycle that ``tx`` rises and the 5 after, each refused);
       ``array_skew``.
   * - Y4
     - A 64-pulse receive burst on transistors would overrun CI's time.
     - medium
     - CI runs four pulses (``rxburst``), with 0.1 ns step grids over the control edges and up to
       2 ns elsewhere. The 64-pulse burst at the ``ff`` crossing is a make target outside CI
       (``make rxburst-64``, 0.1 ns steps throughout); its one run (2026-12-24, 41 minutes) gave
       every commanded gate transition, ``rx_isolation`` 1.36 mV, ``rx_recovery`` 2.21 mV and the
       largest MIM voltage 3.556 V.
     - CI time; ``make rxburst-64`` (run by hand, ``build/rxburst64/``).
   * - Y5
     - No unswitched keeper value holds the output and meets the static row.
     - medium
     - The keeper (0.42 x 40 um PMOS) is switched by ``keep`` through a high-side dynamic shifter, off
       in transmit; ``bias_hold`` is judged from an operating point whose states the inputs force.
     - ``bias_hold`` (``rxhold``), every corner; ``static`` with the receive hold as a third state
       (``static_*_receive``).
   * - T1
     - The decoupling was sized from gate charge, not from VDDH's own feed.
     - medium
     - Partly built: the high domain's decoupling is sized from the four-channel run at ``ff``,
       13 MIMs (23.4 pF) where 11 dipped 96.7 mV; the low domain keeps 11 (82.4 mV). The MIMs are still
       schematic devices: the tile that draws them is not built.
     - ``array_dip`` at every corner on the drawn blocks; on the tile's extraction when it is built.
   * - T2
     - The rails' allowance goes straight into the floating swing.
     - medium
     - Not built yet: belongs to the channel tile, which is not built.
     - none yet (the channel tile's runs, when built).
   * - T3
     - The kit's two MIMs cannot simply be overlaid; the density is 3.1 fF/um2.
     - medium
     - Not built yet: belongs to the channel tile, which is not built.
     - none yet (the channel tile's runs, when built).
   * - T4
     - The tile's sign-off could not run as written.
     - high
     - Not built yet: belongs to the channel tile, which is not built.
     - none yet (the channel tile's runs, when built).
   * - T5
     - No pulse rate limit for the output metal.
     - low
     - Not built yet: belongs to the channel tile, which is not built.
     - none yet (the channel tile's runs, when built).

Second review of the plan: cases
================================

Cases found by reading the plan and the specification, each checked here by the shortest simulation
that would show it, or, for a part not built yet, written into that part's description and listed in
``signoff/pending``. Design review R1 to R9 are in ``docs/review.md``.

1. VL up before VDDH shorts VL into VDDH through the output devices' junctions
   In start-up order A, with VL at 3.3 V and VDDH still at 0 V, the output NMOS's p-well-to-drain diode
   and the output PMOS's drain-to-n-well diode in series conduct from VL into VDDH, and the NMOS (gate at
   VL) conducts in reverse. Run: ``signoff sim signoff/mantx.toml powerup --corner tt`` with MN's source
   tied straight to VL: 103 mA from VL into VDDH at 20 us; the start-up figure alone passed.
   Fixed: ``cells/mantx_vlsw.spice`` holds MN's source and p-well apart from VL until VDDH is up (same
   run: at most 0.73 mA during the ramps, 0.49 mA after the final sizing), and ``powerup``'s measurement
   now fails on any supply current above 5 mA before ``hs_on`` rises.

2. A short reset during a transmit pulse bypasses the dead time
   The sequencer is not built yet. The rule is in its description (``docs/sequencer.md``, rule 6: after
   reset both controls stay low for the longest dead time, counted from a synchronised release; the bench
   asserts the gap between opposite controls across resets shorter than a cycle), and the case stands in
   ``signoff/pending`` as ``seq_reset_gap``.

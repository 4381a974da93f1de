.. ======================================================================
.. design_notes.rst: design failures met, with cause and fix
.. ======================================================================

algmix design notes
===================

Each entry is a failure met while the blocks were designed, with its cause
and the fix now in the design. Figures are from schematic simulation at the
corner named.

1. Transconductor and quad
--------------------------

1.1 CG current low
   A CG gate bias from a replica at the plain width ratio gave 1.97 mA, not
   2.2 mA (tt). The main device runs at about 0.65 V of V_DS, below the
   replica's own V_GS, and its output conductance is about 1.3 mS. The
   replica current is raised to 243 uA for 2.20 mA.

1.2 Bleeder headroom
   A standard pfet_01v8 needed about 1.1 V of V_SG at 0.3 mA, which put the
   bleeder gate below vss at 1.62 V once the degeneration drop was added. An
   LVT pMOS with its body on its source, 80 um wide, brings vbp_bleed to
   0.18 V at ss_cold.

1.3 Degeneration drop at low resistors
   With 2 kohm of degeneration the bleeder drop fell to 0.50 V at ff_cold
   (low resistors). Longer resistors (L 8.3 um) give 0.55 V there.

1.4 CS gate time constant
   A 3.85 kohm gate resistor with the 1.8 pF coupling MIM gave about 8 ns at
   tt and 9.7 ns at ss_cold, too close to the 10 ns wake-up budget. The
   resistor is now 2.95 kohm, which costs 0.01 dB of NF.

1.5 Incomplete noise cancellation
   A CS device at exactly 20 mS (W 96 um) left 1.5% of the CG noise at the
   output and an estimated DSB NF of 5.96 dB (tt). The CS gate sees the input
   through the coupling-capacitor and C_gs divider, and both output
   resistances are finite. W 160 um (27 mS) gives the smallest CG residue
   (0.7%) and 5.83 dB. A wider device gains only 0.06 dB more.

1.6 Small quad
   A quad of 12 to 16 um lowered node_min_v and the gain. 24 um devices keep
   node_a and node_b at 0.49 V or more over the LO cycle (tt) for a gate load
   of 38 fF per phase.

2. Bench traps
--------------

2.1 Resistor temperature in .noise
   An ngspice resistor given temp=16.85 made the noise of about 317 K, and
   dtemp written from temper made none at all. The noise benches therefore
   use a noiseless source resistor (noisy=0) and take
   F = 1 + inoise^2 / (4 k T0 R_S) with T0 = 290 K.

2.2 Double runs in batch mode
   A deck with run in its .control block is simulated twice by ngspice in
   batch mode, and the measures in the control block then read an empty
   vector. The decks measure with .meas alone, and the thread count is set
   by the configuration's spice init.

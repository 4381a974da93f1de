.. ======================================================================
.. design_notes.rst: design failures met, with cause and fix
.. ======================================================================

algmix design notes
===================

Each entry is a failure met while the blocks were designed, with its cause
and the fix now in the design. Figures are from schematic simulation at the
corner named, except in sections 6 to 8, which give figures with the core
extracted.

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

1.7 Transconductor noise floor
   The noise contribution bench (noise_contrib, schematic) gave the CS
   54% of the added noise at ss_hot. With equal loads and the CG noise
   cancelled, CS and CG together add about gamma to the noise factor for
   any CS width or current, and gamma is about 1.7 at 105 C. No CS size
   lowers it, so the loads and the VGA were made quieter instead.

1.8 Quad headroom sets R_mix
   R_mix of 416 ohm took the NF estimate at ss_hot from 7.80 to 7.18 dB,
   but the quad's V_DS is its V_GS less I R_mix, which does not follow
   vdd. At ff_hot, with the largest quad current and resistors 15% high,
   the quad kept 0.18 V against a V_dsat of 0.26 V, and the gain there
   fell 2.3 dB below its trend. R_mix is now 300 ohm (0.12 V above V_dsat
   at ff_hot), and the IF MIM is 7.9 um square to keep its pole.

1.9 CS gate network
   RG acts as a shunt noise source at the input through CC. A 3.2 pF CC
   with RG lowered to 1.96 kohm for the same settling gained only
   0.06 dB, and a larger CC breaks the 10 ns gate time constant, so the
   gate network is unchanged.

1.10 Noise referred through 2/pi
   The noise bench referred the static noise through the ideal commutation
   gain 2/pi, while the quad's measured gain is lower (0.623 at ss_hot,
   0.586 at ss_cold), because both quad halves conduct through part of
   each LO period. The estimate read 0.16 dB low at ss_hot (7.65 against
   7.81 dB, core extracted). The noise bench now measures the commutation
   gain at its own corner, with a 9.5 ns run of the quad driven by a
   2.44 GHz current and the LO running, and the held quad's transfer and
   load, and refers F_DSB = 1 + (F_static - 1) / 2c^2. The model and
   noise_contrib use the same referral. With the planted CS drain slip
   the node_b half of the quad carries only the bleeder's current, the
   reading came out at 1.34 at tt and the bench stopped without a figure,
   so the fault was not caught. A commutating quad passes at most 2/pi,
   so the referral now takes the measured gain up to 2/pi, which can
   only raise the estimate, and prints the measured value (37.6 dB at
   tt with the slip).

1.11 Noise figure aim of 7.5 dB at ss_hot
   The aim after the referral of 1.10 was an NF estimate at ss_hot of at
   most 7.5 dB with the core extracted with capacitance, 7.7 dB with
   wire resistance, and 7.7 dB in every mismatch sample. The attempts
   below were run at ss_hot with `signoff sim signoff/algmix.toml noise`
   from the design of that time (7.58 dB on the schematic, 7.81 dB with
   the core extracted). The quad's saturation margin is the least of
   V_DS - V_dsat of MQ1 over its on-phases at ff_hot, 0.044 V before
   any change.

   ===========================================  ============  ==============
   Attempt                                      ss_hot        Result
   ===========================================  ============  ==============
   R_mix x1.12 (RLP and RLN L 4.6 um)           7.69 dB       quad in triode
                                                (extracted)   at ff_hot
                                                              (-0.019 V)
   CS W 240 um at 2.2 mA; W 240 and 320 um at   7.56, 7.73,   not kept
   1.85 mA (moderate inversion)                 7.85 dB
                                                (schematic)
   Final LO pull-down W 16 um (less overlap)    7.58 dB       not kept
                                                (schematic)
   Quad L 0.18 um (higher V_t) with R_mix       7.51 dB       0.034 V at
   x1.12                                        (schematic)   ff_hot
   The same with CC 3.2 pF and RG 2.1 kohm      7.44 dB       kept
   (same settling)                              (schematic)
   ===========================================  ============  ==============

   With equal loads the CS and CG add about gamma (1.7 at 105 C) to the
   noise factor for any CS width, so the CS share of the added noise
   (59.6% at ss_hot) is a floor of the architecture. A longer quad keeps its saturation margin at a higher R_mix,
   because V_DS - V_dsat is close to V_mix - V_G + V_t whatever its
   width. Beyond L 0.18 um the gate load slows the LO and R_mix runs out
   of margin again (L 0.22 um with R_mix x1.25, 7.50 dB and -0.018 V).
   Lowering the CS noise itself needs unequal branch weights, a CS of
   n times the CG's gm whose drain current reaches node_b scaled by 1/n,
   so that its noise falls about as 1/n. That is an architectural change
   and is not built. With the core redrawn for current density (section
   6) the sign-off run gives 7.80 dB at ss_hot with the core extracted
   with capacitance, `make rc` 8.21 dB with wire resistance, and the
   worst of the eight mismatch samples 7.93 dB, against aims of 7.5, 7.7
   and 7.7 dB. After the three attempts above those aims are not met.
   The wide DC tracks and shield lines cost 0.34 dB over the schematic,
   most of it node_b's capacitance, and the CS's own gate poly and
   source contacts 0.24 dB more with resistance. The datasheet, section
   6, gives the breakdown.

1.12 Noise figure with wire resistance
   The aims after 1.11 were an NF estimate at ss_hot of at most 7.9 dB
   with the core extracted with wire resistance (`make rc`, aim
   7.7 dB), at most 7.6 dB in the sign-off run and at most 7.8 dB in
   every mismatch sample, with every other row met and the supply
   current within 13 mA at tt. Three attempts were made. The first
   two were run on the schematic at ss_hot with `signoff sim
   signoff/algmix.toml noise conversion --schematic`, against 7.46 dB
   for the design of that time.

   The first attempt weighted the branches, which 1.11 names as the way
   to lower the CS floor. A CS of W 320 um on the same current fed
   node_b through a cascode of 96 um, and two cascodes of 12 um took
   the rest of its current to mix_p and mix_n, where it is common
   mode, with the cascode gate on an ideal source. The NF estimate at
   ss_hot rose to 9.06, 8.94 and 9.18 dB with the cascode gate at 1.1,
   1.3 and 1.45 V, and the gain at tt fell by up to 3 dB. The CS drain
   sat at 0.28 V at tt, where the short CS carried 1.44 mA against its
   replica's 2.2 mA, and the splitter's drain pole turned the CS
   current's phase against the CG's. node_b has no room for a cascode,
   so the attempt was dropped.

   The second attempt raised the CS's gm on the same gate bias and let
   the node_b bleeder take the added DC, so that the quad keeps its
   current. With equal loads the CS and CG add about gamma whatever
   the CS size, but the larger CS signal lowers the share of R_mix,
   the quad, the bleeders and the VGA. The bleeders' own drain
   capacitance on node_a and node_b proved as costly as the wiring's.

   ==============================================  ==============
   CS and bleeders (schematic)                     NF at ss_hot
   ==============================================  ==============
   CS W 200 um, node_b bleeder W 187 um            7.30 dB
   CS W 240 um, node_b bleeder W 368 um            7.26 dB
   CS W 240 um, node_b bleeder W 240 um            7.15 dB
   CS W 240 um, node_b bleeder W 160 um            7.09 dB
   CS W 240 um, node_b bleeder W 100 um            7.03 dB
   The same at W 60 um, node_a bleeder W 32 um     6.98 dB
   CS W 200 um with the bleeders of the line above 7.17 dB
   Node_b bleeder W 104 um at 1.3 mA (kept)        7.04 dB
   ==============================================  ==============

   The CS is W 240 um (nf 120) on the unchanged bias, 3.0 mA and 37 mS
   at tt against the CG's 19.4 mS. The node_a bleeder is 32 um on 7 um
   of poly (0.26 mA) and the node_b bleeder 104 um on 1.65 um of
   2.85 um wide poly (1.3 mA), so each side of the quad carries about
   1.75 mA as before. With the node_b bleeder at 60 um the quad drew
   0.26 mA more, and its least V_DS - V_dsat over the on-phases at
   ff_hot fell from 35 and 43 mV (node_a and node_b switches, design
   before the change) to -6 and 6 mV. At 104 um it is 28 and 41 mV
   (schematic, conversion at ff_hot, read from the switches' vds and
   vdsat). The supply current at tt rose from 11.50 to 12.44 mA on the
   schematic (12.85 mA with the core extracted in the sign-off run,
   0.15 mA under the row), and the CG's share of the added noise from
   0.5 to 1.5% at tt, because the drive is no longer equal (datasheet,
   section 6).

   The third attempt redrew the core's wiring, measured at ss_hot with
   `signoff sim signoff/algmix.toml noise` (C) and `signoff sim
   rc/algmix.toml noise` (RC) on the core extracted from each drawing,
   with the wider CS and the bleeders of 60 um (node_b) and 32 um.

   ================================================  =======  =======
   Drawing                                           C, dB    RC, dB
   ================================================  =======  =======
   Drawing of 1.11 with the wider CS                 7.380    7.762
   cs_gate one m4 shape, no m3 step and its via3     7.382    7.689
   Two-cut via1 and via2 on the CS gate stubs        7.388    7.686
   CS drain strips contacted at their own bar only   7.377    7.674
   node_b on 1.4 um of m4 with via3 landings         7.365    7.656
   Strips anchored at their bar, quad strip m1 0.32  7.356    7.658
   CS drain mcon 30%, 1 x 2 via3 on the gate stubs   7.355    7.651
   Quad gates contacted at both ends                 7.355    7.625
   lo lines 0.6 um wide                              7.353    7.622
   rf_in pin on CC's bottom plate                    7.353    7.619
   ================================================  =======  =======

   The cs_gate step had run on m3 between the quad and the CS with a
   2 x 2 via3 array at each end, and the new strap passes CBYP's tab on
   m4. The two-cut stubs added cs_gate capacitance and were not kept.

   cs_gate from CC's top plate to the 120 CS gates fell from 5.71 to
   3.39 ohm (1.95 ohm of it inside the row) and lo_p and lo_n to their
   gates from 25.8 and 25.2 to 14.0 and 13.6 ohm. node_b's wiring fell
   from 72.4 to 65.2 fF. Tying the CS tap ring to the vss strap at every
   column (RC 7.797 dB), the quad ring at every gap (7.697 dB) and CS
   source strips contacted over 60% (7.685 dB) were tried with the
   node_b bleeder at 104 um and not kept, against 7.691 dB.

   With the node_b bleeder at 104 um the final drawing gave 7.42 dB at
   ss_hot in a sign-off run, 7.69 dB with wire resistance (`make rc`)
   and at most 7.50 dB in the eight mismatch samples, so all three aims
   were met. With the smaller CIN of 1.13 the figures are 7.34, 7.61
   and 7.42 dB. The resistance figures are those of `make rc`,
   whose wire-resistance table is in the datasheet (section 6.1). In
   the RC netlist the CS body reaches vss only through the li of its
   tap ring (about 600 ohm, spread), and tying it to vss raised the RC
   figure by 0.11 dB, so that figure leans on a weakly tied body that
   neither netlist models as silicon would.

1.13 Input match with the larger CS
   The 240 um CS puts about 53 fF more on rf_in through CC, and with the
   core extracted S11 fell from -20.0 to -16.0 dB at tt and from -15.7
   to -14.0 dB at ff_cold, still within the -8 dB row. CIN, the input
   shunt that L_in tunes out with the rest of the pin capacitance, was
   made smaller (extracted core, `signoff sim signoff/algmix.toml noise
   match`).

   ======  ==============  ==============  =================
   CIN     S11 tt, dB      S11 ff_cold,    NF ss_hot, dB
                           dB
   ======  ==============  ==============  =================
   10 um   -16.0           -14.0           7.42
   7.6 um  -17.7           -14.6           7.37
   6 um    -18.7           -14.9           7.34
   4 um    -18.9           -15.9           12.4
   ======  ==============  ==============  =================

   The 4 um run was made on a drawing that DRC and LVS had not checked,
   and the cause of its 12.4 dB was not traced. Its S11 at ss_hot
   (-17.4 dB) was also worse than at 6 um, so CIN is 6 x 6 um
   (0.08 pF). The smaller plate first
   moved CBYP's plate off the vss stubs beside the pin and 0.1 um from
   the cs_gate drop (met3.2, met3.3d), so CIN keeps the slot of a
   10 um plate in the MIM row.

2. IF VGA
---------

2.1 Flicker noise of a short pair
   A pair of W 60 um and L 0.15 um had as much 1/f noise as thermal noise at
   140 MHz, 3.09 nV/rtHz in all. An LVT pair of W 200 um and L 0.25 um gives
   1.85 nV/rtHz (tt, high range).

2.2 Gate resistor noise through the coupling capacitor
   A 25 kohm gate resistor behind 1.8 pF added 9% to the input noise power
   through the capacitor's impedance. The gate resistors are now about
   130 kohm behind 3.2 pF.

2.3 Triode pMOS off at ss_cold
   A standard-Vt triode pMOS did not turn on at ss_cold, and the span fell
   to 1.2 dB. pfet_01v8_lvt with L 0.35 um fixes it.

2.4 Open-loop output level
   Open-loop bleeders ran about 10% low against their replica through
   channel-length modulation, which left the output at 1.00 to 1.09 V at
   ss_cold and 0.05 V of bleeder margin at ss_hot. A common-mode loop now
   trims the bleeder current so the outputs sit at 3/4 vdd.

2.5 Loop amplifier starved
   With a standard-Vt pMOS mirror (V_SG 1.25 V) the loop amplifier starved
   its input pair and settled the wrong way. An LVT mirror fixes it.

2.6 Low-range headroom
   With the low-range degeneration the sources follow the gates by about
   80%, so the pair and tail each need about 0.25 V more V_DS, and v1db fell
   to 0.457 V at ss_hot. A cascode gate from a poly-offset replica would need
   about 1.65 V at ss_cold. A 7/8 vdd divider with a W 240 um LVT cascode
   fixes it.

2.7 Replicas pushed into triode
   Drain-to-gate shift resistors in the replicas drove them toward triode at
   the high-resistor corners, and the pair drew 2.3 mA at ff_hot with the
   loop saturated. Smaller shifts fix it.

2.8 Loop capacitor too large
   A 2 pF loop capacitor left the output common mode 74 mV off when fc fell
   at 100 ns. 0.5 pF fixes it.

2.9 Pair length and noise
   At L 0.25 um the VGA pair gave 14% of the added noise at ss_hot. At
   L 0.15 um it reaches 30 mS at 1.8 mA with a 1/f share at 140 MHz of
   0.03% of its thermal noise, and the NF estimate falls 0.10 dB at
   ss_hot. v1db falls from 0.63 to 0.59 V there. Wider pairs at L 0.25 um
   were noisier.

3. LO buffer
------------

3.1 Hold levels inverted
   After the hold gating moved to the third stage, an odd number of
   inversions followed it, so lo_p came out as the inverse of lo_state. The
   up and down decode was swapped.

3.2 Slow edges
   With the gated stage just ahead of the final inverter, its series stacks
   were too weak to drive the output stage. The gating moved to the small
   third stage, and plain skewed inverters now drive the quad.

3.3 Power-down leakage
   Standard pMOS devices parked off (the skewed stage's pull-up and the
   first-stage header) leaked 4.7 uA at ff_hot. Both are now pfet_01v8_hvt,
   and the buffer leaks 0.31 uA there.

3.4 First-stage gain at ss_hot
   The first stage gave a gain of 3.2 at 2.30 GHz at ss_hot, because it was
   small and its header and footer switches added resistance. Both were
   widened about 1.5 times, for a gain of 4.37 at 60 uA.

3.5 Loop not breakable from the deck
   The feedback loop of the self-biased stage is inside the cell, so a
   series test source cannot be inserted from the deck. The series voltage
   is applied as its Norton current across the cell's own feedback
   resistor, and the result was checked against a replica stage with a true
   series source (185.2 against 184.9 MHz crossover at tt).

3.6 Quad gates above the supply
   The conversion bench's peak level at the quad gates reaches 2.09 V at
   ff_cold and 2.06 V at ff_hot for a few ps in each LO period, above the
   1.98 V supply. The final inverters' fast input edges kick their
   outputs through C_gd before the pull-up or pull-down takes over, and
   the quad gates are the final inverters' drains. The kit's device
   documentation (SkyWater SKY130 PDK, device details, 1.8V NMOS FET)
   gives the SPICE models as valid for V_DS and V_GS from 0 to 1.95 V,
   so the final nMOS drains leave that range by up to 0.14 V for a few
   ps. The quad's own V_GS stays near 1.3 V, because node_a and node_b
   sit above 0.6 V there. No row holds the figure. A slower final stage
   edge or a clamp belongs to the LO buffer's layout work.

4. Bias and wake-up
-------------------

4.1 VGA stuck at vdd after wake-up
   In the first whole-circuit wake the VGA outputs stayed at vdd for the
   whole 260 ns. The reference node and the pMOS master had about 3 pF of
   mirror gates on 20 uA, so the VGA gate bias was still near 0 V when fc
   fell, and the VGA gates then crept up through their 420 ns coupling time
   constant. The nMOS mirror gates are now driven by an LVT follower from
   the reference diode, the pMOS master carries 160 uA, and the VGA tail,
   bleeder and gate replicas run at 200, 140 and 320 uA, so every bias line
   settles while fc is high. The fast-charge gates on the VGA gate line
   were widened to 16 um. The wake at tt now settles in 128.6 ns.

4.2 Fast-charge gates too small
   At ss_hot the bias outputs still moved by 14 to 45 mV after fc fell. The
   fast-charge transmission gates (2 and 4 um) had on-resistances near the
   20 kohm filter resistors at 1.62 V, so the outputs lagged their replicas
   while fc was high. The gates are now 8 and 16 um (16 and 32 um on the VGA
   gate line).

4.3 Fast-charge gates off at ss_cold
   At ss_cold the second wake (en 1 ns before a clock edge, after 50 ns of
   power-down) took 192.9 ns to settle and ready came 66 ns too early. The
   standard-Vt fast-charge gates barely conducted at 0.9 V with a 1.62 V
   gate drive at -40 C, so the CG, CS and VGA gate lines were 45 to 140 mV
   short of their replicas when fc fell. The bias fast-charge gates and the
   VGA's p-side gate switches are now LVT (pfet_01v8_lvt at L 0.35 um), and
   the wake at ss_cold settles in 130.4 ns with ready 24.7 ns later.

4.4 Boost legs off density
   Boost legs switched in parallel with the VGA gate and bleeder replicas
   while fc was high set their outputs 30 to 45 mV away from the plain
   replicas at ss_hot, because their series switches added source
   resistance. They were removed, and the two replicas run at 320 uA and
   140 uA all the time instead.

4.5 Reference follower discharge
   The follower that drives the nMOS mirror gates was biased by 60 kohm,
   which discharges 3.6 pF of gates with a 216 ns time constant after the
   start-up overshoot. It was set to 15 kohm, and the follower was later
   removed altogether (4.8).

4.6 Power-down current
   The first power-down run at ff_hot read 30.7 uA. The bench reference
   current was taken from the macro's supply node (20 uA), and the VGA's
   cascode divider drew about 8 uA with en low. The reference now has its
   own bench supply, and an nMOS switch on en opens the divider. The run
   now reads 1.07 uA.

4.7 Sign of the reflection
   The first match run reported S11 of -1 dB. The deck formed 2 v - 1 from
   a 2 V source, which is the reflection plus one. It now forms v - 1.

4.8 Reference pin out of compliance, wake tied to the line
   With the follower stacked on the reference diode the iref pin sat at
   1.32 V at tt and 1.44 V at ss_cold, so a kit pMOS mirror (W 8 L 1) on
   a 1.62 V supply delivered 86.8% of 20 uA at ss_cold. The pin was also
   shorted to vss in power-down, so each wake recharged the line from
   20 uA: with 1 pF of line the second wake at tt settled after ready,
   and with 2 pF the IF never appeared. MREF is now a plain diode on the
   pin (one V_GS), the follower and both power-down shorts are gone, and
   series nMOS switches in the drains of the three mirrors open them in
   power-down, driven by a local inverter so that en_i keeps its edge.
   The pin and the reference line stay biased through power-down by the
   platform's own current, so a wake no longer recharges them.

4.9 Mirror currents after the follower was removed
   With the pin at one V_GS, MREF's V_DS fell from about 1.3 V to 0.67 V
   and every mirrored current rose by 4 to 7% through output
   conductance. MPM, MNBL and MNVP are scaled by 1/1.062.

4.10 Switch driver leakage
   With en low at ff_hot the driver of the drain switches, a standard
   pfet_01v8 of W 8 um parked off, leaked 0.60 uA. It is now
   pfet_01v8_hvt (0.2 nA), and powerdown reads 1.12 uA at ff_hot.

4.11 Line settling near the fast-charge release
   At ff_hot the reference line's settling time rose smoothly to 87.7 ns
   at 5.2 pF of line, then jumped to 94.5 ns at 5.3 pF, because the small
   kick at the fc release (94 ns) lifts the error back above 1 mV while
   the tail is still near it. The supported line capacitance is therefore
   5 pF (85.9 ns at ff_hot), held by the row ref_settling_5p.

5. Bench traps
--------------

5.1 Resistor temperature in .noise
   An ngspice resistor given temp=16.85 made the noise of about 317 K, and
   dtemp written from temper made none at all. The noise benches therefore
   use a noiseless source resistor (noisy=0) and take
   F = 1 + inoise^2 / (4 k T0 R_S) with T0 = 290 K.

5.2 Double runs in batch mode
   A deck with run in its .control block is simulated twice by ngspice in
   batch mode, and the measures in the control block then read an empty
   vector. The decks measure with .meas alone, and the thread count is set
   by the configuration's spice init.

5.3 AC measures lose their vectors
   A .meas ac on vm() or vdb() alone saved no vector (ngspice warns that it
   cannot parse vm), and the run then ended with "no data saved" and "Too
   many iterations without convergence", which reads like a convergence
   failure. The decks .save every node that an AC or noise measure reads.

5.4 Split print tables
   A .print with more columns than fit in 80 characters comes out as
   several tables, each with a page header. measure.runlog joins them by
   the index column.

5.5 No pi in parameters
   ngspice's .param expressions have no pi, so the upper level writes the
   number. B-sources do know pi.

5.6 Noise vector names
   A .print table cuts vector names to 15 characters, and ngspice writes
   each device's noise only when the .noise line carries its summary
   count. noise_contrib therefore runs its analyses from a control block,
   each followed by a write of an ASCII raw file, with no dot analysis,
   so that nothing runs twice.

5.7 Noise figure aim of 7.0 dB
   The aim for the extracted core was an NF estimate of at most 7.0 dB at
   every corner on the schematic, 1 dB inside the row. Each attempt below
   was run at ss_hot on the schematic, and none of those inside the
   architecture reached the aim with the quad saturated at ff_hot.

   ===========================================  ========  ==============
   Attempt                                      ss_hot    Result
   ===========================================  ========  ==============
   R_mix x1.4                                   7.33 dB   not kept
   R_mix x1.6, range resistor x1.6              7.18 dB   quad in triode
                                                          at ff_hot
   R_mix x1.8, CC 40 um, RG 1.96 kohm, VGA      6.96 dB   quad in triode
   pair L 0.15                                            at ff_hot
   R_mix x1.3, CC 40 um, RG 1.96 kohm, VGA      7.28 dB   0.04 V over
   pair L 0.15                                            V_dsat at ff_hot
   R_mix x1.15, VGA pair L 0.15 (kept)          7.49 dB   every row met
   ===========================================  ========  ==============

   Going further needs an architectural change: AC-coupled quad gates
   with a DC level from a replica that holds node_a and node_b near 0.5 V
   at every corner (R_mix near 450 ohm, 7.05 dB from resistor and
   capacitor values alone), and a fast-charge bypass across RG so that CC
   can grow (a bound of -0.29 dB). Together they are estimated at 6.78 dB
   at ss_hot. Neither is built.

5.8 Measured levels in WHEN
   A .meas WHEN cannot take an earlier measure's result as its level
   (ngspice reports an undefined parameter). ref_start takes the settled
   pin level from a second platform source into a bench copy of MREF.

5.9 Step limit that does not divide the run
   With the conversion run cut to 73.5 ns and an 8 ps step limit, ngspice
   stopped at the last point with "timestep too small" (tt). The run now
   ends at 73.6 ns, a whole number of steps, and every transient bench
   keeps its stop time a multiple of its step limit and print step.

5.10 KLU and .noise
   Set for every simulation, ngspice's KLU solver stopped the noise bench
   with "Noise simulation is not (yet) supported with 'option KLU'" (tt).
   It is set in the transient decks alone, where it gave the same figures
   as the default solver 14% sooner (conversion, tt: 79 against 92 s).

5.11 Kit flops at a clock breakpoint
   With the routed sequencer as kit cells in the wake bench, ngspice
   stopped with "timestep too small" at a clock edge (51.5 ns on the
   610 ns bench, 67.5 ns on the 364 ns one, ss_cold), and a single
   dfrtp_1 did the same. After a run of 8 ps steps the step ends about
   1.8e-21 s short of the breakpoint, just beyond ngspice's snap, and the
   clipped step fails Newton at the default current tolerance of 1 pA.
   Gear, cshunt, rshunt, chgtol, trtol and minbreak did not help. The
   gate-level configuration sets abstol to 1 nA, far below the macro's
   bias currents, and the RTL run at ss_cold with that tolerance gave the
   same gain as with the default (36.476 against 36.477 dB). It is a
   tolerance that passed every deck tried, not a guarantee.

5.12 Unknown flops at time zero in the gated sequencer
   With rst_n and en both low from time zero and no change on either, the
   RTL behind the kit clock gate's functional model never cleared its
   flops in Icarus, because an asynchronous clear acts on an edge in
   simulation, so fc went unknown at the first wake. In silicon the clear
   acts on the level. The testbench and the reset test start en and
   rst_n unknown and drive them low at 1 ns, and the reset test fails on
   any unknown output after that.

5.13 Array arguments in Icarus tasks
   Folding the testbench's two pulse-sweep cases into one task with
   unpacked array arguments, given as assignment patterns, made vvp
   (Icarus 13) crash with signal 11, and the logic bench failed on it as
   it should. The two cases stay as separate tasks with local arrays.

5.14 B-source pwl() past its last point
   In the first output compression run (tt, core extracted), the last
   RF step (-21 dBm) read 3.8 dB more IF than the step before for 3 dB
   more input, and the mixer output grew through the whole window. A
   B-source pwl() extrapolates its last segment, so the RF amplitude
   kept rising at the slope of the last 1 ns edge. The out_compression
   deck now repeats its last level beyond the stop time. The compression
   bench built its steps the same way, so its -6 dBm step was read with
   a larger input than it printed. Its row was taken between -12 and
   -9 dBm at every corner and was not affected, but the last point of
   the compression curve was. That bench now holds its last level too.

5.15 Control block ahead of the dot analyses
   In batch mode ngspice runs a deck's control block first and its dot
   analyses afterwards, and every alter in the control block stays in
   force for them. The noise deck relies on this: its control block runs
   the quad with the LO on, then holds copy a with lo_p high, and the
   held .noise runs follow. Its source alters (RF AC off, quad AC on)
   leave the .noise runs unchanged, which were compared with the deck
   without them (identical tables at ss_hot).

6. Core layout
--------------

6.1 First DRC run
   The first GDS from layout/algmix_core.tcl had 10 kinds of DRC error. Tap
   ring vias that ran the full length of the sides met the top and bottom
   ones at the corners (ct.2 and m1 width); a via1 on a 0.23 um gate bar or
   a 0.17 um ring side lacked the m1 enclosure (via.5a); a dummy's m2 plate
   came 0.11 um from a ring via stack (m2.2). The ring side vias now cover
   half the side, every via1 on a thin bar gets a 0.5 x 0.26 um m1 pad, and
   the dummy plate stops at the gate contacts.

6.2 NF at ss_hot with the first drawn core
   With the first routed core the extracted DSB NF estimate at ss_hot was
   8.04 dB, over the 8 dB row and 0.24 dB above the schematic (7.80 dB).
   Removing the extracted wiring capacitors one group at a time showed the
   cost in node_b (0.18 dB: 49 fF to vss, mostly the CS's own drain and
   source strips side by side along 38 um) and in cs_gate (0.10 dB: 39 fF
   to vss and 8 fF to node_b) and in the mix lines (0.05 dB, mostly the
   quad's own drain to source coupling); node_a, rf_in and the LO lines
   cost 0.01 dB or less each. The fixes: each diffusion strip carries m1 only on the half
   towards its own m2 bar (drain to source coupling of the CS 33 to 17 fF);
   the CS's and CG's drains reach node_b and node_a at the row ends next to
   the quad only, so the node tracks span the quad and not the whole row;
   node_b runs next to the row and away from the vss track; the m2 bars
   keep 0.41 um from the gate bars; the tap rings carry no m1 along the
   gate bars; and cs_gate runs on the lowest track over the CS. With
   those fixes the NF at ss_hot was 7.95 dB, 0.15 dB above the schematic
   of that time. Section 1.11 gives the present figures.

6.3 MIM plates counted twice
   Magic extracts the m4 to m3 area capacitance under each MIM's top plate
   as wiring capacitance beside the MIM itself: 79 fF across each 30 x 30 um
   MIM and 9 fF across CIN, 4.4% of each. It is left in, since signoff
   judges that netlist. It makes CC and CBYP larger, which does no harm,
   and puts 9 fF more on rf_in.

6.4 Schematic fault hidden by the extracted core
   Once the core's layout key was set, the planted CS drain slip, a patch
   to the schematic alone, no longer reached the simulated netlist, and
   the noise bench read 6.11 dB at tt with the fault in place. The patch
   now makes the slip in the schematic and in the layout script alike, as
   a designer who drew the wrong schematic would, so LVS still matches and
   the extracted core reads 36.3 dB at tt.

6.5 Current density of the first drawing
   The first drawing carried 2.2 to 2.7 mA at ff_hot on 0.4 um of m2 and
   fed each quad unit and each transconductor through one or two via2
   cuts, against 1.58 mA/um of m2, 0.16 mA a via1 cut and 0.27 mA a via2
   cut at 105 C (the technology LEF's limits at 90 C times 0.56). With
   lo_hold static a quad unit carries half its node's current, 1.18 mA at
   ff_hot in benches/core_currents.sp, so an inner strip carries 0.39 mA.
   The redrawn core has 2 um node and mix tracks, a 2.4 um vss strap over
   the CS, 0.8 um stubs with 2 or 4 via2 cuts at every column of the CG
   and the CS, two drain and two source stubs a quad unit, and three mcon
   and three via1 cuts on every quad strip. The layout log lists each
   path's narrowest width and fewest cuts.

6.6 Contacts drawn in two cells
   The first DRC run of the redrawn script failed on mcon drawn in the top
   cell over the generator's own contacts, whose two cut grids overlapped
   (ct.1_b, ct.2, mcon.2), on via2 arrays reaching past the ends of their
   stubs (m3.4) and on via1 at the end strips of the quad bars (m2.5). The
   generator now draws the quad's contacts itself (48% of the strip gives
   three mcon), stubs run 0.37 um past the centre of their end arrays, and
   every quad strip gets its own 0.32 um m2 pad. Source contacts over the
   whole strip (viasrc 100) put the generator's m1 and li within 0.1 um of
   the gate bars (m1.2, li.3); 90% keeps them inside the strip.

6.7 Gate resistance inside the rows
   With the gate nets on m4 straps the CC top plate still saw 8.4 ohm to
   the 80 CS fingers, 7.4 ohm of it inside the row: at L 0.15 the
   generator contacts each finger at one end only, through one licon
   (152 ohm) and the whole finger of poly. A poly bar now joins all finger
   ends over the contact heads, with a licon and an mcon at every end, so
   every finger is contacted at both ends. CC to the CS gates fell to
   4.9 ohm and CBYP to the CG gates from 16.7 to 9.7 ohm (rc extraction),
   at a cost of 7 fF from cs_gate to vss.

6.8 CBYP on the CS source current
   Joining CBYP's bottom plate to the CS source stubs lowered the pin to
   source resistance from 1.81 to 1.41 ohm, yet the share of vss in the
   NF estimate at ss_hot (wire resistance on vss alone, against the c
   figure) rose from 0.17 to 0.29 dB: the CS current flowed under the CG
   gate's AC ground. The plates of CBYP and CIN now reach the vss strap
   only beside the pin, and the vss share fell to 0.11 dB.

6.9 Long gate stubs
   CS gate stubs 14 um tall, rising past the vss ties to a strap over the
   quad lines, took cs_gate to vss from 32 to 61 fF. The gate straps now
   run low over their own rows and climb over the quad lines between the
   rings, and the CS is strapped every 4.8 um (49 fF). Quad bars reaching
   to 0.07 um from the middle line stood 0.14 um apart; with the bars on
   the outer half of the strips node_b to each mix line fell from 4.15 to
   3.73 fF.

6.10 NF of the redrawn core
   The DSB NF estimate at ss_hot is 7.75 dB with the core extracted with
   capacitance, against 7.65 dB with the first drawing, and 8.13 dB with
   wire resistance, against 9.23 dB. Keeping the resistance of one net at
   a time in the rc netlist (ss_hot) gives its share: cs_gate 0.12 dB
   (5.2 ohm from CC to the gates, 4.3 of it in the row), vss 0.12 dB
   (1.75 ohm, 1.6 in the row), rf_in 0.04 dB, the quad lines 0.04 dB,
   node_b 0.02 dB, node_a 0.01 dB. The part inside the rows is the
   contacts and poly of the kit's devices. Removing the extracted wiring
   capacitors one group at a time (c, ss_hot, an earlier drawing of this
   redraw) showed node_b to node_a, mix and lo as the dearest, 4.5 mdB
   per fF, then node_b to cs_gate at 4 mdB per fF and cs_gate or node_b to
   vss at 1.5 mdB per fF. These are the capacitances that the wider
   current paths, the symmetric quad lines and the gate bars added.
   Not met: the c figure is 0.10 dB above the first drawing, and the rc
   figure 0.38 dB above the c figure. These runs referred the noise
   through 2/pi and drew the earlier sizes (quad L 0.15 um, CC 1.8 pF).
   With the measured commutation gain (1.10) and the present sizes the
   sign-off run gives 7.80 dB and `make rc` 8.21 dB (1.11).

6.11 cs_gate shorted to vb_cg by a wider CC
   With CC at 40 x 40 um the MIM row moved CBYP to the right of the
   cs_gate strap's step down between the quad and the CS, and the vb_cg
   strap, drawn on the same m4 out to CBYP's tab, ran into that step. LVS
   found cs_gate and vb_cg as one net (DRC was clean, the two being one
   shape). A sweep of CC's width drawn from 30 to 40 um put the break
   between 34 and 36 um. The step is now on m3 with a via3 array at each
   end, so the vb_cg strap passes over it, and the script stops if a
   device's L would change the generator's 0.48 um finger pitch.

6.12 Current table from the script's notes
   The layout log listed each DC path from the widths that the script
   meant to draw, and so it missed a neck of 0.23 um in the m1 of every
   quad source strip, between +0.02 and +0.51 um, where it gave
   0.26 um. With the 240 um CS (section 1.12) the old drawing also put
   the whole CS current, 3.77 mA at ff_hot with the quad held, on the
   2 um m2 node_b segment between the pin and the CS, at 116% of the
   derated limit, and the neck at 120%. The script now reads every
   element back from the drawn cell, sampling each one every 5 nm along
   its length, and prints the narrowest width or fewest cuts and the
   number of sites that share the path's current. node_b runs on 1.4 um
   of m4 (71%) and the quad strip m1 is 0.32 um (79%). The worst element
   is the quad strip's three via1 cuts at 81%, and they would be at 89%
   if the node_b bleeder carried 0.3 mA less. Reading the drawing back
   takes `make layout` from about 1 s to about 17 s.

7. Sign-off time
----------------

7.1 Wake runs at the run time-out
   The sign-off run of the drawn core took 69 minutes on 8 cores, and each
   wake run (610 ns, 4 ps step limit) took 1590 to 1784 s, close to the
   30 minutes that signoff allows one run. The spec check then failed in
   a CI run on another machine after 4453 s, and the part of its log on
   record does not name the item. The wake bench was first cut to 364 ns
   (a cold wake with en 1 ns before a clock edge, so fc is released at
   the earliest, and a second wake after 30 ns of power-down with en 1 ns
   after an edge, so fc is released at the latest, each read over three
   IF periods at its end). With an 8 ps step limit and KLU a run took
   620 s at ff_cold and 834 s at ss_cold, and the figures stayed within
   2 ns and 0.02 dB of the long bench. It now runs 333 ns with 18 ns of
   power-down between the two wakes, and took 308 s at tt on a quiet
   machine.

7.2 Step limit not binding in the wake bench
   The wake bench took 1058 s at tt with step limits of 8 ps and 16 ps
   alike. Runs of 60 ns with en held high took 79 s for the analog level
   alone, 102 s with the kit buffers and clock gate, and 130 s with the
   sequencer in Icarus through d_cosim, so the clock edges and the
   co-simulation set the step there, not the RF tone. Only a shorter run
   cut its time.

7.3 Shorter reading windows
   The conversion and compression benches read each step over three IF
   periods (21.43 ns) in place of seven (50 ns), with 52 RF periods for
   the RF tone, and run with an 8 ps step limit. At tt the maximum gain
   moved from 35.235 to 35.238 dB and the input P1dB from -9.83 to
   -9.90 dBm, and the runs took 88 s in place of 222 s and 215 s in
   place of 702 s (both on a loaded machine).

8. Behavioural model
--------------------

8.1 Commutation from the LO overlap
   A commutation gain taken from the share of the LO period with both
   quad gates above vdd/2 put the model's maximum gain 2.3 dB below the
   whole circuit at ss_cold, where that share is about 40%. The quad
   keeps switching the current through that overlap, so the share does
   not predict the loss. The model bench now pushes a 2.44 GHz current
   into node_a and out of node_b with the LO running, compares the IF
   current with that of the held quad, and takes c from the ratio (0.59
   to 0.62 over the corners), which brings the error under 0.5 dB.

8.2 IIP3 from the compression steps
   The tanh limits fitted to the static compression steps gave a model
   IIP3 of -2.1 dBm at tt and -3.9 dBm at ss_cold. The two-tone bench
   (twotone, two copies of the analog macro at -27 and -21 dBm per tone)
   gives +0.72 and +0.71 dBm at tt and -0.48 and -0.81 dBm at ss_cold,
   with products rising 3.0 and 3.2 dB per dB of tone. The low-range IF
   chain has a harder knee than tanh. Its gain falls by 0.08 dB at
   0.5 mA into the mixer output and by 1.9 dB at 1.7 mA, so a tanh drawn
   through all five steps overstates its cubic term. A knee fitted to
   the five steps alone, tried on the tt and ss_cold step data, swung to
   +2.5 and +3.9 dBm, because the steps hardly bound the small-signal
   term. The model bench now runs the IF chain with the quad held
   (model_twotone), with two currents at 140 and 150 MHz pushed into the
   mixer output at 0.16 and 0.32 mA per tone, and reads the intercept at
   the mixer output from the products at 130 and 160 MHz (2.9 V at tt,
   2.5 V at ss_cold). The low-range VGA limit is now
   v_sat tanh(u + knee u^3), whose cubic term is set by that intercept
   and whose v_sat is fitted to the steps (knee 0.25 at tt and ss_cold,
   0.07 to 0.27 over the corners). The model IIP3 is now +0.39 dBm at tt
   and -0.89 dBm at ss_cold. The block run adds 15 to 17 CPU s to the
   model bench at each corner.

8.3 Floor of the two-tone reading
   The first floor estimate took the largest of the bins from 50 to
   80 MHz and from 210 to 230 MHz. In the block run the bias is still
   settling across the window, and that drift leaks into every bin with
   a level that falls with frequency, so the low bins left the
   lower-level products at ff_cold only 10.9 dB above the floor, against
   a margin of 10 dB. A ramp fitted together with the tones removes the
   drift only when every large tone is in the fit, because any tone left
   out leaks into the ramp. In the block run, with the second-order,
   fifth-order and harmonic bins added to the fit, the margins rose to
   46 dB and more, but on the whole macro the same fit lowered the margin
   at tt (-27 dBm) from 23.5 to 12.7 dB. The reading stays an
   exact-period DFT, and the floor is now read at 80, 90, 200 and
   210 MHz, next to the products, where only products of order 11 and
   above fall. The least margin is 15.1 dB (ff_cold, lower level) in the
   block run and 23.5 dB (tt, -27 dBm) on the whole macro.

9. Quadrature version
---------------------

9.1 Pulses apart at the slow corners
   The first lo_quad had its skew in the final inverters alone. The
   narrow pulses then did not reach full swing through the weak
   pre-drivers at the slow corners, and the overlap of consecutive
   pulses went from +13 ps at tt to -13 ps at ss_cold in the block bench
   (lo_pulses). Larger pre-drivers, with the skew spread over all three
   inverters, brought the spread to 3.7 to 23.7 ps.

9.2 Duty loop slew-limited
   The first duty loop (W 0.5 L 2 pair, 38 kohm degeneration, 29 kohm
   tail) drew a few uA, so its node rose about 5 mV/ns and had not
   settled 60 ns after en. An 8 kohm tail, 20 kohm degeneration and a
   W 1 L 1 pair settle it in about 50 ns at tt.

9.3 Loop start by charge sharing
   While en is low the loop node is parked at 0 and a second capacitor
   is charged to vdd, so that the two share charge to about 0.47 vdd when
   en rises. The coupling capacitor hangs on the loop node through the
   bias resistor and took its share, so the node landed at 0.65 V. The
   second capacitor was enlarged to 11.5 x 11.5 um.

9.4 .options interp beside a control block
   In lo_pulses, .options interp corrupted the vectors that the control
   block read, so that even an ideal LO source read back as a growing
   5 GHz wave. The bench does not set interp.

9.5 Time step too small at the end of a run
   A run that ended on a whole number of LO half periods (40 ns is 92
   periods) stopped with "timestep too small" at its last step. The
   lo_pulses run ends at 106 ns, off those multiples.

9.6 Narrow quad switches
   Switches of 16 um (two units of 8 um) lost 0.08 V of node headroom
   and 0.9 dB of gain at ss_hot against 24 um, and the smaller node
   capacitance did not make up for it in the NF estimate, so each switch
   stays at 24 um as in the single quad (two units of 12 um).

9.7 Schematic that xschem would not netlist
   xschem exited with code 10 ("undriven node bleed_sa") while an
   internal net was named only by a body label. The net now has a label
   on its wire.

9.8 Gain low when a bench starts with every pulse low
   At the operating point the LO rests, every pulse is low and the
   mixer outputs sit at vdd. When the pulses start, the outputs fall
   by about 0.6 V and the four VGA coupling capacitors (3.2 pF each)
   pull the VGA gate bias line vbg_vga down with them. Its driver, a
   current source into a diode, recovers it in hundreds of ns, so a
   conversion bench that started with fc low read 22 dB at tt with
   1.2 dB of imbalance, against 37 dB once settled. The IQ benches now
   hold fc for the first 60 ns, as the sequencer does for 94 ns or more
   at wake-up, and read from 70 ns. With the first pulse drivers the
   gain at tt then agreed within 0.1 dB with a run read at 150 ns
   (37.08 and 37.01 dB, schematic).

9.9 First wake from cold at ss_cold
   The same charge is drawn from vbg_vga in a wake, where the line
   itself starts from zero. At ss_cold the line is 0.86 V when fc falls
   against 0.98 V settled, and the gain at the end of the first wake
   (140 ns after en) is 2.4 dB below the 37.9 dB that the second wake
   and the conversion bench read, rising slowly. The wake row measures
   settling against the gain at the end of each wake, so it passes
   (130.4 ns), but ready rises while the gain is still more than 1 dB
   from its settled value at that corner. The single macro, with one
   VGA on the line, ends its first wake 0.4 dB low there. The fix is a
   stronger pull-up on vbg_vga during fc for two VGAs. The bias cell is
   shared with the signed-off single macro and was not changed, and the
   item stands in signoff/pending.

9.10 Switch noise with two phases held
   With two adjacent phases held on, the two switches on each node form
   a pair, so each passes half of the other's channel noise to the
   outputs. The quad was then 45 to 51% of the static output noise over
   the corners, and the NF estimate was 9.3 dB at tt and 10.9 dB at
   ss_hot in a scratch run with ideal pulses, against about 4% of quad
   noise in the single macro's held state. While the pulses
   run, a node has one switch on except near the edges, and a lone
   saturated switch passes none of its noise. measure.iq_noise therefore
   splits the quad's share out of each static run (per-device noise),
   and weights it by the switches' noise over the running LO against
   the held state: sum of g_k (c_k - sum(c_j g_j) / G)^2 over the
   switches of each node, with g their gm sampled over one IF period of
   the running run, c their sign on the branch and G the node's total.
   In the sign-off run (schematic) the weight is 0.050 at tt, 0.008 at
   ss_hot and at most 0.10 (ff_hot). The rest of the
   RF terms is weighted by two, for the half node current that each
   branch carries when held, and the IF chain terms by one.

9.11 R_mix raised by two
   With R_mix 472 ohm (sqrt(2) over the single macro) the NF estimate
   without the held quad term was 8.53 dB at ss_hot in a scratch run with
   ideal pulses, above the 8 dB row. R_mix 668 ohm halves the IF chain's
   share against the signal. It keeps the single macro's DC drop, since
   each output carries half the node current on average, and it costs
   about 3 dB of input P1dB, which lands at -14.0 dBm at ss_hot against
   -16 dBm. The differential MIMs were dropped, since the 1 pF to vdd on
   each output already sets the IF pole near 240 MHz and filters the
   sum product.

9.12 Noise bench not settled at ss_hot
   With a 24 ns run for the switched transfer the two branches read
   commutation gains of 0.54 and 1.38 at ss_hot, and the NF estimates
   11.0 and 7.1 dB, because a slow drift of the mixer outputs leaked
   into the 140 MHz fit with opposite signs. The run is now 48 ns, and
   in the sign-off run (schematic) both branches read 0.86 and 7.43 dB
   at ss_hot.

9.13 Pulses apart on the real quad
   Each pulse drives two 24 um switches, against the 20 um of the block
   bench. In the macro the overlap at ss_hot was 0.4 ps with final
   pMOS of 22.5 um, and node_a fell to 0.15 V there. Final pMOS of 30 um
   gave 9 ps and 0.21 V, and 36 um gives 13 ps and 0.24 V, with 35 ps at
   tt. A stronger second driver (n 8, p 19 um) with 36 um took the skew
   out and opened gaps of 60 ps at the slow corners. The node headroom
   row stays 10 mV short at ss_hot after these three attempts, and
   stands in signoff/pending with its best figure. A wider overlap
   would take tt past the 40 ps limit, so the next step is an output
   stage whose skew tracks the corners.

9.14 Last time point printed twice
   ngspice can print the last time point of a run twice, which the
   table reader took for a garbled log (ss_cold, ss_hot and ff_hot of
   iq_conversion). A time equal to the one before it is now dropped,
   and a falling time still fails.

9.15 Time step too small in the fault run
   With lo_q_p and lo_q_n swapped, the conversion run at ss_hot stopped
   with "timestep too small" at its last point, 91.5 ns, so the fault
   read an error rather than a failed row. The run now ends at
   91.4567 ns.

9.16 Control-block traps in the noise bench
   A vector made with let lives in the plot of the analysis before it,
   so a loop counter kept as a vector vanished at the next op and the
   loop stopped. The bench counts with foreach and a shell variable. A
   variable followed by an underscore or a dot in a file name is read
   as a longer name (state_0, state.raw), so the names are written
   with braces ({$state}_0). A save list given in the control block
   also limits the later analyses, so the bench restores it with save
   all after the running transient, whose gm vectors only a save list
   can record.

9.17 Held levels in a scratch run
   A scratch operating point with the four LO inputs tied to one 0 V
   node and no source resistors put mix_i_p at 0.96 V in the held
   state, against 1.24 V running, before the final pulse drivers. Its
   cause was not traced. The noise bench, with each LO input at rest
   behind its own 50 ohm, reads 1.21 V held at tt, and now prints its
   held levels, so that they come from the bench itself.


.. ======================================================================
.. design_review.rst: plan review findings and their cover
.. ======================================================================

algmix design review
====================

1. Findings
-----------

The plan was reviewed by hand calculation before any circuit was drawn, and
again later from the specification and the plan alone. The table below gives
each failing case that was found, its severity, the fix now in the design, and
the bench, row or run that covers it. The reviews themselves simulated
nothing. Section 2 gives the runs made afterwards on the second review's
cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 1 mA per side and 6.5 mS the VGA pair clips near 0.33 V peak
       differential, so the input P1dB lands near -17.5 dBm.
     - blocking
     - 2.0 mA per side with degenerated pMOS output bleeders, so the pair
       stays linear to 0.5 V or more. Compression points are summed as
       1/P = sum of 1/P_i.
     - vga_compression (v1db_v, project row), compression (ip1db)
   * - 2
     - Conversion gain reaches about 16.4 dB at ss_hot before extraction once
       r_o, node capacitance, LO edges and the IF load are counted.
     - major
     - R_fix of 1.2 kohm behind the bleeders, triode pMOS r_on at ss_hot
       under a fifth of the maximum-gain load, gm,CS set for cancellation
       with finite r_o.
     - conversion at ss_hot (cg_max, gain_span)
   * - 3
     - With standard devices Vtn + abs(Vtp) exceeds 1.62 V at ss_cold, so the
       self-biased LO inverter has no gain at 2.30 GHz.
     - blocking
     - LVT devices in the self-biased stage and the first taper stage, LO at
       0.4 V peak each side.
     - lo_loop (gain_2g3, project row), lo_start, conversion at ss_cold
   * - 4
     - AC-coupled self-biased LO chains rest at mid-supply, so the quad splits
       every current evenly and .noise and .ac see no RF-to-IF transfer.
     - major
     - lo_hold and lo_state force complementary rail levels through the
       buffer's own final inverters.
     - noise, match
   * - 5
     - A mid-supply LO crossing starves node_a, which dips 0.3 to 0.4 V at
       ss_cold and drops the CG out of saturation twice per LO cycle.
     - major
     - Final LO inverters skewed for a crossing at 0.7 vdd or above.
     - conversion (node_min_v, project row)
   * - 6
     - If only the synchroniser is cleared by en, an en pulse shorter than a
       clock period leaves ready high with the bias collapsed.
     - major
     - rst_n low or en low clears every sequencer flop asynchronously.
     - wake (starts with rst_n low), logic (sequencer testbench, reset
       test)
   * - 7
     - A wake deck that runs only one en phase can miss a CS gate network
       that settles after ready at the other phase.
     - major
     - Both phases (en 1 ns after and 1 ns before a clk edge) in one
       transient, the worse reported, CS gate time constant under 10 ns.
     - wake (wake, ready_after_settle, function)
   * - 8
     - A half-width CS device raises NF by about 1 dB, so a fault planted
       that way is caught only by hundredths of a dB.
     - major
     - The planted circuit slip ties the CS drain to node_a, which cancels
       the differential RF current.
     - cs_drain_on_node_a fault entry on nf_dsb
   * - 9
     - A sunk reference and a free-running sequencer clock draw more than
       2 uA in power-down.
     - minor
     - iref sourced into an nMOS diode and returned to vss in power-down,
       sequencer clock gated by en with a kit clock-gate cell.
     - powerdown (idd_off, stretch row)
   * - 10
     - The benches as first planned need about 195 CPU minutes per run.
     - major
     - A CPU budget per bench, one compression transient with six steps,
       both vctl settings in one conversion run, the sequencer as RTL in CI.
     - seconds of each check in the CI log
   * - 11
     - The VGA output level is the open-loop difference of the pair and
       bleeder currents, so 5% bleeder mismatch moves it by about 0.1 V.
     - major
     - A common-mode loop trims the bleeders so the outputs sit at 3/4 vdd.
     - cm_loop (vga_cm_stability, project row), cg_max_mismatch and
       ip1db_mismatch (8 samples each)
   * - 12
     - At 5.5 mS the VGA pair and its bleeders give about 3.7 nV/rtHz, above
       the 2.5 nV/rtHz budget, which costs the NF row at ss_hot.
     - major
     - Split tails with a poly degeneration resistor that the range pin
       shorts, so the high range has about 26 mS and the low range is
       degenerated for compression at the same current.
     - noise (nf_dsb), vga_compression
   * - 13
     - The 4.74 GHz sum product reaches the VGA input with about the IF's
       amplitude and lowers the VGA's own compression point.
     - major
     - A MIM across the mixer outputs puts a pole near 0.8 GHz, and
       vga_compression drives the sum tone with the IF tone.
     - vga_compression, compression

2. Second review
----------------

Findings 11 to 13 came from the second review. Each was first run on the
block alone at the corner it names, and the table below gives what those
runs showed. Every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - No.
     - Run
     - Result
   * - 11
     - VGA alone with its main bleeders moved by 7% either way at ss_hot and
       ss_cold, loop held open and closed.
     - Open, the output moved by about 60 mV, the bleeder margin fell to
       0.07 V at ss_hot and v1db to 0.524 V at ss_cold. Closed, the output
       moved by 6 mV at most, the gain by 0.2 dB and v1db by 0.003 V.
   * - 12
     - .noise of the VGA at 140 MHz in each range.
     - 1.85 nV/rtHz in the high range at tt and 2.40 nV/rtHz at ss_hot,
       6.97 nV/rtHz in the low range at tt.
   * - 13
     - Transient of the mixer with the MIM across its outputs.
     - The sum tone at the VGA input is 15 dB below the IF at tt (12.7 dB at
       ff_cold), where it was 4.4 dB below without the MIM. The MIM costs
       0.12 dB of IF gain.

3. Reference input
------------------

The reference input was changed after the first cut (section 4.8 of the
design notes), and the change was read against the specification before it
was simulated, by hand calculation and single-device operating points only.
The table below gives each failing case that the reading found, its
severity, the fix now in the design, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - If the platform gates its reference with en, the 20 uA must charge
       about 2 pF of mirror gates and 2 pF of line from 0 V, and the
       reference line settles 139 to 180 ns after en, later than the
       earliest fast-charge release at 94 ns.
     - major
     - The reference must run whenever en can rise, and must have run for
       a lead time before the first en after power-up. Both are stated in
       the datasheet's port table.
     - wake with the reference started together with en, and with it
       started the lead time before en, at ss_hot (recorded runs)
   * - 15
     - With the platform's mirror on the macro's supply, the power-down
       bench would read about 41 uA and hide the 20 uA that the platform
       spends in power-down.
     - major
     - The bench keeps the reference on its own supply and prints the pin
       current beside the macro's own power-down current.
     - powerdown (idd_ua, iref_ua)
   * - 16
     - Closing the mirror drain switches kicks the reference line by 33 to
       68 mV, and the line relaxes with its capacitance over MREF's
       transconductance, so the wake still depends on the line's
       capacitance (about 3 to 4 pF at most, set by the hot corners).
     - major
     - The supported line capacitance is given in the datasheet from a run
       at that capacitance, and a bench prints the line's settling after
       en against the earliest fast-charge release.
     - ref_start (ref_settling, project row)
   * - 17
     - Without the follower, MREF's V_DS falls from about 1.3 V to
       0.67 V, so every mirrored current rises by 4 to 7%.
     - minor
     - The mirror outputs are scaled back, and every bench is rerun at
       every corner.
     - every bench at every corner
   * - 18
     - About 280 um of switch gates on en_i would slow the kit buffer that
       drives it to a 3 ns edge, so the wake bench's early en phase would
       no longer be simulated.
     - minor
     - The switches are driven by a local inverter pair inside the bias
       cell.
     - wake
   * - 19
     - The datasheet's pin levels came from a deck that no row holds.
     - minor
     - The pin voltage is a printed figure of a bench.
     - ref_start (iref_v)

4. Repairs of the first cut
---------------------------

The review of the first cut raised the three cases below. The table gives
the fix and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Case
     - Fix
     - Covered by
   * - 20
     - The NF estimate at ss_hot was 7.80 dB, 0.2 dB inside the 8 dB row,
       before layout capacitance.
     - Noise contributions by block from .noise. R_mix raised to 300 ohm
       (334 ohm since, with the quad at L 0.18 um)
       and the VGA pair shortened to L 0.15 um. The 7.0 dB aim is not
       reached inside the architecture (design notes 5.7).
     - noise_contrib (schematic, tt and ss_hot), noise at every corner
       with the core extracted, nf_dsb_mismatch (8 samples at ss_hot)
   * - 21
     - The reference pin sat at two V_GS, and every wake recharged it, so
       a real pMOS source with line capacitance broke the wake.
     - One V_GS on the pin, drain switches for power-down, reference
       kept running (section 3).
     - every bench fed from the platform's mirror with 2 pF, ref_start
       (ref_settling, ref_settling_5p), wake, powerdown
   * - 22
     - At ss_cold the quad gates crossed at 0.98 vdd with a 69% duty, and
       the gates overshoot vdd by 90 to 140 mV.
     - No change. Crossing, duty, overlap and overshoot are printed at
       every corner, and the datasheet gives why the spread is
       acceptable.
     - conversion (lo_cross_frac, lo_duty_pct, lo_overlap_pct,
       lo_overshoot_mv)

5. Review of the drawn core
---------------------------

A review of the signed-off design read the netlists, the layout script
and the extracted core, and made runs outside CI. The table gives each
of its findings, the fix, and the bench, row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The core's DC tracks were 0.4 um of met2 carrying 2.2 to 2.7 mA at
       ff_hot, and each drain reached its node through one or two via2
       cuts, several times the kit's current density.
     - major
     - Core redrawn within the technology LEF's limits derated by 0.56 for
       105 C: 2 um node and mix tracks, a 2.4 um vss strap, via2 arrays
       on every stub, drain stubs along every row.
     - core_currents at ff_hot and the script's path table (datasheet,
       section 13), drc and lvs in signoff/algmix_core.toml
   * - 24
     - With wire resistance the NF estimate at ss_hot was 9.23 dB and the
       CS current 1.65 mA at tt: the CS sources saw 10 ohm to vss and its
       gates 33 ohm to CC.
     - major
     - vss pin beside the CS on a wide strap, CG and CS gates contacted at
       both ends and strapped on m4 (5.2 ohm from CC to the CS gates,
       1.75 ohm of vss).
     - make rc (noise, conversion, match, core_currents at tt and
       ss_hot), datasheet section 6.1
   * - 25
     - The noise bench referred the static noise through 2/pi while the
       quad's measured commutation gain is lower, so the estimate read
       0.16 dB low at ss_hot.
     - major
     - The noise bench measures the commutation gain at its own corner
       and refers through it; the model and noise_contrib do the same
       (design notes, section 1.10).
     - noise (commutation, nf_dsb), model, tests of the referral
   * - 26
     - node_a and node_b left the core for the bleeders with no wire load.
     - minor
     - 5 fF on each in algmix_analog, from a 50 um route estimate.
     - every bench through algmix_analog
   * - 27
     - The model's IIP3 came from static compression steps and read about
       3 dB below two-tone runs on transistors.
     - minor
     - A two-tone bench on transistors, and a third-order term of the
       low-range VGA limit fitted from a two-tone block run of the IF
       chain (design notes, section 8.2).
     - make twotone, model (iip3_dbm), datasheet section 15
   * - 28
     - mix_p and mix_n carried unequal wiring, and lo_p and lo_n coupled
       unequally to them and to vb_cg, which adds LO at the IF and offset.
     - minor
     - Each mix and lo pair runs between vss lines, every stub of a pair
       to the far line of the pair.
     - extracted couplings (datasheet, section 13), feedthrough (stretch)
   * - 29
     - LVS compares total W and L but not the finger count, and the
       layout script's sizes were kept by hand.
     - minor
     - The layout script reads W, L and nf of every device from the
       netlist that LVS reads, and stops on a missing size.
     - make layout, lvs
   * - 30
     - The LO overshoot puts the quad gates and the final inverters'
       drains above the supply for a few ps each cycle, and no figure
       held it.
     - minor
     - No change in this design. The conversion bench prints the peak,
       and design note 3.6 gives the cause and the kit's rating.
     - conversion (lo_peak_v) at every corner, datasheet section 8
   * - 31
     - At ss_hot and maximum gain the VGA's trim and bleeder pMOS had 21
       and 63 mV of saturation margin, and no figure gave the output
       swing.
     - minor
     - Output 1 dB compression measured in the high range at maximum
       gain, with the saturation margins over the run.
     - make swing (out_compression at tt and ss_hot), datasheet
       section 11
   * - 32
     - Records were stale or missing: review rows for built parts, the
       wake and layout figures of two design notes, the core row's
       description, a bench banner, RG's value, the README's tool list,
       the macro's views and external parts, and PDK_ROOT not exported
       to Magic.
     - minor
     - Each corrected.
     - this document, the design notes, the datasheet (section 3.2),
       the README and the Makefile

6. Review of the quadrature version
-----------------------------------

The plan of algmix_iq, one transconductor feeding an I and a Q quad on
25% pulses, was read against the specification by a reviewer with no part
in it, before any circuit was drawn. Nothing was simulated in that
review. The table gives each finding, the fix in the design as built, and
the bench, row or run that covers it. Section 17 of the datasheet has the
figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - Each branch converts 0.90 of the node current against 1.27 for the
       single quad, so doubling R_mix raises the branch gain by 3 dB, and
       the low-range P1dB summed from the VGA and the quad was put at
       -16.9 dBm at ff_cold.
     - major
     - R_mix doubled (668 ohm), which keeps the single macro's DC drop
       and lowers the IF chain's share of the noise. The summed
       estimate proved pessimistic. The P1dB of each branch is measured
       at every corner, and the VGA is unchanged.
     - iq_compression (iq_ip1db_i, iq_ip1db_q) at every corner
   * - 34
     - Both outputs of a branch conduct in p0 and p180, so each output
       carries a common-mode pulse current at twice the LO that a
       differential MIM does not filter, and its swing could take the
       switches into triode.
     - major
     - About 1 pF of MIM from each mixer output to vdd, which also sets
       the IF pole, so the differential MIMs were left out. The least
       level of each output is printed beside node_a and node_b.
     - iq_conversion (mix_min_v, node_min_v and the iq_node_headroom
       row) at every corner
   * - 35
     - The single macro's LO chain holds each phase high for 56% at tt
       and 69% at ss_cold, so AND pulses would be 31 to 44% wide with
       overlaps of 26 to 83 ps, or leave gaps at tt if set for ss_cold.
     - blocking
     - lo_quad has four identical squaring paths, each with a duty loop
       that sets 50%, AND gates and drivers that make a small overlap.
       Pulse width and overlap are rows at every corner.
     - iq_conversion (pulse rows) at every corner, lo_pulses, make
       crossings
   * - 36
     - With one switch held on, one output carries a node's full current
       through R_mix, and the NF and S11 would be taken at a bias the
       running circuit never has.
     - major
     - lo_hold with lo_state holds two adjacent phases on, so each
       output carries its running current. The two switches then pass
       each other's channel noise, which the running pulses do only near
       their edges, so the noise bench weights the switches' share by
       their gm over the running LO (design notes).
     - iq_noise (per-branch NF rows) and iq_match (iq_s11) in the four
       held states, held and running levels in the datasheet
   * - 37
     - With identical paths and an exact bench LO the image rejection
       passes trivially, correlating I against Q loses the sign, and
       limits of 0.5 dB and 3 degrees give only 28.2 dB.
     - major
     - Gain and phase of each branch against 140 MHz references with
       their sign, rows of 0.3 dB and 2 degrees, image rejection held to
       30 dB in eight mismatch samples, a fault that swaps lo_q_p and
       lo_q_n, and one run with the LO 2 degrees off quadrature.
     - iq_conversion (iq_phase, iq_imbalance, iq_image_rejection,
       iq_image_rejection_mismatch), fault lo_q_swap, make iq-skew

7. Review of the noise with wire resistance
-------------------------------------------

A review of the signed-off design measured the NF estimate with the core
extracted with wire resistance, read the core's current table against
the drawing, and read its schematic and layout script. The change made
for it (a CS of 1.9 times the CG's gm with resized bleeders, section 1
of the datasheet) was then read against the specification by a reviewer
with no part in it, who made runs outside CI. Rows 38 to 41 are the
first review's findings and the plan review's finding on bleeding, and
rows 42 to 47 the second reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - With wire resistance the NF estimate at ss_hot was 8.21 dB, above
       the specification's 8 dB, and 7.92 dB even with no resistance on
       vss and cs_gate, so rewiring alone could not hold the row.
     - major
     - CS W 240 um (37 mS against the CG's 19.4 mS at tt) on the same
       bias, smaller bleeders on node_a and node_b, cs_gate drawn as one
       m4 shape, node_b on m4, quad gates contacted at both ends
       (design notes, section 1.12).
     - make rc (noise at ss_hot, wire-resistance table), nf_dsb and
       nf_dsb_mismatch rows
   * - 39
     - The current table was built from the script's notes: a quad
       source strip narrows to 0.23 um of m1 (104%) where the table said
       0.26 um, and the node_b segment to the CS carried 81%, not 71%.
     - major
     - The layout script reads every DC element back from the drawn cell
       and prints it. The strip m1 is 0.32 um and node_b runs on 1.4 um
       of m4. Every element is within 81% (design notes, section 6.12).
     - make layout (layout log), core_currents at ff_hot, datasheet
       section 13.1
   * - 40
     - algmix_core.sch joined its devices by labels alone, and the layout
       script used abbreviated names and kept a dead variable.
     - minor
     - Wired schematic with labels at the ports only, whole-word names in
       the script, the dead variable removed.
     - lvs in signoff/algmix_core.toml
   * - 41
     - More bleeding buys almost no NF and leaves the quad 1.0 mA a node,
       so it clips at the P1dB row (plan review).
     - major
     - Not used as a lever. R_mix stays 334 ohm and each side of the quad
       about 1.75 mA. The node_b bleeder takes only the CS's added DC, and
       both bleeders were made smaller for less node capacitance.
     - ip1db at every corner, ip1db_mismatch at ss_cold
   * - 42
     - The CS-drain fault patch no longer applied to the wired schematic,
       so the fault check could not run.
     - blocking
     - The patch moves the CS drain's wire onto node_a, and its layout
       part follows the renamed script.
     - faults check of signoff/algmix.toml (cs_drain_on_node_a)
   * - 43
     - With a 60 um node_b bleeder (0.96 mA) the quad drew 0.26 mA more,
       and its least V_DS - V_dsat at ff_hot fell to -6 and 6 mV
       (node_a and node_b switches), against 35 and 43 mV before.
     - major
     - node_b bleeder 104 um at 1.3 mA, which returns each side of the
       quad to its former DC: 28 and 41 mV at ff_hot.
     - conversion at ff_hot on the schematic with the switches' vds and
       vdsat (design notes, section 1.12). No row holds it, because the
       extracted core's devices are renumbered. cg_max at ff_hot.
   * - 44
     - The 2 um m2 node_b segment from the pin to the CS carried the
       whole CS current at ff_hot, 108% of the derated limit.
     - major
     - node_b on 1.4 um of m4, 71%.
     - layout log and core_currents at ff_hot (datasheet, section 13.1)
   * - 45
     - The specification's technique sets g_m,CS equal to g_m,CG. At 1.9
       times the CG's gm the CG noise cancels only in part and the node
       currents are unequal, while the documents still described the
       equal design.
     - major
     - The departure and its reason are stated in the datasheet
       (sections 1 and 6) and the design notes (1.12). The CG's share of
       the added noise is printed (0.9% at tt, 1.1% at ss_hot).
     - noise_contrib at tt and ss_hot on the schematic (datasheet,
       section 6)
   * - 46
     - The quad's DC imbalance between node_b and node_a rose from 0.03 to
       0.27 mA at tt, and the LO-to-IF feedthrough over eight mismatch
       samples from -38.4 to -32.9 dBV to -33.3 to -24.6 dBV.
     - minor
     - The node_b bleeder at 1.3 mA balances the two sides' DC again.
       The sign-off run still reads -32.3 to -26.6 dBV, against -37.0 to
       -29.4 dBV before the change, and no row holds the figure.
     - lo_if_feedthrough (reported figure of the sign-off run)
   * - 47
     - The input P1dB is now thinnest at ss_cold (-13.25 dBm), while its
       mismatch row ran at ff_cold.
     - minor
     - The mismatch row runs at ss_cold.
     - ip1db_mismatch

8. Review of the wake-up and power-down figures
-----------------------------------------------

The wake-up and power-down figures of the documents were read against the
sign-off run's own tables, which gave the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - At ss_cold the wake gain was read before settling (0.9 dB under
       the conversion gain), and the power-down current omitted the
       running 20 uA reference.
     - minor
     - Datasheet and README qualify both.
     - documents only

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
the bench, row or run that covers it. Nothing in these reviews was simulated.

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
     - wake (starts with rst_n low), sequencer testbench (not built yet)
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
     - fault entry on nf_dsb (not built yet)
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
     - See section 2.
     - See section 2.
   * - 12
     - At 5.5 mS the VGA pair and its bleeders give about 3.7 nV/rtHz, above
       the 2.5 nV/rtHz budget, which costs the NF row at ss_hot.
     - major
     - See section 2.
     - noise (nf_dsb)
   * - 13
     - The 4.74 GHz sum product reaches the VGA input with about the IF's
       amplitude and lowers the VGA's own compression point.
     - major
     - A MIM across the mixer outputs puts a pole near 0.8 GHz, and
       vga_compression drives the sum tone with the IF tone.
     - vga_compression, compression

2. Status of findings 11 to 13
------------------------------

Findings 11 to 13 came from the second review.

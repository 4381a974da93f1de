.. ======================================================================
.. datasheet.rst: algmix 2.4 GHz downconverter macro
.. ======================================================================

algmix datasheet
================

1. Description
--------------

algmix is a 2.4 GHz downconverter hard macro on SKY130 1.8 V devices. A
noise-canceling balun transconductor drives a double-balanced switching quad,
whose IF current develops across resistive loads and feeds an R-r attenuator
VGA. The macro turns a single-ended 50 ohm input at 2.44 GHz into a
differential 140 MHz IF with the LO at 2.30 GHz, and it wakes from power-down
within 200 ns for duty-cycled listening.

The common-gate (CG) device sets the input match, and the common-source (CS)
device on the same node gives the opposite phase. The CG channel noise reaches
both quad inputs in phase and cancels differentially. Bleeder current sources
at the quad's source nodes take part of the DC current, so the quad and its
loads carry less. The VGA is a cascode pair loaded by a fixed resistor in
parallel with a triode pMOS set by vctl, and a range pin shorts a degeneration
resistor between its split tails. A common-mode loop holds the VGA outputs at
3/4 vdd. An inverter-chain LO buffer squares the bench LO, and a bias cell
mirrors every current from a 20 uA reference, with fast-charge switches that a
SystemVerilog sequencer holds for a counted interval after enable.

2. Block diagram
----------------

The blocks and their connections are shown below.

::

               L_in, off core, Q 8
     rf_in ----+----mmm---- vss
               |
     +---------+--------- algmix_core -----------+     mixer_load        vga
     |  CG ----------- node_a --+                 |     bleeders,         AC coupling, cascode pair,
     |  CS ----------- node_b --+-- quad ---------+---- R_mix, MIM ---- split tails, R_fix || triode,
     +------------------------------^-------------+     to mix_p/n        common-mode loop -- if_p/if_n
     lo_in_p/n, lo_hold, lo_state --> lo_buffer --> lo_p/n
     iref --> bias (follower-driven mirrors, replicas, RC filters, fast-charge and power-down switches)
     clk, rst_n, en --> kit buffers, clock gate --> sequencer --> fc, ready

3. Ports
--------

The macro has the following ports. Digital inputs pass through
sky130_fd_sc_hd buffers inside the macro.

============  =========  ==========================================================
Port          Direction  Description
============  =========  ==========================================================
vdd, vss      supply     1.62 V to 1.98 V
rf_in         input      single-ended RF, 50 ohm; L_in returns the CG current to vss
lo_in_p/n     input      LO, 2.30 GHz, 0.4 V peak each side behind 50 ohm
lo_hold       input      high holds the quad static, lo_p = lo_state
lo_state      input      held quad state while lo_hold is high
vctl          input      gain control, 0 V minimum gain, vdd maximum gain
range         input      1 high-gain range, 0 low-gain range
iref          input      20 uA sourced into the macro, returned to vss in power-down
en            input      enable, asynchronous to clk
clk           input      sequencer clock, 32 MHz
rst_n         input      sequencer reset, active low
if_p, if_n    output     differential IF into 2 kohm in parallel with 0.5 pF
ready         output     raised one clock after the fast-charge interval
============  =========  ==========================================================

The iref pin sits at about 1.3 V at tt, because a follower drives the mirror
gates from the reference diode. The source of the reference current must
comply to 1.45 V at ss_cold. Both levels are from a development start-up
deck on the schematic, which is not one of the project's benches, and no
row holds them.

4. Operating conditions
-----------------------

Every figure in this datasheet is from a schematic simulation in ngspice with
the kit's models, at the five corners below, made before the core was drawn.
The benches now simulate the extracted core; README.md ("Drawn core") gives
conversion gain, S11 and NF with the core extracted, at every corner.

=========  =======  ======  ======  ==========
Corner     Process  vdd     Temp    Passives
=========  =======  ======  ======  ==========
tt         tt       1.80 V  27 C    typical
ss_cold    ss       1.62 V  -40 C   high R, C
ss_hot     ss       1.62 V  105 C   low R, high C
ff_cold    ff       1.98 V  -40 C   low R, C
ff_hot     ff       1.98 V  105 C   high R, low C
=========  =======  ======  ======  ==========

5. Performance
--------------

The table gives each row of the specification and of the project at every
corner. The runs are `signoff sim signoff/algmix.toml BENCH --corner CORNER`
on the schematic. The noise figure is an estimate from .noise with the quad
held in each static LO state, referred through the commutation gain, because
ngspice has no periodic noise analysis.

======================================  ==========  =====  =======  ======  =======  ======
Figure (bench)                          Limit       tt     ss_cold  ss_hot  ff_cold  ff_hot
======================================  ==========  =====  =======  ======  =======  ======
Conversion gain, max, dB (conversion)   >= 16       33.0   34.1     28.3    34.2     33.8
Gain span, high range, dB               >= 12       21.7   20.1     18.5    24.3     22.5
Input P1dB, low range, dBm              >= -16      -8.9   -9.2     -8.9    -9.2     -8.8
DSB NF estimate, dB (noise)             <= 8        6.06   5.19     7.80    4.95     6.55
S11, 2.40 to 2.4835 GHz, dB (match)     <= -8       -23.8  -22.2    -23.2   -17.7    -24.0
Wake-up, ns (wake)                      <= 200      128.6  130.4    130.4   128.6    128.6
Ready after settling, ns (wake)         >= 0        26.4   24.7     25.4    24.5     26.3
Gain after wake-up, dB (wake)           >= 16       33.1   34.2     28.3    34.2     33.9
Supply current, mA (conversion)         <= 13 (tt)  11.6   10.0     10.9    12.3     13.7
VGA v1db, V (vga_compression)           >= 0.5      0.78   0.67     0.63    0.65     1.02
node_a, node_b least, V (conversion)    >= 0.25     0.55   0.47     0.35    0.81     0.71
LO stage gain at 2.30 GHz (lo_loop)     >= 3        5.80   4.96     4.37    5.82     5.20
LO loop phase margin, deg (lo_loop)     >= 45       89.4   86.2     87.8    92.1     94.0
LO start-up, ns (lo_start)              <= 50       3.9    5.2      5.7     2.6      3.9
VGA common-mode overshoot, % (cm_loop)  <= 20       2.9    2.7      1.3     3.1      3.3
======================================  ==========  =====  =======  ======  =======  ======

The supply current row holds at tt alone, as the specification sets it. The
stretch rows are printed and gate nothing: the power-down current with the LO
and clock running is 1.07 uA at ff_hot (at most 2 uA asked), and the LO-to-IF
feedthrough at the IF output over eight fixed-seed mismatch samples at tt runs
from -41.3 to -28.8 dBV. IIP3 needs the model, which is not built yet.

6. Wake-up
----------

en turns on the bias, the LO buffer and the VGA at once, and the sequencer
raises fc with it. fc shorts every bias filter resistor and the VGA gate bias
resistors, so the bias lines settle within the fast-charge interval. While fc
is high the VGA gates are tied to their bias line and the IF gain is low, so
the gain settles a few ns after fc falls. The sequencer synchronises en with
two flops, counts two clock cycles, lowers fc and raises ready one cycle
later. rst_n low or en low clears every flop at once.

The timeline at 32 MHz is as follows.

=================  ==================================================
Time from en       Event
=================  ==================================================
0                  bias, LO buffer and VGA enabled, fc high
2.6 to 5.7 ns      LO at full swing at the quad gates (lo_start)
31 to 62 ns        en synchronised
94 to 125 ns       fc released
100 to 131 ns      gain within 1 dB of final (wake)
125 to 156 ns      ready raised
=================  ==================================================

The wake bench runs the whole circuit with the sequencer RTL in Icarus through
d_cosim, behind kit buffers and a kit clock gate at transistor level. It wakes
once with en 1 ns after a clock edge and once, after 50 ns of power-down, with
en 1 ns before an edge, and reports the worse. The curve below is the tt run
of make main, drawn by doc/plots.py.

.. image:: wake_tt.png

7. Compression
--------------

The input P1dB is taken in the low range at vctl 0 from one transient with
six RF steps of -30, -20, -15, -12, -9 and -6 dBm, each read over 50 ns at
140 MHz. The curve below is the tt run of make main, drawn by doc/plots.py.

.. image:: compression_tt.png

8. Blocks
---------

The leaf cells are xschem schematics, and each device carries the reason for
its size beside it. The main sizes are given below.

============  ==============================================================
Cell          Main devices
============  ==============================================================
algmix_core   CG nfet W 80 um, CS nfet W 160 um (27 mS, sized for the least
              CG residue), quad 4 x nfet W 24 um, all L 0.15 um, CS coupling
              1.8 pF and gate resistor 2.95 kohm, input shunt 0.2 pF
mixer_load    R_mix 260 ohm, LVT pMOS bleeders 0.3 mA behind 0.65 V of poly,
              0.3 pF across the outputs for a pole near 0.8 GHz
vga           LVT pair W 200 um L 0.25 um on split 2 mA tails, 237 ohm range
              resistor, LVT cascode from a 7/8 vdd divider, R_fix 1 kohm,
              LVT triode pMOS, pMOS bleeders and trim with common-mode loop
lo_buffer     per phase: MIM coupling, LVT self-biased inverter with 20.9 kohm
              feedback, tapered and skewed inverters, hold and enable decode
bias          reference diode with LVT follower, 160 uA pMOS master, CG, CS,
              bleeder and VGA replicas, 20 kohm filters with LVT
              fast-charge gates, power-down clamps
============  ==============================================================

L_in is 8.2 nH with 15.7 ohm in series (Q 8 at 2.44 GHz) in the upper level,
because the kit has no inductor model.

9. Status
---------

The core is drawn (layout/algmix_core.tcl) and extracted, and
signoff/algmix_core.toml signs it off alone with DRC, LVS, its own S11 row
and a planted layout fault. The model, the sequencer's own testbench and
flow, and the range and count faults are not built yet. They stand in
signoff/pending, with every row that waits for them.

10. References
--------------

The architecture follows the noise-canceling mixer with current bleeding and
the R-r attenuator VGA of F. Jiang and C. E. Saavedra, "Codesign of Mixer-VGA
Downconverter Blocks", Canadian Journal of Electrical and Computer Engineering,
2015, sections II and III. The noise-canceling analysis and the triode pMOS
gain control follow Wang Keping, Wang Zhigong et al., "A novel low-noise
linear-in-dB intermediate frequency variable-gain amplifier for DRM/DAB
tuners", Journal of Semiconductors, 2009, section 3. The later quadrature
version that shares one transconductor between two quads follows A. M.
El-Gabaly and C. E. Saavedra, "A Compact Tunable 5GHz-Band Quadrature
Downconverter with an Integrated 90 Degree Phase Shifter and Balun", section 2.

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
     iref --> bias (diode on the pin, mirrors, replicas, RC filters, fast-charge and drain switches)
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
iref          input      20 uA sourced into an nMOS diode, running at all times
en            input      enable, asynchronous to clk
clk           input      sequencer clock, 32 MHz
rst_n         input      sequencer reset, active low
if_p, if_n    output     differential IF into 2 kohm in parallel with 0.5 pF
ready         output     raised one clock after the fast-charge interval
============  =========  ==========================================================

3.1 Reference input
~~~~~~~~~~~~~~~~~~~

The iref pin is the drain and gate of the reference diode, so it sits at
one V_GS. In power-down the mirror legs are opened by switches in their
drains, and the pin and the mirror gate line stay biased by the reference
itself, which returns to vss through the diode. The reference must
therefore run whenever en can rise, and after power-up it must have run
for the lead time below before the first en. Every bench feeds the pin
from a kit pfet_01v8 mirror (W 8 um, L 1 um) on a supply of its own, with
2 pF of line capacitance. The table gives the ref_start and powerdown
figures of the sign-off run (section 5).

==================================  =====  =======  ======  =======  ======
Figure (bench)                      tt     ss_cold  ss_hot  ff_cold  ff_hot
==================================  =====  =======  ======  =======  ======
Pin voltage, V (ref_start)          0.672  0.727    0.652   0.693    0.618
Pin current, uA (ref_start)         19.93  19.75    19.88   19.98    20.10
Lead time at 2 pF, ns (ref_start)   161    140      175     136      169
Line settling after en, ns          42.4   27.4     51.9    37.8     55.7
Line kick after en, mV              48.7   39.8     49.3    48.8     58.3
==================================  =====  =======  ======  =======  ======

The kit mirror delivers at least 98.8% of 20 uA at 1.62 V (ss_cold). The
line settles within 1 mV before the earliest fast-charge release (94 ns)
with up to 5 pF of line capacitance, which is the supported value: the
row ref_settling_5p holds it at every corner (85.9 ns worst, at ff_hot), and
5.3 pF fails at ff_hot (94.5 ns). The lead time is 175 ns at 2 pF and
314 ns at 5 pF, both at ss_hot. In power-down the reference draws
20.1 uA from the platform's supply at ff_hot, none of it from vdd. A wake
with the reference started together with en fails at ss_hot (ready
44.2 ns before the gain settles), and one with the reference started
175 ns before en gives the same figures as with it always running. These
two runs were made on the schematic of the previous core with
`signoff sim signoff/algmix.toml wake --corner ss_hot --at ref_ton=...`,
the second on a copy of the generated deck with en moved 8 clock
periods later, and no row holds them.

4. Operating conditions
-----------------------

Every figure in sections 5 to 8 is from ngspice with the kit's models, at
the five corners below, with algmix_core extracted from its layout (wire
capacitance) and the other blocks as schematics, unless a table says
otherwise. signoff's own table labels these rows "met on the schematic",
because the other blocks are schematics, while its run notes list the
cells simulated as schematics (bias, mixer_load, vga, lo_buffer), which
leaves out the extracted core.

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
corner, from `signoff run signoff/algmix.toml` (the run that CI makes) on
the design as committed. The noise figure is an estimate from .noise with
the quad held in each static LO state, referred through the commutation
gain, because ngspice has no periodic noise analysis.

=======================================  ==========  =====  =======  ======  =======  ======
Figure (bench)                           Limit       tt     ss_cold  ss_hot  ff_cold  ff_hot
=======================================  ==========  =====  =======  ======  =======  ======
Conversion gain, max, dB (conversion)    >= 16       35.2   36.5     30.1    36.6     35.6
Gain span, high range, dB                >= 12       21.5   19.9     18.4    23.9     22.1
Input P1dB, low range, dBm               >= -16      -9.8   -10.7    -9.8    -10.7    -9.5
DSB NF estimate, dB (noise)              <= 8        5.90   5.11     7.65    4.77     6.26
S11, 2.40 to 2.4835 GHz, dB (match)      <= -8       -21.4  -20.9    -21.5   -15.8    -20.8
Wake-up, ns (wake)                       <= 200      128.6  130.4    130.4   128.6    128.6
Ready after settling, ns (wake)          >= 0        26.4   24.7     25.4    24.5     26.3
Gain after wake-up, dB (wake)            >= 16       35.3   36.5     30.2    36.5     35.7
Supply current, mA (conversion)          <= 13 (tt)  11.8   9.9      10.7    12.9     14.1
VGA v1db, V (vga_compression)            >= 0.5      0.73   0.68     0.58    0.64     0.99
node_a, node_b least, V (conversion)     >= 0.25     0.52   0.46     0.34    0.77     0.68
LO stage gain at 2.30 GHz (lo_loop)      >= 3        5.80   4.96     4.37    5.82     5.20
LO loop phase margin, deg (lo_loop)      >= 45       89.4   86.2     87.8    92.1     94.0
LO start-up, ns (lo_start)               <= 50       3.9    5.2      5.7     2.6      3.9
VGA common-mode overshoot, % (cm_loop)   <= 20       3.0    2.7      1.3     3.4      3.3
Reference settling, ns (ref_start)       <= 94       42.4   27.4     51.9    37.8     55.7
=======================================  ==========  =====  =======  ======  =======  ======

The supply current row holds at tt alone, as the specification sets it;
the ff_hot figure is printed and gates nothing. The stretch rows are
printed and gate nothing: the power-down current with the LO and clock
running is 1.12 uA at ff_hot (at most 2 uA asked), and the LO-to-IF
feedthrough at the IF output over eight fixed-seed mismatch samples at tt
runs from -34.7 to -28.0 dBV. IIP3 needs the model, which is not built yet. The NF
estimate at ss_hot is 7.46 dB on the schematic and 7.65 dB with the core
extracted, so the layout costs 0.19 dB there and leaves 0.35 dB to the row.

6. Noise
--------

The table gives each block's share of the added noise (F - 1) and the NF
that would be lost without it, from the noise_contrib bench at tt and
ss_hot on the schematic (`signoff sim signoff/algmix.toml noise_contrib
--corner tt,ss_hot --schematic`). With the core extracted its devices are
renumbered, so that bench reports the transconductor and quad as one
block (64% at ss_hot).

======================================  ===============  ===============
Block                                   tt, % / dB       ss_hot, % / dB
======================================  ===============  ===============
CS with RG and CC                       66.5 / 2.93      59.6 / 2.92
R_mix                                   17.1 / 0.59      18.7 / 0.72
VGA with bleeders and loop              5.9 / 0.19       9.8 / 0.36
Bleeders with degeneration              3.9 / 0.13       3.9 / 0.14
Quad                                    3.3 / 0.11       4.1 / 0.15
L_in loss                               2.2 / 0.07       1.7 / 0.06
CG                                      0.5 / 0.02       1.7 / 0.06
LO buffer                               0.4 / 0.01       0.3 / 0.01
IF load                                 0.1 / 0.00       0.2 / 0.01
Bias lines                              0.0 / 0.00       0.0 / 0.00
NF estimate                             5.83 dB          7.46 dB
======================================  ===============  ===============

With equal loads and the CG noise cancelled, the CS and CG together add
about gamma to the noise factor whatever their size, so the CS share is a
floor of this architecture. The loads and the VGA were made quieter
instead (R_mix 300 ohm, VGA pair L 0.15 um). An NF estimate of 7.0 dB at
ss_hot is not reached without a change to the architecture (design notes,
section 5.7).

7. Mismatch
-----------

The rows below run eight fixed-seed mismatch samples at the corner where
each figure is thinnest, and every sample must hold the specification's
limit. The figures are from the sign-off run.

============================================  ==========  ========  ==================
Row (bench, corner)                           Limit       Worst     Spread
============================================  ==========  ========  ==================
Conversion gain, max (conversion, ss_hot)     >= 16 dB    29.71 dB  29.71 to 30.44 dB
NF estimate (noise, ss_hot)                   <= 8 dB     7.78 dB   7.61 to 7.78 dB
Input P1dB, low range (compression, ff_cold)  >= -16 dBm  -11.50    -11.50 to -9.90 dBm
============================================  ==========  ========  ==================

8. LO drive at the quad
-----------------------

The conversion bench prints the LO state at the quad gates over 69 LO
periods at maximum gain: the highest crossing level of lo_p and lo_n, the
duty of each gate above vdd/2, the share of the period in which both are
above vdd/2, and the overshoot above vdd. The figures are from the
sign-off run.

=================================  =====  =======  ======  =======  ======
Figure (conversion)                tt     ss_cold  ss_hot  ff_cold  ff_hot
=================================  =====  =======  ======  =======  ======
Crossing level, V                  1.41   1.57     1.20    1.74     1.62
Crossing level, share of vdd       0.78   0.97     0.74    0.88     0.82
Duty above vdd/2, %                55.9   69.3     56.4    57.2     56.6
Both gates above vdd/2, %          11.8   38.6     12.6    14.3     13.2
Overshoot above vdd, mV            115    141      105     117      87
=================================  =====  =======  ======  =======  ======

The final inverters are skewed so that the gates cross at 0.7 vdd or
above, which keeps node_a and node_b above the CG V_dsat through every
crossing (node_headroom row). At ss_cold the slow edges push the crossing
to 0.97 vdd, and both quad halves conduct for 38.6% of the period. For a
commutating waveform with a dead share o, the fundamental falls as
cos(pi o / 2), which is 1.6 dB at ss_cold. That corner still has the
highest conversion gain (36.5 dB) and the lowest NF estimate but one
(5.11 dB), and even if all of the added noise rose by that 1.6 dB its NF
would stay near 6.5 dB, so the spread is accepted. The overshoot is a
capacitive kick at each edge. The quad's gate oxide sees the gate less
node_a or node_b, at most about 1.3 V (ff_cold: 1.74 V crossing and
0.77 V least node), and the final inverters' drains exceed vdd by up to
0.14 V for a few ps each cycle. No row holds these figures.

9. Wake-up
----------

en turns on the bias, the LO buffer and the VGA at once, and the sequencer
raises fc with it. fc shorts every bias filter resistor and the VGA gate bias
resistors, so the bias lines settle within the fast-charge interval. While fc
is high the VGA gates are tied to their bias line and the IF gain is low, so
the gain settles a few ns after fc falls. The sequencer synchronises en with
two flops, counts two clock cycles, lowers fc and raises ready one cycle
later. rst_n low or en low clears every flop at once.

The timeline at 32 MHz is as follows, from the sign-off run.

=================  ==================================================
Time from en       Event
=================  ==================================================
0                  bias, LO buffer and VGA enabled, fc high
2.6 to 5.7 ns      LO at full swing at the quad gates (lo_start)
27 to 56 ns        reference line within 1 mV (ref_start)
31 to 62 ns        en synchronised
94 to 125 ns       fc released
100 to 131 ns      gain within 1 dB of final (wake)
125 to 156 ns      ready raised
=================  ==================================================

The wake bench runs the whole circuit with the sequencer RTL in Icarus through
d_cosim, behind kit buffers and a kit clock gate at transistor level. It wakes
once with en 1 ns after a clock edge and once, after 50 ns of power-down, with
en 1 ns before an edge, and reports the worse. The curve below is the tt run
of make main before the core was drawn, drawn by doc/plots.py.

.. image:: wake_tt.png

10. Compression
---------------

The input P1dB is taken in the low range at vctl 0 from one transient with
six RF steps of -30, -20, -15, -12, -9 and -6 dBm, each read over 50 ns at
140 MHz. The curve below is the tt run of make main before the core was
drawn, drawn by doc/plots.py.

.. image:: compression_tt.png

11. Crossings
-------------

Each block's shortest bench was run once at the crossings of the operating
range, outside CI, by `make crossings` (crossings/algmix.toml, mismatch
rows left out). The rows are judged there as at the corners. Every figure
is with the core extracted.

=================================  ===========  ===========  ===========  ===========  =========
Figure (bench)                     ss_cold_hv   ff_hot_lv    ss_low_rc    ff_high_rc   Limit
=================================  ===========  ===========  ===========  ===========  =========
Process, vdd                       ss, 1.98 V   ff, 1.62 V   ss, 1.62 V   ff, 1.98 V
Temperature                        -40 C        105 C        105 C        -40 C
Passives                           high R, C    high R,      low R, C     high R, C
                                                low C
Conversion gain, max, dB           38.9         33.1         29.8         39.9         >= 16
Gain span, high range, dB          22.7         19.7         18.4         24.5         >= 12
DSB NF estimate, dB (noise)        4.86         6.74         7.73         4.47         <= 8
S11, dB (match)                    -17.3        -25.3        -23.8        -14.8        <= -8
Supply current, mA (conversion)    12.0         11.8         10.7         13.1         13 at tt
node_a, node_b least, V            0.65         0.42         0.34         0.74         >= 0.25
VGA v1db, V (vga_compression)      0.84         0.75         0.58         0.87         >= 0.5
LO stage gain (lo_loop)            6.70         4.73         4.40         6.11         >= 3
LO phase margin, deg (lo_loop)     87.6         93.3         86.4         93.3         >= 45
LO start-up, ns (lo_start)         4.3          4.8          4.8          3.9          <= 50
VGA common-mode overshoot, %       3.1          2.5          1.9          3.2          <= 20
=================================  ===========  ===========  ===========  ===========  =========

Every block works at every crossing, and every row is met there. The
supply current at ff_high_rc is 13.1 mA, above the 13 mA that the
specification sets at the typical corner alone, so it is recorded and no
row holds it. The thinnest crossing is ss_low_rc (slow transistors with
low resistors and capacitors at 105 C), where the NF estimate is 7.73 dB
and v1db 0.58 V, close to ss_hot.

12. Layout
----------

layout/algmix_core.tcl draws algmix_core with the kit's own Magic device
generators, and `make layout` writes the GDS. The core is 95.9 x 43.9 um.
The quad is one row of eight units, D A B C C B A D with the right half
mirrored, so both LO phases, both switch pairs and both outputs share one
centroid, with a dummy at each end and one tap ring round the row.
`signoff run signoff/algmix_core.toml` judges the core alone: zero DRC
errors in KLayout and in Magic's full rules, an LVS match, its own row
(S11 of the extracted core with L_in, replica bias and mixer-like loads,
at most -10 dB) and the planted layout fault (one quad cross-connection
swapped, caught by LVS). The core row's figures are given below.

=======================================  ======  ======  =======
Figure (core_match)                      tt      ss_hot  ff_cold
=======================================  ======  ======  =======
S11 of the core alone, dB                -20.6   -21.8   -15.4
=======================================  ======  ======  =======

The picture below is drawn by doc/layout_plot.py (`make layout-plot`).

.. image:: algmix_core_layout.png

13. Blocks
----------

The leaf cells are xschem schematics, and each device carries the reason for
its size beside it. The main sizes are given below.

============  ==============================================================
Cell          Main devices
============  ==============================================================
algmix_core   CG nfet W 80 um, CS nfet W 160 um (27 mS, sized for the least
              CG residue), quad 4 x nfet W 24 um, all L 0.15 um, CS coupling
              1.8 pF and gate resistor 2.95 kohm, input shunt 0.2 pF
mixer_load    R_mix 300 ohm, LVT pMOS bleeders 0.3 mA behind 0.65 V of poly,
              MIMs across the outputs for a pole near 0.8 GHz
vga           LVT pair W 200 um L 0.15 um on split 2 mA tails, 237 ohm range
              resistor, LVT cascode from a 7/8 vdd divider, R_fix 1 kohm,
              LVT triode pMOS, pMOS bleeders and trim with common-mode loop
lo_buffer     per phase: MIM coupling, LVT self-biased inverter with 20.9 kohm
              feedback, tapered and skewed inverters, hold and enable decode
bias          reference diode on the pin, 150 uA pMOS master, CG, CS,
              bleeder and VGA replicas, drain switches for power-down,
              20 kohm filters with LVT fast-charge gates
============  ==============================================================

L_in is 8.2 nH with 15.7 ohm in series (Q 8 at 2.44 GHz) in the upper level,
because the kit has no inductor model.

14. Status
----------

The core is drawn and extracted, and every row above is met with it. The
Verilog-A model, the sequencer's own testbench, reset test and flow, and
the logic fault are not built yet, so model_agreement, the logic and flow
rows and the IIP3 stretch row stand in signoff/pending.

15. References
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

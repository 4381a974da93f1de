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
2 pF of line capacitance. The table gives the ref_start figures of the
sign-off run (section 5).

=================================  =====  =======  ======  =======  ======
Figure (bench)                     tt     ss_cold  ss_hot  ff_cold  ff_hot
=================================  =====  =======  ======  =======  ======
Pin voltage, V (ref_start)         0.672  0.726    0.652   0.693    0.618
Pin current, uA (ref_start)        19.93  19.75    19.88   19.98    20.10
Lead time at 2 pF, ns (ref_start)  161    140      175     136      169
Line settling after en, ns         41.7   27.4     51.9    37.4     55.8
Line kick after en, mV             48.7   39.8     49.3    48.8     58.3
=================================  =====  =======  ======  =======  ======

The kit mirror delivers at least 98.8% of 20 uA. The line settles within
1 mV before the earliest fast-charge release (94 ns) with up to 5 pF of
line capacitance, which is the supported value: the row ref_settling_5p
holds it at every corner (86.0 ns worst, at ff_hot). A run with
5.3 pF on the schematic, outside CI, failed at ff_hot (94.5 ns). The lead time is
175 ns at 2 pF and 314 ns at 5 pF, worst over the corners. In
power-down the reference draws 20.1 uA from the platform's supply at
ff_hot, none of it from vdd. A wake with the reference started together
with en failed at ss_hot (ready 44.2 ns before the gain settled), and one
with the reference started 175 ns before en gave the same figures as with
it always running. These two runs were made on the schematic of the
previous core with `signoff sim signoff/algmix.toml wake --corner ss_hot
--at ref_ton=...`, on the earlier wake bench, and no row holds them.

3.2 Views and external parts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro is delivered in the views below. The SPICE view is a
subcircuit named algmix, with its pins in this order: vdd vss rf_in
lo_in_p lo_in_n lo_hold lo_state vctl range iref en clk rst_n if_p if_n
ready.

=================  ===========================================  ==========================
View               Contents                                     Source
=================  ===========================================  ==========================
Schematic          leaf cells algmix_core, mixer_load, vga,     xschem/
                   lo_buffer, bias
SPICE              subcircuit algmix (kit buffers, clock gate,  spice/algmix.spice
                   sequencer) over algmix_analog (leaves,
                   L_in, wire loads)
Layout             algmix_core, drawn; the other leaves are     layout/algmix_core.tcl
                   schematics                                   (`make layout`)
RTL                sequencer, SystemVerilog                     rtl/sequencer.sv
Routed sequencer   sky130_fd_sc_hd cells, OpenROAD flow         flow/ (`make flow`)
Model              Verilog-A module algmix (vdd vss rf_in vctl  model/algmix.va
                   range if_p if_n), driven at the IF
=================  ===========================================  ==========================

The parts below are placed outside the macro. Every bench places them as
the table gives. In the SPICE view L_in sits inside algmix_analog, as an
ideal inductor with its series resistance, because the kit has no
inductor model, and it must be removed there when the real inductor is
placed outside.

==================  ==========================================================
Part                Value and place
==================  ==========================================================
L_in                8.2 nH with Q 8 at 2.44 GHz (15.7 ohm series), from rf_in
                    to vss. It tunes out the input capacitance and carries
                    the CG current (about 2.2 mA at tt) to vss.
RF DC block         100 pF in series between the 50 ohm source and rf_in, so
                    the source takes none of the CG current
IF load             2 kohm in parallel with 0.5 pF, differential
LO source           2.30 GHz, 0.4 V peak each side behind 50 ohm; the macro
                    couples it through its own MIMs
Reference           20 uA sourced into iref by a pMOS mirror, running
                    whenever en can rise (section 3.1)
==================  ==========================================================

4. Operating conditions
-----------------------

Every figure in sections 3 to 12 is from ngspice with the kit's models, at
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
gain, because ngspice has no periodic noise analysis. The model rows come
from the Verilog-A model fitted at each corner (section 15).

======================================  ==========  =====  =======  ======  =======  ======
Figure (bench)                          Limit       tt     ss_cold  ss_hot  ff_cold  ff_hot
======================================  ==========  =====  =======  ======  =======  ======
Conversion gain, max, dB (conversion)   >= 16       36.0   37.3     30.8    37.4     35.9
Gain span, high range, dB               >= 12       21.5   19.9     18.3    23.9     22.1
Input P1dB, low range, dBm              >= -16      -10.8  -11.7    -10.9   -11.5    -10.3
DSB NF estimate, dB (noise)             <= 8        6.02   5.42     7.80    4.88     6.68
S11, 2.40 to 2.4835 GHz, dB (match)     <= -8       -20.0  -19.5    -19.4   -15.7    -19.7
Wake-up, ns (wake)                      <= 200      128.6  130.4    130.4   128.6    128.6
Ready after settling, ns (wake)         >= 0        24.6   25.4     25.4    24.5     24.5
Gain after wake-up, dB (wake)           >= 16       36.0   36.9     30.9    37.3     36.0
Supply current, mA (conversion)         <= 13 (tt)  11.8   9.9      10.8    12.9     14.1
Model error, max gain, dB (model)       <= 1        0.45   0.17     0.54    0.20     0.40
VGA v1db, V (vga_compression)           >= 0.5      0.74   0.68     0.60    0.63     0.98
node_a, node_b least, V (conversion)    >= 0.25     0.48   0.43     0.32    0.71     0.63
LO stage gain at 2.30 GHz (lo_loop)     >= 3        5.80   4.96     4.37    5.82     5.20
LO loop phase margin, deg (lo_loop)     >= 45       89.4   86.2     87.8    92.1     94.0
LO start-up, ns (lo_start)              <= 50       3.9    5.2      6.1     2.6      3.9
VGA common-mode overshoot, % (cm_loop)  <= 20       3.0    2.7      1.3     3.4      3.3
Reference settling, ns (ref_start)      <= 94       41.7   27.4     51.9    37.4     55.8
IIP3, low range, min gain, dBm (model)  >= -8       -0.5   -1.9     -2.0    -0.5     -0.9
======================================  ==========  =====  =======  ======  =======  ======

The supply current row holds at tt alone, as the specification sets it,
and the other corners are printed and gate nothing. The IIP3 row is a
stretch row from the model. The other stretch rows gate nothing either:
the power-down current with the LO and clock running is 1.12 uA at
ff_hot (at most 2 uA asked), and the LO-to-IF feedthrough at the IF output
over eight fixed-seed mismatch samples at tt runs from -37.0 to
-29.4 dBV. The NF estimate at ss_hot is 7.46 dB on the schematic and
7.80 dB with the core extracted, so the layout costs 0.34 dB there and
leaves 0.20 dB to the row. The aim of 7.5 dB for this figure is not met
(design notes, section 1.11), and with wire resistance the estimate
exceeds the row (section 6.1). The sequencer rows (section 14) are
met: no failed check in its testbench, no unknown output after reset, and
a routed block with 4.91 ns of setup and 0.093 ns of hold slack and no
violation.

6. Noise
--------

The NF estimate refers the static-LO noise through the commutation gain c
that the noise bench measures at its own corner (a 9.5 ns run of the quad
driven by a 2.44 GHz current with the LO running, against the held quad's
transfer), as F_DSB = 1 + (F_static - 1) / 2c^2. c is 0.59 to 0.63 over
the corners, against 2/pi for ideal switching, because both quad halves
conduct through part of each LO period.

The table gives each block's share of the added noise (F - 1) and the NF
that would be lost without it, from the noise_contrib bench at tt and
ss_hot on the schematic (`signoff sim signoff/algmix.toml noise_contrib
--corner tt,ss_hot --schematic`). With the core extracted its devices are
renumbered, so that bench reports the transconductor and quad as one
block.

======================================  ===============  ===============
Block                                   tt, % / dB       ss_hot, % / dB
======================================  ===============  ===============
CS with RG and CC                       67.6 / 3.00      60.8 / 3.00
R_mix                                   15.9 / 0.54      17.6 / 0.68
VGA with bleeders and loop              5.0 / 0.16       8.4 / 0.31
Quad                                    4.2 / 0.14       5.3 / 0.19
Bleeders with degeneration              4.0 / 0.13       4.0 / 0.14
L_in loss                               2.3 / 0.07       1.8 / 0.06
CG                                      0.5 / 0.02       1.7 / 0.06
LO buffer                               0.4 / 0.01       0.3 / 0.01
IF load                                 0.1 / 0.00       0.2 / 0.01
Bias lines                              0.0 / 0.00       0.0 / 0.00
Commutation gain c                      0.625            0.626
NF estimate                             5.83 dB          7.45 dB
======================================  ===============  ===============

With equal loads and the CG noise cancelled, the CS and CG together add
about gamma to the noise factor whatever their size, so the CS share is a
floor of this architecture. The last changes were aimed at the rest: a
quad of L 0.18 um, whose higher threshold keeps it saturated at ff_hot
with R_mix raised to 334 ohm, and a 3.2 pF CC with RG at 2.1 kohm for
the same settling, which lose less of the CS drive to its gate
capacitance. Together they took the schematic's NF estimate at ss_hot
from 7.58 to 7.45 dB (design notes, section 1.11). The core's wiring then
adds 0.34 dB at ss_hot (7.80 dB in the sign-off run), most of it on node_b (0.20 dB, mainly its
29 fF to vss and 10 fF to cs_gate), cs_gate (0.10 dB) and node_a
(0.05 dB), from runs with each group of extracted capacitors removed.

6.1 Wire resistance
~~~~~~~~~~~~~~~~~~~

Sign-off extracts the core with wire capacitance only. `make rc` runs
the noise, conversion and match benches at tt and ss_hot with the core
extracted with wire resistance too (rc/algmix.toml, outside CI). The
table sets its figures beside those of the sign-off run.

====================================  =======  =======  =======  =======
Figure (bench)                        tt, C    tt, RC   ss_hot,  ss_hot,
                                                        C        RC
====================================  =======  =======  =======  =======
Conversion gain, max, dB (conversion) 35.96    34.82    30.76    29.70
DSB NF estimate, dB (noise)           6.02     6.44     7.80     8.21
S11, dB (match)                       -20.0    -23.1    -19.4    -19.4
Supply current, mA (conversion)       11.80    11.60    10.79    10.64
node_a, node_b least, V (conversion)  0.48     0.46     0.32     0.31
====================================  =======  =======  =======  =======

With resistance the NF estimate at ss_hot is above the specification's
8 dB. That is not a sign-off figure, and no row holds it, but it means
that the noise row rests on the capacitance-only extraction at that
corner. Most of the difference comes from the CS gate network
(0.12 dB, 5.2 ohm from CC to the gates, 4.3 ohm of it the fingers' own
poly and contacts inside the row) and the CS source return (0.12 dB,
1.75 ohm, 1.6 ohm of it inside the row), then rf_in and the quad lines
(0.04 dB each), from rc runs with one net's resistance kept at a time.
The first drawing of the core gave 9.23 dB there.

7. Mismatch
-----------

The rows below run eight fixed-seed mismatch samples at the corner where
each figure is thinnest, and every sample must hold the specification's
limit. The figures are from the sign-off run. The worst NF sample,
7.93 dB, misses the aim of 7.7 dB set for it (design notes, section
1.11), and holds the row by 0.07 dB.

============================================  ==========  ==========  ====================
Row (bench, corner)                           Limit       Worst       Spread
============================================  ==========  ==========  ====================
Conversion gain, max (conversion, ss_hot)     >= 16 dB    30.35 dB    30.35 to 31.02 dB
NF estimate (noise, ss_hot)                   <= 8 dB     7.93 dB     7.77 to 7.93 dB
Input P1dB, low range (compression, ff_cold)  >= -16 dBm  -12.12 dBm  -12.12 to -10.85 dBm
============================================  ==========  ==========  ====================

8. LO drive at the quad
-----------------------

The conversion bench prints the LO state at the quad gates over 37 LO
periods at maximum gain: the highest crossing level of lo_p and lo_n, the
duty of each gate above vdd/2, the share of the period in which both are
above vdd/2, the peak level and the overshoot above vdd. The figures are from the
sign-off run.

============================  ====  =======  ======  =======  ======
Figure (conversion)           tt    ss_cold  ss_hot  ff_cold  ff_hot
============================  ====  =======  ======  =======  ======
Crossing level, V             1.39  1.55     1.19    1.70     1.60
Crossing level, share of vdd  0.77  0.96     0.73    0.86     0.81
Duty above vdd/2, %           56.5  69.5     56.8    57.4     57.3
Both gates above vdd/2, %     12.4  38.8     13.5    14.5     14.0
Peak level, V                 1.91  1.76     1.72    2.09     2.06
Overshoot above vdd, mV       107   138      99      109      81
============================  ====  =======  ======  =======  ======

The final inverters are skewed so that the gates cross at 0.7 vdd or
above, which keeps node_a and node_b above the CG V_dsat through every
crossing (node_headroom row). At ss_cold the slow edges push the crossing
to 0.97 vdd, and both quad halves conduct for 38.4% of the period. For a
commutating waveform with a dead share o, the fundamental falls as
cos(pi o / 2), which is 1.7 dB at ss_cold. That corner still has the
highest conversion gain but one (37.3 dB) and the lowest NF estimate but one
(5.42 dB), and even if all of the added noise rose by that 1.7 dB its NF
would stay under 7 dB, so the spread is accepted. The overshoot is a
capacitive kick at each edge. The quad's gate oxide sees the gate less
node_a or node_b, at most about 1.4 V (ff_cold: 2.09 V peak and
0.71 V least node). The peak at ff_cold and ff_hot is above the 1.98 V
supply and the 1.95 V to which the kit's device documentation gives its
models (design notes, section 3.6). No row holds these figures. The
waveforms below are the last two LO periods of the lo_start runs at tt,
ss_cold and ff_hot, with the quad as load (`make plots`).

.. image:: lo_gates.png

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

=============  =============================================
Time from en   Event
=============  =============================================
0              bias, LO buffer and VGA enabled, fc high
2.6 to 6.1 ns  LO at full swing at the quad gates (lo_start)
27 to 56 ns    reference line within 1 mV (ref_start)
31 to 62 ns    en synchronised
94 to 125 ns   fc released
100 to 130 ns  gain within 1 dB of final (wake)
125 to 156 ns  ready raised
=============  =============================================

The wake bench runs the whole circuit with the sequencer RTL in Icarus
through d_cosim, behind kit buffers and a kit clock gate at transistor
level. It wakes once from cold with en 1 ns before a clock edge, so fc is
released at the earliest (100.0 to 101.8 ns to settle), and once,
after 18 ns of power-down, with en 1 ns after an edge, so fc is released
at the latest (128.6 to 130.4 ns), and reports the worse. Each wake
ends after ready, and the final gain is read over its last three IF
periods. The curve below is the tt run of `make main`, drawn by
doc/plots.py.

.. image:: wake_tt.png

10. Gain control
----------------

vctl sets the triode pMOS across the VGA's fixed load, and the range pin
shorts a degeneration resistor between the pair's split tails. The curves
below are from the gain_curve bench (RF -40 dBm, vctl stepped by vdd/6,
each step read over three IF periods) in both ranges at tt and ss_hot,
run by `make plots`. The gain rises over the lower two thirds of vctl and
is flat above about 0.67 vdd, where the triode pMOS is fully off.

=====================  ==========  ============  ==============  ================
Gain, dB (gain_curve)  vctl 0, tt  vctl vdd, tt  vctl 0, ss_hot  vctl vdd, ss_hot
=====================  ==========  ============  ==============  ================
High range             14.5        36.0          12.4            30.8
Low range              2.2         24.1          2.4             21.0
=====================  ==========  ============  ==============  ================

.. image:: gain_vctl.png

11. Compression and input match
-------------------------------

The input P1dB is taken in the low range at vctl 0 from one transient with
six RF steps of -30, -20, -15, -12, -9 and -6 dBm, each settled for 5.5 ns
and read over the next two IF periods at 140 MHz. Beyond the 1 dB point
the gain falls steeply, by 6.5 dB at -6 dBm at tt. The curves
below are from the tt run of `make main` (-10.8 dBm) and an ff_cold run of
`make plots` (-11.5 dBm).

.. image:: compression.png

At maximum gain in the high range the output compresses first. The
out_compression bench (`make swing`, outside CI) steps the RF from -50
to -23 dBm with the same sources and load, with the core extracted and
the other blocks as schematics. The table gives its figures.

=====================================  ======  ======
Figure (out_compression)               tt      ss_hot
=====================================  ======  ======
Gain at -50 dBm, dB                    36.0    30.8
Input P1dB, dBm                        -28.4   -25.7
Output at the 1 dB point, V peak diff  0.644   0.530
=====================================  ======  ======

The upper swing of if_p and if_n into the pMOS loads limits first. The
common-mode trim pMOS leaves saturation near -34 dBm and the output
bleeders soon after, while the cascodes keep about 30 mV or more at the
1 dB point at ss_hot. No row holds these figures.

The S11 curves below are from the match bench at every corner (`make
plots`), with the quad held in the worse of its two states at each
frequency.

.. image:: s11.png

12. Crossings
-------------

Each block's shortest bench was run once at the crossings of the operating
range, outside CI, by `make crossings` (crossings/algmix.toml, mismatch
rows left out) on the design as committed. The rows are judged there as at
the corners. Every figure is with the core extracted. The quadrature
version's conversion bench runs in the same target (section 17.7).

===============================  ==========  =============  ==========  ==========  ========
Figure (bench)                   ss_cold_hv  ff_hot_lv      ss_low_rc   ff_high_rc  Limit
===============================  ==========  =============  ==========  ==========  ========
Process, vdd                     ss, 1.98 V  ff, 1.62 V     ss, 1.62 V  ff, 1.98 V
Temperature                      -40 C       105 C          105 C       -40 C
Passives                         high R, C   high R, low C  low R, C    high R, C
Conversion gain, max, dB         39.7        33.4           30.5        40.5        >= 16
Gain span, high range, dB        22.7        19.6           18.3        24.4        >= 12
DSB NF estimate, dB (noise)      4.92        7.03           7.84        4.65        <= 8
S11, dB (match)                  -16.7       -22.0          -21.2       -14.7       <= -8
Supply current, mA (conversion)  12.1        11.8           10.8        13.1        13 at tt
node_a, node_b least, V          0.61        0.38           0.32        0.69        >= 0.25
VGA v1db, V (vga_compression)    0.84        0.78           0.60        0.85        >= 0.5
LO stage gain (lo_loop)          6.70        4.73           4.40        6.11        >= 3
LO phase margin, deg (lo_loop)   87.6        93.3           86.4        93.3        >= 45
LO start-up, ns (lo_start)       4.3         4.8            4.8         3.9         <= 50
VGA common-mode overshoot, %     3.1         2.5            1.9         3.2         <= 20
===============================  ==========  =============  ==========  ==========  ========

Every block works at every crossing, and every row is met there. The
supply current at ff_high_rc is 13.1 mA, above the 13 mA that the
specification sets at the typical corner alone, so it is recorded and no
row holds it, and `make crossings` exits 1 on it. The thinnest crossing is
ss_low_rc (slow transistors with low resistors and capacitors at 105 C),
where the NF estimate is 7.84 dB and v1db 0.60 V, close to ss_hot.

13. Layout
----------

layout/algmix_core.tcl draws algmix_core with the kit's own Magic device
generators, and `make layout` writes the GDS. The core is 99.3 x 70.3 um.
The quad is one row of eight units, D A B C C B A D with the right half
mirrored, so both LO phases, both switch pairs and both outputs share one
centroid, with a dummy at each end and one tap ring round the row. Over
the quad, mix_p and mix_n and then lo_p and lo_n run as pairs between vss
lines, and every stub of a pair reaches the far line of the pair, so both
lines of a pair see the same wiring. Every DC path is drawn for the
currents at ff_hot with the quad held (benches/core_currents.sp, 1.18 mA a
unit) within the kit's limits at 105 C, and the layout log lists each
path's narrowest width and fewest cuts. The device sizes are read from the
schematic netlist that LVS reads.
`signoff run signoff/algmix_core.toml` judges the core alone: zero DRC
errors in KLayout and in Magic's full rules, an LVS match, its own row
(S11 of the extracted core with L_in, the bias cell fed from the
platform's mirror, and the mixer load, at most -10 dB) and the planted
layout fault (one quad cross-connection swapped, caught by LVS). The core
row's figures are given below, from that run.

=========================  =====  ======  =======
Figure (core_match)        tt     ss_hot  ff_cold
=========================  =====  ======  =======
S11 of the core alone, dB  -19.9  -19.4   -15.7
=========================  =====  ======  =======

13.1 Current density
~~~~~~~~~~~~~~~~~~~~

The technology LEF of the kit's standard cells gives average current
limits at Tj = 90 C. They are derated by 0.56 for 105 C, from Black's
equation with Ea 0.9 eV and n 2, to 1.58 mA/um on met1 and met2,
3.8 mA/um on met3, 0.20 mA per mcon, 0.16 mA per via and 0.27 mA per
via2. The currents are from the core_currents bench at ff_hot with the
quad held, which puts a node's whole current through one switch pair
(`signoff sim signoff/algmix.toml core_currents --corner ff_hot`, core
extracted). The widths and cuts are the narrowest and fewest of each
path in the layout script's own log, and a strip carries the current of
its two fingers. The table gives the load of the worst element of each
kind against its derated limit.

===========  =======  ================  ================  ================  ================  ==============
DC path      Current  Strip m1          mcon per strip    via1 per strip    via2 per stub     Track
===========  =======  ================  ================  ================  ================  ==============
CG source    2.47 mA  0.23 um, 34%      5 cuts, 12%       1 cut, 75%        2 x 8 stubs, 57%  CC plate (m3)
CG drain     2.47 mA  0.23 um, 34%      2 cuts, 30%       1 cut, 75%        2 x 8 stubs, 57%  2 um m2, 78%
CS source    2.55 mA  0.23 um, 18%      2 cuts, 16%       1 cut, 39%        2 x 16 stubs, 29% 2.4 um m2, 67%
CS drain     2.55 mA  0.23 um, 18%      2 cuts, 16%       1 cut, 39%        2 x 8 stubs, 59%  2 um m2, 71%
Quad unit    1.13 mA  0.26 um, 92%      3 cuts, 62%       3 cuts, 76%       4 x 2 stubs, 52%  2 um m2, 71%
===========  =======  ================  ================  ================  ================  ==============

Every element is within its derated limit. The thinnest is the met1 on
each quad strip, at 92% with the quad held at ff_hot. Running, a unit
carries half of that on average (0.57 mA). The m2 bars between the strips
and the stubs carry at most one stub's share and stay under 70%. The
current limits were checked by this table, against the script's own
dimensions, and not by a tool.

13.2 Couplings
~~~~~~~~~~~~~~

Over the quad, each of the mix and lo pairs runs between vss lines, so
both lines of a pair see the same wiring. The extracted couplings
(`signoff extract signoff/algmix_core.toml`) are given below.

==================  ======  ======
Coupling, fF        mix_p   mix_n
==================  ======  ======
lo_p                5.05    4.89
lo_n                5.04    4.87
node_a              3.67    3.66
node_b              3.71    3.67
vss                 4.58    4.86
wiring in all       30.1    30.1
==================  ======  ======

lo_p and lo_n couple 0.10 and 0.11 fF to vb_cg and under 0.05 fF to
cs_gate. In the first drawing mix_p and mix_n had 13.9 and 15.2 fF of
wiring, and lo_p coupled 1.67 fF to mix_p and 3.72 fF to mix_n. The wider
DC tracks and the shield lines double the wiring, which costs noise
(section 6).

The picture below is drawn by doc/layout_plot.py (`make layout-plot`).

.. image:: algmix_core_layout.png

14. Sequencer
-------------

The sequencer is synthesisable SystemVerilog (rtl/sequencer.sv). Its clock
is stopped with en low by a kit clock gate (sky130_fd_sc_hd__dlclkp_1) in
the macro top. fc is en gated by the end of the count, so it rises with
en. Two flops synchronise en, a counter then counts COUNT clock cycles, fc
falls, and ready rises one cycle later. rst_n low or en low clears every
flop at once, so ready falls with en even after an en pulse shorter than
a clock period.

The sequencer has the following ports.

=========  =========  ===============================================
Port       Direction  Description
=========  =========  ===============================================
clk        input      32 MHz, gated by en ahead of the sequencer
rst_n      input      asynchronous clear, active low
en         input      enable, asynchronous to clk
fc         output     fast charge, en and not done
ready      output     raised one clock after fc falls
COUNT      parameter  counted cycles, 2 in the macro
=========  =========  ===============================================

Edges are numbered from the first clock rising edge after en rises (E1).
An en edge that coincides with a clock edge may be taken at that edge or
at the next one. The timing at 32 MHz is given below.

=================  ===========  ==================
Event              Clock edge   Time from en
=================  ===========  ==================
fc rises           with en      0
en synchronised    E2           31 to 62 ns
fc falls           E(2+COUNT)   94 to 125 ns
ready rises        E(3+COUNT)   125 to 156 ns
en falls           with en      fc and ready fall
=================  ===========  ==================

14.1 Verification
~~~~~~~~~~~~~~~~~

The testbench (tb/) compares fc and ready with a behavioural reference
model after every clock edge and every change of en or rst_n. It runs the
sequencer behind the kit clock gate's functional model at COUNT 2 as in
the macro, and alone at COUNT 1, 2 and 3. The results below are from the
RTL in Icarus, in the logic bench of `signoff run signoff/algmix.toml`,
and the check counts are summed over the four sequencers.

=====================  ==================================================  ======  ========
Case                   Stimulus                                            Checks  Failures
=====================  ==================================================  ======  ========
power_up               inputs unknown, reset, release                          60         0
normal_wake            en 10 ns after an edge, held past ready                104         0
back_to_back           four wakes, en low 1, 2, 0.4 clocks and 5 ns           372         0
short_pulse            en high 0.5 to 31 ns at five phases                    944         0
clock_pulse            en high 1 to 3 clocks at three phases                  752         0
reset_mid_count        rst_n released and pulsed during the count            1272         0
enable_on_edge         en on rising and falling edges                         600         0
enable_beside_edge     en 50 ps and 1 ns either side of an edge              3240         0
power_down_in_count    en low after 1 to 7 edges, 2 clocks or 10 ns          1872         0
random                 600 toggles of en and rst_n, fixed seed              12984         0
=====================  ==================================================  ======  ========

A wake that starts exactly on a clock edge may count that edge or not, so
the checker accepts either and then holds the sequencer to the one it
took. A one-clock error at such a wake is therefore caught only by the
cases beside the edge. The reset test starts with every input, flop and
the clock-gate latch unknown, applies rst_n with en and clk still
unknown, then drives en low or high and starts the clock. It found no
unknown output in 5109 samples of fc, ready and the gated clock. The
planted count_short fault, a count one cycle short, gives 1752 failed
checks (a copy with the patch applied, `signoff sim signoff/algmix.toml
logic`), and signoff's fault check catches it in every sign-off run.

14.2 Place and route
~~~~~~~~~~~~~~~~~~~~

The sequencer is placed and routed by the stock OpenROAD flow of the PDK
(OpenROAD-flow-scripts, platform sky130hd) from its RTL, by the runner in
flow/, and timed at a slow and a fast corner of the sky130_fd_sc_hd cells
with the parasitics that the flow extracts from the routed block. The
bench flow runs it in CI. Every figure below is from the routed block, in
the run `signoff sim signoff/algmix.toml flow`, which took under 2 minutes
on two cores.

The flow settings are as follows.

===========================  ===================================================
Setting                      Value
===========================  ===================================================
Slow corner                  ss, -40 C, 1.60 V (slower than ss at 100 C)
Fast corner                  ff, -40 C, 1.95 V (the kit has no 1.98 V view)
Clock                        31.25 ns, 0.2 ns uncertainty
Derate                       0.95 early, 1.05 late
fc, ready                    6.25 ns before the next edge, 5 fF each
en, rst_n                    asynchronous, 6.25 ns to the flops, no hold check
Die                          50 x 50 um, core inset 5 um
Placement density            0.60
Hold repair margin           0.10 ns
===========================  ===================================================

The worst slack at each corner is given below, derated.

=========  ===============  ==============
Corner     Setup slack, ns  Hold slack, ns
=========  ===============  ==============
slow       4.91             0.78
fast       5.85             0.093
=========  ===============  ==============

The worst setup path is the bound from en to fc, and the clocked paths
have at least 22 ns of setup slack at the slow corner. The worst hold path
is the count feedback at the fast corner. Because the fast view is at
1.95 V, the hold slack at 1.98 V is a little smaller than shown. Hold
repair placed a delay cell between the two synchroniser flops, which takes
a little of the synchroniser's resolution time, of which a 31.25 ns period
leaves ample.

The block has the size and cells listed below.

==========================  ==========================================
Item                        Value
==========================  ==========================================
Die area                    2500 um2
Core area                   1506 um2
Cell area                   354.1 um2 (23.6 % of the core)
Cells                       40: 6 flops, 8 gates, 3 clock buffers,
                            4 port buffers, 3 hold buffers, 16 taps
Fill cells                  161
Routing DRC violations      0
Antenna violations          0
==========================  ==========================================

14.3 Routed netlist in the wake bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The routed netlist was also simulated in place of the RTL in the wake
bench at ss_cold, outside CI, by `make gatelevel`. The sequencer is made
of the kit's cell netlists at transistor level, without the routed wire
capacitance. The core is extracted and the other blocks are schematics.
Both runs use gatelevel/algmix.toml, whose 1 nA current tolerance the kit
flops need at clock edges (design notes, section 5.11). The table compares
the two runs.

=================================  ==========  ===============  ========
Figure (wake, ss_cold)             RTL         Routed netlist   Limit
=================================  ==========  ===============  ========
Wake-up, ns                        130.4       130.4            <= 200
First wake, ns                     98.2        101.8
Ready after settling, ns           25.4        25.5             >= 0
Gain after wake-up, dB             36.4        36.4             >= 16
=================================  ==========  ===============  ========

The routed netlist releases fc a few ns later than the RTL, so the first
wake settles one step of the settling search later. The RTL figures are
from `signoff sim gatelevel/algmix.toml wake --corner ss_cold`, and the
routed-netlist figures from `make gatelevel`, which took 13 minutes.

15. Behavioural model
---------------------

The Verilog-A model (model/algmix.va, compiled by OpenVAF into
build/model/algmix.osdi) maps the RF input straight to the IF output. A
tone at 140 MHz on rf_in stands for the 2.44 GHz tone and appears at
if_p and if_n at 140 MHz, so the model is driven at the IF and its pin
needs no DC block. The LO is not a signal of the model. It enters as the
commutation gain of the quad. The pin admittance is that of the macro at
2.44 GHz, shown at 140 MHz by scaling its susceptance.

The model follows these equations, with v_pin the pin voltage and v_n
the input noise voltage:

.. code-block:: text

   i_rf  = gm_rf v_rf_sat tanh((v_pin + v_n) / v_rf_sat)
   i_if  = c i_rf
   v_mix = i_if (r_mix || c_mix)
   i_out = gm_vga v_sat tanh(u + knee u^3)           u = v_mix / v_sat; gm_vga, v_sat, knee from range
   g_out = g_fix + k_tri v_soft ln(1 + exp((v_on - vctl) / v_soft))
   v_if  = i_out / (g_out + j w c_out + Y_load)
   S(v_n) = (F_DSB - 1) 4 k T0 50 |Z_in / (Z_in + 50)|^2

At small signal the conversion gain is c gm_rf |r_mix || c_mix| gm_vga
|Z_out || Z_load|. The supply draws idd, and the outputs sit at v_cm.

The parameters are fitted at each corner by measure.model from the block
runs listed below. Each run simulates the analog macro through its own
ports and pins, so the range pin reaches the VGA figures exactly as in the
macro.

=================  ==================================================  ======================
Parameter          Taken from                                          Bench deck
=================  ==================================================  ======================
g_in, b_in         pin admittance at 2.44 GHz, quad held high and low  model_static
gm_rf              mixer output per pin volt at 2.44 GHz, divided by   model_static,
                   the mixer load at 2.44 GHz                          model_chain
F_DSB (v_n)        static .noise in both held states, IF chain noise   model_static,
                   referred through the static transconductance, and   model_chain,
                   the whole referred through c as in the noise bench  model_quad
c                  IF current out of the running quad against the RF   model_quad,
                   current out of the held quad, for one current       model_static
                   pushed into node_a and pulled from node_b
r_mix, c_mix       mixer load at 140 MHz, quad held                    model_chain
gm_high, gm_low    VGA gain from the mixer output over its output      model_chain
                   impedance at 140 MHz, median over vctl
g_fix, k_tri,      VGA output conductance over vctl, high range,       model_chain
v_on, v_soft       IF port open
c_out              VGA output susceptance at vctl = vdd                model_chain
v_rf_sat           tanh fit of five RF steps (-25 to -6 dBm), held     model_compression
v_sat_low,         tanh fit of five current steps (0.1 to 1.7 mA) at   model_compression
v_sat_high         the mixer output, vctl 0, each range
knee_low           intercept of a two-tone run of the IF chain (140     model_twotone
                   and 150 MHz currents into the mixer output, quad
                   held, low range, vctl 0); knee_high is 0
idd, v_cm          supply current with the LO running, output common   model_quad,
                   mode                                                model_static
=================  ==================================================  ======================

The same command then runs the fitted model (model_behaviour) for the
gain over vctl in both ranges, the match, the noise at maximum gain and a
two-tone test at 138 and 142 MHz, -30 dBm each, in the low range at
vctl 0. It also runs the whole circuit for 20 ns at maximum gain (high
range, vctl = vdd, RF -40 dBm) and reads the last two IF periods
(model_conversion). The row model_agreement holds the difference of the
two maximum gains to 1 dB at every corner.

The table gives the model bench's figures from `signoff run
signoff/algmix.toml`. The whole-circuit gain is on transistors with the
extracted core and the other leaves as schematics. Every other figure
comes from the model.

=====================================  =====  =======  ======  =======  ======
Figure                                 tt     ss_cold  ss_hot  ff_cold  ff_hot
=====================================  =====  =======  ======  =======  ======
Max gain, whole circuit, dB            35.92  37.22    30.80   37.49    35.92
Max gain, model, dB                    36.37  37.39    31.33   37.69    36.32
Model error, dB (at most 1)            0.45   0.17     0.54    0.20     0.40
Gain at vctl 0, high range, model, dB  14.83  17.41    12.92   13.67    14.15
Gain at vctl 0, low range, model, dB   2.44   3.87     2.80    1.39     1.07
IIP3, low range, vctl 0, model, dBm    -0.48  -1.86    -2.04   -0.46    -0.86
DSB NF estimate, model, dB             6.02   5.40     7.77    4.91     6.69
S11 at 2.44 GHz, model, dB             -20.9  -20.4    -20.6   -15.9    -20.5
Supply current, model, mA              11.8   9.9      10.8    12.9     14.1
Commutation gain c                     0.618  0.603    0.621   0.609    0.589
=====================================  =====  =======  ======  =======  ======

The model reads 0.2 to 0.5 dB above the whole circuit. The quad's
commutation is taken from its own transient with the LO running, because
the share of the LO period with both gates above vdd/2 does not predict
it. At ss_cold that share is 40 % while c stays at 0.59. IIP3 meets the
specification's stretch limit of -8 dBm at every corner. It is a model
figure. Its cubic term comes from the two-tone block run of the IF chain,
because a tanh through the compression steps alone read about 3 dB low
(design notes, section 8.2).

15.1 Two-tone run on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make twotone` runs the whole analog macro on transistors (core extracted
with wire capacitance, other blocks as schematics), outside CI, in the low range at vctl 0, with two tones at 2.440 and 2.450 GHz of
equal available power at -27 and -21 dBm each (two copies of the macro
in one deck). The tones at 140 and 150 MHz and the products at 130 and
160 MHz are read over 100 ns from 80 ns on, and the intercept is taken
per tone level. The table compares it with the model's figure from
the sign-off run at the same corners.

==============================================  =======  =======
IIP3, dBm                                       tt       ss_cold
==============================================  =======  =======
Transistors, -27 dBm per tone                   -0.22    -1.16
Transistors, -21 dBm per tone                   -0.39    -1.70
Slope of the products, dB per dB                3.11     3.24
Model (sign-off run)                            -0.48    -1.86
==============================================  =======  =======

The model reads within 0.3 dB of the transistors at tt and within 0.7 dB
at ss_cold. The products rise a little faster than 3 dB per dB at
ss_cold, where the two products differ by about 3 dB, so the intercept
there depends on the tone level by 0.5 dB. Each corner took about 100
CPU s.

The planted range fault (the range line through a kit inverter in the
analog level) moves the model as it moves the circuit. On a copy with the
patch applied, made on the earlier design (R_mix 300 ohm, quad L 0.15 um,
tanh limits), the model bench at tt gave a model maximum gain of
23.58 dB against 35.61 dB without it, and the whole circuit 23.20 dB
against 35.20 dB, because the fitted VGA transconductances of the two
ranges swap. The model's IIP3 then fell to -14.7 dBm. That run was not
repeated on the present design. The sign-off run's fault check still
catches the patch on the ip1db row.

16. Blocks
----------

The leaf cells are xschem schematics, and each device carries the reason for
its size beside it. The main sizes are given below.

============  ==============================================================
Cell          Main devices
============  ==============================================================
algmix_core   CG nfet W 80 um, CS nfet W 160 um (27 mS, sized for the least
              CG residue), both L 0.15 um, quad 4 x nfet W 24 um L 0.18 um,
              CS coupling 3.2 pF and gate resistor 2.1 kohm, input shunt
              0.2 pF
mixer_load    R_mix 334 ohm, LVT pMOS bleeders 0.3 mA behind 0.65 V of poly,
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

17. Quadrature version (algmix_iq)
----------------------------------

algmix_iq is a second macro with the same transconductor, which feeds an I
quad and a Q quad through node_a and node_b. Each switch is driven by a pulse
of a quarter of the LO period, so that one switch on each node conducts at a
time and the node current is not shared between the branches except for a
few ps at each edge. lo_quad squares each of the four LO inputs in its own
path, whose duty loop sets 50%, and forms p0 = I and not Q, p90 = I and Q,
p180 = not I and Q and p270 = not I and not Q with gates and drivers that
make a small overlap. node_a reaches mix_i_p in p0, mix_q_p in p90, mix_i_n
in p180 and mix_q_n in p270, and node_b the opposite output of the same
branch. The bleeders stay on node_a and node_b once, the bias cell and the
sequencer are shared, and each branch has its own VGA, with vctl and range
shared. The single macro is unchanged.

::

                            +-- quad I (p0, p180) -- R_mix, 1 pF -- vga -- if_i_p/n
     rf_in -- CG, CS -- node_a, node_b (bleeders)
                            +-- quad Q (p90, p270) - R_mix, 1 pF -- vga -- if_q_p/n
     lo_i_p/n, lo_q_p/n --> lo_quad (four squaring paths with duty loops, pulse gates, drivers, hold decode)
     iref --> bias (shared);  clk, rst_n, en --> sequencer (shared) --> fc, ready

17.1 Ports and views
~~~~~~~~~~~~~~~~~~~~

algmix_iq has the ports of algmix with the changes in the table below. The
SPICE view is the subcircuit ``algmix_iq`` in spice/algmix_iq.spice, with pin
order vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n lo_hold lo_state1 lo_state0
vctl range iref en clk rst_n if_i_p if_i_n if_q_p if_q_n ready. Its leaf cells
are algmix_iq_core, lo_quad and iq_load, with vga and bias, all xschem
schematics. The core is not drawn yet.

==============================  =========  ===================================================
Port                            Direction  Description
==============================  =========  ===================================================
lo_i_p, lo_i_n, lo_q_p, lo_q_n  input      LO in quadrature, 2.30 GHz, 0.4 V peak each side
                                           behind 50 ohm, Q lagging I by 90 degrees
lo_hold, lo_state1, lo_state0   input      with lo_hold high, two adjacent phases are held on:
                                           00 p0 and p90, 01 p90 and p180, 10 p180 and p270,
                                           11 p270 and p0
if_i_p, if_i_n, if_q_p, if_q_n  output     I and Q IF, each into 2 kohm || 0.5 pF differential
==============================  =========  ===================================================

17.2 Blocks
~~~~~~~~~~~

The new leaf cells are listed below.

==============  =============================================================
Cell            Main devices
==============  =============================================================
algmix_iq_core  CG, CS and their gate network as in algmix_core, two quads of
                eight units each (nfet W 12 um L 0.18 um), two units a switch
iq_load         bleeders as in mixer_load, R_mix 668 ohm on each of the four
                outputs, 1 pF MIM from each output to vdd
lo_quad         per path: 133 fF coupling, 10 kohm bias from the loop node,
                LVT inverter, inverter, OAI hold stage and inverter; duty loop
                of two 76 MHz low-pass filters, a degenerated nMOS pair and a
                MIM integrator precharged by charge sharing; NAND pulse gates
                and three skewed inverters (final p 36 um, n 19.5 um)
==============  =============================================================

R_mix is twice the single macro's because each output carries half of the
node current on average, so the DC drop is the single macro's, and each
branch converts 0.90 of the node current against 1.27. The 1 pF to vdd
carries the common-mode pulse current at 4.6 GHz that both outputs of a
branch draw in p0 and p180, and sets the IF pole near 240 MHz, so the
differential MIMs of the single macro were left out.

17.3 Performance
~~~~~~~~~~~~~~~~

The table gives every row of signoff/algmix_iq.toml at each corner from
`signoff run signoff/algmix_iq.toml`, on the schematic of every cell with
estimated wire loads. The conversion, compression and pulse figures are
read 70 ns after the start, after 60 ns of fc (design notes, section 9.8).

============================================  ===========  =====  =======  ======  =======  ======
Row (bench)                                   Limit        tt     ss_cold  ss_hot  ff_cold  ff_hot
============================================  ===========  =====  =======  ======  =======  ======
Conversion gain I, max, dB (iq_conversion)    >= 16        37.34  38.18    32.17   38.88    37.17
Conversion gain Q, max, dB (iq_conversion)    >= 16        37.31  38.20    32.18   38.87    37.14
Gain imbalance Q less I, dB                   +-0.3        -0.03  0.02     0.01    -0.02    -0.03
Phase error, deg                              +-2          -0.11  0.01     0.14    -0.05    -0.03
Image rejection, dB                           >= 30        54.3   58.5     56.8    59.1     54.6
Narrowest pulse, % of period                  >= 24        32.99  30.26    28.07   31.60    32.30
Widest pulse, % of period                     <= 34        33.01  30.39    28.35   31.71    32.38
Least overlap, ps                             >= 2         34.7   23.0     13.4    28.7     31.9
Largest overlap, ps                           <= 40        34.9   23.3     14.4    29.1     32.1
Held pulses outside the rails, (lo_pulses)    0            0      0        0       0        0
DSB NF estimate I, dB (iq_noise)              <= 8         5.72   5.02     7.43    4.69     6.32
DSB NF estimate Q, dB (iq_noise)              <= 8         5.72   4.84     7.42    4.69     6.32
S11, 2.40 to 2.4835 GHz, dB (iq_match)        <= -8        -22.7  -21.3    -28.5   -16.3    -22.4
Input P1dB I, low range, dBm (iq_compression) >= -16       -12.9  -14.4    -14.0   -13.6    -11.9
Input P1dB Q, low range, dBm (iq_compression) >= -16       -12.9  -14.4    -14.0   -13.7    -12.0
Wake-up, ns (iq_wake)                         <= 200       132.1  130.4    130.4   132.1    132.1
Supply current, mA (iq_conversion)            <= 20 (tt)   17.3   14.9     15.8    18.4     20.4
node_a, node_b least, V (iq_conversion)       >= 0.25      0.53   0.28     0.24    0.73     0.65
============================================  ===========  =====  =======  ======  =======  ======

The supply current row holds at tt alone, and the current reaches 20.4 mA
at ff_hot, of which lo_quad alone takes 5.6 mA in its block bench
(lo_pulses). The node headroom row is
missed at ss_hot by 10 mV. The pulses there
overlap by 13 ps at vdd/2, against 35 ps at tt, and node_a dips at each
edge while the switches hand over. Three driver sizes were tried (design
notes, section 9.13), and the row stands in signoff/pending with its best
figure. Its effect on gain and noise is in the figures above, which are
simulated with the dip. Image rejection under mismatch, over eight
fixed-seed samples at tt in the same run, runs from 32.7 to 47.9 dB against
30 dB.

17.4 Noise
~~~~~~~~~~

ngspice has no periodic noise analysis, so each branch's NF is estimated
from .noise with two adjacent phases held on, in each of the four states.
Each mixer output then carries half a node's current, as it does on average
while running. The static terms are referred through the branch commutation
gain c, the IF current of the running branch per RF current of the held
one, measured at each corner with a 2.44 GHz current pushed between node_a
and node_b. It is bounded at 0.90, the value of ideal quarter-period pulses.
The terms ahead of the quad are weighted by two, because a branch carries a
node's noise half the time against a quarter of its power when held. The
two held switches on a node pass each other's channel noise, which the
running pulses do only near their edges, so their share of each static run
is weighted by their gm over the running LO (design notes, section 9.10).
The figures below are from the sign-off run.

============================================  =====  =======  ======  =======  ======
Figure (iq_noise)                             tt     ss_cold  ss_hot  ff_cold  ff_hot
============================================  =====  =======  ======  =======  ======
Branch commutation gain c, I                  0.90   0.87     0.86    0.95     1.04
Switch share of the static run, I, state 0    0.47   0.51     0.45    0.47     0.46
Switch weight, running against held           0.050  0.002    0.008   0.027    0.104
============================================  =====  =======  ======  =======  ======

At ff_cold and ff_hot c reads above 0.90, which the referral bounds. The
four held states give the same figure within 0.01 dB for each branch at
every corner. At ss_cold the Q branch reads a higher c (0.94) than the I
branch, and its NF estimate is 0.18 dB lower.

17.5 Levels, held and running
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The conversion bench prints the mean and least levels of the nodes and the
mixer outputs over its window, and the noise bench prints the levels of its
first held state. At tt (sign-off run and `signoff sim signoff/algmix_iq.toml
iq_noise --corner tt`) the running mixer outputs average 1.24 V and the
held ones sit at 1.21 V, while node_a averages 0.63 V running and sits at
0.74 V held, because the node falls at each edge while running. The
noise and match benches are taken in that held bias. The least mixer
output over the corners is 1.07 V (ss_cold).

17.6 Pulses
~~~~~~~~~~~

The pulses at the quad gates in the last 1.5 LO periods of the conversion
bench at tt, ss_cold and ff_hot are shown below (`make plots`, schematic). The peak at
ff_cold and ff_hot is 2.07 V and 2.06 V, above the 1.95 V of the kit's model
range, as in the single macro (design notes, section 3.6).

.. image:: iq_pulses.png

17.7 Mismatch, quadrature error and crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Image rejection in the eight mismatch samples at tt is given in the table
below, from the sign-off run.

======  =====  =====  =====  =====  =====  =====  =====  =====
Sample  1      2      3      4      5      6      7      8
======  =====  =====  =====  =====  =====  =====  =====  =====
IRR, dB 40.4   43.0   32.9   32.7   47.9   45.1   39.0   34.3
======  =====  =====  =====  =====  =====  =====  =====  =====

With the platform's Q LO 2 degrees late (`make iq-skew`, tt, schematic),
p0 and p180 widen, the gain imbalance is -0.36 dB, outside the 0.3 dB row,
the phase error -0.39 degrees and the image rejection 33.6 dB. The run
used final drivers of 36 um.

`make crossings` runs iq_conversion at the four crossings of the operating
range beside the single macro's benches, on the schematic. The rows that fail there are the
widest pulse at ss_cold_hv (34.01% against 34%, with 39.1 ps of overlap)
and the node headroom at ss_low_rc (0.239 V against 0.25 V). Gain is 32.3
dB at worst (ss_low_rc), imbalance within 0.04 dB, phase error within 0.15
degrees, image rejection at least 52.8 dB and supply current at most
18.7 mA (ff_high_rc).

17.8 Wake-up
~~~~~~~~~~~~

The wake bench runs algmix_iq with the shared sequencer as the single
macro's does, and reads the slower of the two branches. At ss_cold the
first wake, from cold, ends 2.4 dB below the settled gain and is still
rising, because vbg_vga must charge four VGA coupling capacitors through
a current source (design notes, section 9.9). The row measures settling
against the gain at the end of each wake, so it passes there, but ready
rises before the gain is within 1 dB of its settled value at that corner.
The item stands in signoff/pending.

18. Status
----------

Every block of algmix is built, the core is drawn and extracted, and every
row of the specification and of the project is met at every corner with it.
The NF estimate at ss_hot holds the 8 dB row by 0.20 dB with the core
extracted with capacitance, and misses it with wire resistance (section
6.1). The aims set beyond the row are not met, and stand in
signoff/pending with the other open items.

algmix_iq is built on the schematic. Every row of signoff/algmix_iq.toml is
met at every corner and in the mismatch samples except the node headroom at
ss_hot, which is 10 mV short. The first wake from cold at ss_cold ends
below the settled gain (section 17.8), and algmix_iq_core is not drawn.
These stand in signoff/pending.

19. References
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

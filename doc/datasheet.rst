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

The common-gate (CG) device sets the input match at 20 mS, and the
common-source (CS) device on the same node gives the opposite phase. The CG
channel noise reaches both quad inputs in phase and cancels differentially
where the CS's drive equals the CG's. The CS is made about 1.9 times the
CG's gm instead (37 against 19.4 mS at tt), because with equal loads the two
devices add about their excess noise factor to the noise figure whatever
the CS size, while the larger CS signal lowers the share of R_mix, the
quad and the VGA. The CG residue this leaves is about 1% of the added noise
(section 6), and the currents on node_a and node_b are no longer equal.
Bleeder current sources at the quad's source nodes take part of the DC
current, the node_b one the CS's excess over the CG, so the quad and its
loads carry about 1.75 mA a side. The VGA is a cascode pair loaded by a fixed resistor in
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
Conversion gain, max, dB (conversion)   >= 16       37.0   38.1     31.8    38.3     36.5
Gain span, high range, dB               >= 12       21.5   19.8     18.3    23.9     22.0
Input P1dB, low range, dBm              >= -16      -11.6  -12.9    -11.6   -12.2    -10.8
DSB NF estimate, dB (noise)             <= 8        5.67   5.16     7.34    4.65     6.07
S11, 2.40 to 2.4835 GHz, dB (match)     <= -8       -18.7  -18.5    -19.5   -14.9    -18.2
Wake-up, ns (wake)                      <= 200      128.6  130.4    130.4   128.6    128.6
Ready after settling, ns (wake) [#]_    >= 0        24.6   25.4     25.4    24.5     24.5
Gain after wake-up, dB (wake)           >= 16       37.0   37.2     31.8    38.1     36.6
Supply current, mA (conversion)         <= 13 (tt)  12.9   10.8     11.7    14.1     15.3
Model error, max gain, dB (model)       <= 1        0.51   0.30     0.56    0.28     0.39
VGA v1db, V (vga_compression)           >= 0.5      0.74   0.68     0.60    0.63     0.97
node_a, node_b least, V (conversion)    >= 0.25     0.47   0.42     0.30    0.70     0.61
LO stage gain at 2.30 GHz (lo_loop)     >= 3        5.80   4.96     4.37    5.82     5.20
LO loop phase margin, deg (lo_loop)     >= 45       89.4   86.2     87.8    92.1     94.0
LO start-up, ns (lo_start)              <= 50       3.9    5.2      6.1     2.6      3.9
VGA common-mode overshoot, % (cm_loop)  <= 20       3.0    2.7      1.3     3.4      3.3
Reference settling, ns (ref_start)      <= 94       39.9   27.4     51.1    35.9     55.6
IIP3, low range, min gain, dBm (model)  >= -8       -1.7   -3.2     -3.2    -1.5     -0.7
======================================  ==========  =====  =======  ======  =======  ======

.. [#] Read against the gain at the end of each wake. At ss_cold that gain
   has not settled (section 9), so the margin there is smaller than shown.

The supply current row holds at tt alone, as the specification sets it,
and the other corners are printed and gate nothing. At tt it is
12.85 mA, 0.15 mA under the limit, because the CS carries 3.0 mA
(section 6). The IIP3 row is a stretch row from the model. The other
stretch rows gate nothing either: the power-down current from vdd with
the LO and clock running is 1.13 uA at ff_hot (at most 2 uA asked), while
the 20 uA reference keeps running into iref (section 3.1), and the
LO-to-IF feedthrough at the IF output over eight fixed-seed mismatch
samples at tt runs from -32.3 to -26.6 dBV. The NF estimate at ss_hot is
7.34 dB with the core extracted and 7.61 dB with wire resistance as well
(section 6.1). The sequencer rows (section 14) are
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
CS with RG and CC                       67.7 / 2.88      61.9 / 2.97
R_mix                                   13.9 / 0.46      15.8 / 0.59
VGA with bleeders and loop              4.4 / 0.14       7.6 / 0.27
Quad                                    5.5 / 0.17       6.6 / 0.24
Bleeders with degeneration              4.0 / 0.13       3.9 / 0.14
L_in loss                               2.6 / 0.08       2.0 / 0.07
CG                                      0.9 / 0.03       1.1 / 0.04
LO buffer                               1.0 / 0.03       0.9 / 0.03
IF load                                 0.1 / 0.00       0.2 / 0.01
Bias lines                              0.0 / 0.00       0.0 / 0.00
Commutation gain c                      0.627            0.627
NF estimate                             5.47 dB          6.99 dB
======================================  ===============  ===============

With equal loads the CS and CG together add about gamma (1.7 to 1.8 in
the kit's model at 105 C) to the noise factor whatever the CS size, so
the CS share is a floor of this architecture. A CS larger than the CG
still lowers the figure, because its larger signal lowers the share of
R_mix, the quad, the bleeders and the VGA, at the price of a CG residue
(the CG's share above, against 0.5% at tt with the CS at 27 mS). The CS
is therefore W 240 um (37 mS at tt, 1.9 times the CG), and the node_b
bleeder takes the CS's added DC, so that the quad, R_mix and the P1dB
see the same DC as before. Both bleeders were made smaller, because
their drain capacitance on node_a and node_b cost as much as the
wiring's. These changes and a smaller input shunt (CIN) took the schematic's NF
estimate at ss_hot from 7.45 to 6.99 dB (design notes, sections 1.12 and
1.13). The core's wiring adds 0.35 dB at ss_hot (7.34 dB in the sign-off
run).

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
Conversion gain, max, dB (conversion) 36.96    35.59    31.76    30.50
DSB NF estimate, dB (noise)           5.67     5.87     7.34     7.61
S11, dB (match)                       -18.7    -21.2    -19.5    -19.7
Supply current, mA (conversion)       12.85    12.59    11.71    11.52
node_a, node_b least, V (conversion)  0.47     0.45     0.30     0.29
====================================  =======  =======  =======  =======

With resistance the NF estimate at ss_hot is 7.61 dB, 0.39 dB under the
specification's 8 dB. `make rc` also reads the resistance of each of
the core's paths from the same extraction (measure.wire_resistance,
ss_hot), each from its source to its devices tied together, as the table
gives.

===========  =====================================  =====  =======
Path         From, to                               Sinks  ohm
===========  =====================================  =====  =======
cs_gate      CC top plate, CS gates                 120    3.39
vb_cg        CBYP top plate, CG gates               40     9.68
vss_cs       vss pin, CS sources                    120    1.29
rf_in        rf_in pin, CG sources                  40     2.55
node_a_cg    node_a pin, CG drains                  40     3.64
node_a_quad  node_a pin, quad sources               24     5.00
node_b_cs    node_b pin, CS drains                  120    1.80
node_b_quad  node_b pin, quad sources               24     4.59
lo_p         lo_p pin, quad gates                   24     13.98
lo_n         lo_n pin, quad gates                   24     13.54
mix_p        mix_p pin, quad drains                 24     4.75
mix_n        mix_n pin, quad drains                 24     5.03
===========  =====================================  =====  =======

Keeping one net's resistance at a time, on a drawing close to this one,
put the largest shares on the lo lines (57 mdB), node_b (41 mdB) and
rf_in (26 mdB), and cs_gate costs about 34 mdB an ohm. In the RC
netlist the CS body reaches vss only through the li of its tap ring, and
tying it to vss raised the figure by 0.11 dB, so the RC figure leans on a
body tie that neither netlist models as silicon would (design notes,
section 1.12).

7. Mismatch
-----------

The rows below run eight fixed-seed mismatch samples at the corner where
each figure is thinnest, and every sample must hold the specification's
limit. The figures are from the sign-off run. The worst NF sample is
7.42 dB, 0.08 dB above the nominal figure.

============================================  ==========  ==========  ====================
Row (bench, corner)                           Limit       Worst       Spread
============================================  ==========  ==========  ====================
Conversion gain, max (conversion, ss_hot)     >= 16 dB    31.34 dB    31.34 to 31.98 dB
NF estimate (noise, ss_hot)                   <= 8 dB     7.42 dB     7.23 to 7.42 dB
Input P1dB, low range (compression, ss_cold)  >= -16 dBm  -13.37 dBm  -13.37 to -12.38 dBm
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
Crossing level, V             1.38  1.55     1.18    1.70     1.59
Crossing level, share of vdd  0.77  0.95     0.73    0.86     0.80
Duty above vdd/2, %           56.7  69.6     57.0    57.5     57.4
Both gates above vdd/2, %     12.7  38.9     13.8    14.6     14.2
Peak level, V                 1.91  1.76     1.72    2.09     2.06
Overshoot above vdd, mV       106   139      97      110      81
============================  ====  =======  ======  =======  ======

The final inverters are skewed so that the gates cross at 0.7 vdd or
above, which keeps node_a and node_b above the CG V_dsat through every
crossing (node_headroom row). At ss_cold the slow edges push the crossing
to 0.95 vdd, and both quad halves conduct for 38.9% of the period. For a
commutating waveform with a dead share o, the fundamental falls as
cos(pi o / 2), which is 1.7 dB at ss_cold. That corner still has the
highest conversion gain but one (38.1 dB) and the lowest NF estimate but one
(5.16 dB), and even if all of the added noise rose by that 1.7 dB its NF
would stay under 7 dB, so the spread is accepted. The overshoot is a
capacitive kick at each edge. The quad's gate oxide sees the gate less
node_a or node_b, at most about 1.4 V (ff_cold: 2.09 V peak and
0.70 V least node). The peak at ff_cold and ff_hot is above the 1.98 V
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
released at the earliest (100.0 to 101.8 ns to settle, against an
unsettled gain at ss_cold), and once, after 18 ns of power-down, with en
1 ns after an edge, so fc is released at the latest (128.6 to 130.4 ns),
and reports the worse. Each wake ends after ready, and the final gain is
read over its last three IF periods. At ss_cold the first wake from cold
is still rising at that point. Its gain after wake-up (37.2 dB) is 0.9 dB
under the conversion gain (section 5), so the first-wake settling and the
ready margin at that corner are read against a gain that has not settled.
The curve below is the tt run of `make main`, drawn by doc/plots.py.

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
High range             15.5        37.0          13.5            31.8
Low range              3.3         25.1          3.5             22.0
=====================  ==========  ============  ==============  ================

.. image:: gain_vctl.png

11. Compression and input match
-------------------------------

The input P1dB is taken in the low range at vctl 0 from one transient with
six RF steps of -30, -20, -15, -12, -9 and -6 dBm, each settled for 5.5 ns
and read over the next two IF periods at 140 MHz. Beyond the 1 dB point
the gain falls steeply, by 6.5 dB at -6 dBm at tt. The curves
below are from the tt run of `make main` (-11.6 dBm) and an ff_cold run of
`make plots` (-12.2 dBm). The lowest P1dB is at ss_cold (-12.9 dBm,
section 5).

.. image:: compression.png

At maximum gain in the high range the output compresses first. The
out_compression bench (`make swing`, outside CI) steps the RF from -50
to -23 dBm with the same sources and load, with the core extracted and
the other blocks as schematics. The table gives its figures.

=====================================  ======  ======
Figure (out_compression)               tt      ss_hot
=====================================  ======  ======
Gain at -50 dBm, dB                    37.0    31.8
Input P1dB, dBm                        -29.2   -26.5
Output at the 1 dB point, V peak diff  0.648   0.530
=====================================  ======  ======

The upper swing of if_p and if_n into the pMOS loads limits first. The
common-mode trim pMOS leaves saturation near -34 dBm and the output
bleeders soon after, while the cascodes keep about 0.1 V at the 1 dB
point at ss_hot. No row holds these figures.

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
Conversion gain, max, dB         40.8        34.2           31.5        41.5        >= 16
Gain span, high range, dB        22.7        19.5           18.2        24.4        >= 12
DSB NF estimate, dB (noise)      4.65        6.52           7.40        4.36        <= 8
S11, dB (match)                  -15.9       -20.4          -20.5       -14.1       <= -8
Supply current, mA (conversion)  13.1        12.9           11.7        14.4        13 at tt
node_a, node_b least, V          0.59        0.37           0.30        0.67        >= 0.25
VGA v1db, V (vga_compression)    0.84        0.78           0.60        0.85        >= 0.5
LO stage gain (lo_loop)          6.70        4.73           4.40        6.11        >= 3
LO phase margin, deg (lo_loop)   87.6        93.3           86.4        93.3        >= 45
LO start-up, ns (lo_start)       4.3         4.8            4.8         3.9         <= 50
VGA common-mode overshoot, %     3.1         2.5            1.9         3.2         <= 20
===============================  ==========  =============  ==========  ==========  ========

Every block works at every crossing, and every row is met there. The
supply current at ss_cold_hv and ff_high_rc is 13.1 and 14.4 mA, above
the 13 mA that the specification sets at the typical corner alone, so it
is recorded and no row holds it, and `make crossings` exits 1 on it. The
thinnest crossing is ss_low_rc (slow transistors with low resistors and
capacitors at 105 C), where the NF estimate is 7.40 dB and v1db 0.60 V,
close to ss_hot.

13. Layout
----------

layout/algmix_core.tcl draws algmix_core with the kit's own Magic device
generators, and `make layout` writes the GDS. The core is 118.5 x 70.3 um.
The quad is one row of eight units, D A B C C B A D with the right half
mirrored, so both LO phases, both switch pairs and both outputs share one
centroid, with a dummy at each end and one tap ring round the row. Over
the quad, mix_p and mix_n and then lo_p and lo_n run as pairs between vss
lines, and every stub of a pair reaches the far line of the pair, so both
lines of a pair see the same wiring. cs_gate runs from CC's top plate to
the CS as one m4 shape, node_b runs on m4, and every CS and quad finger is
contacted at both ends. Every DC path is drawn for the currents at ff_hot
with the quad held (benches/core_currents.sp) within the kit's limits at
105 C, and the script reads each element of each path back from the drawn
cell into its log. The device sizes are read from the schematic netlist
that LVS reads.
`signoff run signoff/algmix_core.toml` judges the core alone: zero DRC
errors in KLayout and in Magic's full rules, an LVS match, its own row
(S11 of the extracted core with L_in, the bias cell fed from the
platform's mirror, and the mixer load, at most -10 dB) and the planted
layout fault (one quad cross-connection swapped, caught by LVS). The core
row's figures are given below, from that run.

=========================  =====  ======  =======
Figure (core_match)        tt     ss_hot  ff_cold
=========================  =====  ======  =======
S11 of the core alone, dB  -18.6  -19.4   -14.8
=========================  =====  ======  =======

13.1 Current density
~~~~~~~~~~~~~~~~~~~~

The technology LEF of the kit's standard cells gives average current
limits at Tj = 90 C. They are derated by 0.56 for 105 C, from Black's
equation with Ea 0.9 eV and n 2, to 1.568 mA/um on met1 and met2,
3.808 mA/um on met3 and met4, 0.202 mA per mcon, 0.162 mA per via and
0.269 mA per via2 or via3 cut. The layout script reads every element of
every DC path back from the drawn cell, with the narrowest width or the
fewest cuts and the number of sites that share the path's current, and
prints it into the layout log. The currents are from the core_currents
bench at ff_hot with the quad held, which puts a node's whole current
through one switch pair. The table is written by `make current-table`
(measure.current_table, from build/layout/algmix_core.log and
`signoff sim signoff/algmix.toml core_currents --corner ff_hot`, core
extracted) and gives each element's current and its load against the
derated limit.

===========  ============  =====  =======  =====  =====  ====
Path         Element       Layer  Drawn    Sites  mA     Load
===========  ============  =====  =======  =====  =====  ====
rf_in_cg     strip         mcon   5 cuts   20     0.123  12%
rf_in_cg     strip         via1   1 cut    20     0.123  76%
rf_in_cg     strip         m1     0.23 um  20     0.123  34%
rf_in_cg     bar           m2     0.50 um  13.33  0.185  24%
rf_in_cg     stub on bar   via2   2 cuts   8      0.308  57%
rf_in_cg     stub          m3     0.80 um  8      0.308  10%
node_a_cg    strip         mcon   2 cuts   20     0.123  31%
node_a_cg    strip         via1   1 cut    20     0.123  76%
node_a_cg    strip         m1     0.23 um  20     0.123  34%
node_a_cg    bar           m2     0.50 um  13.33  0.185  24%
node_a_cg    stub on bar   via2   2 cuts   8      0.308  57%
node_a_cg    stub landing  via2   4 cuts   8      0.308  29%
node_a_cg    stub          m3     0.80 um  8      0.308  10%
node_a_cg    track         m2     2.00 um  1      2.465  79%
quad_unit    strip         mcon   3 cuts   3      0.395  65%
quad_unit    strip         via1   3 cuts   3      0.395  81%
quad_unit    strip         m1     0.32 um  3      0.395  79%
quad_unit    strip pad     m2     0.36 um  3      0.395  70%
quad_unit    bar           m2     0.52 um  3      0.395  48%
quad_unit    stub on bar   via2   4 cuts   2      0.593  55%
quad_unit    stub landing  via2   4 cuts   2      0.593  55%
quad_unit    stub          m3     0.80 um  2      0.593  19%
quad_unit    stub landing  via3   4 cuts   2      0.593  55%
mix_p        line          m2     2.00 um  1      2.372  76%
mix_n        line          m2     2.00 um  1      2.372  76%
node_a_quad  track         m2     2.00 um  1      2.185  70%
node_b_quad  track         m4     1.40 um  1      2.372  44%
vss_cs       strip         mcon   2 cuts   60     0.063  16%
vss_cs       strip         via1   1 cut    60     0.063  39%
vss_cs       strip         m1     0.23 um  60     0.063  17%
vss_cs       bar           m2     0.50 um  40     0.094  12%
vss_cs       stub on bar   via2   2 cuts   24     0.157  29%
vss_cs       stub landing  via2   4 cuts   24     0.157  15%
vss_cs       stub          m3     0.80 um  24     0.157  5%
vss_cs       strap         m2     2.40 um  1.846  2.040  54%
node_b_cs    strip         mcon   2 cuts   60     0.063  16%
node_b_cs    strip         via1   1 cut    60     0.063  39%
node_b_cs    strip         m1     0.23 um  60     0.063  17%
node_b_cs    bar           m2     0.50 um  15     0.251  32%
node_b_cs    stub on bar   via2   2 cuts   12     0.314  58%
node_b_cs    stub landing  via3   4 cuts   12     0.314  29%
node_b_cs    stub          m3     0.80 um  12     0.314  10%
node_b_cs    track         m4     1.40 um  1      3.767  71%
===========  ============  =====  =======  =====  =====  ====

Every element is within 90% of its derated limit. The most loaded is the
three via1 cuts on each quad strip, at 81% with the quad held at ff_hot.
Running, a unit carries half of that on average. The node_b track from
its pin to the CS carries the whole CS current (3.77 mA) on 1.4 um of
met4. The vss strap is fed from the pin in its middle, so each side
carries part of the CS current.

13.2 Couplings
~~~~~~~~~~~~~~

Over the quad, each of the mix and lo pairs runs between vss lines, so
both lines of a pair see the same wiring. The extracted couplings
(`signoff extract signoff/algmix_core.toml`) are given below.

==================  ======  ======
Coupling, fF        mix_p   mix_n
==================  ======  ======
lo_p                5.35    5.17
lo_n                5.33    5.15
node_a              3.24    3.24
node_b              3.35    3.31
vss                 4.46    4.69
wiring in all       29.8    29.7
==================  ======  ======

lo_p and lo_n couple 0.13 and 0.17 fF to vb_cg and under 0.01 fF to
cs_gate. The lo-to-mix residue, (lo_p - lo_n) against (mix_p - mix_n),
is -0.013 fF. In the first drawing mix_p and mix_n had 13.9 and 15.2 fF of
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
First wake, ns [#end]_             98.2        101.8
Ready after settling, ns [#end]_   25.4        25.5             >= 0
Gain after wake-up, dB             36.4        36.4             >= 16
=================================  ==========  ===============  ========

.. [#end] Read against the gain at the end of each wake, which at
   ss_cold has not settled (section 9), so the first wake takes longer
   and the margin is smaller than shown.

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
Max gain, whole circuit, dB            36.91  38.10    31.80   38.34    36.54
Max gain, model, dB                    37.42  38.41    32.37   38.62    36.93
Model error, dB (at most 1)            0.51   0.30     0.56    0.28     0.39
Gain at vctl 0, high range, model, dB  15.87  18.43    13.95   14.60    14.75
Gain at vctl 0, low range, model, dB   3.48   4.88     3.83    2.33     1.68
IIP3, low range, vctl 0, model, dBm    -1.66  -3.24    -3.16   -1.47    -0.69
DSB NF estimate, model, dB             5.67   5.15     7.32    4.68     6.10
S11 at 2.44 GHz, model, dB             -19.5  -19.3    -20.7   -15.2    -18.9
Supply current, model, mA              12.9   10.8     11.7    14.1     15.4
Commutation gain c                     0.619  0.601    0.622   0.605    0.589
=====================================  =====  =======  ======  =======  ======

The model reads 0.3 to 0.6 dB above the whole circuit. The quad's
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
Transistors, -27 dBm per tone                   -1.28    -2.38
Transistors, -21 dBm per tone                   -1.62    -3.14
Slope of the products, dB per dB                3.18     3.35
Model (sign-off run)                            -1.66    -3.24
==============================================  =======  =======

The model reads within 0.4 dB of the transistors at tt and within
0.9 dB at ss_cold, on the low side. The products rise a little faster
than 3 dB per dB at ss_cold, so the intercept there depends on the tone
level by 0.7 dB. The larger CS (section 6) puts about 1 dB more signal
into the VGA, which takes about 1.2 dB off the intercept against the
design before it.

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
algmix_core   CG nfet W 80 um (20 mS, sets the match), CS nfet W 240 um
              (3.0 mA, 37 mS at tt), both L 0.15 um, quad 4 x nfet W 24 um
              L 0.18 um, CS coupling 3.2 pF and gate resistor 2.1 kohm,
              input shunt 0.08 pF
mixer_load    R_mix 334 ohm, LVT pMOS bleeders of 32 um (0.26 mA, node_a)
              and 60 um (0.96 mA, node_b) on degeneration poly, MIMs
              across the outputs for a pole near 0.8 GHz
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

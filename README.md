<!-- ====================================================================== -->
<!-- README.md: algmix downconverter macro, overview and use                -->
<!-- ====================================================================== -->

# algmix

algmix is a 2.4 GHz downconverter hard macro on SKY130 1.8 V devices for a
duty-cycled wireless sensor node. A noise-canceling balun transconductor
(common gate and common source on one input node) drives a double-balanced
switching quad with bleeders, whose IF current feeds an R-r attenuator VGA
with a range pin. An inverter-chain LO buffer squares the LO, a bias cell
mirrors every current from a 20 uA reference with fast-charge switches, and a
SystemVerilog sequencer releases the fast charge and raises ready after
enable. It turns a single-ended 50 ohm input at 2.44 GHz into a differential
140 MHz IF with the LO at 2.30 GHz, from 1.62 V to 1.98 V and -40 C to 105 C.

```
            L_in, off core, Q 8
  rf_in ----+----mmm---- vss
            |
  +---------+--------- algmix_core -----------+     mixer_load        vga
  |  CG ----------- node_a --+                 |     bleeders,         cascode pair, split tails,
  |  CS ----------- node_b --+-- quad ---------+---- R_mix, MIM ---- R_fix || triode pMOS,
  +------------------------------^-------------+                       common-mode loop -- if_p/if_n
  lo_in_p/n, lo_hold, lo_state --> lo_buffer --> lo_p/n
  iref --> bias (mirrors, replicas, RC filters, fast-charge and power-down switches)
  clk, rst_n, en --> kit buffers, clock gate --> sequencer --> fc, ready
```

## Results

The table below gives the specification's rows at the typical corner and at
the worst of the five corners, from `signoff run signoff/algmix.toml`, the
run that CI makes. Every figure is from ngspice with algmix_core extracted
from its layout (wire capacitance) and the other blocks as schematics,
except the model rows, which come from the Verilog-A model fitted at each
corner, and the sequencer rows, which come from its RTL in Icarus and from
its routed block in the OpenROAD flow. The flow rows are from the flow
bench run on its own (`signoff sim signoff/algmix.toml flow`), which was
built after that run. The datasheet, doc/datasheet.rst, has every corner.

| Row (bench) | Limit | tt | Worst corner |
|---|---|---|---|
| Conversion gain, high range, max (conversion) | >= 16 dB | 37.0 dB | 31.8 dB (ss_hot) |
| Gain span, high range (conversion) | >= 12 dB | 21.5 dB | 18.3 dB (ss_hot) |
| Input P1dB, low range, min gain (compression) | >= -16 dBm | -11.6 dBm | -12.9 dBm (ss_cold) |
| DSB NF estimate, high range, max gain (noise) | <= 8 dB | 5.67 dB | 7.34 dB (ss_hot) |
| S11, 2.40 to 2.4835 GHz (match) | <= -8 dB | -18.7 dB | -14.9 dB (ff_cold) |
| Wake-up, enable to gain within 1 dB (wake) | <= 200 ns | 128.6 ns | 130.4 ns (ss_cold, ss_hot) |
| Supply current with LO buffer (conversion) | <= 13 mA at tt | 12.9 mA |  |
| Gain after wake-up, whole circuit with sequencer (wake) | >= 16 dB | 37.0 dB | 31.8 dB (ss_hot) |
| Ready after the gain has settled, against the gain at the end of each wake (wake) | >= 0 ns | 24.6 ns | 24.5 ns (ff_cold, ff_hot), less at ss_cold, where that gain has not settled |
| Model against transistors, max gain (model) | <= 1 dB | 0.51 dB | 0.56 dB (ss_hot) |
| IIP3, low range, min gain (model, stretch) | >= -8 dBm | -1.7 dBm | -3.2 dBm (ss_cold) |
| Power-down current from vdd, LO running (powerdown, stretch) | <= 2 uA at ff_hot |  | 1.13 uA (ff_hot), and the 20 uA reference keeps running into iref |
| Sequencer testbench, failed checks (logic) | 0 | 0 |  |
| Sequencer reset test, unknown outputs (logic) | 0 | 0 |  |
| Sequencer setup slack, 5% derate (flow) | >= 0 ns | | 4.91 ns (slow) |
| Sequencer hold slack, 5% derate (flow) | >= 0 ns | | 0.093 ns (fast) |
| Sequencer routing and antenna violations (flow) | 0 | | 0 |

The noise figure is an estimate from .noise with the quad held in each static
LO state, referred through the commutation gain that the noise bench
measures at its own corner, because ngspice has no periodic noise
analysis. With the core extracted with wire resistance as well (`make
rc`, outside CI) the estimate at ss_hot is 7.61 dB (the datasheet,
section 6.1). The supply current at tt is 12.85 mA, 0.15 mA under its
row, because the CS runs at 1.9 times the CG's gm for noise (the
datasheet, section 6). Mismatch rows (eight fixed-seed samples of gain
and NF at ss_hot and of P1dB at ss_cold) and the crossings of the
operating range are in the datasheet.

## Quadrature version

algmix_iq is a second macro with the same transconductor feeding an I quad
and a Q quad, each switch driven by a pulse of a quarter of the LO period.
lo_quad squares the four LO inputs (lo_i_p/n, lo_q_p/n, Q lagging I by 90
degrees) in matched paths with duty loops and forms the four pulses, and
each branch has its own R_mix of 668 ohm with 1 pF to vdd and its own VGA.
The bias cell and the sequencer are shared. Its SPICE view is the
subcircuit algmix_iq in spice/algmix_iq.spice, and its cells are
schematics (the core is not drawn yet). The table gives the rows of
`signoff run signoff/algmix_iq.toml`, the run that CI makes, on the
schematic with estimated wire loads. Section 17 of the datasheet has every
corner.

| Row (bench) | Limit | tt | Worst corner |
|---|---|---|---|
| Conversion gain of each branch, high range, max (iq_conversion) | >= 16 dB | 37.3 dB | 32.2 dB (ss_hot) |
| Gain imbalance, Q less I (iq_conversion) | within 0.3 dB | -0.03 dB | -0.03 dB (ff_hot) |
| Phase error, Q less I less 90 degrees (iq_conversion) | within 2 deg | -0.11 deg | 0.14 deg (ss_hot) |
| Image rejection from the imbalance (iq_conversion) | >= 30 dB | 54.3 dB | 54.3 dB (tt); 32.7 dB in 8 mismatch samples at tt |
| LO pulse width at the quad gates (iq_conversion) | 24 to 34 % | 33.0 % | 28.1 to 33.0 % |
| Overlap of consecutive pulses (iq_conversion) | 2 to 40 ps | 34.7 ps | 13.4 ps (ss_hot) to 34.9 ps (tt) |
| Held pulses outside the rails (lo_pulses) | 0 | 0 | 0 |
| DSB NF estimate of each branch (iq_noise) | <= 8 dB | 5.72 dB | 7.43 dB (ss_hot) |
| S11, 2.40 to 2.4835 GHz (iq_match) | <= -8 dB | -22.7 dB | -16.3 dB (ff_cold) |
| Input P1dB of each branch, low range, min gain (iq_compression) | >= -16 dBm | -12.9 dBm | -14.4 dBm (ss_cold) |
| Wake-up with the shared sequencer (iq_wake) | <= 200 ns | 132.1 ns | 132.1 ns (tt, ff_cold, ff_hot) |
| Supply current at max gain (iq_conversion) | <= 20 mA at tt | 17.3 mA | |
| node_a and node_b least over the LO cycle (iq_conversion) | >= 0.25 V | 0.53 V | 0.240 V (ss_hot), not met |

A fault that swaps lo_q_p and lo_q_n at the LO input is caught by the
phase row. `make iq-skew` runs the LO 2 degrees off quadrature at tt
(imbalance -0.36 dB, image rejection 33.6 dB), outside CI.

## Drawn core

layout/algmix_core.tcl draws algmix_core (CG, CS, the quad, the three MIMs
and the gate resistor) with the kit's own Magic device generators, taking
every size from the netlist that LVS reads, and `make layout` writes
build/layout/algmix_core.gds. The core is 118.5 x 70.3 um. The quad is one
row of eight units, D A B C C B A D with the right half mirrored, so both
LO phases, both switch pairs and both outputs share one centroid, with a
dummy at each end and one tap ring round the row. Every DC path is drawn
within 90% of the kit's current density at 105 C, as the script reads
it back from the drawn cell (`make current-table`), and the mix and lo
pairs run between vss lines. signoff/algmix_core.toml judges the core alone: zero
DRC errors in KLayout and in Magic's full rules, an LVS match, and its
own row (S11 of the extracted core with L_in, the bias cell and the
mixer load, at most -10 dB, -14.8 dB worst at ff_cold in `signoff run
signoff/algmix_core.toml`). `make layout-plot` draws the picture below.

![algmix_core layout](doc/algmix_core_layout.png)

## Use

The project needs the tools below on the machine. `signoff` judges the
project, and only its last line SIGNOFF PASS is signed off. While rows or
parts stand in signoff/pending its verdict is SIGNOFF OPEN.

| Tool | Used for |
|---|---|
| `signoff` | the sign-off command, installed and tested on this machine type |
| ngspice with XSPICE and d_cosim | every bench |
| xschem | netlists of the leaf cells |
| Magic | the core's layout script, and extraction in signoff |
| Netgen | LVS in signoff |
| KLayout, with its Python module | DRC in signoff, the layout picture |
| Icarus Verilog | the sequencer in the benches and its testbench |
| OpenVAF | the Verilog-A model |
| Yosys, OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME` | the sequencer's flow |
| the SKY130 kit under `PDK_ROOT` | models, cells, generators and rule decks |
| Python 3 with the packages in requirements.txt | measurements, model fit, plots |

Two commands do all the set-up on a fresh machine and run the work:

```
make main     # whole circuit at the typical corner, prints the results table
bash .ci/run  # installs what it uses, then the test target: build, pytest, signoff run
```

`make main` runs its five benches side by side (`signoff sim` with -j 5).
On this machine's 8 cores it took 173 s, set by the wake bench. `make test` is the test command that CI runs: it netlists the
xschem cells, draws the core, compiles the sequencer and the model, runs
the measurement tests and runs `signoff run` on every configuration in
signoff/, printing the time of each configuration and signoff's own time
for each check. `bash .ci/run` took 26 min 15 s on 8 cores in a fresh
clone with an empty HOME (775 s of it for signoff/algmix.toml and 730 s
for signoff/algmix_iq.toml), and its ngspice runs that print their
elapsed time summed 7,649 s. `make
plots` runs the datasheet curves and `make crossings` each block's
shortest bench at the crossings of the operating range, with algmix_iq's
conversion bench, both outside CI.
`make rc` runs the noise, conversion and match benches with the core
extracted with wire resistance and prints the resistance of each of the
core's paths, `make current-table` the core's current table at ff_hot,
`make twotone` a two-tone run on
transistors, and `make swing` the output compression at maximum gain,
all outside CI. `make gatelevel` runs
the routed sequencer at transistor level in the wake bench at ss_cold,
also outside CI. `signoff sim signoff/algmix.toml BENCH --corner tt` runs
one bench at one corner while designing.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells: algmix_core, mixer_load, vga, lo_buffer, bias, and algmix_iq_core, iq_load, lo_quad of the quadrature version |
| layout/ | the Magic Tcl script that draws algmix_core |
| spice/ | upper levels: algmix_analog (leaves, L_in, wire loads), algmix (kit buffers, clock gate and sequencer), their quadrature counterparts algmix_iq_analog and algmix_iq, and sequencer_rtl (the RTL through d_cosim) |
| rtl/ | the sequencer in SystemVerilog |
| tb/ | the sequencer's testbench, reference model and reset test, and their runner |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints and runner |
| gatelevel/ | configuration of the transistor-level run of the routed sequencer |
| model/ | the Verilog-A model of the macro |
| benches/ | ngspice decks, one for each bench |
| measure/ | measurements that a deck cannot make itself and the model fit, with tests in tests/ |
| signoff/ | configurations (whole circuit, drawn core, quadrature version), the locked limits and the pending list |
| crossings/ | the crossing corners and a configuration of each macro at them, for `make crossings` |
| rc/ | configuration with the core extracted with wire resistance, for `make rc` |
| doc/ | datasheet, design review, design notes, plots and their generator |

## Status

Every block is built and every row of the specification and of the project
is met at every corner with the core extracted. The NF estimate at ss_hot
is 7.34 dB with the core extracted, 7.61 dB with wire resistance as well
and at most 7.42 dB in the eight mismatch samples. algmix_iq meets every
row on the schematic except the node headroom at ss_hot (0.240 V against
0.25 V), its first wake from cold at ss_cold ends below the settled gain,
and its core is not drawn. signoff/pending lists what is still open.

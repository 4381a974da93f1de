* ======================================================================
* sequencer_rtl.spice: sequencer RTL in Icarus through d_cosim
* ======================================================================

* The bridges only cross into the event domain, and the kit buffers
* around the instance give the real edges.

.subckt sequencer clk rst_n en fc ready vdd vss

aseq_in     [clk rst_n en] [seq_clk seq_rst seq_en] seq_in
aseq        [seq_clk seq_rst seq_en] [seq_fc seq_ready] null seq_rtl
aseq_out    [seq_fc seq_ready] [fc ready] seq_out

.model seq_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1p
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.ends sequencer

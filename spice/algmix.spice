* ======================================================================
* algmix.spice: macro top with sequencer and kit-cell buffers
* ======================================================================

.include algmix_analog.spice

.subckt algmix vdd vss rf_in lo_in_p lo_in_n lo_hold lo_state vctl range iref en clk rst_n if_p if_n ready

* ----------------------------------------------------------------------
* Digital input buffers
* ----------------------------------------------------------------------

xbuf_en     en        vss vss vdd vdd en_i      sky130_fd_sc_hd__buf_2
xbuf_clk    clk       vss vss vdd vdd clk_i     sky130_fd_sc_hd__clkbuf_2
xbuf_rst    rst_n     vss vss vdd vdd rst_i     sky130_fd_sc_hd__buf_2
xbuf_hold   lo_hold   vss vss vdd vdd hold_i    sky130_fd_sc_hd__buf_2
xbuf_state  lo_state  vss vss vdd vdd state_i   sky130_fd_sc_hd__buf_2
xbuf_range  range     vss vss vdd vdd range_i   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------
* The clock stops with en low. The RTL runs in Icarus; the bridges only
* cross into the event domain, and kit buffers give the real edges.

xgate       clk_i en_i vss vss vdd vdd clk_gated sky130_fd_sc_hd__dlclkp_1

aseq_in     [clk_gated rst_i en_i] [seq_clk seq_rst seq_en] seq_in
aseq        [seq_clk seq_rst seq_en] [seq_fc seq_ready] null seq_rtl
aseq_out    [seq_fc seq_ready] [fc_raw ready_raw] seq_out

.model seq_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1p
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

xbuf_fc     fc_raw    vss vss vdd vdd fc_i      sky130_fd_sc_hd__buf_2
xbuf_ready  ready_raw vss vss vdd vdd ready     sky130_fd_sc_hd__buf_4

* ----------------------------------------------------------------------
* Analog
* ----------------------------------------------------------------------

xana vdd vss rf_in lo_in_p lo_in_n hold_i state_i vctl range_i iref en_i fc_i if_p if_n algmix_analog

.ends algmix

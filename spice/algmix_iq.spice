* ======================================================================
* algmix_iq.spice: quadrature macro top, sequencer and buffers
* ======================================================================

.include algmix_iq_analog.spice

.subckt algmix_iq vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n lo_hold lo_state1 lo_state0 vctl range iref
+ en clk rst_n if_i_p if_i_n if_q_p if_q_n ready

* ----------------------------------------------------------------------
* Digital input buffers
* ----------------------------------------------------------------------

xbuf_en     en        vss vss vdd vdd en_i      sky130_fd_sc_hd__buf_2
xbuf_clk    clk       vss vss vdd vdd clk_i     sky130_fd_sc_hd__clkbuf_2
xbuf_rst    rst_n     vss vss vdd vdd rst_i     sky130_fd_sc_hd__buf_2
xbuf_hold   lo_hold   vss vss vdd vdd hold_i    sky130_fd_sc_hd__buf_2
xbuf_state1 lo_state1 vss vss vdd vdd state1_i  sky130_fd_sc_hd__buf_2
xbuf_state0 lo_state0 vss vss vdd vdd state0_i  sky130_fd_sc_hd__buf_2
xbuf_range  range     vss vss vdd vdd range_i   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------
* The clock stops with en low. The bench includes the sequencer itself,
* as RTL in Icarus (sequencer_rtl.spice) or as the routed netlist.

xgate       clk_i en_i vss vss vdd vdd clk_gated sky130_fd_sc_hd__dlclkp_1
xseq        clk_gated rst_i en_i fc_raw ready_raw vdd vss sequencer

xbuf_fc     fc_raw    vss vss vdd vdd fc_i      sky130_fd_sc_hd__buf_2
xbuf_ready  ready_raw vss vss vdd vdd ready     sky130_fd_sc_hd__buf_4

* ----------------------------------------------------------------------
* Analog
* ----------------------------------------------------------------------

xana vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n hold_i state1_i state0_i vctl range_i iref en_i fc_i
+ if_i_p if_i_n if_q_p if_q_n algmix_iq_analog

.ends algmix_iq

* ==============================================================================
* sequencer.inc      Readout sequencer in Icarus, driving the control nodes
* ==============================================================================

* ngspice drops trtol to 1 when XSPICE devices are present, which costs about
* five times the timepoints here. The analog parts keep the default of 7.
.option xtrtol=7

* 20 MHz bench clock, made in the digital domain: an analog clock source
* puts four breakpoints in every period and doubles the run time
Vosc osc 0 1
Aosc osc d_clk clock_model
.model clock_model d_osc(cntl_array=[0 2] freq_array=[20e6 20e6] duty_cycle=0.5
+ init_phase=180 rise_delay=1n fall_delay=1n)

* reset, released once the supplies are up
Vrstn rstn_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {vdd})
Rrstn rstn_src rstn 100
Arstn [rstn] [d_rstn] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

* the module maps vectors most significant bit first
Aseq [d_rstn d_clk] [d_done d_ps1 d_ps0 d_pr1 d_pr0 d_paz1 d_paz0 d_sk1 d_sk0 d_sc1 d_sc0 d_sp1 d_sp0 d_sg1 d_sg0 d_tx14 d_tx13 d_tx12 d_tx11 d_tx04 d_tx03 d_tx02 d_tx01 d_rst1 d_rst0 d_footb1 d_footb0 d_foot1 d_foot0 d_colsel1 d_colsel0] seq_model
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/safrix_sequencer_cosim.vvp"]

* output drivers of the sequencer: 2 ns edges, 1 kohm
Aout [d_colsel0 d_colsel1 d_foot0 d_foot1 d_footb0 d_footb1 d_rst0 d_rst1 d_tx01 d_tx02 d_tx03 d_tx04 d_tx11 d_tx12 d_tx13 d_tx14 d_sg0 d_sg1 d_sp0 d_sp1 d_sc0 d_sc1 d_sk0 d_sk1 d_paz0 d_paz1 d_pr0 d_pr1 d_ps0 d_ps1 d_done]
+ [a_colsel0 a_colsel1 a_foot0 a_foot1 a_footb0 a_footb1 a_rst0 a_rst1 a_tx01 a_tx02 a_tx03 a_tx04 a_tx11 a_tx12 a_tx13 a_tx14 a_sg0 a_sg1 a_sp0 a_sp1 a_sc0 a_sc1 a_sk0 a_sk1 a_paz0 a_paz1 a_pr0 a_pr1 a_ps0 a_ps1 a_done] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
Rout_colsel0 a_colsel0 colsel0 1k
Rout_colsel1 a_colsel1 colsel1 1k
Rout_foot0 a_foot0 foot0 1k
Rout_foot1 a_foot1 foot1 1k
Rout_footb0 a_footb0 footb0 1k
Rout_footb1 a_footb1 footb1 1k
Rout_rst0 a_rst0 rst0 1k
Rout_rst1 a_rst1 rst1 1k
Rout_tx01 a_tx01 tx01 1k
Rout_tx02 a_tx02 tx02 1k
Rout_tx03 a_tx03 tx03 1k
Rout_tx04 a_tx04 tx04 1k
Rout_tx11 a_tx11 tx11 1k
Rout_tx12 a_tx12 tx12 1k
Rout_tx13 a_tx13 tx13 1k
Rout_tx14 a_tx14 tx14 1k
Rout_sg0 a_sg0 sg0 1k
Rout_sg1 a_sg1 sg1 1k
Rout_sp0 a_sp0 sp0 1k
Rout_sp1 a_sp1 sp1 1k
Rout_sc0 a_sc0 sc0 1k
Rout_sc1 a_sc1 sc1 1k
Rout_sk0 a_sk0 sk0 1k
Rout_sk1 a_sk1 sk1 1k
Rout_paz0 a_paz0 paz0 1k
Rout_paz1 a_paz1 paz1 1k
Rout_pr0 a_pr0 pr0 1k
Rout_pr1 a_pr1 pr1 1k
Rout_ps0 a_ps0 ps0 1k
Rout_ps1 a_ps1 ps1 1k
Rout_done a_done done 1k

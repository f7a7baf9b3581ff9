* ==============================================================================
* rowdrive.inc      Read pairs on row 0, column 0, from bench sources
* ==============================================================================

* A period P holds a reset read and, H later, a signal read of pixel (0, 0).
* The decks set H, P and lead, and the reset level on vrh_src. Edges are 2 ns
* and every control reaches the slice through 1 kohm, as from the sequencer.
* The sample windows follow the sequencer: the plate is connected 100 ns after
* the precharge release and the sample is taken 650 ns after it.

* Benches that write FD through M0 reset it again before the signal read
* (rereset). A dark read in the sequencer's order instead pulses TX1 between
* the two reads and resets the photodiode with RST and TX1 after the signal
* read (transfer). A deck sets these after including this file.
.param rereset=1 transfer=0

* row 0: reset, ground, precharge, conveyor, samples, transfer
Vrst0 rst0_src 0 pwl(0 0 {50n} 0 {50n+2n} {vdd} {250n} {vdd} {250n+2n} 0 {H+50n} 0 {H+50n+2n} {rereset*vdd} {H+250n} {rereset*vdd} {H+250n+2n} 0 {P-300n} 0 {P-300n+2n} {transfer*vdd} {P-100n} {transfer*vdd} {P-100n+2n} 0 {P} 0) td={lead} r=0
Vsg0  sg0_src  0 pwl(0 {vdd} {300n} {vdd} {300n+2n} 0 {1200n} 0 {1200n+2n} {vdd} {H+300n} {vdd} {H+300n+2n} 0 {H+1200n} 0 {H+1200n+2n} {vdd} {P} {vdd}) td={lead} r=0
Vsp0  sp0_src  0 pwl(0 0 {350n} 0 {350n+2n} {vdd} {450n} {vdd} {450n+2n} 0 {H+350n} 0 {H+350n+2n} {vdd} {H+450n} {vdd} {H+450n+2n} 0 {P} 0) td={lead} r=0
Vsc0  sc0_src  0 pwl(0 0 {400n} 0 {400n+2n} {vdd} {1150n} {vdd} {1150n+2n} 0 {H+400n} 0 {H+400n+2n} {vdd} {H+1150n} {vdd} {H+1150n+2n} 0 {P} 0) td={lead} r=0
Vpr0  pr0_src  0 pwl(0 0 {550n} 0 {550n+2n} {vdd} {1100n} {vdd} {1100n+2n} 0 {P} 0) td={lead} r=0
Vps0  ps0_src  0 pwl(0 0 {H+550n} 0 {H+550n+2n} {vdd} {H+1100n} {vdd} {H+1100n+2n} 0 {P} 0) td={lead} r=0
Vtx01 tx01_src 0 pwl(0 0 {1250n} 0 {1250n+2n} {transfer*vdd} {1550n} {transfer*vdd} {1550n+2n} 0 {P-300n} 0 {P-300n+2n} {transfer*vdd} {P-100n} {transfer*vdd} {P-100n+2n} 0 {P} 0) td={lead} r=0
Vpaz0 paz0_src 0 pwl(0 {vdd} {H+450n} {vdd} {H+450n+2n} 0 {P-50n} 0 {P-50n+2n} {vdd} {P} {vdd}) td={lead} r=0

* held levels: column 0 selected, row 1 on ground
Vhigh high_src 0 pwl(0 0 0.5u {vdd})
Rd_rst0 rst0_src rst0 1k
Rd_sg0 sg0_src sg0 1k
Rd_sp0 sp0_src sp0 1k
Rd_sc0 sc0_src sc0 1k
Rd_pr0 pr0_src pr0 1k
Rd_ps0 ps0_src ps0 1k
Rd_paz0 paz0_src paz0 1k
Rd_tx01 tx01_src tx01 1k
Rd_colsel0 high_src colsel0 1k
Rd_foot0 high_src foot0 1k
Rd_footb1 high_src footb1 1k
Rd_sg1 high_src sg1 1k
Rd_paz1 high_src paz1 1k
Rd_colsel1 0 colsel1 1k
Rd_foot1 0 foot1 1k
Rd_footb0 0 footb0 1k
Rd_rst1 0 rst1 1k
Rd_sp1 0 sp1 1k
Rd_sc1 0 sc1 1k
Rd_sk0 0 sk0 1k
Rd_sk1 0 sk1 1k
Rd_pr1 0 pr1 1k
Rd_ps1 0 ps1 1k
Rd_tx02 0 tx02 1k
Rd_tx03 0 tx03 1k
Rd_tx04 0 tx04 1k
Rd_tx11 0 tx11 1k
Rd_tx12 0 tx12 1k
Rd_tx13 0 tx13 1k
Rd_tx14 0 tx14 1k

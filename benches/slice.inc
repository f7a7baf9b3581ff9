* ==============================================================================
* slice.inc      Slice with its supplies, references and output loads
* ==============================================================================

* The deck sets tone (volts of 1 MHz on the supplies) and precharge (the row
* precharge level, 0.4 V), and drives vrh_src. A deck may push a current into
* pre_trim to move the precharge by 1 mV a mA.

* supplies, ramped from zero, or held at their levels from time zero when the
* deck sets settled=1 and starts from the operating point
.param settled=0
Vdd   vdd  0 dc {vdd}  pwl(0 {settled*vdd} 0.5u {vdd})
Vddh  vddh_src 0 dc {vddh} pwl(0 {settled*vddh} 0.5u {vddh})

* supply tone
* The tone reaches each 1.8 V group pin and VDDH through its own series source.
* A deck sets the weights after including this file (the last .param wins):
* on_vdd and on_vddh pick the supply, the on_ group weights split the 1.8 V
* pins, and sign flips the tone between two runs.
.param sign=1 on_vdd=1 on_vddh=0
.param on_drivers=1 on_dds=1 on_shifters=1 on_mux=1 on_gate=1
Vsine sine 0 dc 0 sin(0 1 1meg)
Rsine sine 0 1k
Edrivers  vddb vdd  sine 0 {sign*tone*on_vdd*on_drivers}
Edds      vdds vdd  sine 0 {sign*tone*on_vdd*on_dds}
Eshifters vddl vdd  sine 0 {sign*tone*on_vdd*on_shifters}
Emux      vddm vdd  sine 0 {sign*tone*on_vdd*on_mux}
Egate     vddg vdd  sine 0 {sign*tone*on_vdd*on_gate}
Etoneh    vddh vddh_src sine 0 {sign*tone*on_vddh}

* references through their source impedances, ramped with the supplies
Rvrh  vrh_src  vrh 200
Vvreg vreg_src 0 dc 1.2 pwl(0 {settled*1.2} 0.5u 1.2)
Rvreg vreg_src vreg 1k
Vvcx  vcx_src  0 dc 0.4 pwl(0 {settled*0.4} 0.5u 0.4)
Rvcx  vcx_src  vcx 1k
Vvcs  vcs_src  0 dc 0.4 pwl(0 {settled*0.4} 0.5u 0.4)
Rvcs  vcs_src  vcs 100
Vpre  pre_src  pre_trim dc {precharge} pwl(0 {settled*precharge} 0.5u {precharge})
Rpre  pre_src  pre 200
Rtrim pre_trim 0 1
Vcal  cal_src  0 dc 0.4 pwl(0 {settled*0.4} 0.5u 0.4)
Rcal  cal_src  cal 1k
Vvcm  vcm_src  0 dc 0.9 pwl(0 {settled*0.9} 0.5u 0.9)
Rvcm  vcm_src  vcm 1k
Vvref vref_src 0 dc 0.5 pwl(0 {settled*0.5} 0.5u 0.5)
Rvref vref_src vref 1k

* bias currents
Ibc0 vdd ibc0 dc 3u pwl(0 {settled*3u} 0.5u 3u)
Ibc1 vdd ibc1 dc 3u pwl(0 {settled*3u} 0.5u 3u)
Ibd0 vdd ibd0 dc 10u pwl(0 {settled*10u} 0.5u 10u)
Ibd1 vdd ibd1 dc 10u pwl(0 {settled*10u} 0.5u 10u)

* slice
Xslice vddb vdds vddl vddm vddg vddh 0 vreg vrh vcx vcs pre cal vcm vref ibc0 ibc1 ibd0 ibd1
+ colsel0 colsel1 foot0 foot1 footb0 footb1 rst0 rst1 tx01 tx02 tx03 tx04 tx11 tx12 tx13 tx14
+ sg0 sg1 sp0 sp1 sc0 sc1 sk0 sk1 paz0 paz1 pr0 pr1 ps0 ps1
+ pd001 pd002 pd003 pd004 pd011 pd012 pd013 pd014 pd101 pd102 pd103 pd104 pd111 pd112 pd113 pd114
+ outp0 outn0 outp1 outn1 vdrv safrix_slice

* the array's other 48 rows
* Every row's RST pulses together, so their drivers and lines load the slice's
* driver rail. They belong to the rest of the array, so each of their supplies
* passes a meter and the slice's power leaves them out.
Vrows_drv vdrv vdrv_rows 0
Vrows_vdd vddb vddb_rows 0
Xrows rst0 vddb_rows vdrv_rows 0 safrix_rstload

* next stage: the column ADC's sampling capacitors
Cop0 outp0 0 0.5p
Con0 outn0 0 0.5p
Cop1 outp1 0 0.5p
Con1 outn1 0 0.5p

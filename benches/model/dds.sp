* dds.sp      DDS stage driven by the Z current

* ==============================================================================
* dds.sp      DDS stage driven by the Z current
* ==============================================================================

* current.inc holds Iin, the Z current: a staircase for the replica law, then
* read pairs, each a reset and a signal current inside its CONV window with
* only the standing error between. The sample windows follow the sequencer.
.include $ROOT/cells/safrix_dds.spice
Xdds in xs outp outn vcm vcx vref ibias paz pr ps vdd vddh 0 safrix_dds
.include current.inc

* supplies and references, ramped; the Z current has its own supply
Vdd   vdd   0 dc {vdd} pwl(0 0 0.5u {vdd})
Vzs   zsup  0 dc {vdd}
Vddh  vddh  0 dc {vddh} pwl(0 0 0.5u {vddh})
Vxs   xs_src   0 dc {vxs} pwl(0 0 0.5u {vxs})
Rxs   xs_src   xs 100
Vvcx  vcx_src  0 dc 0.4 pwl(0 0 0.5u 0.4)
Rvcx  vcx_src  vcx 1k
Vvcm  vcm_src  0 dc 0.9 pwl(0 0 0.5u 0.9)
Rvcm  vcm_src  vcm 1k
Vvref vref_src 0 dc 0.5 pwl(0 0 0.5u 0.5)
Rvref vref_src vref 1k
Ibias vdd ibias dc 10u pwl(0 0 0.5u 10u)

* sample controls, one period P from lead on, through 1 kohm
Vpr  pr_src  0 pwl(0 0 {550n} 0 {550n+2n} {vdd} {1100n} {vdd} {1100n+2n} 0 {P} 0) td={lead} r=0
Vps  ps_src  0 pwl(0 0 {H+550n} 0 {H+550n+2n} {vdd} {H+1100n} {vdd} {H+1100n+2n} 0 {P} 0) td={lead} r=0
Vpaz paz_src 0 pwl(0 {vdd} {H+450n} {vdd} {H+450n+2n} 0 {P-50n} 0 {P-50n+2n} {vdd} {P} {vdd}) td={lead} r=0
Rpr  pr_src  pr 1k
Rps  ps_src  ps 1k
Rpaz paz_src paz 1k

* next stage
Cop outp 0 0.5p
Con outn 0 0.5p

.tran 1n {stop} uic

.control
set num_threads=1
set wr_singlescale
run
wrdata dds.txt v(xdds.g) v(outp)-v(outn) v(in) i(Vdd) i(Vddh)
.endc

.end

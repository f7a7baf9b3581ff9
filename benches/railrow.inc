* ==============================================================================
* railrow.inc      Reading row on the conveyor rail
* ==============================================================================

* Mux, conveyor, bus and bias of one row, its gate buffers on VDD and the
* conveyor on OUTV. The deck sets tbias, when the bias current ramps up.
.subckt readrow OUTV VDD SCS SPS YS PRES VCS ZREF BUS1
Rcx    YS     y      1k
Rpre   PRES   pre    500
Iref   bref   0      dc 3u pwl(0 0 {tbias} 0 {tbias+0.5u} 3u)
XMBR   bref   bref   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBO   ibias  bref   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rsc    SCS    sc_in  1k
Xbsc   sc_in  sc     VDD  0    safrix_buffer
Rsp    SPS    sp_in  1k
Xbsp   sp_in  sp     VDD  0    safrix_buffer
Roff   0      off    1k
Xmux   bus0   x      xs   pre  VCS  off  sp  sc  off  VDD  0  safrix_rowmux
Xconv  x      xs     y    z    ibias  OUTV  0  safrix_conveyor
Rzq    z      ZREF   100
Xbus   BUS1   bus0   VCS  0    safrix_rowload
.ends readrow

conveyor_settle: Z current settling from precharge to conveyor
* ==============================================================================
* conveyor_settle.sp      Row handover transient, supply ramp included
* ==============================================================================

* The supplies ramp first, so the run also shows start-up and the wait
* state (CONV open, XS on X, no input current). CONV closes at 3.00 us and
* PRE opens one 50 ns tick later.

.param ibias_ref = 3u
.param tconv     = 3u
.param tpre      = 3.05u

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd      vdd     0       pwl(0 0 1u {vdd})
Vcx      vcx_src 0       0.4
Rcx      vcx_src y       1k
Vpre     pre_src 0       0.4
Rpre     pre_src pre     500
Vcs      vcs     0       0.4

Iref     bref    0       {ibias_ref}
XMBR     bref    bref    vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBO     ibias   bref    vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* row mux gates, 2 ns edges through 1 kohm
Vsc      sc_src  0       pwl(0 0 {tconv} 0 {tconv+2n} {vdd})
Rsc      sc_src  sc      1k
Vscb     scb_src 0       pwl(0 0 1u {vdd} {tconv} {vdd} {tconv+2n} 0)
Rscb     scb_src scb     1k
Vsp      sp_src  0       pwl(0 0 1u {vdd} {tpre} {vdd} {tpre+2n} 0)
Rsp      sp_src  sp      1k

* ------------------------------------------------------------------------------
* Conveyor, Z into the held replica drain
* ------------------------------------------------------------------------------
XDUT     x  xs  y  z  ibias  vdd  0  safrix_conveyor
Vzm      z       zq      0
Rzq      zq      zref    100
Vzref    zref    0       0.4

* ------------------------------------------------------------------------------
* Row mux and row bus
* ------------------------------------------------------------------------------
XMSW     x       sc      bus0  0  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR     pre     sp      bus0  0  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSR     xs      sc      bus0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSX     xs      scb     x     0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cb0      bus0    0       0.3p
Rbus     bus0    bus1    550
Cb1      bus1    0       0.3p
XM5L     bus1    0       vcs  0  sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=254
Vfd      fd      0       0.7
XM5      bus1    fd      m5s  0  sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=2
Rm5s     m5s     0       400

.control
set num_threads=1
set settle_worst = 0
foreach fdv 0.7 1.7
  alter Vfd dc = $fdv
  tran 0.2n 3.8u 0 1n
  meas tran x_wait find v(x) at=2.95u
  meas tran iz_wait find i(Vzm) at=2.95u
  meas tran xs_wait find v(xs) at=2.95u
  meas tran g_wait find v(xdut.gate) at=2.95u
  meas tran bus_wait find v(bus0) at=2.95u
  meas tran iz_final avg i(Vzm) from=3.70u to=3.80u
  let iz_err = abs(i(Vzm)-iz_final)/abs(iz_final)
  meas tran t_settled when iz_err=0.005 cross=last
  let settle_pre = (t_settled-3.05e-6)*1e9
  let settle_conv = (t_settled-3e-6)*1e9
  let iz_final_ua = iz_final*1e6
  let x_wait_mv = (x_wait-0.4)*1e3
  let iz_wait_na = iz_wait*1e9
  echo "settle_point fd = $fdv iz_ua = $&iz_final_ua from_conv_ns = $&settle_conv from_pre_ns = $&settle_pre x_wait_mv = $&x_wait_mv iz_wait_na = $&iz_wait_na"
  if settle_conv > $settle_worst
    set settle_worst = "$&settle_conv"
  end
end
let conveyor_settle_ns = $settle_worst
echo "conveyor_settle_ns = $&conveyor_settle_ns"
.endc
.end

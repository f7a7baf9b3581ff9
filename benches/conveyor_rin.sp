conveyor_rin: row conveyor input resistance, offset, gain and supply rejection
* ==============================================================================
* conveyor_rin.sp      Conveyor on a loaded row bus, DC and AC
* ==============================================================================

* The regulated node is the bus side of the CONV switch (bus0), which XS
* senses through the changeover switch, so the offset, the input resistance
* and the ripple are all read there. Supply ripple is read at 5 uA and with
* FD at its dark level.

.include $ROOT/cells/safrix_buffer.spice
.include $ROOT/cells/safrix_rowload.spice

.param ibias_ref = 3u

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd      vdd     0       dc {vdd} ac 0
Vddm     vdd     vddc    0
Vcx      vcx_src 0       0.4
Rcx      vcx_src y       1k
Vcs      vcs     0       0.4

* bias current from a bench PMOS mirror
Iref     bref    0       {ibias_ref}
XMBR     bref    bref    vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBO     ibias   bref    vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Conveyor
* ------------------------------------------------------------------------------
XDUT     x  xs  y  z  ibias  vddc  0  safrix_conveyor

* Z into the replica drain, held near 0.4 V by the DDS amplifier
Vzm      z       zq      0
Rzq      zq      zref    100
Vzref    zref    0       0.4

* ------------------------------------------------------------------------------
* Row mux on the conveyor, row bus and read pixel
* ------------------------------------------------------------------------------
* SC comes from its own buffer on VDD, as in the slice, because the ripple on
* the switch gate reaches X through the channel charge.
Vxm      x       xm      0
Vsc      sc_src  0       {vdd}
Rsc      sc_src  sc_in   1k
Xbsc     sc_in   sc      vdd  0  safrix_buffer
Roff     0       off     1k
Xmux     bus0 xm xs vcs vcs off off sc off vdd 0 safrix_rowmux

Xbus     bus1    bus0    vcs  0  safrix_rowload
Vfd      fd      0       1.0
XM5      bus1    fd      m5s  0  sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=2
Rm5s     m5s     0       400
Irest    bus1    0       0

* probe current at the sensed node
Iinj     0       bus0    dc 0 ac 0

.control
set num_threads=1

* find FD for the target input current
dc Vfd 0.2 2.0 0.01
meas dc fd_at when i(Vxm)=5u cross=1
set fd_value = "$&fd_at"
alter Vfd dc = $fd_value

* operating point
op
let ix = i(Vxm)
let iz = i(Vzm)
let x_offset_mv = 1000*(v(bus0)-v(y))
let x_pin_mv = 1000*(v(x)-v(y))
let z_gain = iz/ix
let idd_ua = 1e6*(i(Vddm)+@Iref[dc])
let ix_ua = 1e6*ix
let iz_ua = 1e6*iz
echo "fd_v = $fd_value"
echo "ix_ua = $&ix_ua"
echo "iz_ua = $&iz_ua"
echo "x_offset_mv = $&x_offset_mv"
echo "x_pin_mv = $&x_pin_mv"
echo "z_gain = $&z_gain"
echo "idd_ua = $&idd_ua"

* incremental gain between 4 and 6 uA
dc Vfd 0.2 2.0 0.01
meas dc iz4 find i(Vzm) when i(Vxm)=4u cross=1
meas dc iz6 find i(Vzm) when i(Vxm)=6u cross=1
let z_gain_slope = (iz6-iz4)/2u
echo "z_gain_slope = $&z_gain_slope"

* input resistance at the sensed node
alter Iinj ac = 1
ac dec 5 10 1e8
let zin = abs(v(bus0))
meas ac rin_ohm find zin at=1k

* supply rejection at 5 uA
alter Iinj ac = 0
alter Vdd ac = 1
ac dec 10 1e4 1e8
let ripple_x = abs(v(bus0))
meas ac x_ripple_1m find ripple_x at=1e6
let x_psrr_db = -20*log10(x_ripple_1m)
echo "x_psrr_db = $&x_psrr_db"
let ripple_z = abs(i(Vzm))
meas ac z_ripple_1m find ripple_z at=1e6
let z_ripple_na_per_mv = z_ripple_1m*1e6
echo "z_ripple_na_per_mv = $&z_ripple_na_per_mv"

* supply rejection with FD at its dark level, about 10 uA
alter Vfd dc = 1.6
op
let ix_dark_ua = 1e6*i(Vxm)
echo "ix_dark_ua = $&ix_dark_ua"
let rest16 = 16e-6 - i(Vxm)
set rest16 = "$&rest16"
ac dec 10 1e4 1e8
let ripple_x = abs(v(bus0))
meas ac x_ripple_dark_1m find ripple_x at=1e6
let x_psrr_dark_db = -20*log10(x_ripple_dark_1m)
echo "x_psrr_dark_db = $&x_psrr_dark_db"
let ripple_z = abs(i(Vzm))
meas ac z_ripple_dark_1m find ripple_z at=1e6
let z_ripple_dark_na_per_mv = z_ripple_dark_1m*1e6
echo "z_ripple_dark_na_per_mv = $&z_ripple_dark_na_per_mv"

* supply current at 16 uA input, the part above the pixel from a bench source
alter Vfd dc = 1.6
alter Irest dc = $rest16
op
let ix16_ua = 1e6*i(Vxm)
echo "ix16_ua = $&ix16_ua"
let idd16_ua = 1e6*(i(Vddm)+@Iref[dc])
echo "idd16_ua = $&idd16_ua"
.endc
.end

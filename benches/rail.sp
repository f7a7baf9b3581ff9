rail: conveyor supply rail level, rejection, loop and read step
* ==============================================================================
* rail.sp      Conveyor rail under two reading rows
* ==============================================================================

* Two rows draw on the rail (OUT). A second pair of rows runs on an ideal
* supply that tracks OUT until 50 ns before the read and then holds, so the
* difference of the two bus nodes is the part of the X excursion that the
* rail step causes (x_step_mv).

.param tsw  = 8u
.param tpre = {tsw + 50n}
.param ipix = 20u
.param level = 1.2
.param tbias = 0

.include $ROOT/benches/railrow.inc

* ------------------------------------------------------------------------------
* Supplies, references and controls
* ------------------------------------------------------------------------------
Vdd    vdd     0       dc {vdd}  ac 0 pwl(0 0 0.5u {vdd})
Vddh   vddh    0       dc {vddh} ac 0 pwl(0 0 0.5u {vddh})
Vrr    rr_src  0       dc {level} ac 0 pwl(0 0 0.5u {level})
Rrr    rr_src  ref     1k
Vcx    ys      0       0.4
Vpre   pres    0       0.4
Vcs    vcs     0       0.4
Vzref  zref    0       0.4

* read state for op and ac; wait state until tsw in the transient
Vsc    scs     0       dc {vdd} pwl(0 0 {tsw} 0 {tsw+2n} {vdd})
Vsp    sps     0       dc 0     pwl(0 0 0.5u {vdd} {tpre} {vdd} {tpre+2n} 0)

* ------------------------------------------------------------------------------
* Rail and its rows
* ------------------------------------------------------------------------------
XDUT   out  ref  vddh  0  safrix_rail
Vom    out     outl    0
Xrow0  outl vdd scs sps ys pres vcs zref bus1_0  readrow
Xrow1  outl vdd scs sps ys pres vcs zref bus1_1  readrow
Ipix0  bus1_0  0       dc 0 pwl(0 0 0.5u {ipix})
Ipix1  bus1_1  0       dc 0 pwl(0 0 0.5u {ipix})

* ------------------------------------------------------------------------------
* Reference rows on a held copy of OUT
* ------------------------------------------------------------------------------
Ebuf   outb    0       out  0  1
Shold  outb    hold    hctl 0  hold_switch
.model hold_switch sw vt=0.9 vh=0.1 ron=1k roff=1e15
Vhctl  hctl    0       pwl(0 1.8 {tsw-50n} 1.8 {tsw-49n} 0)
Chold  hold    0       10p
Efix   vfix    0       hold 0  1
Xfix0  vfix vdd scs sps ys pres vcs zref fbus1_0  readrow
Xfix1  vfix vdd scs sps ys pres vcs zref fbus1_1  readrow
Ifix0  fbus1_0 0       dc 0 pwl(0 0 0.5u {ipix})
Ifix1  fbus1_1 0       dc 0 pwl(0 0 0.5u {ipix})

.control
set num_threads=1
save out vddh ref i(Vddh) i(Vom) xdut.fb xdut.gate xrow0.bus0 xrow1.bus0 xfix0.bus0 xfix1.bus0

* ------------------------------------------------------------------------------
* Level, quiescent current and read step
* ------------------------------------------------------------------------------
tran 0.5n 10u 0 2n uic
meas tran rail_v avg v(out) from=7.7u to=7.99u
meas tran gate_wait avg v(xdut.gate) from=7.7u to=7.99u
meas tran vddh_level avg v(vddh) from=7.7u to=7.99u
meas tran i_high avg i(Vddh) from=7.7u to=7.99u
meas tran i_load avg i(Vom) from=7.7u to=7.99u
let rail_iq_ua = -1e6*(i_high + i_load)
let rail_load_ua = 1e6*i_load
meas tran rail_read_v avg v(out) from=9.9u to=10u
meas tran i_read avg i(Vom) from=9.9u to=10u
let rail_read_load_ua = 1e6*i_read
meas tran gate_read avg v(xdut.gate) from=9.9u to=10u
let rail_gate_room_v = vddh_level - max(gate_wait, gate_read)
let rail_dev = abs(v(out) - rail_v)
meas tran rail_step max rail_dev from=8u to=10u
let rail_step_mv = 1e3*rail_step

* X is the bus side of the CONV switch. x_step_mv is its largest departure
* from the row on the held supply; x_settle_ns is the time from the SC edge
* until it stays within 0.5 mV of its final value.
let x_dev0 = abs(v(xrow0.bus0) - v(xfix0.bus0))
let x_dev1 = abs(v(xrow1.bus0) - v(xfix1.bus0))
meas tran x_step0 max x_dev0 from=7.95u to=10u
meas tran x_step1 max x_dev1 from=7.95u to=10u
let x_step_mv = 1e3*max(x_step0, x_step1)
meas tran x_final avg v(xrow0.bus0) from=9.9u to=10u
let x_miss = abs(v(xrow0.bus0) - x_final)
meas tran t_x when x_miss=0.5m cross=LAST
let x_settle_ns = 1e9*(t_x - 8u)
meas tran xf_final avg v(xfix0.bus0) from=9.9u to=10u
let xf_miss = abs(v(xfix0.bus0) - xf_final)
meas tran t_xf when xf_miss=0.5m cross=LAST
let x_settle_held_ns = 1e9*(t_xf - 8u)
echo "rail_v = $&rail_v"
echo "rail_read_v = $&rail_read_v"
echo "rail_iq_ua = $&rail_iq_ua"
echo "rail_load_ua = $&rail_load_ua"
echo "rail_read_load_ua = $&rail_read_load_ua"
echo "rail_gate_room_v = $&rail_gate_room_v"
echo "rail_step_mv = $&rail_step_mv"
echo "x_step_mv = $&x_step_mv"
echo "x_settle_ns = $&x_settle_ns"
echo "x_settle_held_ns = $&x_settle_held_ns"

* ------------------------------------------------------------------------------
* Loop gain and rejection at 0, 24 and 48 uA of input current
* ------------------------------------------------------------------------------
* With the tone on REF, T = fb/(REF - fb), because REF and fb enter the pair
* on opposite sides and the divider closes the loop.
set pm_worst = 180
set psrr_worst = 200
foreach ipoint 0 12u 24u
  alter Ipix0 dc = $ipoint
  alter Ipix1 dc = $ipoint
  alter Vrr ac = 1
  alter Vddh ac = 0
  ac dec 20 1e3 1e9
  let loop = v(xdut.fb)/(v(ref) - v(xdut.fb))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac f_unity when loop_db=0 cross=1
  meas ac ph_unity find loop_deg at=f_unity
  meas ac dc_gain find loop_db at=1e3
  let pm = 180 + ph_unity
  let f_unity_mhz = f_unity/1e6
  set pm_point = "$&pm"
  echo "rail_loop ipix = $ipoint loop_db = $&dc_gain f_unity_mhz = $&f_unity_mhz pm = $&pm"

  alter Vrr ac = 0
  alter Vddh ac = 1
  ac dec 20 1e3 1e9
  let ripple_out = abs(v(out))
  let ripple_gate = abs(v(xdut.gate))
  meas ac ripple_1m find ripple_out at=1e6
  meas ac gate_1m find ripple_gate at=1e6
  let psrr = -20*log10(ripple_1m)
  let gate_db = -20*log10(gate_1m)
  echo "rail_ripple ipix = $ipoint vddh_db = $&psrr gate_db = $&gate_db"
  if $pm_point < $pm_worst
    set pm_worst = $pm_point
  end
  if psrr < $psrr_worst
    set psrr_worst = "$&psrr"
  end
end
echo "rail_pm_deg = $pm_worst"
echo "rail_vddh_db = $psrr_worst"
.endc
.end

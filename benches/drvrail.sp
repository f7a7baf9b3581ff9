drvrail: driver rail level, quiescent current, loop and VDDH rejection
* ==============================================================================
* drvrail.sp      Driver rail level, loop and rejection
* ==============================================================================

.param level = 1.2
.param iload = 0

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vddh   vddh    0       dc {vddh} ac 0 pwl(0 0 0.5u {vddh})
Vrr    rr_src  0       dc {level} ac 0 pwl(0 0 0.5u {level})
Rrr    rr_src  ref     1k

* ------------------------------------------------------------------------------
* Rail, idle drivers and a load for the heavy case
* ------------------------------------------------------------------------------
XDUT   out  ref  vddh  0  safrix_drvrail
Vom    out     outl    0
Iload  outl    0       dc {iload}

.control
set num_threads=1
option reltol=1e-4
save out vddh ref i(Vddh) i(Vom) xdut.fb xdut.gate xdut.amp xdut.refq

* ------------------------------------------------------------------------------
* Level and quiescent current
* ------------------------------------------------------------------------------
tran 1n 10u 0 10n uic
meas tran drvrail_v avg v(out) from=9u to=10u
meas tran gate_v avg v(xdut.gate) from=9u to=10u
meas tran vddh_level avg v(vddh) from=9u to=10u
meas tran i_high avg i(Vddh) from=9u to=10u
let drvrail_iq_ua = -1e6*i_high
let drvrail_gate_room_v = vddh_level - gate_v
echo "drvrail_v = $&drvrail_v"
echo "drvrail_iq_ua = $&drvrail_iq_ua"
echo "drvrail_gate_room_v = $&drvrail_gate_room_v"

* ------------------------------------------------------------------------------
* Loop gain and rejection, light and heavy load
* ------------------------------------------------------------------------------
* With the tone on REF, T = fb/(refq - fb), because refq and fb enter the pair
* on opposite sides and the divider closes the loop.
set pm_worst = 180
set psrr_worst = 200
foreach iload 0 50u 150u
  alter Iload dc = $iload
  alter Vrr ac = 1
  alter Vddh ac = 0
  ac dec 20 1e3 1e9
  let loop = v(xdut.fb)/(v(xdut.refq) - v(xdut.fb))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac f_unity when loop_db=0 cross=1
  meas ac ph_unity find loop_deg at=f_unity
  meas ac dc_gain find loop_db at=1e3
  let pm = 180 + ph_unity
  let f_unity_mhz = f_unity/1e6
  set pm_point = "$&pm"
  echo "drvrail_loop iload = $iload loop_db = $&dc_gain f_unity_mhz = $&f_unity_mhz pm = $&pm"

  alter Vrr ac = 0
  alter Vddh ac = 1
  ac dec 20 1e3 1e9
  let ripple_out = abs(v(out))
  meas ac ripple_1m find ripple_out at=1e6
  let psrr = -20*log10(ripple_1m)
  echo "drvrail_ripple iload = $iload vddh_db = $&psrr"
  if $pm_point < $pm_worst
    set pm_worst = $pm_point
  end
  if psrr < $psrr_worst
    set psrr_worst = "$&psrr"
  end
end
echo "drvrail_pm_deg = $pm_worst"
echo "drvrail_vddh_db = $psrr_worst"
.endc
.end

rail_startup: conveyor rail and row inputs after power-up in either order
* ==============================================================================
* rail_startup.sp      Rail start-up, both supply orders
* ==============================================================================

* REF ramps with VDDH, since it is made in the 3.3 V domain. The rows sit in
* the read state with 10 uA of pixel current each, and X is their bus side.
.param tvdd  = 0
.param tvddh = 2u
.param level = 1.2
.param ipix  = 20u
.param tbias = {tvdd}

.include $ROOT/benches/railrow.inc

* ------------------------------------------------------------------------------
* Supplies, references and controls
* ------------------------------------------------------------------------------
Vdd    vdd     0       pwl(0 0 {tvdd} 0 {tvdd+0.5u} {vdd})
Vddh   vddh    0       pwl(0 0 {tvddh} 0 {tvddh+0.5u} {vddh})
Vrr    rr_src  0       pwl(0 0 {tvddh} 0 {tvddh+0.5u} {level})
Rrr    rr_src  ref     1k
Vcx    ys      0       0.4
Vpre   pres    0       0.4
Vcs    vcs     0       0.4
Vzref  zref    0       0.4
Vsc    scs     0       pwl(0 0 {tvdd} 0 {tvdd+0.5u} {vdd})
Vsp    sps     0       0

* ------------------------------------------------------------------------------
* Rail and its rows
* ------------------------------------------------------------------------------
XDUT   out  ref  vddh  0  safrix_rail
Xrow0  out vdd scs sps ys pres vcs zref bus1_0  readrow
Xrow1  out vdd scs sps ys pres vcs zref bus1_1  readrow
Ipix0  bus1_0  0       pwl(0 0 {tvdd} 0 {tvdd+0.5u} {ipix})
Ipix1  bus1_1  0       pwl(0 0 {tvdd} 0 {tvdd+0.5u} {ipix})

.control
set num_threads=1
save out xrow0.bus0 xrow1.bus0

* The settled time is the later of the last exits of OUT from 1 % of its end
* value and of either X from 0.4 V +- 2 mV, counted from 2 us, where the later
* supply starts. A run still outside either band at its end reports 1000.
foreach first 1 2
  if $first = 1
    alterparam tvdd = 0
    alterparam tvddh = 2u
  else
    alterparam tvdd = 2u
    alterparam tvddh = 0
  end
  reset
  tran 2n 14u uic
  meas tran out_end avg v(out) from=13.8u to=14u
  meas tran out_peak max v(out) from=0 to=14u
  let out_miss = abs(v(out)/out_end - 1)
  let x_miss0 = abs(v(xrow0.bus0) - 0.4)
  let x_miss1 = abs(v(xrow1.bus0) - 0.4)
  let x_miss = (x_miss0 + x_miss1 + abs(x_miss0 - x_miss1))/2
  meas tran t_out when out_miss=0.01 cross=LAST
  meas tran t_x when x_miss=2m cross=LAST
  meas tran x_end find x_miss at=14u
  let settle_us = ((t_out + t_x + abs(t_out - t_x))/2 - 2u)*1e6
  if x_end > 2m
    let settle_us = 1000
  end
  if $first = 1
    echo "rail_startup_vdd_first_us = $&settle_us"
    echo "rail_startup_vdd_first_peak_v = $&out_peak"
  else
    echo "rail_startup_vddh_first_us = $&settle_us"
    echo "rail_startup_vddh_first_peak_v = $&out_peak"
  end
end
.endc
.end

drvrail_startup: driver rail after power-up in either supply order
* ==============================================================================
* drvrail_startup.sp      Driver rail start-up, both supply orders
* ==============================================================================

* REF ramps with VDDH, since it is made in the 3.3 V domain. The drivers and
* the other rows' load sit idle, their inputs low, so every RST line must stay
* low while the rail comes up.
.param tvdd  = 0
.param tvddh = 2u
.param level = 1.2

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd    vdd     0       pwl(0 0 {tvdd} 0 {tvdd+0.5u} {vdd})
Vddh   vddh    0       pwl(0 0 {tvddh} 0 {tvddh+0.5u} {vddh})
Vrr    rr_src  0       pwl(0 0 {tvddh} 0 {tvddh+0.5u} {level})
Rrr    rr_src  ref     1k
Rin    in      0       1k

* ------------------------------------------------------------------------------
* Rail, a driver and the other rows
* ------------------------------------------------------------------------------
XDUT   out  ref  vddh  0  safrix_drvrail
XLOAD  in   vdd  out   0  safrix_rstload
XBR    in   rstn vdd   out  0  safrix_boost
XRL    rstn rst  0     safrix_line squares=11.4 side=9.8

.control
set num_threads=1
option reltol=1e-4
save out rst xload.line

* The settled time is the last exit of OUT from 1 % of its end value, counted
* from 2 us, where the later supply starts. A run still outside the band at its
* end reports 1000.
foreach first 1 2
  if $first = 1
    alterparam tvdd = 0
    alterparam tvddh = 2u
  else
    alterparam tvdd = 2u
    alterparam tvddh = 0
  end
  reset
  tran 2n 10u 0 10n uic
  meas tran out_end avg v(out) from=9.8u to=10u
  meas tran out_peak max v(out) from=0 to=10u
  meas tran rst_peak max v(rst) from=0 to=10u
  meas tran rows_peak max v(xload.line) from=0 to=10u
  let line_peak = max(rst_peak, rows_peak)
  let out_miss = abs(v(out)/out_end - 1)
  meas tran t_out when out_miss=0.01 cross=LAST
  meas tran miss_end find out_miss at=10u
  let settle_us = (t_out - 2u)*1e6
  if miss_end > 0.01
    let settle_us = 1000
  end
  if $first = 1
    echo "drvrail_startup_vdd_first_us = $&settle_us"
    echo "drvrail_startup_vdd_first_peak_v = $&out_peak"
    echo "drvrail_startup_vdd_first_line_v = $&line_peak"
  else
    echo "drvrail_startup_vddh_first_us = $&settle_us"
    echo "drvrail_startup_vddh_first_peak_v = $&out_peak"
    echo "drvrail_startup_vddh_first_line_v = $&line_peak"
  end
end
.endc
.end

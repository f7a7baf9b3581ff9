Safrix row mux and column foot: switch resistance and sense changeover
* ==============================================================================
* rowmux_dev.sp              Row mux changeover and column foot
* ==============================================================================

.param vcx=0.4

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vvdd  vdd  0 pwl(0 0 1u {vdd})
Vvcx  vcxs 0 pwl(0 0 1u {vcx})
Rpre  vcxs pre 200
Rvcs  vcxs vcs 200
* conveyor input stand-in, 100 ohm
Rx    vcxs x 100

* ------------------------------------------------------------------------------
* Row sequence: PRE, overlap, CONV, break, GND
* ------------------------------------------------------------------------------
Vsp   sps 0 pwl(0 0 1.2u 0 1.202u {vdd} 2.05u {vdd} 2.052u 0)
Vsc   scs 0 pwl(0 0 2.0u 0 2.002u {vdd} 3.0u {vdd} 3.002u 0)
Vsg   sgs 0 pwl(0 0 3.05u 0 3.052u {vdd})
Rsp   sps sp 500
Rsc   scs sc 500
Rsg   sgs sg 500
Rsk   sk  0  500
Rcal  cal 0  1k

* pixel current on the row, 16 uA from 1.1 us
Ipix  row 0 pwl(0 0 1.1u 0 1.11u 16u)

XRM   row x xs pre cal sg sp sc sk vdd 0 safrix_rowmux
XRL   rowp row vcs 0 safrix_rowload
XCXS  xs 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* ------------------------------------------------------------------------------
* Column foot: 30 uA pixel current, ground then VCX
* ------------------------------------------------------------------------------
Vsel  sels  0 pwl(0 0 1.2u 0 1.202u {vdd} 3.0u {vdd} 3.002u 0)
Vselb selbs 0 pwl(0 0 3.05u 0 3.052u {vdd})
Rsel  sels  sel 500
Rselb selbs selb 500
Icol  0 col pwl(0 0 1.1u 0 1.11u 30u 3.0u 30u 3.01u 0)
XCF   col vcs sel selb vdd 0 safrix_colfoot
XCC   col 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* ------------------------------------------------------------------------------
* Level shifter into the column mux, own VDDH for its static current
* ------------------------------------------------------------------------------
Vvddh vddh 0 pwl(0 0 1u {vddh})
Vls   vddh vddhl 0
Vvrh  vrhs 0 pwl(0 0 1u 1.7)
Rvrh  vrhs vrh 300
Vlin  lins 0 pwl(0 0 1.5u 0 1.502u {vdd} 2.5u {vdd} 2.502u 0)
Rlin  lins lin 500
XLS   lin selh selhb vdd vddhl 0 safrix_levelshift
XCM   vrst vrh selh selhb vddh 0 safrix_colmux
XCV   vrst 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.control
save v(row) v(x) v(xs) v(vcxs) v(col) v(vcs) v(sc) v(pre) v(lin) v(selh) v(selhb) v(vrst) i(vls)
tran 0.5n 4u 0 2n

* CONV switch at 16 uA
meas tran vx_conv   find v(x)    at=2.9u
meas tran vrow_conv find v(row)  at=2.9u
meas tran vsrc      find v(vcxs) at=2.9u
let ix = (vsrc - vx_conv)/100
let conv_ron_ohm = (vx_conv - vrow_conv)/ix
echo "conv_current_ua = $&ix"
echo "conv_ron_ohm = $&conv_ron_ohm"

* sense changeover: XS on X while waiting, on ROW during CONV
meas tran xs_wait find v(xs) at=1.9u
meas tran x_wait  find v(x)  at=1.9u
meas tran xs_conv find v(xs) at=2.9u
let xs_wait_err_mv = 1000*abs(xs_wait - x_wait)
let xs_conv_err_mv = 1000*abs(xs_conv - vrow_conv)
echo "xs_wait_err_mv = $&xs_wait_err_mv"
echo "xs_conv_err_mv = $&xs_conv_err_mv"
meas tran xs_after find v(xs) at=3.5u
meas tran x_after  find v(x)  at=3.5u
let xs_after_err_mv = 1000*abs(xs_after - x_after)
echo "xs_after_err_mv = $&xs_after_err_mv"

* row bus on PRE during the wait and on GND after
meas tran row_pre find v(row) at=1.9u
meas tran row_low find v(row) at=3.9u
let row_low_mv = 1000*row_low
echo "row_pre_v = $&row_pre"
echo "row_low_mv = $&row_low_mv"

* distance to the node not selected, so a zero error above means something
let xs_wait_to_row_mv = 1000*abs(xs_wait - row_pre)
let xs_conv_to_x_mv = 1000*abs(xs_conv - vx_conv)
echo "xs_wait_to_row_mv = $&xs_wait_to_row_mv"
echo "xs_conv_to_x_mv = $&xs_conv_to_x_mv"

* column foot
meas tran col_low find v(col) at=2.9u
meas tran col_vcx find v(col) at=3.9u
meas tran vcs_vcx find v(vcs) at=3.9u
let foot_ron_ohm = col_low/30e-6
let foot_vcx_err_mv = 1000*abs(col_vcx - vcs_vcx)
echo "foot_ron_ohm = $&foot_ron_ohm"
echo "foot_vcx_err_mv = $&foot_vcx_err_mv"

* level shifter and column mux
meas tran selh_high  find v(selh)  at=2.4u
meas tran selhb_high find v(selhb) at=3.4u
meas tran t_in_rise  when v(lin)=0.9 rise=1 from=1.4u
meas tran t_out_rise when v(selh)=1.5 rise=1 from=1.4u
meas tran t_in_fall  when v(lin)=0.9 fall=1 from=2.4u
meas tran t_out_fall when v(selh)=1.5 fall=1 from=2.4u
let ls_delay_ns = 1e9*(t_out_rise - t_in_rise)
let ls_fall_delay_ns = 1e9*(t_out_fall - t_in_fall)
meas tran ils_high avg i(vls) from=2.2u to=2.4u
meas tran ils_low  avg i(vls) from=3.5u to=3.9u
let ls_static_na = 1e9*ils_high
let ls_static_low_na = 1e9*ils_low
meas tran vrst_vrh find v(vrst) at=2.4u
meas tran vrst_low find v(vrst) at=3.9u
let vrst_low_uv = 1e6*vrst_low
echo "selh_high_v = $&selh_high"
echo "selhb_high_v = $&selhb_high"
echo "ls_delay_ns = $&ls_delay_ns"
echo "ls_fall_delay_ns = $&ls_fall_delay_ns"
echo "ls_static_na = $&ls_static_na"
echo "ls_static_low_na = $&ls_static_low_na"
echo "vrst_low_uv = $&vrst_low_uv"
echo "vrst_vrh_v = $&vrst_vrh"
.endc
.end

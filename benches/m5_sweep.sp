* m5_sweep.sp      M5 alone in triode, current against FD

* ==============================================================================
* m5_sweep.sp      M5 alone in triode, current against FD
* ==============================================================================

* Drain at VCX = 0.4 V, source at ground, FD over the 1.0 V swing below a
* 1.7 V reset. The residual is that of a bare M5, before the replica.
Vrow row 0 0.4
Vfd  fd  0 1.7

* candidates, W/L 0.1 to 0.2 in the 4 to 8 um length bin
Xa row_a fd 0 0 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xb row_b fd 0 0 sky130_fd_pr__nfet_05v0_nvt w=0.5  l=5   ad=0.15 as=0.15 pd=1.6  ps=1.6
Xc row_c fd 0 0 sky130_fd_pr__nfet_05v0_nvt w=0.8  l=8   ad=0.23 as=0.23 pd=2.2  ps=2.2
Xd row_d fd 0 0 sky130_fd_pr__nfet_05v0_nvt w=0.8  l=4   ad=0.23 as=0.23 pd=2.2  ps=2.2
Va row row_a 0
Vb row row_b 0
Vc row row_c 0
Vd row row_d 0

.control
dc Vfd 0.7 1.7 0.05
let x = v(fd)
let n = length(x)
let w042_l42 = i(Va)
let w05_l5 = i(Vb)
let w08_l8 = i(Vc)
let w08_l4 = i(Vd)
foreach name w042_l42 w05_l5 w08_l8 w08_l4
  let y = $name

  * least-squares line and its largest miss, in % of the current span
  let mx = mean(x)
  let my = mean(y)
  let sxy = mean((x - mx)*(y - my))
  let sxx = mean((x - mx)*(x - mx))
  let slope = sxy/sxx
  let miss = abs(y - my - slope*(x - mx))
  let low = y[0]
  let high = y[n-1]
  let residual = 100*vecmax(miss)/abs(high - low)
  let gm_ua = slope*1e6
  let low_ua = low*1e6
  let high_ua = high*1e6
  echo "residual_$name = $&residual"
  echo "gm_ua_per_v_$name = $&gm_ua"
  echo "i_bottom_ua_$name = $&low_ua"
  echo "i_top_ua_$name = $&high_ua"
end
.endc

.end

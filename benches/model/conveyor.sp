* conveyor.sp      Conveyor Z current against the row current

* ==============================================================================
* conveyor.sp      Conveyor Z current against the row current
* ==============================================================================

* The row bus sinks a DC current through the row mux on CONV, and Z feeds a
* source at the replica's drain level. The conveyor runs from its rail.
Xmux row x xs pre cal 0 0 gate 0 vdd 0 safrix_rowmux
Xconv x xs vcx z ibias vconv 0 safrix_conveyor
Xrail vconv vreg vddh 0 safrix_rail
Vdd vdd 0 dc {vdd}
Vddh vddh 0 dc {vddh}
Vvreg vreg_src 0 dc 1.2
Rvreg vreg_src vreg 1k
Vgate gate 0 dc {vdd}
Vpre pre 0 dc 0.4
Vcal cal 0 dc 0.4
Vvcx vcx_src 0 dc 0.4
Rvcx vcx_src vcx 1k
Ibias vdd ibias dc 3u
Vz z 0 dc 0.4
Ix row 0 dc 1u

.control
set num_threads=1
dc Ix 0.2u 26.2u 0.25u
wrdata conveyor.txt i(Vz) v(xs) v(x) i(Vddh)
.endc

.end

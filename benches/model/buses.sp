* buses.sp      Unsensed resistance of the row and column buses

* ==============================================================================
* buses.sp      Unsensed resistance of the row and column buses
* ==============================================================================

* The read column's other FDs sit at the reset level, so its other readout
* devices share the foot's current to the grounded row buses.
Xfoot colf vcs gate 0 vdd 0 safrix_colfoot
Xcload colp colf vrh 0 safrix_colload
Xrload rowp rowm vcs 0 safrix_rowload
Vdd vdd 0 dc {vdd}
Vgate gate 0 dc {vdd}
Vvcs vcs 0 dc 0.4
Vvrh vrh 0 dc 1.7
Vrowm rowm 0 dc 0.4
Icol 0 colp dc 5u
Irow rowp 0 dc 5u

.control
set num_threads=1
op
print v(colp) v(rowp)
let r_col = v(colp) / 5u
let r_row = (0.4 - v(rowp)) / 5u
echo "buses: $&r_col $&r_row"
.endc

.end

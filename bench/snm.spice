Figtide read static noise margin of one array cell
* ---------------------------------------------------------------------------
* snm.spice  read static noise margin of one array cell
* ---------------------------------------------------------------------------

.include $ROOT/circuit/bitcell_array.spice

* supplies
vdd       vdd      0  {vdd}
vss       vss      0  0

* Every bitline is held at vdd, the hardest read disturb. Row 7 is selected.
* The other cells settle wherever the operating point leaves them, since the
* held lines and rails cut them off from the measured cell.
vbitline  bitline  0  {vdd}
vwordline wordline 0  {vdd}

xarray
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ vss vss vss vss vss vss vss wordline
+ vss vss vss vss vss vss vss vss
+ vdd vss bitcell_array

* Each storage node of cell x_r7_c7 is driven in turn while the other is read.
* A driving source reaches its node through 1 milliohm when in use and through
* 1e15 ohm when not, so both half-cell curves come from the one cell in place.
vforce_q   force_q   0  0
rforce_q   force_q   xarray.x_r7_c7.q   1m
vforce_qb  force_qb  0  0
rforce_qb  force_qb  xarray.x_r7_c7.qb  1e15

* KLU cuts the sweep time by a fifth
.option klu

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set top = "$&supply"

dc vforce_q 0 $top 10m
wrdata snm_q.txt v(xarray.x_r7_c7.q) v(xarray.x_r7_c7.qb)

alter rforce_q = 1e15
alter rforce_qb = 1m
dc vforce_qb 0 $top 10m
wrdata snm_qb.txt v(xarray.x_r7_c7.q) v(xarray.x_r7_c7.qb)
.endc

.end

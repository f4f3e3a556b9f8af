* ---------------------------------------------------------------------------
* replica.spice  replica wordline, replica bitline and detector
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* replica cell, a bitcell half holding a zero
* ---------------------------------------------------------------------------

.subckt replica_cell rbl rwl vdd vss
xacc  rbl  rwl  node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42  $ bitcell access device
xpd   node vdd  vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13  $ bitcell pull-down, gate held on
.ends replica_cell

.subckt replica replica_start pre_b replica_fired vdd vss

* replica wordline driver, light line of k cells near it
xwdn  rwl_b replica_start vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwdp  rwl_b replica_start vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xwen  rwl   rwl_b         vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xwep  rwl   rwl_b         vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
crwl  rwl   vss 10f

* k replica cells, k sets the trip at the array's split
xk1   rbl rwl vdd vss replica_cell
xk2   rbl rwl vdd vss replica_cell
xk3   rbl rwl vdd vss replica_cell
xk4   rbl rwl vdd vss replica_cell
xk5   rbl rwl vdd vss replica_cell
xk6   rbl rwl vdd vss replica_cell
xk7   rbl rwl vdd vss replica_cell
xk8   rbl rwl vdd vss replica_cell

* the rest of the replica column, off cells and wire
xoff  rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=120 ad=0.061 as=0.122 pd=0.71 ps=1.42  $ 120 off access devices
crbl  rbl vss 58f

* replica bitline precharge
xpre  rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector, trips high so that it fires early
xdtp  rdet rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ strong pull-up raises the trip point
xdtn  rdet rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2n  rdet_b rdet vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xd2p  rdet_b rdet vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ skewed for the falling output
xd3n  replica_fired rdet_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3p  replica_fired rdet_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

.ends replica

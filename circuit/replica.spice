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

.subckt replica wl_enable_b write pre_b sae clk_gated replica_fired vdd vss

* The replica wordline rises with the wordline enable in a read and falls once
* the detector fires. Seven cells pull the light replica bitline down faster
* than the detector and this wordline can follow, so the line ends far past
* the trip, near 0.2 V at tt.
xwn1  rwl   wl_enable_b   vss   vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xwn2  rwl   write         vss   vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xwn3  rwl   replica_fired vss   vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xwp1  rwl   wl_enable_b   rwl_1 vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=0.58  pd=8.58 ps=4.29  $ three in series into seven cell gates
xwp2  rwl_1 write         rwl_2 vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=0.58  as=0.58  pd=4.29 ps=4.29
xwp3  rwl_2 replica_fired vdd   vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=0.58  as=1.16  pd=4.29 ps=8.58
crwl  rwl   vss {10f*cvpp_cor}

* k = 7 replica cells set the trip at the array's split; seven start the trim
* stage early enough that code 7 leaves the bitline under 400 mV at ff with the
* faster row decoder
xk7   rbl rwl vdd vss replica_cell
xk1   rbl rwl vdd vss replica_cell
xk2   rbl rwl vdd vss replica_cell
xk3   rbl rwl vdd vss replica_cell
xk4   rbl rwl vdd vss replica_cell
xk5   rbl rwl vdd vss replica_cell
xk6   rbl rwl vdd vss replica_cell

* the rest of the replica column, off cells and wire
xoff  rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=122 ad=0.061 as=0.122 pd=0.71 ps=1.42  $ 122 off access devices
crbl  rbl vss {97f*cvpp_cor}

* Replica bitline precharge, on while pre_b is low and either SAE or the
* clock is low. pre_b falls in the high phase of a read, and a replica restored
* there would let sense_fire and so SAE fall, and the read release would stop
* the bitline precharge again before the clock falls. The clock device starts
* the restore at the falling edge, and the SAE device leaves the release at
* the rising edge to pre_b alone.
xpre       rbl     pre_b     pre_mid vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29  $ restores the line in the low phase
xpre_sae   pre_mid sae       vdd     vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58  $ wide, keeps the restore near one 2 um device
xpre_clock pre_mid clk_gated vdd     vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58  $ wide, keeps the restore near one 2 um device

* The detector output starts the trim stage directly. Its wide pull-up puts
* the static trip near 0.93 V at tt, but on the fast replica edge the output
* passes half the supply only as the line nears 0.45 V.
xdtp  replica_fired rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ pull-up sets the trip point
xdtn  replica_fired rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends replica

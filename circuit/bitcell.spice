* ---------------------------------------------------------------------------
* bitcell.spice  6T SRAM cell under logic rules
* ---------------------------------------------------------------------------

* The bitline contacts and the rail contacts are shared with the mirrored row,
* so those diffusions carry half their area and perimeter.

.subckt bitcell bl blb wl vdd vss

* access devices
xaq   bl   wl   q    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ minimum, sets the read current
xaqb  blb  wl   qb   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ minimum, sets the read current

* pull-down devices
xdq   q    qb   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ twice the access width for read stability
xdqb  qb   q    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ twice the access width for read stability

* pull-up devices
xuq   q    qb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, loses to the access device in a write
xuqb  qb   q    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, loses to the access device in a write

.ends bitcell

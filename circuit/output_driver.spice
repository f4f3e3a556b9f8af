* ---------------------------------------------------------------------------
* output_driver.spice  gated Q pin driver into 20 fF
* ---------------------------------------------------------------------------

.subckt output_driver q_int cen oen ready q vdd vss

* output enable
xready_inv_n ready_b   ready   vss       vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ off the data path
xready_inv_p ready_b   ready   vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ off the data path
xenable_p0   enable_s0 cen     vdd       vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1  $ stack of three
xenable_p1   enable_s1 oen     enable_s0 vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1  $ stack of three
xenable_p2   enable    ready_b enable_s1 vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1  $ stack of three
xenable_n0   enable    cen     vss       vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum
xenable_n1   enable    oen     vss       vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum
xenable_n2   enable    ready_b vss       vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum

* data gate, q_int on the device next to the output
xgate_n0     gate_s    enable  vss       vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ stack of two, light load on q_int
xgate_n1     q_b       q_int   gate_s    vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ stack of two, light load on q_int
xgate_p0     q_b       enable  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ light load on q_int
xgate_p1     q_b       q_int   vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ light load on q_int

* pin driver
xdrive_n     q         q_b     vss       vss sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1  $ drives the 20 fF pin
xdrive_p     q         q_b     vdd       vdd sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58   nf=1  $ twice the NMOS for equal edges

.ends

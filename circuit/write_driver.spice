* ---------------------------------------------------------------------------
* write_driver.spice  write bus driver of one bit
* ---------------------------------------------------------------------------

.subckt write_driver d_reg write_pulse bl_write blb_write vdd vss

* data decode
xd_inv_n    d_b       d_reg       vss    vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static input
xd_inv_p    d_b       d_reg       vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static input
xone_n0     one_s     d_reg       vss    vss sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1  $ stack of two
xone_n1     one_b     write_pulse one_s  vss sky130_fd_pr__nfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78   nf=1  $ stack of two
xone_p0     one_b     d_reg       vdd    vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1  $ releases the bus quickly
xone_p1     one_b     write_pulse vdd    vdd sky130_fd_pr__pfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78   nf=1  $ releases the bus quickly
xzero_n0    zero_s    d_b         vss    vss sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1  $ stack of two
xzero_n1    zero_b    write_pulse zero_s vss sky130_fd_pr__nfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78   nf=1  $ stack of two
xzero_p0    zero_b    d_b         vdd    vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1  $ releases the bus quickly
xzero_p1    zero_b    write_pulse vdd    vdd sky130_fd_pr__pfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78   nf=1  $ releases the bus quickly

* pull-down gate drivers
xone_inv_n  one       one_b       vss    vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ turns the pull-down off at pulse end
xone_inv_p  one       one_b       vdd    vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1  $ drives the 8 um pull-down gate
xzero_inv_n zero      zero_b      vss    vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ turns the pull-down off at pulse end
xzero_inv_p zero      zero_b      vdd    vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1  $ drives the 8 um pull-down gate

* bus drivers, released outside the pulse
xblb_down   blb_write one         vss    vss sky130_fd_pr__nfet_01v8 w=8     l=0.15  ad=2.32    as=2.32    pd=16.58  ps=16.58  nf=1  $ discharges 130 fF through the pass gate
xbl_down    bl_write  zero        vss    vss sky130_fd_pr__nfet_01v8 w=8     l=0.15  ad=2.32    as=2.32    pd=16.58  ps=16.58  nf=1  $ discharges 130 fF through the pass gate
xbl_up      bl_write  zero        vdd    vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1  $ only holds the high side
xblb_up     blb_write one         vdd    vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1  $ only holds the high side

.ends

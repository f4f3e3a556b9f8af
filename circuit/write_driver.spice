* ---------------------------------------------------------------------------
* write_driver.spice  write bus driver of one bit
* ---------------------------------------------------------------------------

.subckt write_driver d_reg data_write pre_b bl_write blb_write write_one write_zero vdd vss

* Enable, data_write and pre_b. pre_b falls as the write timer ends, so the bus
* is released while the column's write gate is still open and its pull-up
* lifts the written bitline.
xen_n0      en_s       pre_b       vss    vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.0609  pd=1.42   ps=0.71   nf=1  $ minimum, light load on pre_b
xen_n1      en_b       data_write  en_s   vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.0609  as=0.1218  pd=0.71   ps=1.42   nf=1  $ minimum, light load on the line across 32 bits
xen_p0      en_b       pre_b       vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum, light load on pre_b
xen_p1      en_b       data_write  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum, light load on the line across 32 bits
xen_inv_n   en         en_b        vss    vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1
xen_inv_p   en         en_b        vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1

* data decode
xd_inv_n    d_b        d_reg       vss    vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static input
xd_inv_p    d_b        d_reg       vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static input
xone_n0     one_s      d_reg       vss    vss sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.145   pd=2.58   ps=1.29   nf=1  $ stack of two
xone_n1     one_b      en          one_s  vss sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.145   as=0.29    pd=1.29   ps=2.58   nf=1  $ stack of two
xone_p0     one_b      d_reg       vdd    vdd sky130_fd_pr__pfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78   nf=1
xone_p1     one_b      en          vdd    vdd sky130_fd_pr__pfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78   nf=1  $ releases the bus quickly
xzero_n0    zero_s     d_b         vss    vss sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.145   pd=2.58   ps=1.29   nf=1  $ stack of two
xzero_n1    zero_b     en          zero_s vss sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.145   as=0.29    pd=1.29   ps=2.58   nf=1  $ stack of two
xzero_p0    zero_b     d_b         vdd    vdd sky130_fd_pr__pfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78   nf=1
xzero_p1    zero_b     en          vdd    vdd sky130_fd_pr__pfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78   nf=1  $ releases the bus quickly

* pull-down gate drivers, also the write-through inputs of the output latch
xone_inv_n  write_one  one_b       vss    vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ turns the pull-down off as pre_b falls
xone_inv_p  write_one  one_b       vdd    vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1  $ drives the 8 um pull-down gate
xzero_inv_n write_zero zero_b      vss    vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ turns the pull-down off as pre_b falls
xzero_inv_p write_zero zero_b      vdd    vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1  $ drives the 8 um pull-down gate

* bus drivers, released outside the enable
xblb_down   blb_write  write_one   vss    vss sky130_fd_pr__nfet_01v8 w=8     l=0.15  ad=2.32    as=2.32    pd=16.58  ps=16.58  nf=1  $ discharges 130 fF through the pass gate
xbl_down    bl_write   write_zero  vss    vss sky130_fd_pr__nfet_01v8 w=8     l=0.15  ad=2.32    as=2.32    pd=16.58  ps=16.58  nf=1  $ discharges 130 fF through the pass gate
xbl_up      bl_write   write_zero  vdd    vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1  $ holds the high side, lifts the written line after the enable
xblb_up     blb_write  write_one   vdd    vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1  $ holds the high side, lifts the written line after the enable

.ends

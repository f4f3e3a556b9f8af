* ---------------------------------------------------------------------------
* wordline_load.spice  240 near columns of one wordline
* ---------------------------------------------------------------------------

* Four pi sections of wire, 600 um of metal1 at 0.26 um for the 240 columns at
* the drawn 2.5 um pitch, with the gates of two access devices a column, 60
* columns to each inner node and 30 to each end. Wire estimate: 0.947 fF a
* column, the wiring capacitance that the extraction of the drawn array gives
* its own wordlines.

.subckt wordline_load wl_driver wl_array vss

* wire
rwire1  wl_driver wl_1     sky130_fd_pr__res_generic_m1 w=0.26 l=150
rwire2  wl_1      wl_2     sky130_fd_pr__res_generic_m1 w=0.26 l=150
rwire3  wl_2      wl_3     sky130_fd_pr__res_generic_m1 w=0.26 l=150
rwire4  wl_3      wl_array sky130_fd_pr__res_generic_m1 w=0.26 l=150
cwire0  wl_driver vss      {28.4f*cvpp_cor}
cwire1  wl_1      vss      {56.8f*cvpp_cor}
cwire2  wl_2      vss      {56.8f*cvpp_cor}
cwire3  wl_3      vss      {56.8f*cvpp_cor}
cwire4  wl_array  vss      {28.4f*cvpp_cor}

* Access device gates. A device with its channel at vss takes 94.9 fC a
* hundred for a 1.8 V step, one in a row holding a 1 (both ends at vdd) 59.0
* and one holding a 0 (drain at vdd) 85.7. A column has one of each, so 0.763
* lumped devices stand for every real one.
xgate0  vss wl_driver vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=46  ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ 60 access devices
xgate1  vss wl_1      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=92  ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ 120 access devices
xgate2  vss wl_2      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=92  ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ 120 access devices
xgate3  vss wl_3      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=92  ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ 120 access devices
xgate4  vss wl_array  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=46  ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ 60 access devices

.ends wordline_load

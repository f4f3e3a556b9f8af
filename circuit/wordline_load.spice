* ---------------------------------------------------------------------------
* wordline_load.spice  240 near columns of one wordline
* ---------------------------------------------------------------------------

* Four pi sections of estimated wire, 768 um of metal2 at 0.3 um (320 ohm).
* Each column adds 0.78 fF of wire (0.15 fF/um over 3.2 um, and 0.3 fF of poly
* strap and contact stack) and the gates of two access devices, 60 columns to
* each inner node and 30 to each end.

.subckt wordline_load wl_driver wl_array vss

* wire
rwire1  wl_driver wl_1     80
rwire2  wl_1      wl_2     80
rwire3  wl_2      wl_3     80
rwire4  wl_3      wl_array 80
cwire0  wl_driver vss      23.4f
cwire1  wl_1      vss      46.8f
cwire2  wl_2      vss      46.8f
cwire3  wl_3      vss      46.8f
cwire4  wl_array  vss      23.4f

* access device gates
xgate0  vss wl_driver vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=60  ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ bitcell access device, channel at vss loads 30% above a real row
xgate1  vss wl_1      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=120 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ bitcell access device, channel at vss loads 30% above a real row
xgate2  vss wl_2      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=120 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ bitcell access device, channel at vss loads 30% above a real row
xgate3  vss wl_3      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=120 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ bitcell access device, channel at vss loads 30% above a real row
xgate4  vss wl_array  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=60  ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ bitcell access device, channel at vss loads 30% above a real row

.ends wordline_load

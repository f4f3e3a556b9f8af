* ---------------------------------------------------------------------------
* column_load.spice  112 off rows on one bitline pair
* ---------------------------------------------------------------------------

* Each line is four pi sections of wire, 362 um of metal2 at 0.26 um for the
* 112 rows at the drawn 3.23 um pitch, with 14 off cells at each end and 28 at
* each inner node. Wire estimate: 0.756 fF a row, the wiring capacitance that
* the extraction of the drawn array gives its own bitlines. The off cells
* store 0, so their access devices pull bl down and blb up, both against a
* read of 1. Zeros are the usual background of a cleared memory.

.subckt column_load bl_array blb_array bl_mux blb_mux vdd vss

* bl wire
rwire_bl1   bl_array bl_1     sky130_fd_pr__res_generic_m2 w=0.26 l=90.45
rwire_bl2   bl_1     bl_2     sky130_fd_pr__res_generic_m2 w=0.26 l=90.45
rwire_bl3   bl_2     bl_3     sky130_fd_pr__res_generic_m2 w=0.26 l=90.45
rwire_bl4   bl_3     bl_mux   sky130_fd_pr__res_generic_m2 w=0.26 l=90.45
cwire_bl0   bl_array vss      {10.6f*cvpp_cor}
cwire_bl1   bl_1     vss      {21.2f*cvpp_cor}
cwire_bl2   bl_2     vss      {21.2f*cvpp_cor}
cwire_bl3   bl_3     vss      {21.2f*cvpp_cor}
cwire_bl4   bl_mux   vss      {10.6f*cvpp_cor}

* bl off cells, storage node at vss
xoff_bl0    bl_array vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=14 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ access device, bitline contact shared by two rows
xoff_bl1    bl_1     vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=28 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ access device, bitline contact shared by two rows
xoff_bl2    bl_2     vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=28 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ access device, bitline contact shared by two rows
xoff_bl3    bl_3     vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=28 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ access device, bitline contact shared by two rows
xoff_bl4    bl_mux   vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=14 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ access device, bitline contact shared by two rows

* blb wire
rwire_blb1  blb_array blb_1   sky130_fd_pr__res_generic_m2 w=0.26 l=90.45
rwire_blb2  blb_1     blb_2   sky130_fd_pr__res_generic_m2 w=0.26 l=90.45
rwire_blb3  blb_2     blb_3   sky130_fd_pr__res_generic_m2 w=0.26 l=90.45
rwire_blb4  blb_3     blb_mux sky130_fd_pr__res_generic_m2 w=0.26 l=90.45
cwire_blb0  blb_array vss     {10.6f*cvpp_cor}
cwire_blb1  blb_1     vss     {21.2f*cvpp_cor}
cwire_blb2  blb_2     vss     {21.2f*cvpp_cor}
cwire_blb3  blb_3     vss     {21.2f*cvpp_cor}
cwire_blb4  blb_mux   vss     {10.6f*cvpp_cor}

* blb off cells, storage node at vdd
xoff_blb0   blb_array vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=14 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ access device, bitline contact shared by two rows
xoff_blb1   blb_1     vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=28 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ access device, bitline contact shared by two rows
xoff_blb2   blb_2     vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=28 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ access device, bitline contact shared by two rows
xoff_blb3   blb_3     vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=28 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ access device, bitline contact shared by two rows
xoff_blb4   blb_mux   vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=14 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  $ access device, bitline contact shared by two rows

.ends column_load

* ---------------------------------------------------------------------------
* row_decoder.spice  clocked predecoders, dynamic NAND3 rows, wordline drivers
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* 2:4 predecode line: pd_enable and two address literals
* ---------------------------------------------------------------------------

.subckt row_decoder_pre2 x y pd_enable line vdd vss
xn1   nb   pd_enable n1   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.218 pd=3.58 ps=1.79  $ three in series
xn2   n1   x         n2   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.218 as=0.218 pd=1.79 ps=1.79
xn3   n2   y         vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.218 as=0.435 pd=1.79 ps=3.58
xp1   nb   pd_enable vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2   nb   x         vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3   nb   y         vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn   line nb        vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp   line nb        vdd  vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ rising edge into 32 row gates and 413 um
.ends row_decoder_pre2

* ---------------------------------------------------------------------------
* 3:8 predecode line: pd_enable and three address literals
* ---------------------------------------------------------------------------

.subckt row_decoder_pre3 x y z pd_enable line vdd vss
xn1   nb   pd_enable n1   vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29  $ four in series
xn2   n1   x         n2   vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
xn3   n2   y         n3   vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
xn4   n3   z         vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xp1   nb   pd_enable vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2   nb   x         vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3   nb   y         vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4   nb   z         vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn   line nb        vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp   line nb        vdd  vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ rising edge into 16 row gates and 413 um
.ends row_decoder_pre3

* ---------------------------------------------------------------------------
* one row: dynamic NAND3, keeper, enable gate and wordline driver
* ---------------------------------------------------------------------------

* storage node: dyn, precharged high while pd_enable is low

.subckt row_decoder_row pa pb pc pd_enable wl_enable wl vdd vss
xpre  dyn  pd_enable vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, 128 of them load pd_enable
xkp   dyn  dyn_b     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak keeper, long channel
xs1   dyn  pc        s1   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.218 pd=3.58 ps=1.79  $ three in series
xs2   s1   pb        s2   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.218 as=0.218 pd=1.79 ps=1.79
xs3   s2   pa        vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.218 as=0.435 pd=1.79 ps=3.58
xin   dyn_b dyn      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip   dyn_b dyn      vdd  vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ skewed for the rising select
xen1  wl_b dyn_b     en1  vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.02  as=0.508 pd=7.58 ps=3.79
xen2  en1  wl_enable vss  vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=0.508 as=1.02  pd=3.79 ps=7.58  $ stack of two into 54 um of driver gates, rise not slowed by the 24 um pull-down
xep1  wl_b dyn_b     vdd  vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xep2  wl_b wl_enable vdd  vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6  $ ends the read wordline soon after sae; 16 of them load wle_local every cycle
xdp   wl   wl_b      vdd  vdd sky130_fd_pr__pfet_01v8 w=30.0 l=0.15 ad=8.7   as=8.7   pd=60.6 ps=60.6  $ full row, about 0.45 pF, up before code 0 fires
xdn   wl   wl_b      vss  vss sky130_fd_pr__nfet_01v8 w=24.0 l=0.15 ad=6.96  as=6.96  pd=48.6 ps=48.6  $ quick turn-off caps the bitline swing
.ends row_decoder_row

* ---------------------------------------------------------------------------
* slice rows 112 to 127
* ---------------------------------------------------------------------------

.subckt row_decoder a_reg3 a_reg4 a_reg5 a_reg6 a_reg7 a_reg8 a_reg9 pd_enable wl_enable_b
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* address complements
xi3n  ab3 a_reg3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi3p  ab3 a_reg3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xi4n  ab4 a_reg4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi4p  ab4 a_reg4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xi5n  ab5 a_reg5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi5p  ab5 a_reg5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xi6n  ab6 a_reg6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi6p  ab6 a_reg6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xi7n  ab7 a_reg7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi7p  ab7 a_reg7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xi8n  ab8 a_reg8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi8p  ab8 a_reg8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xi9n  ab9 a_reg9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi9p  ab9 a_reg9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* predecoder on A[4:3]
xpa0  ab4    ab3    pd_enable pa0 vdd vss row_decoder_pre2
xpa1  ab4    a_reg3 pd_enable pa1 vdd vss row_decoder_pre2
xpa2  a_reg4 ab3    pd_enable pa2 vdd vss row_decoder_pre2
xpa3  a_reg4 a_reg3 pd_enable pa3 vdd vss row_decoder_pre2

* predecoder on A[6:5]
xpb0  ab6    ab5    pd_enable pb0 vdd vss row_decoder_pre2
xpb1  ab6    a_reg5 pd_enable pb1 vdd vss row_decoder_pre2
xpb2  a_reg6 ab5    pd_enable pb2 vdd vss row_decoder_pre2
xpb3  a_reg6 a_reg5 pd_enable pb3 vdd vss row_decoder_pre2

* predecoder on A[9:7], line 7 serves the slice
xpc0  ab9    ab8    ab7    pd_enable pc0 vdd vss row_decoder_pre3
xpc1  ab9    ab8    a_reg7 pd_enable pc1 vdd vss row_decoder_pre3
xpc2  ab9    a_reg8 ab7    pd_enable pc2 vdd vss row_decoder_pre3
xpc3  ab9    a_reg8 a_reg7 pd_enable pc3 vdd vss row_decoder_pre3
xpc4  a_reg9 ab8    ab7    pd_enable pc4 vdd vss row_decoder_pre3
xpc5  a_reg9 ab8    a_reg7 pd_enable pc5 vdd vss row_decoder_pre3
xpc6  a_reg9 a_reg8 ab7    pd_enable pc6 vdd vss row_decoder_pre3
xpc7  a_reg9 a_reg8 a_reg7 pd_enable pc7 vdd vss row_decoder_pre3

* Predecode line loads: the other rows' NAND3 gates. Wire estimates: 413 um
* of metal2 along the drawn rows, 0.15 fF/um.
xlpa0 vss pa0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=28 ad=0.218 as=0.218 pd=1.79 ps=1.79
xlpa1 vss pa1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=28 ad=0.218 as=0.218 pd=1.79 ps=1.79
xlpa2 vss pa2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=28 ad=0.218 as=0.218 pd=1.79 ps=1.79
xlpa3 vss pa3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=28 ad=0.218 as=0.218 pd=1.79 ps=1.79
xlpb0 vss pb0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=28 ad=0.218 as=0.218 pd=1.79 ps=1.79
xlpb1 vss pb1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=28 ad=0.218 as=0.218 pd=1.79 ps=1.79
xlpb2 vss pb2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=28 ad=0.218 as=0.218 pd=1.79 ps=1.79
xlpb3 vss pb3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=28 ad=0.218 as=0.218 pd=1.79 ps=1.79
xlpc0 vss pc0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=16 ad=0.218 as=0.218 pd=1.79 ps=1.79
xlpc1 vss pc1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=16 ad=0.218 as=0.218 pd=1.79 ps=1.79
xlpc2 vss pc2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=16 ad=0.218 as=0.218 pd=1.79 ps=1.79
xlpc3 vss pc3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=16 ad=0.218 as=0.218 pd=1.79 ps=1.79
xlpc4 vss pc4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=16 ad=0.218 as=0.218 pd=1.79 ps=1.79
xlpc5 vss pc5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=16 ad=0.218 as=0.218 pd=1.79 ps=1.79
xlpc6 vss pc6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=16 ad=0.218 as=0.218 pd=1.79 ps=1.79
cpa0  pa0 vss {62f*cvpp_cor}
cpa1  pa1 vss {62f*cvpp_cor}
cpa2  pa2 vss {62f*cvpp_cor}
cpa3  pa3 vss {62f*cvpp_cor}
cpb0  pb0 vss {62f*cvpp_cor}
cpb1  pb1 vss {62f*cvpp_cor}
cpb2  pb2 vss {62f*cvpp_cor}
cpb3  pb3 vss {62f*cvpp_cor}
cpc0  pc0 vss {62f*cvpp_cor}
cpc1  pc1 vss {62f*cvpp_cor}
cpc2  pc2 vss {62f*cvpp_cor}
cpc3  pc3 vss {62f*cvpp_cor}
cpc4  pc4 vss {62f*cvpp_cor}
cpc5  pc5 vss {62f*cvpp_cor}
cpc6  pc6 vss {62f*cvpp_cor}
cpc7  pc7 vss {62f*cvpp_cor}

* local wordline enable of the slice's 16 rows
xle2n wle_local   wl_enable_b vss vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 16 enable gates and 52 um, quick fall ends the read
xle2p wle_local   wl_enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ the rise starts the write wordline, which the write timer ends
cle   wle_local   vss {8f*cvpp_cor}

* Enable line loads: the other 112 rows, seven other local enable inverters.
* Wire estimates: 413 um of metal2 on each line along the drawn rows, 0.15 fF/um.
xlpd  vdd pd_enable   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=112 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlwen vss wl_enable_b vss vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 m=7   ad=2.32 as=2.32 pd=16.6 ps=16.6
xlwep vdd wl_enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 m=7   ad=1.74 as=1.74 pd=12.6 ps=12.6
cpd   pd_enable   vss {62f*cvpp_cor}
cwle  wl_enable_b vss {62f*cvpp_cor}

* slice rows
xrow0  pa0 pb0 pc7 pd_enable wle_local wl0  vdd vss row_decoder_row
xrow1  pa1 pb0 pc7 pd_enable wle_local wl1  vdd vss row_decoder_row
xrow2  pa2 pb0 pc7 pd_enable wle_local wl2  vdd vss row_decoder_row
xrow3  pa3 pb0 pc7 pd_enable wle_local wl3  vdd vss row_decoder_row
xrow4  pa0 pb1 pc7 pd_enable wle_local wl4  vdd vss row_decoder_row
xrow5  pa1 pb1 pc7 pd_enable wle_local wl5  vdd vss row_decoder_row
xrow6  pa2 pb1 pc7 pd_enable wle_local wl6  vdd vss row_decoder_row
xrow7  pa3 pb1 pc7 pd_enable wle_local wl7  vdd vss row_decoder_row
xrow8  pa0 pb2 pc7 pd_enable wle_local wl8  vdd vss row_decoder_row
xrow9  pa1 pb2 pc7 pd_enable wle_local wl9  vdd vss row_decoder_row
xrow10 pa2 pb2 pc7 pd_enable wle_local wl10 vdd vss row_decoder_row
xrow11 pa3 pb2 pc7 pd_enable wle_local wl11 vdd vss row_decoder_row
xrow12 pa0 pb3 pc7 pd_enable wle_local wl12 vdd vss row_decoder_row
xrow13 pa1 pb3 pc7 pd_enable wle_local wl13 vdd vss row_decoder_row
xrow14 pa2 pb3 pc7 pd_enable wle_local wl14 vdd vss row_decoder_row
xrow15 pa3 pb3 pc7 pd_enable wle_local wl15 vdd vss row_decoder_row

.ends row_decoder

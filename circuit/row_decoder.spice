* ---------------------------------------------------------------------------
* row_decoder.spice  pulsed predecoders, dynamic NAND2 rows, wordline drivers
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* 4:16 predecode line: pd_enable and two static 2:4 selects
* ---------------------------------------------------------------------------

.subckt row_decoder_pre4 x y pd_enable line vdd vss
xn1   nb   pd_enable n1   vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.174 pd=2.98 ps=1.49  $ three in series into a 5.5 um driver
xn2   n1   x         n2   vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.174 pd=1.49 ps=1.49
xn3   n2   y         vss  vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98
xp1   nb   pd_enable vdd  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp2   nb   x         vdd  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp3   nb   y         vdd  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdn   line nb        vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdp   line nb        vdd  vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ rising edge into 8 row gates and 413 um
.ends row_decoder_pre4

* ---------------------------------------------------------------------------
* 3:8 predecode line, one row group: pd_enable and three address literals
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
xdp   line nb        vdd  vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ rising edge into 16 row gates and row precharges, and 413 um
.ends row_decoder_pre3

* ---------------------------------------------------------------------------
* static 2:4 select: NOR2 of two address literals
* ---------------------------------------------------------------------------

.subckt row_decoder_select x_b y_b select vdd vss
xn1   select x_b  vss  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ the old select falls well before pd_enable rises
xn2   select y_b  vss  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp1   select x_b  p1   vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.29  pd=4.58 ps=2.29  $ two in series into four predecoders
xp2   p1     y_b  vdd  vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.29  as=0.58  pd=2.29 ps=4.58
.ends row_decoder_select

* ---------------------------------------------------------------------------
* one row: dynamic NAND2, keeper, enable gate and wordline driver
* ---------------------------------------------------------------------------

* storage node: dyn, precharged high while the group's predecode line is low

.subckt row_decoder_row pa pc wl_enable wl vdd vss
xpre  dyn  pc        vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, only the selected group's 16 switch
xkp   dyn  dyn_b     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak keeper, long channel
xs1   dyn  pa        s1   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.174 pd=2.98 ps=1.49  $ two in series, pa on top so that other groups' rows share no charge
xs2   s1   pc        vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98
xin   dyn_b dyn      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip   dyn_b dyn      vdd  vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ skewed for the rising select
xen1  wl_b dyn_b     en1  vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.435 pd=6.58 ps=3.29
xen2  en1  wl_enable vss  vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.435 as=0.87  pd=3.29 ps=6.58  $ stack of two into 46 um of driver gates, rise not slowed by the 20 um pull-down
xep1  wl_b dyn_b     vdd  vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xep2  wl_b wl_enable vdd  vdd sky130_fd_pr__pfet_01v8 w=5.0  l=0.15 ad=1.45  as=1.45  pd=10.6 ps=10.6  $ ends the read wordline soon after sae; 16 of them load wle_local
xdp   wl   wl_b      vdd  vdd sky130_fd_pr__pfet_01v8 w=26.0 l=0.15 ad=7.54  as=7.54  pd=52.6 ps=52.6  $ full row, about 0.44 pF, up before code 0 fires
xdn   wl   wl_b      vss  vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8   as=5.8   pd=40.6 ps=40.6  $ quick turn-off caps the bitline swing
.ends row_decoder_row

* ---------------------------------------------------------------------------
* slice rows 112 to 127
* ---------------------------------------------------------------------------

.subckt row_decoder a_reg3 a_reg4 a_reg5 a_reg6 a_reg7 a_reg8 a_reg9 pd_enable stop_b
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

* static 2:4 selects on A[4:3] and A[6:5], select k when the bits equal k
xsx0  a_reg4 a_reg3 x0 vdd vss row_decoder_select
xsx1  a_reg4 ab3    x1 vdd vss row_decoder_select
xsx2  ab4    a_reg3 x2 vdd vss row_decoder_select
xsx3  ab4    ab3    x3 vdd vss row_decoder_select
xsy0  a_reg6 a_reg5 y0 vdd vss row_decoder_select
xsy1  a_reg6 ab5    y1 vdd vss row_decoder_select
xsy2  ab6    a_reg5 y2 vdd vss row_decoder_select
xsy3  ab6    ab5    y3 vdd vss row_decoder_select

* 4:16 predecoder on A[6:3], line k serves row k of every group
xpa0  x0 y0 pd_enable pa0  vdd vss row_decoder_pre4
xpa1  x1 y0 pd_enable pa1  vdd vss row_decoder_pre4
xpa2  x2 y0 pd_enable pa2  vdd vss row_decoder_pre4
xpa3  x3 y0 pd_enable pa3  vdd vss row_decoder_pre4
xpa4  x0 y1 pd_enable pa4  vdd vss row_decoder_pre4
xpa5  x1 y1 pd_enable pa5  vdd vss row_decoder_pre4
xpa6  x2 y1 pd_enable pa6  vdd vss row_decoder_pre4
xpa7  x3 y1 pd_enable pa7  vdd vss row_decoder_pre4
xpa8  x0 y2 pd_enable pa8  vdd vss row_decoder_pre4
xpa9  x1 y2 pd_enable pa9  vdd vss row_decoder_pre4
xpa10 x2 y2 pd_enable pa10 vdd vss row_decoder_pre4
xpa11 x3 y2 pd_enable pa11 vdd vss row_decoder_pre4
xpa12 x0 y3 pd_enable pa12 vdd vss row_decoder_pre4
xpa13 x1 y3 pd_enable pa13 vdd vss row_decoder_pre4
xpa14 x2 y3 pd_enable pa14 vdd vss row_decoder_pre4
xpa15 x3 y3 pd_enable pa15 vdd vss row_decoder_pre4

* 3:8 predecoder on A[9:7], one line a row group, line 7 serves the slice
xpc0  ab9    ab8    ab7    pd_enable pc0 vdd vss row_decoder_pre3
xpc1  ab9    ab8    a_reg7 pd_enable pc1 vdd vss row_decoder_pre3
xpc2  ab9    a_reg8 ab7    pd_enable pc2 vdd vss row_decoder_pre3
xpc3  ab9    a_reg8 a_reg7 pd_enable pc3 vdd vss row_decoder_pre3
xpc4  a_reg9 ab8    ab7    pd_enable pc4 vdd vss row_decoder_pre3
xpc5  a_reg9 ab8    a_reg7 pd_enable pc5 vdd vss row_decoder_pre3
xpc6  a_reg9 a_reg8 ab7    pd_enable pc6 vdd vss row_decoder_pre3
xpc7  a_reg9 a_reg8 a_reg7 pd_enable pc7 vdd vss row_decoder_pre3

* Predecode line loads: the other seven rows of each 4:16 line, the 16 rows of
* each other group on its 3:8 line. Wire estimates: 413 um of metal2 along the
* drawn rows, 0.15 fF/um.
xlpa0  vss pa0  vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa1  vss pa1  vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa2  vss pa2  vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa3  vss pa3  vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa4  vss pa4  vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa5  vss pa5  vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa6  vss pa6  vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa7  vss pa7  vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa8  vss pa8  vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa9  vss pa9  vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa10 vss pa10 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa11 vss pa11 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa12 vss pa12 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa13 vss pa13 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa14 vss pa14 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpa15 vss pa15 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=7  ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpcn0 vss pc0 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=16 ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpcp0 vdd pc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpcn1 vss pc1 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=16 ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpcp1 vdd pc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpcn2 vss pc2 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=16 ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpcp2 vdd pc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpcn3 vss pc3 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=16 ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpcp3 vdd pc3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpcn4 vss pc4 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=16 ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpcp4 vdd pc4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpcn5 vss pc5 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=16 ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpcp5 vdd pc5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpcn6 vss pc6 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 m=16 ad=0.174 as=0.174 pd=1.49 ps=1.49
xlpcp6 vdd pc6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
cpa0   pa0  vss {62f*cvpp_cor}
cpa1   pa1  vss {62f*cvpp_cor}
cpa2   pa2  vss {62f*cvpp_cor}
cpa3   pa3  vss {62f*cvpp_cor}
cpa4   pa4  vss {62f*cvpp_cor}
cpa5   pa5  vss {62f*cvpp_cor}
cpa6   pa6  vss {62f*cvpp_cor}
cpa7   pa7  vss {62f*cvpp_cor}
cpa8   pa8  vss {62f*cvpp_cor}
cpa9   pa9  vss {62f*cvpp_cor}
cpa10  pa10 vss {62f*cvpp_cor}
cpa11  pa11 vss {62f*cvpp_cor}
cpa12  pa12 vss {62f*cvpp_cor}
cpa13  pa13 vss {62f*cvpp_cor}
cpa14  pa14 vss {62f*cvpp_cor}
cpa15  pa15 vss {62f*cvpp_cor}
cpc0   pc0  vss {62f*cvpp_cor}
cpc1   pc1  vss {62f*cvpp_cor}
cpc2   pc2  vss {62f*cvpp_cor}
cpc3   pc3  vss {62f*cvpp_cor}
cpc4   pc4  vss {62f*cvpp_cor}
cpc5   pc5  vss {62f*cvpp_cor}
cpc6   pc6  vss {62f*cvpp_cor}
cpc7   pc7  vss {62f*cvpp_cor}

* Local wordline enable of the group of the slice: high while the stop is high
* and the group is selected, so it switches only in the selected group. The
* select is static and settles from the address registers before the
* predecode lines rise. The stop rises again only once pd_enable has fallen,
* so the enable returns after the rows' selects are precharged.
xgen1 wle_b       a_reg9      ge1  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29  $ four in series, the fall for a new group leads the row select
xgen2 ge1         a_reg8      ge2  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
xgen3 ge2         a_reg7      ge3  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
xgen4 ge3         stop_b      vss  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xgep1 wle_b       a_reg9      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgep2 wle_b       a_reg8      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgep3 wle_b       a_reg7      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgep4 wle_b       stop_b      vdd  vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ light load on the stop line, drives the 14 um enable inverter
xle2n wle_local   wle_b       vss  vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 16 enable gates and 52 um, quick fall ends the read
xle2p wle_local   wle_b       vdd  vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ a new group's enable is up before the row select
cle   wle_local   vss {8f*cvpp_cor}

* Enable line loads: the group gates of the other seven groups on the stop
* line. Wire estimates: pd_enable runs 200 um of metal2 along the
* predecoders, stop_b 413 um along the drawn rows, 0.15 fF/um.
xlstn vss stop_b    vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 m=7   ad=0.58 as=0.58 pd=4.58 ps=4.58
xlstp vdd stop_b    vdd vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 m=7   ad=0.87 as=0.87 pd=6.58 ps=6.58
cpd   pd_enable   vss {30f*cvpp_cor}
cstop stop_b      vss {62f*cvpp_cor}

* slice rows
xrow0  pa0  pc7 wle_local wl0  vdd vss row_decoder_row
xrow1  pa1  pc7 wle_local wl1  vdd vss row_decoder_row
xrow2  pa2  pc7 wle_local wl2  vdd vss row_decoder_row
xrow3  pa3  pc7 wle_local wl3  vdd vss row_decoder_row
xrow4  pa4  pc7 wle_local wl4  vdd vss row_decoder_row
xrow5  pa5  pc7 wle_local wl5  vdd vss row_decoder_row
xrow6  pa6  pc7 wle_local wl6  vdd vss row_decoder_row
xrow7  pa7  pc7 wle_local wl7  vdd vss row_decoder_row
xrow8  pa8  pc7 wle_local wl8  vdd vss row_decoder_row
xrow9  pa9  pc7 wle_local wl9  vdd vss row_decoder_row
xrow10 pa10 pc7 wle_local wl10 vdd vss row_decoder_row
xrow11 pa11 pc7 wle_local wl11 vdd vss row_decoder_row
xrow12 pa12 pc7 wle_local wl12 vdd vss row_decoder_row
xrow13 pa13 pc7 wle_local wl13 vdd vss row_decoder_row
xrow14 pa14 pc7 wle_local wl14 vdd vss row_decoder_row
xrow15 pa15 pc7 wle_local wl15 vdd vss row_decoder_row

.ends row_decoder

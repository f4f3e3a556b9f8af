* ---------------------------------------------------------------------------
* timing_control.spice  wordline enable, write pulse and precharge timing
* ---------------------------------------------------------------------------

.subckt timing_control clk_gated write sae pd_enable wl_enable replica_start
+ write_pulse pre_b vdd vss

* decode enable, clock delayed past the address registers
xd1n  d1        clk_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1p  d1        clk_gated vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2n  d2        d1        vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p  d2        d1        vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3n  d3        d2        vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xd3p  d3        d2        vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
xd4n  pd_enable d3        vss vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.32  as=2.32  pd=16.6 ps=16.6  $ 128 row precharge gates and the predecoders
xd4p  pd_enable d3        vdd vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64  as=4.64  pd=32.6 ps=32.6

* bitline precharge, released with the clock and restored after the decode enable falls
xp1n1 p1        clk_gated vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xp1n2 p1        pd_enable vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xp1p1 p1        clk_gated p1m vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=0.87  pd=12.6 ps=6.29  $ two in series
xp1p2 p1m       pd_enable vdd vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=0.87  as=1.74  pd=6.29 ps=12.6
xp2n  pre_b     p1        vss vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=2.9   as=2.9   pd=20.6 ps=20.6  $ full-row precharge line, about 1 pF
xp2p  pre_b     p1        vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 ad=5.8   as=5.8   pd=40.6 ps=40.6
xp4n  pre_off   p1        vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ taken ahead of the heavy line
xp4p  pre_off   p1        vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* write pulse width, long-channel chain
xw1n  w1        clk_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long channel sets the pulse width
xw1p  w1        clk_gated vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6  ad=0.244 as=0.244 pd=2.26 ps=2.26
xw2n  w2        w1        vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.122 as=0.122 pd=1.42 ps=1.42
xw2p  w2        w1        vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6  ad=0.244 as=0.244 pd=2.26 ps=2.26
xw3n  w3        w2        vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.122 as=0.122 pd=1.42 ps=1.42
xw3p  w3        w2        vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6  ad=0.244 as=0.244 pd=2.26 ps=2.26
xw4n  wdone     w3        vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.122 as=0.122 pd=1.42 ps=1.42
xw4p  wdone     w3        vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6  ad=0.244 as=0.244 pd=2.26 ps=2.26
* write done, write and wdone
xwan1 wend_b    write     wend_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xwan2 wend_mid  wdone     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xwap1 wend_b    write     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwap2 wend_b    wdone     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwin  wend      wend_b    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwip  wend      wend_b    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* write pulse, precharge off and write and not done
xwdbn wdone_b   wdone     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwdbp wdone_b   wdone     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwpn1 wp_b      pre_off   wp_m1 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29  $ three in series
xwpn2 wp_m1     write     wp_m2 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29
xwpn3 wp_m2     wdone_b   vss   vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58
xwpp1 wp_b      pre_off   vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwpp2 wp_b      write     vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwpp3 wp_b      wdone_b   vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwon  write_pulse wp_b    vss vss sky130_fd_pr__nfet_01v8 w=6.0  l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ 32 write drivers and the column write gates
xwop  write_pulse wp_b    vdd vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

* 30 other write drivers and 820 um of wire on the write pulse line
xwpl  vss write_pulse vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 m=60 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwpl  write_pulse vss 120f

* wordline enable, clock high and no sense enable and no write done
xcbn  clk_n     clk_gated vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcbp  clk_n     clk_gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xenn1 wle_raw     clk_n     vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn2 wle_raw     sae       vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn3 wle_raw     wend      vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp1 wle_raw     clk_n     en_m1 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29  $ three in series
xenp2 en_m1     sae       en_m2 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29
xenp3 en_m2     wend      vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58
xe1n  wle_n     wle_raw     vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1p  wle_n     wle_raw     vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe2n  wl_enable wle_n     vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 128 wordline nand gates
xe2p  wl_enable wle_n     vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* replica start, reads only
xrdn  read      write     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdp  read      write     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrsn1 rs_b      wle_raw     rs_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xrsn2 rs_m      read      vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xrsp1 rs_b      wle_raw     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrsp2 rs_b      read      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr1n  replica_start rs_b  vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ replica wordline driver input
xr1p  replica_start rs_b  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends timing_control

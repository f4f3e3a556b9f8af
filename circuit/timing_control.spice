* ---------------------------------------------------------------------------
* timing_control.spice  wordline enable, write timer and precharge timing
* ---------------------------------------------------------------------------

.subckt timing_control clk_gated write sense_fire sae pd_enable wl_enable_b
+ pre_b stop_b vdd vss

* decode enable, clock delayed past the address registers
xd1n  d1        clk_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1p  d1        clk_gated vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2n  d2        d1        vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p  d2        d1        vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3n  d3        d2        vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xd3p  d3        d2        vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
xd4n  pd_enable d3        vss vss sky130_fd_pr__nfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ 24 predecoders and the column enables
xd4p  pd_enable d3        vdd vdd sky130_fd_pr__pfet_01v8 w=8.0  l=0.15 ad=2.32  as=2.32  pd=16.6 ps=16.6

* read release, SAE delayed past the amplifier's decision
xr1n  rd1       sae       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, sets the delay
xr1p  rd1       sae       vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xr2n  rd2       rd1       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, sets the delay
xr2p  rd2       rd1       vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xr3n  read_release_b rd2  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 8 um of precharge gates
xr3p  read_release_b rd2  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* Bitline precharge, released with the clock and restored after the decode
* enable falls. A write restores its bitlines as soon as the write timer ends
* (wrel_b low), and the write drivers release the bus as pre_b falls, so the
* written line is lifted through its still open write gate as well. A read
* restores them once SAE has latched (read_release_b low), because every
* column of the row swings and a 0.42 um device needs more than the low phase.
xp1n1 p1        clk_gated p1s vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.29  pd=4.58 ps=2.29
xp1n2 p1        pd_enable p1s vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.29  pd=4.58 ps=2.29
xp1n3 p1s       wrel_b    p1r vss sky130_fd_pr__nfet_01v8 w=6.0  l=0.15 ad=0.87  as=0.87  pd=6.29 ps=6.29  $ two in series with both, as one of 3 um
xp1n4 p1r       read_release_b vss vss sky130_fd_pr__nfet_01v8 w=6.0  l=0.15 ad=0.87  as=1.74  pd=6.29 ps=12.6
xp1p1 p1        clk_gated p1m vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=0.87  pd=12.6 ps=6.29  $ two in series
xp1p2 p1m       pd_enable vdd vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=0.87  as=1.74  pd=6.29 ps=12.6
xp1p3 p1        wrel_b    vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xp1p4 p1        read_release_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

xp2n  pre_b     p1        vss vss sky130_fd_pr__nfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6  $ full-row precharge line, about 0.45 pF
xp2p  pre_b     p1        vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48  as=3.48  pd=24.6 ps=24.6

* write driver enables of the other 30 bits on pre_b
xpbl_n vss      pre_b     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=30 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpbl_p vdd      pre_b     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=30 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Write wordline timer. The node is discharged through a copy of the cell's
* read stack, so the write wordline lasts longer where the cell flips slower
* and half-selected bitlines fall by about the same amount at every corner.
* The stack's pull-down takes its gate from write, so the timer stays charged
* through a read.
xwt_pre  wtimer   pd_enable vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ restores the node in the low phase
xwt_sw   wtimer   pd_enable wt_foot  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xwt_acc  wt_foot  vdd       wt_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71  $ bitcell access device
xwt_pd   wt_stack write     vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26  $ bitcell pull-down device
xwt_cap  vss      wtimer    vss      vss sky130_fd_pr__nfet_01v8 w=4.0  l=0.75 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ gate capacitor, sets the write wordline to about twice the flip time with the faster row start, which keeps the half-selected lines high at sf
xwd_n    wdone    wtimer    vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ trips high on the falling node
xwd_p    wdone    wtimer    vdd      vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xw5n  w5        wdone     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ releases the write bus as the far wordline falls
xw5p  w5        wdone     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.0  ad=0.244 as=0.244 pd=2.26 ps=2.26

* write release, write and the timer done
xw5in w5_b      w5        vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw5ip w5_b      w5        vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwrn1 wrel_b    write     wrel_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xwrn2 wrel_m    w5_b      vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xwrp1 wrel_b    write     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwrp2 wrel_b    w5_b      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* write end, write and wdone
xwan1 wend_b    write     wend_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xwan2 wend_mid  wdone     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xwap1 wend_b    write     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwap2 wend_b    wdone     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwin  wend      wend_b    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwip  wend      wend_b    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Wordline stop, active low, from the trim stage ahead of the sense-enable
* tree or from the write end. It runs along the row groups into one small
* gate in each, so the far-end wordline falls soon after SAE. It rises again
* only once pd_enable is low, because the selected row's select is then being
* precharged, and a stop released earlier would start the wordline again.
xsbn1 stop_b    sense_fire vss  vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 413 um and eight group gates
xsbn2 stop_b    wend       vss  vss sky130_fd_pr__nfet_01v8 w=6.0  l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xsbp1 stop_b    sense_fire sb_m vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74 as=0.87 pd=12.6 ps=6.29  $ three in series, up well before the next edge at ss
xsbp2 sb_m      wend       sb_n vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=0.87 as=0.87 pd=6.29 ps=6.29
xsbp3 sb_n      pd_enable  vdd  vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=0.87 as=1.74 pd=6.29 ps=12.6
xsbk  stop_b    wl_enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak keeper while pd_enable is high

* Wordline enable, active low, local to the sense timing: it starts the
* replica at the clock and holds SAE until the stop has been sent.
xe1n  wl_enable_b clk_gated e_m vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29  $ two in series into the replica and SAE gates
xe2n  e_m       stop_b     vss  vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58
xe1p  wl_enable_b clk_gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clears the line in the low phase
xe2p  wl_enable_b stop_b    vdd vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ quick rise fires SAE after the stop
cwe   wl_enable_b vss {10f*cvpp_cor}

.ends timing_control

* ---------------------------------------------------------------------------
* timing_control.spice  wordline enable, write timer and precharge timing
* ---------------------------------------------------------------------------

.subckt timing_control clk_gated write sense_fire pd_enable wl_enable_b
+ pre_b vdd vss

* decode enable, clock delayed past the address registers
xd1n  d1        clk_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1p  d1        clk_gated vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2n  d2        d1        vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p  d2        d1        vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3n  d3        d2        vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xd3p  d3        d2        vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
xd4n  pd_enable d3        vss vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.32  as=2.32  pd=16.6 ps=16.6  $ 128 row precharge gates and the predecoders
xd4p  pd_enable d3        vdd vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64  as=4.64  pd=32.6 ps=32.6

* Bitline precharge, released with the clock and restored after the decode
* enable falls. A write restores its bitlines as soon as the write timer ends
* (wrel_b low), which leaves a full-swing bitline the rest of the cycle. The
* write drivers release the bus as pre_b falls, so the written line is lifted
* through its still open write gate as well.
xp1n1 p1        clk_gated p1s vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.29  pd=4.58 ps=2.29
xp1n2 p1        pd_enable p1s vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.29  pd=4.58 ps=2.29
xp1n3 p1s       wrel_b    vss vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.435 as=0.87  pd=3.29 ps=6.58  $ in series with both
xp1p1 p1        clk_gated p1m vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=0.87  pd=12.6 ps=6.29  $ two in series
xp1p2 p1m       pd_enable vdd vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=0.87  as=1.74  pd=6.29 ps=12.6
xp1p3 p1        wrel_b    vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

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
xwt_cap  vss      wtimer    vss      vss sky130_fd_pr__nfet_01v8 w=6.0  l=0.75 ad=1.74  as=1.74  pd=12.6 ps=12.6  $ gate capacitor, sets the wordline width; 4 um failed at fs once the end path was sped up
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

* Wordline enable, active low: clock high, no sense fire and no write end.
* The read end is taken from the trim stage ahead of the sense-enable tree,
* and each row group needs one local inverter, so the far-end wordline falls
* soon after SAE. The clock sets the line through one gate.
xsbn1 stop_b    sense_fire vss  vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsbn2 stop_b    wend       vss  vss sky130_fd_pr__nfet_01v8 w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbp1 stop_b    sense_fire sb_m vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29  $ two in series, rise is not timed
xsbp2 sb_m      wend       vdd  vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xe1n  wl_enable_b clk_gated e_m vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.32 as=1.16 pd=16.6 ps=8.29  $ two in series into eight local inverters and 413 um
xe2n  e_m       stop_b     vss  vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.6
xe1p  wl_enable_b clk_gated vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ clears the line in the low phase
xe2p  wl_enable_b stop_b    vdd vdd sky130_fd_pr__pfet_01v8 w=32.0 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6  $ quick rise ends the read wordline, the far end within 100 ps of SAE

.ends timing_control

* ---------------------------------------------------------------------------
* trim_delay.spice  NMOS-starved sense-enable delay with 3 trim bits
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* one unit load, switched onto the starved node
* ---------------------------------------------------------------------------

* A transmission gate joins the unit to the node over the node's whole fall,
* so the unit adds its full capacitance at every corner and each step tracks
* the starving current. A disabled unit leaves only the two drains behind.

.subckt trim_unit node trim trim_b vdd vss
xswitch_p node   trim_b cap  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13  $ passes the upper part of the fall
xswitch_n node   trim   cap  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13  $ passes the lower part of the fall
xcap      vss    cap    vss  vss sky130_fd_pr__nfet_01v8 w=1.7  l=0.6  ad=0.493 as=0.493 pd=4.0  ps=4.0   $ gate capacitor, one step of split; code 7 stays under 400 mV of swing at ff
.ends trim_unit

* ---------------------------------------------------------------------------
* starved stage and sense-enable tree
* ---------------------------------------------------------------------------

.subckt trim_delay replica_fired trim0 trim1 trim2 clk_gated wl_enable_b sense_fire sae vdd vss

* trim complements, static
xt0n  trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt0p  trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1n  trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1p  trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt2n  trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt2p  trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* The starved stage's current is set by two copies of the cell's read stack,
* so each unit load adds a delay that tracks the bitline slope.
xreset   starved replica_fired vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ restores the node while the replica is precharged
xstart   starved replica_fired foot   vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.13
xaccess1 foot    vdd           stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71  $ bitcell access device
xpulld1  stack1  vdd           vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26  $ bitcell pull-down device
xaccess2 foot    vdd           stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71  $ bitcell access device
xpulld2  stack2  vdd           vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26  $ bitcell pull-down device

* unit loads: one for trim0, two for trim1, four for trim2
xunit0   starved trim0 trim0_b vdd vss trim_unit
xunit1a  starved trim1 trim1_b vdd vss trim_unit
xunit1b  starved trim1 trim1_b vdd vss trim_unit
xunit2a  starved trim2 trim2_b vdd vss trim_unit
xunit2b  starved trim2 trim2_b vdd vss trim_unit
xunit2c  starved trim2 trim2_b vdd vss trim_unit
xunit2d  starved trim2 trim2_b vdd vss trim_unit

* The fire inverter trips high, so the step ends early on the falling node.
xfire_n  sense_fire starved vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfire_p  sense_fire starved vdd vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ the global driver and the wordline end

* Global sense-enable line, active low, to four local drivers across 32 bits.
* It fires once the wordline end has reached the global enable line, so SAE
* rises as the far-end wordline falls and the split stops growing. The clock
* ends it at the falling edge, ahead of the replica's precharge.
xg_n1 sae_global_b sense_fire  g_m1 vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=2.9  as=1.45 pd=20.6 ps=10.3  $ three in series into 640 um and four local drivers
xg_n2 g_m1         wl_enable_b g_m2 vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=1.45 as=1.45 pd=10.3 ps=10.3
xg_n3 g_m2         clk_gated   vss  vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=1.45 as=2.9  pd=10.3 ps=20.6
xg_p1 sae_global_b sense_fire  vdd  vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ only resets the line
xg_p2 sae_global_b wl_enable_b vdd  vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xg_p3 sae_global_b clk_gated   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimate: 640 um of metal2 at 0.3 um in three sections, 0.15 fF/um.
rg1   sae_global_b sae_g1      sky130_fd_pr__res_generic_m2 w=0.3 l=213
rg2   sae_g1       sae_g2      sky130_fd_pr__res_generic_m2 w=0.3 l=213
rg3   sae_g2       sae_far_b   sky130_fd_pr__res_generic_m2 w=0.3 l=214
cg1   sae_g1       vss         {32f*cvpp_cor}
cg2   sae_g2       vss         {32f*cvpp_cor}
cg3   sae_far_b    vss         {32f*cvpp_cor}
xgl_n vss sae_far_b vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three other local drivers
xgl_p vdd sae_far_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Local driver of the slice's eight bits, at the far end. Three stages hold
* SAE back until the far-end wordline is falling.
xl1n  sae_l1 sae_far_b vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ light load on the global line
xl1p  sae_l1 sae_far_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2n  sae_l2 sae_l1    vss vss sky130_fd_pr__nfet_01v8 w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2p  sae_l2 sae_l1    vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3n  sae    sae_l2    vss vss sky130_fd_pr__nfet_01v8 w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ only resets sae
xl3p  sae    sae_l2    vdd vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ eight sense amplifiers and 160 um of line

* The other six sense amplifiers of the local group: tail and reset gates.
* Wire estimate: 160 um of metal1 over the group's 64 columns, 0.15 fF/um.
xsl_tail  vss sae vss vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.15 m=6  ad=1.45  as=1.45  pd=10.58 ps=10.58
xsl_reset vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=24 ad=0.122 as=0.122 pd=1.42  ps=1.42
csl   sae vss {24f*cvpp_cor}

.ends trim_delay

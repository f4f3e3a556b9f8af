* ---------------------------------------------------------------------------
* trim_delay.spice  NMOS-starved sense-enable delay with 3 trim bits
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* one trim step, falling edge starved
* ---------------------------------------------------------------------------

.subckt trim_step in out vdd vss
xsp   mid  in   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn   mid  in   foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstv  foot vdd  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ starving device, its current tracks the cell
xbp   out  mid  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn   out  mid  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_step

* ---------------------------------------------------------------------------
* bypass multiplexer, nand-nand
* ---------------------------------------------------------------------------

.subckt trim_select through bypass sel out vdd vss
xsbn  sel_b  sel     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsbp  sel_b  sel     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xan1  ta     through am  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xan2  am     sel     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xap1  ta     through vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xap2  ta     sel     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn1  tb     bypass  bm  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xbn2  bm     sel_b   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xbp1  tb     bypass  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbp2  tb     sel_b   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xon1  out    ta      om  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xon2  om     tb      vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xop1  out    ta      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xop2  out    tb      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends trim_select

* ---------------------------------------------------------------------------
* delay and sense-enable drivers
* ---------------------------------------------------------------------------

.subckt trim_delay replica_fired trim0 trim1 trim2 sae vdd vss

* one step, trim0
xs0a  replica_fired s0       vdd vss trim_step
xm0   s0 replica_fired trim0 t0 vdd vss trim_select

* two steps, trim1
xs1a  t0  s1a                vdd vss trim_step
xs1b  s1a s1                 vdd vss trim_step
xm1   s1 t0 trim1 t1 vdd vss trim_select

* four steps, trim2
xs2a  t1  s2a                vdd vss trim_step
xs2b  s2a s2b                vdd vss trim_step
xs2c  s2b s2c                vdd vss trim_step
xs2d  s2c s2                 vdd vss trim_step
xm2   s2 t1 trim2 t2 vdd vss trim_select

* global sense-enable line, four local drivers across 32 bits
xg1n  g1   t2   vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1p  g1   t2   vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xg2n  sae_global g1 vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ 820 um line and four local drivers
xg2p  sae_global g1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
rg1   sae_global sae_g1  60
cg1   sae_g1 vss 40f
rg2   sae_g1 sae_g2  60
cg2   sae_g2 vss 40f
rg3   sae_g2 sae_far 60
cg3   sae_far vss 40f
xgl   vss sae_far vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three other local drivers
xgl2  vdd sae_far vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* local driver of the slice's eight bits, at the far end
xl1n  sae_lb sae_far vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1p  sae_lb sae_far vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2n  sae    sae_lb  vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ eight sense amplifiers and 200 um of line
xl2p  sae    sae_lb  vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
csl   sae vss 30f

.ends trim_delay

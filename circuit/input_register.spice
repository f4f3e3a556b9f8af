* ---------------------------------------------------------------------------
* input_register.spice  clock gate and edge-triggered input registers
* ---------------------------------------------------------------------------

* storage nodes of each flop xflop_NAME: master m1 m2, slave s1 and its output
* storage nodes of the clock gate: enable_latched enable_latched_b,
* write_latched write_latched_b

* ---------------------------------------------------------------------------
* transmission-gate master-slave flop, rising edge
* ---------------------------------------------------------------------------

.subckt input_flop d q clkp clkn vdd vss

* master, transparent while the clock is low
xtmn  d    clkn m1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass pair
xtmp  d    clkp m1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1n  m2   m1   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1p  m2   m1   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives the slave pass pair
xfmn  fm   m2   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, minimum
xfmp  fm   m2   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkmn  fm   clkp m1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkmp  fm   clkn m1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* slave, transparent while the clock is high
xtsn  m2   clkp s1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtsp  m2   clkn s1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq1n  q    s1   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives predecode and select gates
xq1p  q    s1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfsn  fs   q    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, minimum
xfsp  fs   q    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xksn  fs   clkn s1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xksp  fs   clkp s1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends input_flop

* ---------------------------------------------------------------------------
* register bank
* ---------------------------------------------------------------------------

.subckt input_register clk cen_in wen_in a_in0 a_in1 a_in2 a_in3 a_in4 a_in5 a_in6
+ a_in7 a_in8 a_in9 d_in0 d_in1 clk_gated a_reg0 a_reg1 a_reg2 a_reg3 a_reg4 a_reg5
+ a_reg6 a_reg7 a_reg8 a_reg9 d_reg0 d_reg1 write read data_write vdd vss

* clock input buffer
xc1n  clk_b   clk     vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ light load on the clock pin
xc1p  clk_b   clk     vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xc2n  clk_buf clk_b   vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xc2p  clk_buf clk_b   vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58

* clock gate: enable latched while the clock is low
xgtn  cen_in  clk_b   enable_latched_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ open while the clock is low
xgtp  cen_in  clk_buf enable_latched_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgin  enable_latched enable_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgip  enable_latched enable_latched_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgfn  enable_keep enable_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, minimum
xgfp  enable_keep enable_latched vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgkn  enable_keep clk_buf enable_latched_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgkp  enable_keep clk_b   enable_latched_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gated clock, nand and inverter
xgan1 gate_b  clk_buf gate_mid vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29  $ stacked, twice the inverter
xgan2 gate_mid enable_latched vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xgap1 gate_b  clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgap2 gate_b  enable_latched vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgon  clk_gated gate_b vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives timing control and the local buffers
xgop  clk_gated gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* register clock phases
xpnn  reg_clkn clk_gated vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 13 flops, about 20 fF a phase
xpnp  reg_clkn clk_gated vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppn  reg_clkp reg_clkn vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppp  reg_clkp reg_clkn vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* address and data
xflop_a0  a_in0  a_reg0  reg_clkp reg_clkn vdd vss input_flop
xflop_a1  a_in1  a_reg1  reg_clkp reg_clkn vdd vss input_flop
xflop_a2  a_in2  a_reg2  reg_clkp reg_clkn vdd vss input_flop
xflop_a3  a_in3  a_reg3  reg_clkp reg_clkn vdd vss input_flop
xflop_a4  a_in4  a_reg4  reg_clkp reg_clkn vdd vss input_flop
xflop_a5  a_in5  a_reg5  reg_clkp reg_clkn vdd vss input_flop
xflop_a6  a_in6  a_reg6  reg_clkp reg_clkn vdd vss input_flop
xflop_a7  a_in7  a_reg7  reg_clkp reg_clkn vdd vss input_flop
xflop_a8  a_in8  a_reg8  reg_clkp reg_clkn vdd vss input_flop
xflop_a9  a_in9  a_reg9  reg_clkp reg_clkn vdd vss input_flop
xflop_d0  d_in0  d_reg0  reg_clkp reg_clkn vdd vss input_flop
xflop_d1  d_in1  d_reg1  reg_clkp reg_clkn vdd vss input_flop

* WEn is latched beside CEn while the clock is low, so that read and write are
* settled before the clock rises and before any clocked enable that they gate.
xwtn  wen_in  clk_b   write_latched_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ open while the clock is low
xwtp  wen_in  clk_buf write_latched_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwin  write_latched write_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwip  write_latched write_latched_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwfn  write_keep write_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, minimum
xwfp  write_keep write_latched vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwkn  write_keep clk_buf write_latched_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwkp  write_keep clk_b   write_latched_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* read and write, active high
xrdn  read  write_latched vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ read select enable only
xrdp  read  write_latched vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xwrn  write read vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write enable, write timer, write end and the replica hold
xwrp  write read vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ---------------------------------------------------------------------------
* data write enable across the 32 bits
* ---------------------------------------------------------------------------

* data_write is the registered write, cleared as soon as WEn rises in the low
* phase of the last write. It therefore switches only where a run of writes
* begins and ends, and has fallen before a read registers its data.
xflop_write write write_registered reg_clkp reg_clkn vdd vss input_flop

xdwn1 data_write_b write            data_write_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13  $ stack of two
xdwn2 data_write_m write_registered vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26  $ stack of two
xdwp1 data_write_b write            vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdwp2 data_write_b write_registered vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdwon data_write_near data_write_b  vss          vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ 640 um and the driver enables of 32 bits
xdwop data_write_near data_write_b  vdd          vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58

* The line crosses the 256 drawn columns, 640 um of metal2 at 0.56 um, with the
* slice bits at the far end and the enables of the other 30 bits' write
* drivers lumped half at each end. Wire estimate: 0.15 fF/um.
rdata_write_wire data_write_near data_write sky130_fd_pr__res_generic_m2 w=0.56 l=640
cdata_write_near data_write_near vss {48f*cvpp_cor}
cdata_write_far  data_write      vss {48f*cvpp_cor}
xdwl_near_n vss data_write_near vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ driver enables of 15 bits
xdwl_near_p vdd data_write_near vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ driver enables of 15 bits
xdwl_far_n  vss data_write      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ driver enables of 15 bits
xdwl_far_p  vdd data_write      vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ driver enables of 15 bits

.ends input_register

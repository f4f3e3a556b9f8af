* ---------------------------------------------------------------------------
* precharge.spice  bitline and sense node precharge with row line load
* ---------------------------------------------------------------------------

* The pre_b driver sits at the near end of the row, so the slice's devices hang
* on the far end (pre_far) of four pi sections of wire. Wire estimate: 640 um
* of metal2 at 0.6 um across the 256 drawn columns, 0.15 fF/um. The gates of
* the other 240 columns and of the other 30 bits' sense nodes are spread along
* the sections. A read swings every line of its row by at most 400 mV, and
* pre_b falls once SAE has latched. A written line is pulled back near 1.2 V
* through its write gate, and pre_b falls as the write timer ends. Each line
* then has 7 to 8 ns. A minimum device restores a read line within 11 mV at
* every corner, but leaves a written line up to 51 mV low at ss. There is no
* equaliser.

.subckt precharge pre_b
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sense_p0 sense_n0 sense_p1 sense_n1 vdd vss

* pre_b wire
rwire1     pre_b    pre_1    sky130_fd_pr__res_generic_m2 w=0.6 l=160
rwire2     pre_1    pre_2    sky130_fd_pr__res_generic_m2 w=0.6 l=160
rwire3     pre_2    pre_3    sky130_fd_pr__res_generic_m2 w=0.6 l=160
rwire4     pre_3    pre_far  sky130_fd_pr__res_generic_m2 w=0.6 l=160
cwire0     pre_b    vss      {12f*cvpp_cor}
cwire1     pre_1    vss      {24f*cvpp_cor}
cwire2     pre_2    vss      {24f*cvpp_cor}
cwire3     pre_3    vss      {24f*cvpp_cor}
cwire4     pre_far  vss      {12f*cvpp_cor}

* bit 0 bitline pairs
xpre_bl0   bl0      pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb0  blb0     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_bl1   bl1      pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb1  blb1     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_bl2   bl2      pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb2  blb2     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_bl3   bl3      pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb3  blb3     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_bl4   bl4      pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb4  blb4     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_bl5   bl5      pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb5  blb5     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_bl6   bl6      pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb6  blb6     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_bl7   bl7      pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb7  blb7     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load

* bit 1 bitline pairs
xpre_bl8   bl8      pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb8  blb8     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_bl9   bl9      pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb9  blb9     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_bl10  bl10     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb10 blb10    pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_bl11  bl11     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb11 blb11    pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_bl12  bl12     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb12 blb12    pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_bl13  bl13     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb13 blb13    pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_bl14  bl14     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb14 blb14    pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_bl15  bl15     pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load
xpre_blb15 blb15    pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, light pre_b load

* sense nodes
xpre_sp0   sense_p0 pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, the node follows its bitline
xpre_sn0   sense_n0 pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, the node follows its bitline
xpre_sp1   sense_p1 pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, the node follows its bitline
xpre_sn1   sense_n1 pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ minimum, the node follows its bitline

* other 240 columns, lumped
xload_pre_b    vdd pre_b    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=60  ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ bitline precharge gates of 30 columns
xload_pre_1    vdd pre_1    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=120 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ bitline precharge gates of 60 columns
xload_pre_2    vdd pre_2    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=120 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ bitline precharge gates of 60 columns
xload_pre_3    vdd pre_3    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=120 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ bitline precharge gates of 60 columns
xload_pre_far  vdd pre_far  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=60  ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ bitline precharge gates of 30 columns

* other 30 bits' sense nodes, lumped
xload_s1    vdd pre_1    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=20  ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ sense node precharge gates of 10 bits
xload_s2    vdd pre_2    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=20  ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ sense node precharge gates of 10 bits
xload_s3    vdd pre_3    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=20  ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1  $ sense node precharge gates of 10 bits

.ends precharge

* ---------------------------------------------------------------------------
* precharge.spice  bitline and sense node precharge with row line load
* ---------------------------------------------------------------------------

* The pre_b driver sits at the near end of the row, so the slice's devices hang
* on the far end (pre_far) of four pi sections of estimated wire, 820 um of
* metal2 at 0.6 um (171 ohm, 0.15 fF/um). The gates of the other 240 columns
* and of the other 30 bits' sense nodes are spread along the sections.

.subckt precharge pre_b
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sense_p0 sense_n0 sense_p1 sense_n1 vdd vss

* pre_b wire
rwire1     pre_b    pre_1    42.75
rwire2     pre_1    pre_2    42.75
rwire3     pre_2    pre_3    42.75
rwire4     pre_3    pre_far  42.75
cwire0     pre_b    vss      15.4f
cwire1     pre_1    vss      30.8f
cwire2     pre_2    vss      30.8f
cwire3     pre_3    vss      30.8f
cwire4     pre_far  vss      15.4f

* bit 0 bitline pairs
xpre_bl0   bl0   pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb0  blb0  pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq0       bl0   pre_far blb0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum
xpre_bl1   bl1   pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb1  blb1  pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq1       bl1   pre_far blb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum
xpre_bl2   bl2   pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb2  blb2  pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq2       bl2   pre_far blb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum
xpre_bl3   bl3   pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb3  blb3  pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq3       bl3   pre_far blb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum
xpre_bl4   bl4   pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb4  blb4  pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq4       bl4   pre_far blb4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum
xpre_bl5   bl5   pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb5  blb5  pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq5       bl5   pre_far blb5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum
xpre_bl6   bl6   pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb6  blb6  pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq6       bl6   pre_far blb6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum
xpre_bl7   bl7   pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb7  blb7  pre_far vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq7       bl7   pre_far blb7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum

* bit 1 bitline pairs
xpre_bl8   bl8   pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb8  blb8  pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq8       bl8   pre_far blb8  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum
xpre_bl9   bl9   pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb9  blb9  pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq9       bl9   pre_far blb9  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum
xpre_bl10  bl10  pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb10 blb10 pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq10      bl10  pre_far blb10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum
xpre_bl11  bl11  pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb11 blb11 pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq11      bl11  pre_far blb11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum
xpre_bl12  bl12  pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb12 blb12 pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq12      bl12  pre_far blb12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum
xpre_bl13  bl13  pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb13 blb13 pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq13      bl13  pre_far blb13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum
xpre_bl14  bl14  pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb14 blb14 pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq14      bl14  pre_far blb14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum
xpre_bl15  bl15  pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xpre_blb15 blb15 pre_far vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ restores a written line inside the low phase, light pre_b load
xeq15      bl15  pre_far blb15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ joins the pair, minimum

* sense nodes
xpre_sp0   sense_p0 pre_far vdd      vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 nf=1  $ restores a discharged 50 fF node in 1.9 ns at ss cold
xpre_sn0   sense_n0 pre_far vdd      vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 nf=1  $ restores a discharged 50 fF node in 1.9 ns at ss cold
xeq_s0     sense_p0 pre_far sense_n0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ minimum, only evens out the pair
xpre_sp1   sense_p1 pre_far vdd      vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 nf=1  $ restores a discharged 50 fF node in 1.9 ns at ss cold
xpre_sn1   sense_n1 pre_far vdd      vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 nf=1  $ restores a discharged 50 fF node in 1.9 ns at ss cold
xeq_s1     sense_p1 pre_far sense_n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ minimum, only evens out the pair

* other 240 columns, lumped
xload_pre0 vdd pre_b   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=60  ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ bitline precharge gates of 30 columns
xload_eq0  vdd pre_b   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=30  ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ equalise gates of 30 columns
xload_pre1 vdd pre_1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=120 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ bitline precharge gates of 60 columns
xload_eq1  vdd pre_1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=60  ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ equalise gates of 60 columns
xload_pre2 vdd pre_2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=120 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ bitline precharge gates of 60 columns
xload_eq2  vdd pre_2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=60  ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ equalise gates of 60 columns
xload_pre3 vdd pre_3   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=120 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ bitline precharge gates of 60 columns
xload_eq3  vdd pre_3   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=60  ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ equalise gates of 60 columns
xload_pre4 vdd pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=60  ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1  $ bitline precharge gates of 30 columns
xload_eq4  vdd pre_far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=30  ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ equalise gates of 30 columns

* other 30 bits' sense nodes, lumped
xload_sp1  vdd pre_1   vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 m=20  ad=0.29  as=0.145 pd=2.58 ps=1.29 nf=1  $ sense node precharge gates of 10 bits
xload_se1  vdd pre_1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=10  ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ sense node equalise gates of 10 bits
xload_sp2  vdd pre_2   vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 m=20  ad=0.29  as=0.145 pd=2.58 ps=1.29 nf=1  $ sense node precharge gates of 10 bits
xload_se2  vdd pre_2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=10  ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ sense node equalise gates of 10 bits
xload_sp3  vdd pre_3   vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 m=20  ad=0.29  as=0.145 pd=2.58 ps=1.29 nf=1  $ sense node precharge gates of 10 bits
xload_se3  vdd pre_3   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=10  ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ sense node equalise gates of 10 bits

.ends precharge

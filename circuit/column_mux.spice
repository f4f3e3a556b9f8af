* ---------------------------------------------------------------------------
* column_mux.spice  3:8 column select and pass gates of two bits
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* one position: decode, read and write select lines with their macro load
* ---------------------------------------------------------------------------

* Each select line crosses the 256 drawn columns of the macro, 640 um of
* metal2 at 0.56 um, and carries the gates of 32 bits. The 30 bits outside the
* slice are lumped kit devices, half at each end of the wire, and the slice
* bits sit at the far end. The lumped write gates have their channel at
* ground, the larger of their two loads. Wire estimate: 0.15 fF/um.

.subckt column_mux_select bit2 bit1 bit0 enable_b wenable read_far write_far vdd vss

* position decode
xdecode_n0       decode_s0  bit0        vss       vss sky130_fd_pr__nfet_01v8 w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1    nf=1        $ stack of three
xdecode_n1       decode_s1  bit1        decode_s0 vss sky130_fd_pr__nfet_01v8 w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1    nf=1        $ stack of three
xdecode_n2       decode_b   bit2        decode_s1 vss sky130_fd_pr__nfet_01v8 w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1    nf=1        $ stack of three
xdecode_p0       decode_b   bit0        vdd       vdd sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1        $ old position falls before the write select opens
xdecode_p1       decode_b   bit1        vdd       vdd sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1        $ old position falls before the write select opens
xdecode_p2       decode_b   bit2        vdd       vdd sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1        $ old position falls before the write select opens

* read enable
xselect_p0       select_s   decode_b    vdd       vdd sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1        $ settled before enable_b falls, holds select_s high
xselect_p1       select     enable_b    select_s  vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1        $ on top of the stack, the late input, light enable_b load
xselect_n0       select     enable_b    vss       vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1        $ drops the select at clock fall, light enable_b load
xselect_n1       select     decode_b    vss       vss sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1        $ drops the select at clock fall

* decode, active high, for the write select
xdecode_in       decode     decode_b    vss       vss sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1        $ two write select gates
xdecode_ip       decode     decode_b    vdd       vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1        $ two write select gates

* read select, low while selected
xread_n          read_near  select      vss       vss sky130_fd_pr__nfet_01v8 w=8     l=0.15  ad=2.32    as=2.32    pd=16.58  ps=16.58  nf=1        $ turns 64 read gates on
xread_p          read_near  select      vdd       vdd sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32    as=2.32    pd=16.58  ps=16.58  nf=1        $ turns them off before precharge
rread_wire       read_near  read_far    sky130_fd_pr__res_generic_m2 w=0.56 l=640
cread_near       read_near  vss         {48f*cvpp_cor}
cread_far        read_far   vss         {48f*cvpp_cor}
xread_load_near  vdd        read_near   vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26     nf=1  m=30  $ read gates of 15 bits
xread_load_far   vdd        read_far    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26     nf=1  m=30  $ read gates of 15 bits

* Write select, high for the whole high phase of a write. The write drivers
* pull the bus low only until pre_b falls, and the select stays open after that
* so that the bus pull-up lifts the written bitline through the write gate.
xwrite_n0        write_s    decode      vss       vss sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1        $ settled before wenable rises, holds write_s low
xwrite_n1        write_b    wenable     write_s   vss sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1        $ on top of the stack, the late input, light wenable load
xwrite_p0        write_b    wenable     vdd       vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1        $ light wenable load, the close is not timed
xwrite_p1        write_b    decode      vdd       vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1
xwrite_drive_n   write_near write_b     vss       vss sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1        $ closes the write gates as the decode enable falls
xwrite_drive_p   write_near write_b     vdd       vdd sky130_fd_pr__pfet_01v8 w=24    l=0.15  ad=6.96    as=6.96    pd=48.58  ps=48.58  nf=1        $ opens 64 write gates of 4 um early in the cycle
rwrite_wire      write_near write_far   sky130_fd_pr__res_generic_m2 w=0.56 l=640
cwrite_near      write_near vss         {48f*cvpp_cor}
cwrite_far       write_far  vss         {48f*cvpp_cor}
xwrite_load_near vss        write_near  vss       vss sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1  m=30  $ write gates of 15 bits
xwrite_load_far  vss        write_far   vss       vss sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1  m=30  $ write gates of 15 bits

.ends column_mux_select

* ---------------------------------------------------------------------------
* one column: PMOS read gates, NMOS write gates
* ---------------------------------------------------------------------------

.subckt column_mux_pass bl blb read_far write_far sense_p sense_n bl_write blb_write vdd vss
xread_bl         bl         read_far    sense_p   vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26   nf=1        $ passes a split near vdd, light select load
xread_blb        blb        read_far    sense_n   vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26   nf=1        $ passes a split near vdd, light select load
xwrite_bl        bl         write_far   bl_write  vss sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1        $ in series with the driver pull-down, bitline low before the far wordline rises at high R and C
xwrite_blb       blb        write_far   blb_write vss sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1        $ in series with the driver pull-down, bitline low before the far wordline rises at high R and C
.ends column_mux_pass

* ---------------------------------------------------------------------------
* both bits
* ---------------------------------------------------------------------------

.subckt column_mux a0 a1 a2 clk_enable read write
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sense_p0 sense_n0 sense_p1 sense_n1 bl_write0 blb_write0 bl_write1 blb_write1 vdd vss

* address complements and read enable
xa0_inv_n        a0_b       a0          vss       vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1        $ four decoder inputs
xa0_inv_p        a0_b       a0          vdd       vdd sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94   nf=1        $ four decoder inputs
xa1_inv_n        a1_b       a1          vss       vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1        $ four decoder inputs
xa1_inv_p        a1_b       a1          vdd       vdd sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94   nf=1        $ four decoder inputs
xa2_inv_n        a2_b       a2          vss       vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1        $ four decoder inputs
xa2_inv_p        a2_b       a2          vdd       vdd sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94   nf=1        $ four decoder inputs
xenable_n0       enable_b   clk_enable  enable_s  vss sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58    as=0.29    pd=4.58   ps=2.29   nf=1        $ stack of two, eight select gates
xenable_n1       enable_s   read        vss       vss sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.29    as=0.58    pd=2.29   ps=4.58   nf=1        $ read selects stay off in a write
xenable_p0       enable_b   clk_enable  vdd       vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1        $ eight select gates
xenable_p1       enable_b   read        vdd       vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1        $ eight select gates

* write enable
xwenable_n0      wenable_b  clk_enable  wenable_s vss sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.145   pd=2.58   ps=1.29   nf=1        $ stack of two
xwenable_n1      wenable_s  write       vss       vss sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.145   as=0.29    pd=1.29   ps=2.58   nf=1        $ stack of two
xwenable_p0      wenable_b  clk_enable  vdd       vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1
xwenable_p1      wenable_b  write       vdd       vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1
xwenable_in      wenable    wenable_b   vss       vss sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1        $ eight write select gates
xwenable_ip      wenable    wenable_b   vdd       vdd sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58   nf=1        $ eight write select gates

* select lines, position = a2 a1 a0
xselect0 a2_b a1_b a0_b enable_b wenable read0 write0 vdd vss column_mux_select
xselect1 a2_b a1_b a0   enable_b wenable read1 write1 vdd vss column_mux_select
xselect2 a2_b a1   a0_b enable_b wenable read2 write2 vdd vss column_mux_select
xselect3 a2_b a1   a0   enable_b wenable read3 write3 vdd vss column_mux_select
xselect4 a2   a1_b a0_b enable_b wenable read4 write4 vdd vss column_mux_select
xselect5 a2   a1_b a0   enable_b wenable read5 write5 vdd vss column_mux_select
xselect6 a2   a1   a0_b enable_b wenable read6 write6 vdd vss column_mux_select
xselect7 a2   a1   a0   enable_b wenable read7 write7 vdd vss column_mux_select

* pass gates, column = 8 * bit + position
xpass0  bl0  blb0  read0 write0 sense_p0 sense_n0 bl_write0 blb_write0 vdd vss column_mux_pass
xpass1  bl1  blb1  read1 write1 sense_p0 sense_n0 bl_write0 blb_write0 vdd vss column_mux_pass
xpass2  bl2  blb2  read2 write2 sense_p0 sense_n0 bl_write0 blb_write0 vdd vss column_mux_pass
xpass3  bl3  blb3  read3 write3 sense_p0 sense_n0 bl_write0 blb_write0 vdd vss column_mux_pass
xpass4  bl4  blb4  read4 write4 sense_p0 sense_n0 bl_write0 blb_write0 vdd vss column_mux_pass
xpass5  bl5  blb5  read5 write5 sense_p0 sense_n0 bl_write0 blb_write0 vdd vss column_mux_pass
xpass6  bl6  blb6  read6 write6 sense_p0 sense_n0 bl_write0 blb_write0 vdd vss column_mux_pass
xpass7  bl7  blb7  read7 write7 sense_p0 sense_n0 bl_write0 blb_write0 vdd vss column_mux_pass
xpass8  bl8  blb8  read0 write0 sense_p1 sense_n1 bl_write1 blb_write1 vdd vss column_mux_pass
xpass9  bl9  blb9  read1 write1 sense_p1 sense_n1 bl_write1 blb_write1 vdd vss column_mux_pass
xpass10 bl10 blb10 read2 write2 sense_p1 sense_n1 bl_write1 blb_write1 vdd vss column_mux_pass
xpass11 bl11 blb11 read3 write3 sense_p1 sense_n1 bl_write1 blb_write1 vdd vss column_mux_pass
xpass12 bl12 blb12 read4 write4 sense_p1 sense_n1 bl_write1 blb_write1 vdd vss column_mux_pass
xpass13 bl13 blb13 read5 write5 sense_p1 sense_n1 bl_write1 blb_write1 vdd vss column_mux_pass
xpass14 bl14 blb14 read6 write6 sense_p1 sense_n1 bl_write1 blb_write1 vdd vss column_mux_pass
xpass15 bl15 blb15 read7 write7 sense_p1 sense_n1 bl_write1 blb_write1 vdd vss column_mux_pass

.ends column_mux

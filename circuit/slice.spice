* ---------------------------------------------------------------------------
* slice.spice  16 x 16 slice of the Figtide macro, two data bits
* ---------------------------------------------------------------------------

* The deck includes the array (circuit/bitcell_array.spice or its extraction).

* supplies: vdd_array for cells and bitline precharge, vdd_decoder for the row
* path, vdd_timing for the sense timing, vdd_column for mux, write and sense,
* vdd_io for registers and pins

.subckt slice clk cen_host oen cen wen a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 d0 d1
+ trim0 trim1 trim2 margin_en margin_sign ready q0 q1 rdy q_int0 q_int1
+ vdd_array vdd_decoder vdd_timing vdd_column vdd_io vss

* input registers and clock gate
xinput clk cen wen a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 d0 d1 clk_gated
+ a_reg0 a_reg1 a_reg2 a_reg3 a_reg4 a_reg5 a_reg6 a_reg7 a_reg8 a_reg9 d_reg0 d_reg1
+ write read data_write vdd_io vss input_register

* sense timing
xtiming clk_gated write sense_fire sae pd_enable wl_enable_b pre_b stop_b
+ vdd_timing vss timing_control
xreplica wl_enable_b write pre_b sae clk_gated replica_fired vdd_timing vss replica
xtrim replica_fired trim0 trim1 trim2 clk_gated wl_enable_b sense_fire sae vdd_timing vss trim_delay

* rows 112 to 127
xdecoder a_reg3 a_reg4 a_reg5 a_reg6 a_reg7 a_reg8 a_reg9 pd_enable stop_b
+ wl_drive0 wl_drive1 wl_drive2 wl_drive3 wl_drive4 wl_drive5 wl_drive6 wl_drive7 wl_drive8 wl_drive9 wl_drive10 wl_drive11 wl_drive12 wl_drive13 wl_drive14 wl_drive15 
+ vdd_decoder vss row_decoder

* near 240 columns of each wordline
xwlload0  wl_drive0  wl0  vss wordline_load
xwlload1  wl_drive1  wl1  vss wordline_load
xwlload2  wl_drive2  wl2  vss wordline_load
xwlload3  wl_drive3  wl3  vss wordline_load
xwlload4  wl_drive4  wl4  vss wordline_load
xwlload5  wl_drive5  wl5  vss wordline_load
xwlload6  wl_drive6  wl6  vss wordline_load
xwlload7  wl_drive7  wl7  vss wordline_load
xwlload8  wl_drive8  wl8  vss wordline_load
xwlload9  wl_drive9  wl9  vss wordline_load
xwlload10 wl_drive10 wl10 vss wordline_load
xwlload11 wl_drive11 wl11 vss wordline_load
xwlload12 wl_drive12 wl12 vss wordline_load
xwlload13 wl_drive13 wl13 vss wordline_load
xwlload14 wl_drive14 wl14 vss wordline_load
xwlload15 wl_drive15 wl15 vss wordline_load

* array, far 16 columns
xarray bl_array0 bl_array1 bl_array2 bl_array3 bl_array4 bl_array5 bl_array6 bl_array7 bl_array8 bl_array9 bl_array10 bl_array11 bl_array12 bl_array13 bl_array14 bl_array15 
+ blb_array0 blb_array1 blb_array2 blb_array3 blb_array4 blb_array5 blb_array6 blb_array7 blb_array8 blb_array9 blb_array10 blb_array11 blb_array12 blb_array13 blb_array14 blb_array15 
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 
+ vdd_array vss bitcell_array

* near 112 rows of each bitline
xcolload0  bl_array0  blb_array0  bl0  blb0  vdd_array vss column_load
xcolload1  bl_array1  blb_array1  bl1  blb1  vdd_array vss column_load
xcolload2  bl_array2  blb_array2  bl2  blb2  vdd_array vss column_load
xcolload3  bl_array3  blb_array3  bl3  blb3  vdd_array vss column_load
xcolload4  bl_array4  blb_array4  bl4  blb4  vdd_array vss column_load
xcolload5  bl_array5  blb_array5  bl5  blb5  vdd_array vss column_load
xcolload6  bl_array6  blb_array6  bl6  blb6  vdd_array vss column_load
xcolload7  bl_array7  blb_array7  bl7  blb7  vdd_array vss column_load
xcolload8  bl_array8  blb_array8  bl8  blb8  vdd_array vss column_load
xcolload9  bl_array9  blb_array9  bl9  blb9  vdd_array vss column_load
xcolload10 bl_array10 blb_array10 bl10 blb10 vdd_array vss column_load
xcolload11 bl_array11 blb_array11 bl11 blb11 vdd_array vss column_load
xcolload12 bl_array12 blb_array12 bl12 blb12 vdd_array vss column_load
xcolload13 bl_array13 blb_array13 bl13 blb13 vdd_array vss column_load
xcolload14 bl_array14 blb_array14 bl14 blb14 vdd_array vss column_load
xcolload15 bl_array15 blb_array15 bl15 blb15 vdd_array vss column_load

* precharge, mux, write and sense
xprecharge pre_b bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 
+ sense_p0 sense_n0 sense_p1 sense_n1 vdd_array vss precharge
xmux a_reg0 a_reg1 a_reg2 pd_enable read write bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 
+ sense_p0 sense_n0 sense_p1 sense_n1 bl_write0 blb_write0 bl_write1 blb_write1
+ vdd_column vss column_mux
xwrite0 d_reg0 data_write pre_b bl_write0 blb_write0 write_one0 write_zero0 vdd_column vss write_driver
xwrite1 d_reg1 data_write pre_b bl_write1 blb_write1 write_one1 write_zero1 vdd_column vss write_driver
xsense0 sense_p0 sense_n0 sae margin_en margin_sign pre_b write_one0 write_zero0 q_int0 vdd_column vss sense_amp
xsense1 sense_p1 sense_n1 sae margin_en margin_sign pre_b write_one1 write_zero1 q_int1 vdd_column vss sense_amp

* output gates, RDY reuses the data gate with OEn held low
xout0 q_int0 cen_host oen ready q0 vdd_io vss output_driver
xout1 q_int1 cen_host oen ready q1 vdd_io vss output_driver
xoutr ready  cen_host vss ready rdy vdd_io vss output_driver

.ends slice

Figtide sense amplifier: input offset and signed margin from a slow ramp
* ---------------------------------------------------------------------------
* sense.spice  sense amplifier trip points under a slow ramp
* ---------------------------------------------------------------------------

* supply
vsupply      vdd          0            {vdd}

* ---------------------------------------------------------------------------
* Bitlines and column mux
* ---------------------------------------------------------------------------

* The higher bitline stays at the precharge level, as on a read, and the lower
* one ramps once per window, 3 mV for each 3 ns cycle of sae in the offset
* window and 1.5 mV in the margin windows. Steps between windows take 100 ps
* and fall inside the reset phase.
vlevel_p     level_p      0            pwl(
+  0n        {vdd-0.150}  20.5n     {vdd-0.150}  170.5n    {vdd}        734.5n    {vdd}
+  1124.5n   {vdd-0.195})
vlevel_n     level_n      0            pwl(
+  0n        {vdd}        170.5n    {vdd}        320.5n    {vdd-0.150}  320.6n    {vdd}
+  332.5n    {vdd}        722.5n    {vdd-0.195}  722.6n    {vdd})

* The line that ramps is held at its level through 1 kohm. The line that stays
* high in a margin window floats, as in a read, so that the margin's charge
* stays on it: it is precharged in every reset phase and let go when pre_b
* rises. The p line floats in the window expecting 1, the n line in the window
* expecting 0; with the margin off both are held.
vhold_p      hold_p       0            pwl(0n {vdd} 320.5n {vdd} 320.6n 0 722.5n 0 722.6n {vdd})
vhold_n      hold_n       0            pwl(0n {vdd} 722.5n {vdd} 722.6n 0)
shold_p      level_p      bitline_p    hold_p 0 hold_switch
shold_n      level_n      bitline_n    hold_n 0 hold_switch
.model hold_switch sw vt={vdd/2} vh=0.1 ron=1k roff=1e12

* Selected bitline, 98 fF: with the pass gate, sense node and precharge
* devices here, the capacitance that the margin's charge spreads over in the
* slice with the extracted array, fitted to the margin's drop of the high
* bitline there at tt (wire estimate, so it follows the kit's cap corner).
cbitline_p   bitline_p    0            {98f*cvpp_cor}
cbitline_n   bitline_n    0            {98f*cvpp_cor}
xprebl_p     bitline_p    pre_b        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122   as=0.061   pd=1.42   ps=0.71   nf=1
xprebl_n     bitline_n    pre_b        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122   as=0.061   pd=1.42   ps=0.71   nf=1

* selected read pass gates
xread_p      bitline_p    read_b       sense_p      vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26   nf=1
xread_n      bitline_n    read_b       sense_n      vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26   nf=1

* seven idle pass gates and the precharge device on each sense node
xidle_p      vdd          vdd          sense_p      vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26   nf=1  m=7
xidle_n      vdd          vdd          sense_n      vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26   nf=1  m=7
xpre_p       sense_p      pre_b        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122   as=0.061   pd=1.42   ps=0.71   nf=1
xpre_n       sense_n      pre_b        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122   as=0.061   pd=1.42   ps=0.71   nf=1

* ---------------------------------------------------------------------------
* Sense enable
* ---------------------------------------------------------------------------

* local driver as in the trim delay, high for 0.6 ns in every 3 ns cycle
vsae_b       sae_b_source 0            pulse({vdd} 0 1n 100p 100p 500p 3n)
rsae_b       sae_b_source sae_b        100
xsae_n       sae_near     sae_b        0            0   sky130_fd_pr__nfet_01v8 w=6     l=0.15  ad=1.74    as=1.74    pd=12.6   ps=12.6   nf=1
xsae_p       sae_near     sae_b        vdd          vdd sky130_fd_pr__pfet_01v8 w=12    l=0.15  ad=3.48    as=3.48    pd=24.6   ps=24.6   nf=1

* 200 um of metal1 line in two sections, estimated 0.15 fF/um
rline1       sae_near     sae_middle   sky130_fd_pr__res_generic_m1  w=0.3  l=100
rline2       sae_middle   sae          sky130_fd_pr__res_generic_m1  w=0.3  l=100
cwire_near   sae_near     0            7.5f
cwire_middle sae_middle   0            15f
cwire_far    sae          0            7.5f

* seven other amplifiers, three midway and four at the far end
xother_tail1 0            sae_middle   0            0   sky130_fd_pr__nfet_01v8 w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58  nf=1  m=3
xother_rst1  vdd          sae_middle   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  m=12
xother_tail2 0            sae          0            0   sky130_fd_pr__nfet_01v8 w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58  nf=1  m=4
xother_rst2  vdd          sae          vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  m=16

* ---------------------------------------------------------------------------
* Controls, amplifier and load
* ---------------------------------------------------------------------------

* margin off, then expecting 1 from 320.5 ns, then expecting 0 from 722.5 ns
vmargin_en   en_source    0            pwl(0n 0 320.5n 0 320.6n {vdd})
rmargin_en   en_source    margin_en    100
vmargin_sign sign_source  0            pwl(0n 0 320.5n 0 320.6n {vdd} 722.5n {vdd} 722.6n 0)
rmargin_sign sign_source  margin_sign  100

* precharge low for 0.5 ns of each cycle after the amplifier resets, off 1.4 ns
* before sense-enable rises
vpre_b       pre_b_source 0            pulse({vdd} 0 2n 100p 100p 500p 3n)
rpre_b       pre_b_source pre_b        100

* read selected, no write, output enabled
vlow         low_source   0            0
rread        low_source   read_b       100
rwrite_one   low_source   write_one    100
rwrite_zero  low_source   write_zero   100
rcen         low_source   cen          100
roen         low_source   oen          100
vhigh        high_source  0            {vdd}
rready       high_source  ready        100

* amplifier, its output driver and the pin load
xsense       sense_p sense_n sae margin_en margin_sign pre_b write_one write_zero q_int vdd 0 sense_amp
xdriver      q_int cen oen ready q vdd 0 output_driver
cpin         q            0            20f

* The output latch starts at 1, against the first decision.
.ic v(q_int)={vdd} v(xsense.q_int_b)=0

.tran 20p 1125n

* ---------------------------------------------------------------------------
* Trip points
* ---------------------------------------------------------------------------

* Each trip point is searched for only inside its own ramp, which starts from
* the opposite decision, so a decision that never changes fails its measure.
* No other line uses a trip point, so a failed one leaves its own figure out
* and the others stand. The first decision past a trip point lies up to one
* step beyond it, so half a step is taken back.

* offset, margin off, -150 to +150 mV from 20.5 ns
.meas tran offset_mv     find par('1000*(v(level_p)-v(level_n))-1.5')  when v(q_int)='vdd/2' rise=1 from=20.5n  to=320.5n

* margin expecting 1, 0 to +195 mV from 332.5 ns
.meas tran margin_pos_mv find par('1000*(v(level_p)-v(level_n))-0.75') when v(q_int)='vdd/2' rise=1 from=332.5n to=722.5n

* margin expecting 0, 0 to -195 mV from 734.5 ns
.meas tran margin_neg_mv find par('1000*(v(level_p)-v(level_n))+0.75') when v(q_int)='vdd/2' fall=1 from=734.5n to=1124.5n

* ---------------------------------------------------------------------------
* Storage nodes at the window edges
* ---------------------------------------------------------------------------

.meas tran q_offset_start      find v(q_int)          at=20.5n
.meas tran q_b_offset_start    find v(xsense.q_int_b) at=20.5n
.meas tran q_offset_end        find v(q_int)          at=320.5n
.meas tran q_b_offset_end      find v(xsense.q_int_b) at=320.5n
.meas tran q_positive_start    find v(q_int)          at=332.5n
.meas tran q_b_positive_start  find v(xsense.q_int_b) at=332.5n
.meas tran q_positive_end      find v(q_int)          at=722.5n
.meas tran q_b_positive_end    find v(xsense.q_int_b) at=722.5n
.meas tran q_negative_start    find v(q_int)          at=734.5n
.meas tran q_b_negative_start  find v(xsense.q_int_b) at=734.5n
.meas tran q_negative_end      find v(q_int)          at=1124.5n
.meas tran q_b_negative_end    find v(xsense.q_int_b) at=1124.5n
.meas tran midrail_nodes       param='((q_offset_start>0.2*vdd)*(q_offset_start<0.8*vdd))+((q_b_offset_start>0.2*vdd)*(q_b_offset_start<0.8*vdd))+((q_offset_end>0.2*vdd)*(q_offset_end<0.8*vdd))+((q_b_offset_end>0.2*vdd)*(q_b_offset_end<0.8*vdd))+((q_positive_start>0.2*vdd)*(q_positive_start<0.8*vdd))+((q_b_positive_start>0.2*vdd)*(q_b_positive_start<0.8*vdd))+((q_positive_end>0.2*vdd)*(q_positive_end<0.8*vdd))+((q_b_positive_end>0.2*vdd)*(q_b_positive_end<0.8*vdd))+((q_negative_start>0.2*vdd)*(q_negative_start<0.8*vdd))+((q_b_negative_start>0.2*vdd)*(q_b_negative_start<0.8*vdd))+((q_negative_end>0.2*vdd)*(q_negative_end<0.8*vdd))+((q_b_negative_end>0.2*vdd)*(q_b_negative_end<0.8*vdd))'

.end

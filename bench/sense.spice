Figtide sense amplifier: input offset and signed margin from a slow ramp
* ---------------------------------------------------------------------------
* sense.spice  sense amplifier trip points under a slow ramp
* ---------------------------------------------------------------------------

* supply
vsupply      vdd          0            {vdd}

* The difference moves 1 mV for each 3 ns cycle of sae, and the higher input
* stays at the precharge level, as on a read. Steps between ramps take 100 ps
* and fall inside the reset phase.
vsource_p    source_p     0            pwl(
+  0n        {vdd}        18n       {vdd}        18.1n     {vdd-0.080}  258.1n    {vdd}
+  1056n     {vdd}        1056.1n   {vdd-0.210}  1068n     {vdd-0.210}  1068.1n   {vdd-0.030}
+  1608.1n   {vdd-0.210}  1620n     {vdd-0.210})
vsource_n    source_n     0            pwl(
+  0n        {vdd-0.080}  18n       {vdd-0.080}  18.1n     {vdd}        258.1n    {vdd}
+  498.1n    {vdd-0.080}  510n      {vdd-0.080}  510.1n    {vdd-0.030}  1050.1n   {vdd-0.210}
+  1056n     {vdd-0.210}  1056.1n   {vdd})

* bitline-like source, 300 ohm and 100 fF per side
rsource_p    source_p     sense_p      300
rsource_n    source_n     sense_n      300
cline_p      sense_p      0            100f
cline_n      sense_n      0            100f

* sense enable, 100 ps edges behind 100 ohm, reset for 2.3 ns
vsae         sae_source   0            pulse(0 {vdd} 1n 100p 100p 500p 3n)
rsae         sae_source   sae          100

* margin off, then expecting 1 from 501 ns, then expecting 0 from 1053 ns
vmargin_en   en_source    0            pwl(0n 0 501n 0 501.1n {vdd})
rmargin_en   en_source    margin_en    100
vmargin_sign sign_source  0            pwl(0n 0 501n 0 501.1n {vdd} 1053n {vdd} 1053.1n 0)
rmargin_sign sign_source  margin_sign  100

* no write, output enabled
vlow         low_source   0            0
rd_reg       low_source   d_reg        100
rwrite       low_source   write_pulse  100
rcen         low_source   cen          100
roen         low_source   oen          100
vhigh        high_source  0            {vdd}
rready       high_source  ready        100

* amplifier, its output driver and the pin load
xsense       sense_p sense_n sae margin_en margin_sign d_reg write_pulse q_int vdd 0 sense_amp
xdriver      q_int cen oen ready q vdd 0 output_driver
cpin         q            0            20f

.ic v(q_int)={vdd} v(xsense.q_int_b)=0

.tran 20p 1620n

* Each trip point is searched for only inside its own ramp, which starts from
* the opposite decision, so a decision that never changes fails its measure.

* offset, -80 to +80 mV from 18 ns
.meas tran offset_p   find v(source_p) when v(q_int)='vdd/2' rise=1 from=18n   to=501n
.meas tran offset_n   find v(source_n) when v(q_int)='vdd/2' rise=1 from=18n   to=501n

* margin expecting 1, +30 to +210 mV from 510 ns
.meas tran positive_p find v(source_p) when v(q_int)='vdd/2' rise=1 from=510n  to=1053n
.meas tran positive_n find v(source_n) when v(q_int)='vdd/2' rise=1 from=510n  to=1053n

* margin expecting 0, -30 to -210 mV from 1068 ns
.meas tran negative_p find v(source_p) when v(q_int)='vdd/2' fall=1 from=1068n to=1620n
.meas tran negative_n find v(source_n) when v(q_int)='vdd/2' fall=1 from=1068n to=1620n

* The first decision past a trip point lies up to one 1 mV step beyond it, so
* half a step is taken back.
.meas tran offset_mv     param='(offset_p-offset_n)*1000-0.5'
.meas tran margin_pos_mv param='(positive_p-positive_n)*1000-0.5'
.meas tran margin_neg_mv param='(negative_p-negative_n)*1000+0.5'

.end

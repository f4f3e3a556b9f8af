* ---------------------------------------------------------------------------
* sense_amp.spice  StrongARM sense amplifier with margin and output latch
* ---------------------------------------------------------------------------

.subckt sense_amp sense_p sense_n sae margin_en margin_sign d_reg write_pulse q_int vdd vss

* storage nodes: q_int q_int_b

* clocked tail
xtail          tail         sae         vss          vss sky130_fd_pr__nfet_01v8 w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58  nf=1  $ speed against 9 fF of sae load

* input pair
xinput_p       int_p        sense_p     tail         vss sky130_fd_pr__nfet_01v8 w=3     l=0.3   ad=0.87    as=0.87    pd=6.58   ps=6.58   nf=1  $ L above minimum for offset
xinput_n       int_n        sense_n     tail         vss sky130_fd_pr__nfet_01v8 w=3     l=0.3   ad=0.87    as=0.87    pd=6.58   ps=6.58   nf=1  $ L above minimum for offset

* The margin pair copies the input pair. With the margin on, one of its gates
* sits at vdd and the other at the reference, 5% of vdd lower, so the
* amplifier balances when the sense inputs carry the same two voltages the
* other way round, whatever the corner and tail current. Both gates are
* grounded with the margin off.
xmargin_p      int_p        gate_p      tail         vss sky130_fd_pr__nfet_01v8 w=3     l=0.3   ad=0.87    as=0.87    pd=6.58   ps=6.58   nf=1  $ copy of the input device
xmargin_n      int_n        gate_n      tail         vss sky130_fd_pr__nfet_01v8 w=3     l=0.3   ad=0.87    as=0.87    pd=6.58   ps=6.58   nf=1  $ copy of the input device

* cross-coupled latch
xlatch_np      out_b        out         int_p        vss sky130_fd_pr__nfet_01v8 w=3.5   l=0.15  ad=1.015   as=1.015   pd=7.58   ps=7.58   nf=1  $ wide, its offset reaches the input almost unscaled
xlatch_nn      out          out_b       int_n        vss sky130_fd_pr__nfet_01v8 w=3.5   l=0.15  ad=1.015   as=1.015   pd=7.58   ps=7.58   nf=1  $ wide, its offset reaches the input almost unscaled
xlatch_pp      out_b        out         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78   nf=1  $ light, keeps the output nodes fast
xlatch_pn      out          out_b       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78   nf=1  $ light, keeps the output nodes fast

* reset while sae is low
xreset_op      out_b        sae         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum, low sae load
xreset_on      out          sae         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum, low sae load
xreset_ip      int_p        sae         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum, low sae load
xreset_in      int_n        sae         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum, low sae load

* ---------------------------------------------------------------------------
* Margin reference and select
* ---------------------------------------------------------------------------

* Reference divider of twenty equal units, 36 uA with the margin on. The chain
* is kept at 50 kohm so that the kick of one evaluation settles within a 2.3 ns
* reset phase.
xunit0         vdd          reference   vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ top unit, 2.5 kohm, sets the margin step
xunit1         reference    chain1      vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit2         chain1       chain2      vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit3         chain2       chain3      vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit4         chain3       chain4      vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit5         chain4       chain5      vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit6         chain5       chain6      vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit7         chain6       chain7      vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit8         chain7       chain8      vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit9         chain8       chain9      vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit10        chain9       chain10     vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit11        chain10      chain11     vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit12        chain11      chain12     vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit13        chain12      chain13     vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit14        chain13      chain14     vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit15        chain14      chain15     vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit16        chain15      chain16     vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit17        chain16      chain17     vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit18        chain17      chain18     vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xunit19        chain18      foot        vss          sky130_fd_pr__res_high_po w=0.5   l=2.68  $ equal units, the ratio sets the margin
xfoot          foot         margin_en   vss          vss sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1  $ about 1% of the chain, no current with the margin off
xhold          vss          reference   vss          vss sky130_fd_pr__nfet_01v8 w=4     l=4     ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1  $ 130 fF, as a bitline behind its pass gate

* select decode
xen_inv_n      en_b         margin_en   vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xen_inv_p      en_b         margin_en   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xsign_inv_n    sign_b       margin_sign vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xsign_inv_p    sign_b       margin_sign vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xweaken_p_n0   weaken_p_b   margin_en   weaken_p_s   vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xweaken_p_n1   weaken_p_s   margin_sign vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xweaken_p_p0   weaken_p_b   margin_en   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xweaken_p_p1   weaken_p_b   margin_sign vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xweaken_n_n0   weaken_n_b   margin_en   weaken_n_s   vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xweaken_n_n1   weaken_n_s   sign_b      vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xweaken_n_p0   weaken_n_b   margin_en   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xweaken_n_p1   weaken_n_b   sign_b      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control

* Each margin gate is loaded like a sense node behind the column mux: two
* switches and six dummies the size of a read pass gate, and one the size of
* a precharge device. The gates then take the same kick from the falling tail
* as the sense inputs, which would otherwise pull the margin down by a
* quarter. Expecting 1 puts the reference on the p side.
xlow_p         gate_p       weaken_p_b  reference    vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26   nf=1  $ read pass gate size
xhigh_p        gate_p       weaken_n_b  vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26   nf=1  $ read pass gate size
xoff_p         gate_p       en_b        vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ grounds the gate with the margin off
xidle_p        gate_p       vdd         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26   nf=1  m=6  $ idle pass gates
xpre_p         gate_p       vdd         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122   as=0.061   pd=1.42   ps=0.71   nf=1  $ sense node precharge
xlow_n         gate_n       weaken_n_b  reference    vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26   nf=1  $ read pass gate size
xhigh_n        gate_n       weaken_p_b  vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26   nf=1  $ read pass gate size
xoff_n         gate_n       en_b        vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ grounds the gate with the margin off
xidle_n        gate_n       vdd         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26   nf=1  m=6  $ idle pass gates
xpre_n         gate_n       vdd         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122   as=0.061   pd=1.42   ps=0.71   nf=1  $ sense node precharge

* ---------------------------------------------------------------------------
* Output latch and write-through
* ---------------------------------------------------------------------------

* The latch outputs see only inverter inputs, which start every evaluation in
* the same state. A load that depends on the held bit would add hysteresis.
xset_inv_n     set          out_b       vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ skewed high, trips early on a falling input
xset_inv_p     set          out_b       vdd          vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1  $ skewed high, trips early on a falling input
xreset_inv_n   reset        out         vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ skewed high, trips early on a falling input
xreset_inv_p   reset        out         vdd          vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1  $ skewed high, trips early on a falling input

* output latch
xset_down      q_int_b      set         vss          vss sky130_fd_pr__nfet_01v8 w=1.2   l=0.15  ad=0.348   as=0.348   pd=2.98   ps=2.98   nf=1  $ overrides the keeper quickly
xset_up        vdd          set         q_int        vss sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1  $ follower, starts q_int early
xreset_up      vdd          reset       q_int_b      vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ follower, lifts q_int_b past the driver threshold
xreset_down    q_int        reset       vss          vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ pulls q_int against the driver
xdrive_n       q_int        q_int_b     vss          vss sky130_fd_pr__nfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78   nf=1  $ drives one output driver
xdrive_p       q_int        q_int_b     vdd          vdd sky130_fd_pr__pfet_01v8 w=1.2   l=0.15  ad=0.348   as=0.348   pd=2.98   ps=2.98   nf=1  $ drives one output driver
xkeep_n        q_int_b      q_int       vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ keeper, minimum
xkeep_p        q_int_b      q_int       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ keeper, minimum

* write-through
xd_inv_n       d_b          d_reg       vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xd_inv_p       d_b          d_reg       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xwrite_one     q_int_b      write_pulse write_one_s  vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ beats the keeper
xwrite_one_d   write_one_s  d_reg       vss          vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ beats the keeper
xwrite_zero    q_int        write_pulse write_zero_s vss sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1  $ beats the q_int driver
xwrite_zero_d  write_zero_s d_b         vss          vss sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1  $ beats the q_int driver

.ends

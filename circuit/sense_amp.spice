* ---------------------------------------------------------------------------
* sense_amp.spice  StrongARM sense amplifier with margin and output latch
* ---------------------------------------------------------------------------

.subckt sense_amp sense_p sense_n sae margin_en margin_sign d_reg write_pulse q_int vdd vss

* storage nodes: q_int q_int_b

* clocked tail
xtail          tail         sae         vss          vss sky130_fd_pr__nfet_01v8 w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58  nf=1  $ speed against 9 fF of sae load

* input pair
xinput_p       int_p        sense_p     source_p     vss sky130_fd_pr__nfet_01v8 w=3     l=0.3   ad=0.87    as=0.87    pd=6.58   ps=6.58   nf=1  $ L above minimum for offset and margin tracking
xinput_n       int_n        sense_n     source_n     vss sky130_fd_pr__nfet_01v8 w=3     l=0.3   ad=0.87    as=0.87    pd=6.58   ps=6.58   nf=1  $ L above minimum for offset and margin tracking

* Each input source reaches the tail through a fixed device and a bypass device.
* Turning one bypass off adds source resistance on that side, so the drop across
* it shifts the trip point against the expected bit by 100 to 130 mV.
xfixed_p       source_p     vdd         tail         vss sky130_fd_pr__nfet_01v8 w=2.9   l=0.15  ad=0.841   as=0.841   pd=6.38   ps=6.38   nf=1  $ sets the margin
xfixed_n       source_n     vdd         tail         vss sky130_fd_pr__nfet_01v8 w=2.9   l=0.15  ad=0.841   as=0.841   pd=6.38   ps=6.38   nf=1  $ sets the margin
xbypass_p      source_p     bypass_on_p tail         vss sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1  $ sets the margin with the fixed device
xbypass_n      source_n     bypass_on_n tail         vss sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   nf=1  $ sets the margin with the fixed device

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

* margin select
xen_inv_n      en_b         margin_en   vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xen_inv_p      en_b         margin_en   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xsign_inv_n    sign_b       margin_sign vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xsign_inv_p    sign_b       margin_sign vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xhigh_p0       high_s       en_b        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series pair
xhigh_p1       margin_high  sign_b      high_s       vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series pair
xhigh_n0       margin_high  en_b        vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xhigh_n1       margin_high  sign_b      vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xlow_p0        low_s        en_b        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series pair
xlow_p1        margin_low   margin_sign low_s        vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series pair
xlow_n0        margin_low   en_b        vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xlow_n1        margin_low   margin_sign vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control

* The bypass gates are driven by inverters so that both sides see the same
* pull-up when the margin is off, because the source swing kicks these gates.
xbypass_inv_pn bypass_on_p  margin_high vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xbypass_inv_pp bypass_on_p  margin_high vdd          vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1  $ holds the gate against the kick
xbypass_inv_nn bypass_on_n  margin_low  vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xbypass_inv_np bypass_on_n  margin_low  vdd          vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1  $ holds the gate against the kick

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

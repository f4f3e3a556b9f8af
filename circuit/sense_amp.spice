* ---------------------------------------------------------------------------
* sense_amp.spice  StrongARM sense amplifier with margin and output latch
* ---------------------------------------------------------------------------

.subckt sense_amp sense_p sense_n sae margin_en margin_sign pre_b write_one write_zero q_int vdd vss

* storage nodes: q_int q_int_b

* clocked tail
xtail          tail         sae         vss          vss sky130_fd_pr__nfet_01v8 w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58  nf=1  $ speed against 9 fF of sae load

* input pair
xinput_p       int_p        sense_p     tail         vss sky130_fd_pr__nfet_01v8 w=3     l=0.3   ad=0.87    as=0.87    pd=6.58   ps=6.58   nf=1  $ L above minimum for offset
xinput_n       int_n        sense_n     tail         vss sky130_fd_pr__nfet_01v8 w=3     l=0.3   ad=0.87    as=0.87    pd=6.58   ps=6.58   nf=1  $ L above minimum for offset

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
* Margin by charge injection
* ---------------------------------------------------------------------------

* With the margin on, the plate under the sense node that should stay high
* falls by vdd once the precharge is off, and takes a charge of vdd times the
* plate capacitance from that node and the bitline it selects. The high line
* then starts the read lower by the plate's share of their capacitance, and
* the amplifier decides as in any read, on a split at least 90 mV smaller.
* The margin is a capacitance ratio times vdd, and the amplifier's balance
* does not enter it.
* The plate rises again with the precharge, which restores the line.
* Expecting 1 lowers sense_p.
xsign_inv_n    sign_b       margin_sign vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control
xsign_inv_p    sign_b       margin_sign vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static control

* p plate: NAND3 of margin_en, margin_sign and pre_b, then two inverters
xkp_n1         kp1          margin_en   kp_s1        vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.0609  pd=1.42   ps=0.71   nf=1  $ minimum, a static select with a slow edge
xkp_n2         kp_s1        margin_sign kp_s2        vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.0609  as=0.0609  pd=0.71   ps=0.71   nf=1  $ minimum, a static select with a slow edge
xkp_n3         kp_s2        pre_b       vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.0609  as=0.1218  pd=0.71   ps=1.42   nf=1  $ minimum, a static select with a slow edge
xkp_p1         kp1          margin_en   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum
xkp_p2         kp1          margin_sign vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum
xkp_p3         kp1          pre_b       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum
xkp_i1n        kp2          kp1         vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ delay, so the plate falls after the precharge is off
xkp_i1p        kp2          kp1         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ delay, so the plate falls after the precharge is off
xkp_i2n        plate_p      kp2         vss          vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ drives the plate rail to rail
xkp_i2p        plate_p      kp2         vdd          vdd sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1  $ holds the plate at vdd while the margin is off

* n plate: the same with sign_b
xkn_n1         kn1          margin_en   kn_s1        vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.0609  pd=1.42   ps=0.71   nf=1  $ minimum, a static select with a slow edge
xkn_n2         kn_s1        sign_b      kn_s2        vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.0609  as=0.0609  pd=0.71   ps=0.71   nf=1  $ minimum, a static select with a slow edge
xkn_n3         kn_s2        pre_b       vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.0609  as=0.1218  pd=0.71   ps=1.42   nf=1  $ minimum, a static select with a slow edge
xkn_p1         kn1          margin_en   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum
xkn_p2         kn1          sign_b      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum
xkn_p3         kn1          pre_b       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum
xkn_i1n        kn2          kn1         vss          vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ delay, so the plate falls after the precharge is off
xkn_i1p        kn2          kn1         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ delay, so the plate falls after the precharge is off
xkn_i2n        plate_n      kn2         vss          vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ drives the plate rail to rail
xkn_i2p        plate_n      kn2         vdd          vdd sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1  $ holds the plate at vdd while the margin is off

* Injection capacitors, MIM with the sense node on the top plate. Both sense
* nodes carry one, so the pair stays balanced with the margin off.
xinject_p      sense_p      plate_p     sky130_fd_pr__cap_mim_m3_1 w=1.8   l=1.8   $ 7.6 fF, 5.5% of the selected bitline and sense node
xinject_n      sense_n      plate_n     sky130_fd_pr__cap_mim_m3_1 w=1.8   l=1.8   $ 7.6 fF, 5.5% of the selected bitline and sense node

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

* Write-through from the pull-down gates of the bit's own write driver, which
* are high only while it drives the bus in a write.
xwrite_one     q_int_b      write_one   vss          vss sky130_fd_pr__nfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78   nf=1  $ beats the keeper
xwrite_zero    q_int        write_zero  vss          vss sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1  $ beats the q_int driver

.ends

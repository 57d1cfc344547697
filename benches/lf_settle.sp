lf_settle: the loop filter's presets, settling of VC and VZ from a rail to VMID (bench of signoff/alpcap.toml)
*
* VMID comes from the bias block (its 17.5 kohm divider; one bias a case, IREF from 10.3 V through
* 1 Mohm, codes as in the loop decks). VC and VZ start at a rail and the preset rises at 5 ns through
* 100 ohm with 30 ps edges. The run starts from power-up (uic: VC, VZ at their rail by .ic, every
* other node at 0 V; VMID's divider and the bias settle within a few ns, long before the preset's
* last millivolt), because with VC and VZ floating behind off switches ngspice finds no operating
* point (doc/failures/lf-op.md). Prints the time from the preset's edge until VC (VZ) stays within
* 1 mV of VMID's final value (its mean over the last 200 ns):
*   both presets, from VDD:  settle_both_vdd_vc_ns, settle_both_vdd_vz_ns
*   both presets, from VSS:  settle_both_vss_vc_ns, settle_both_vss_vz_ns
*   PREZ alone, from VDD:    settle_prez_vc_ns, settle_prez_vz_ns  (the gain trim's hold: VC follows
*                            VZ through Rz)
*   PREC alone, from VDD:    settle_prec_vc_ns, settle_prec_vz_ns  (VC's switch also drags Cz through Rz)
* and vmid_v, VMID's final value (case 1). A case not within 1 mV by tstop prints a note instead.
.include ../spice/lf.sp
.include ../spice/bias.sp
.param tstop=12u
Vdd VDD 0 {vdd}
* --- Settling: four cases, each with its own bias block for VMID ---
Vpre pres 0 PULSE(0 {vdd} 5n 30p 30p 1 2)
.subckt lf_case VC VZ PRECON PREZON VMID IREF VDD
* bias codes: Ip 16, TS = TZ = 0x80, fine 256 (its zero); its fine-trim output on the filter's VZ
xb IREF VDD 0 0 0 0 VDD 0 0 0 0 0 0 0 VDD 0 0 0 0 0 0 0 VDD 0 0 0 0 0 0 0 0 VDD
+ vbp vbn vbpc vbnc vbp2 vbn2 vbp3 vbn3 VMID vmidp vmidn VZ VDD 0 bias
xf VC VZ PRECON PREZON VMID 0 lf
.ends lf_case
Rp pres pre 100
Cw_pre pre 0 {cwire}
Viref1 irefs1 0 10.3
Riref1 irefs1 iref1 1meg
xs1 vc1 vz1 pre pre vmid1 iref1 VDD lf_case
Viref2 irefs2 0 10.3
Riref2 irefs2 iref2 1meg
xs2 vc2s vz2s pre pre vmid2 iref2 VDD lf_case
Viref3 irefs3 0 10.3
Riref3 irefs3 iref3 1meg
xs3 vc3 vz3 0 pre vmid3 iref3 VDD lf_case
Viref4 irefs4 0 10.3
Riref4 irefs4 iref4 1meg
xs4 vc4 vz4 pre 0 vmid4 iref4 VDD lf_case
.ic v(vc1)={vdd} v(vz1)={vdd} v(vc2s)=0 v(vz2s)=0 v(vc3)={vdd} v(vz3)={vdd} v(vc4)={vdd} v(vz4)={vdd}
.ic v(iref1)=0.3 v(iref2)=0.3 v(iref3)=0.3 v(iref4)=0.3
* A 5 ps first step: with 1 ns the bias block's start from 0 V failed at the first time point.
.tran 5p {tstop} 0 5n uic

.control
run
let tend = time[length(time)-1]
echo "lf_tend_s = $&tend"
let t0 = tend - 200e-9
meas tran vmid_v avg v(vmid1) from=$&t0 to=$&tend
* Each case: VMID's final value, then the last time the node's distance from it falls through 1 mV.
meas tran m_vmid avg v(vmid1) from=$&t0 to=$&tend
let e = abs(v(vc1) - m_vmid)
if e[length(e)-1] lt 1e-3
  meas tran m_t when e=1e-3 fall=last
  let st = (m_t - 5e-9)*1e9
  echo "settle_both_vdd_vc_ns = $&st"
else
  echo "note: both_vdd vc is not within 1 mV of VMID by tstop"
end
let e = abs(v(vz1) - m_vmid)
if e[length(e)-1] lt 1e-3
  meas tran m_t when e=1e-3 fall=last
  let st = (m_t - 5e-9)*1e9
  echo "settle_both_vdd_vz_ns = $&st"
else
  echo "note: both_vdd vz is not within 1 mV of VMID by tstop"
end
meas tran m_vmid avg v(vmid2) from=$&t0 to=$&tend
let e = abs(v(vc2s) - m_vmid)
if e[length(e)-1] lt 1e-3
  meas tran m_t when e=1e-3 fall=last
  let st = (m_t - 5e-9)*1e9
  echo "settle_both_vss_vc_ns = $&st"
else
  echo "note: both_vss vc is not within 1 mV of VMID by tstop"
end
let e = abs(v(vz2s) - m_vmid)
if e[length(e)-1] lt 1e-3
  meas tran m_t when e=1e-3 fall=last
  let st = (m_t - 5e-9)*1e9
  echo "settle_both_vss_vz_ns = $&st"
else
  echo "note: both_vss vz is not within 1 mV of VMID by tstop"
end
meas tran m_vmid avg v(vmid3) from=$&t0 to=$&tend
let e = abs(v(vc3) - m_vmid)
if e[length(e)-1] lt 1e-3
  meas tran m_t when e=1e-3 fall=last
  let st = (m_t - 5e-9)*1e9
  echo "settle_prez_vc_ns = $&st"
else
  echo "note: prez vc is not within 1 mV of VMID by tstop"
end
let e = abs(v(vz3) - m_vmid)
if e[length(e)-1] lt 1e-3
  meas tran m_t when e=1e-3 fall=last
  let st = (m_t - 5e-9)*1e9
  echo "settle_prez_vz_ns = $&st"
else
  echo "note: prez vz is not within 1 mV of VMID by tstop"
end
meas tran m_vmid avg v(vmid4) from=$&t0 to=$&tend
let e = abs(v(vc4) - m_vmid)
if e[length(e)-1] lt 1e-3
  meas tran m_t when e=1e-3 fall=last
  let st = (m_t - 5e-9)*1e9
  echo "settle_prec_vc_ns = $&st"
else
  echo "note: prec vc is not within 1 mV of VMID by tstop"
end
let e = abs(v(vz4) - m_vmid)
if e[length(e)-1] lt 1e-3
  meas tran m_t when e=1e-3 fall=last
  let st = (m_t - 5e-9)*1e9
  echo "settle_prec_vz_ns = $&st"
else
  echo "note: prec vz is not within 1 mV of VMID by tstop"
end
.endc
.end

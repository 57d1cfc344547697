cp_servo: the four leg servos of pumps 1 and 3 at rest and after a kick on each gate (sizing deck, review G3)
* Stability of the servos that hold the pump legs flat over VC (spice/cp1.sp GU, GD; spice/cp3.sp GN,
* GP; doc/failures/cp3-servo-oscillation.md). The bias block (Ip code 16, trims at mid-code, fine trim
* at its zero code) feeds one cp1 and one cp3 in lock mode with the switches still (UP, DN, UP3, DN3
* low, ACQ low, EN3 high): as in bench charge's rest window, without the PFD. VC = VZ held at vcx
* (--at vcx=0.2 or 0.35; --at top=1 for VDD - 0.2 V; make cp-servo-CORNER-lo|mid|top), supplies
* ramped over 200 ps.
* At tk = 150 ns each gate gets a kick of 2 fC (a 20 ps pulse of 100 uA out of the gate's node, about
* what the 8-fin switches' gate-drain capacitance couples at an edge), one gate every 40 ns (GU at
* tk, GD at tk + 40 ns, GN at tk + 80 ns, GP at tk + 120 ns), each in its own direction (toward the rail
* its leg's current falls from).
* Figures (mV; per gate G = gu, gd, gn, gp):
*   rest_pp_G_mv   peak to peak over 100 .. 150 ns, before any kick (an oscillating servo shows here)
*   kick_pk_G_mv   the largest departure from the rest value within 40 ns of its kick, in the kick's direction
*   kick_os_G_pct  the largest departure the other way in the same 40 ns, in % of kick_pk: the servo's
*                  swing back (a loop of one integrator and one further pole, kicked at its integrating
*                  node, swings back 23 % at 45 deg of phase margin, 9 % at 60 deg, none above 75 deg)
*   ring_pp_G_mv   peak to peak from 15 to 35 ns after its kick: a servo that rings or oscillates after a
*                  kick shows here; a damped one has settled to well under a tenth of kick_pk
*   rest_G_v       the gate's rest value (V)
*   t_end_ns       the run's last time point (must be 310 ns)
.include ../../spice/cp1.sp
.include ../../spice/cp3.sp
.include ../../spice/bias.sp

.param vcx=0.35 top=0 tk=150n
.param vcxv={vcx} topv={top}
.param vcv={topv > 0 ? vdd-0.2 : vcxv}

Vdd   VDD 0 PWL(0 0 200p {vdd})
Vo1   o1  0 PWL(0 0 200p {vcv})
Vo3   o3  0 PWL(0 0 200p {vcv})
Vo4   o4  0 PWL(0 0 200p {vcv})
Virefs irefs 0 10.3
Riref irefs IREF 1meg
* cp1: UP UPB DN DNB ACQ VBP VBN VBPC VBNC VC; lock, switches still (UP low, DN low)
xcp1  0 VDD 0 VDD 0 VBP VBN VBPC VBNC o1 VDD 0 cp1
* cp3: UP3 UP3B DN3 DN3B EN3 ...; its DZ is its own (pump 2 not here)
xcp3  0 VDD 0 VDD VDD VBP3 VBN3 VBPC VBNC o3 DZ VDD 0 cp3
xbias IREF VDD 0 0 0 0 VDD  0 0 0 0 0 0 0 VDD  0 0 0 0 0 0 0 VDD  0 0 0 0 0 0 0 0 VDD
+ VBP VBN VBPC VBNC VBP2 VBN2 VBP3 VBN3 VMID VMIDP VMIDN o4 VDD 0 bias
* kicks: GU toward VDD (its PMOS leg falls), GD toward VSS, GN toward VSS, GP toward VDD
Iku VDD xcp1.gu PULSE(0 100u {tk} 5p 5p 15p 1)
Ikd xcp1.gd 0   PULSE(0 100u {tk+40n} 5p 5p 15p 1)
Ikn xcp3.gn 0   PULSE(0 100u {tk+80n} 5p 5p 15p 1)
Ikp VDD xcp3.gp PULSE(0 100u {tk+120n} 5p 5p 15p 1)

.options abstol=1e-10 chgtol=1e-16
.tran 1p {tk+160n} 0 5p uic

.control
run
let tend = time[length(time)-1]
let t_end_ns = tend*1e9
echo "t_end_ns = $&t_end_ns"
let tk = 150e-9
let k = 0
let sg = vector(4)
let sg[0] = 1
let sg[1] = -1
let sg[2] = -1
let sg[3] = 1
foreach g gu gd gn gp
  if k < 2
    let vg = v(xcp1.$g)
  else
    let vg = v(xcp3.$g)
  end
  meas tran gmx max vg from=100n to=150n
  meas tran gmn min vg from=100n to=150n
  meas tran grs avg vg from=140n to=150n
  let rpp = (gmx - gmn)*1e3
  echo "rest_pp_{$g}_mv = $&rpp"
  echo "rest_{$g}_v = $&grs"
  let ta = tk + k*40e-9
  let tb = ta + 40e-9
  let dv = sg[k]*(vg - grs)
  let dvn = -dv
  meas tran kpk max dv from=$&ta to=$&tb
  meas tran kos max dvn from=$&ta to=$&tb
  let kpkm = kpk*1e3
  let kosp = 100*kos/kpk
  echo "kick_pk_{$g}_mv = $&kpkm"
  echo "kick_os_{$g}_pct = $&kosp"
  let t1 = ta + 15e-9
  let t2 = ta + 35e-9
  meas tran rmx max vg from=$&t1 to=$&t2
  meas tran rmn min vg from=$&t1 to=$&t2
  let rg = (rmx - rmn)*1e3
  echo "ring_pp_{$g}_mv = $&rg"
  let k = k + 1
end
.endc
.end

lf: the loop filter's preset switches, leakage into VC and VZ with both presets off (bench of signoff/alpcap.toml)
*
* Operating point: both presets low, VMID held at 0.35 V; VC and VZ held together at 0.2 V (xl2) and
* at 0.5 V (xl5), so Rz carries nothing and each holding source meters what the switches put into its
* node (positive: into the filter). Prints ileak_vc_vNN_pa, ileak_vz_vNN_pa (pA), ileak_vNN_na =
* |VC's| + |VZ's| (nA) and ileak_worst_na, the larger of the two sums. The 5 nA of review R3 holds
* pumps and filter together at 125 C: run at ss and at tt and ff with --at temp=125 (make lf).
* The settling of each preset is benches/lf_settle.sp: a deck whose VC and VZ float behind off
* switches has no operating point that ngspice finds (doc/failures/lf-op.md), so it starts with uic.
.include ../spice/lf.sp
Vmidl vmidl 0 0.35
Vc2 vc2 0 0.2
Vz2 vz2 0 0.2
xl2 vc2 vz2 0 0 vmidl 0 lf
Vc5 vc5 0 0.5
Vz5 vz5 0 0.5
xl5 vc5 vz5 0 0 vmidl 0 lf

.control
op
let l_vc2 = i(vc2)*1e12
let l_vz2 = i(vz2)*1e12
let l_vc5 = i(vc5)*1e12
let l_vz5 = i(vz5)*1e12
let l2 = (abs(l_vc2) + abs(l_vz2))/1e3
let l5 = (abs(l_vc5) + abs(l_vz5))/1e3
let lw = l2
if l5 gt l2
  let lw = l5
end
echo "ileak_vc_v02_pa = $&l_vc2"
echo "ileak_vz_v02_pa = $&l_vz2"
echo "ileak_vc_v05_pa = $&l_vc5"
echo "ileak_vz_v05_pa = $&l_vz5"
echo "ileak_v02_na = $&l2"
echo "ileak_v05_na = $&l5"
echo "ileak_worst_na = $&lw"
.endc
.end

// The filter's exact solution against its closed forms.
#include <gtest/gtest.h>

#include <cmath>

#include "rc.hpp"

using namespace pllsim;

TEST(Filter, ChargeIsConservedWithThePresetsOff) {
  FilterValues v;
  Filter f(v);
  f.vc = 0.30; f.vz = 0.40;
  const double q0 = v.cp * f.vc + v.cz * f.vz;
  f.advance(7e-9, 20e-6, -5e-6, false, false);
  EXPECT_NEAR(v.cp * f.vc + v.cz * f.vz, q0 + 15e-6 * 7e-9, 1e-20);
}

TEST(Filter, StepIntoVcAgainstItsClosedForm) {
  // d = VC - VZ: d' = I/Cp - d/(Rz Cs), Cs = Cp Cz/(Cp + Cz)
  FilterValues v;
  Filter f(v);
  const double i = 20e-6, cs = v.cp * v.cz / (v.cp + v.cz), tau = v.rz * cs;
  f.advance(tau, i, 0, false, false);
  const double d = i * v.rz * cs / v.cp * (1 - std::exp(-1.0));
  EXPECT_NEAR(f.vc - f.vz, d, 1e-9);
  EXPECT_GT(d, 0.02);  // large enough that a sign or factor slip shows
}

TEST(Filter, SplitStepsEqualOneStep) {
  FilterValues v;
  Filter a(v), b(v);
  a.vc = b.vc = 0.2; a.vz = b.vz = 0.5;
  a.advance(3e-9, 1e-6, 2e-6, true, false);
  for (int k = 0; k < 30; ++k) b.advance(1e-10, 1e-6, 2e-6, true, false);
  EXPECT_NEAR(a.vc, b.vc, 1e-12);
  EXPECT_NEAR(a.vz, b.vz, 1e-12);
}

TEST(Filter, PresetsPullBothNodesToVmid) {
  FilterValues v;
  Filter f(v);
  f.vc = 0.1; f.vz = 0.6;
  f.advance(2e-6, 0, 0, true, true);
  EXPECT_NEAR(f.vc, v.vmid, 1e-9);
  EXPECT_NEAR(f.vz, v.vmid, 1e-9);
  // VZ held, a current into VC: VC settles at VMID + I (Rz || Rprec) ... with VZ at VMID
  Filter g(v);
  g.advance(5e-6, 10e-6, 0, false, true);
  EXPECT_NEAR(g.vc - v.vmid, 10e-6 * (v.rz + v.r_prez), 1e-6);
}

// VMID's source resistance (r_vmid) in series with the switches: a known steady state each way.
TEST(Filter, VmidSourceResistance) {
  FilterValues v;
  v.r_prec = 21e3; v.r_prez = 10.7e3; v.r_vmid = 17.5e3;
  // VZ held by PREZ, 10 uA into VC: all of it through Rz, PREZ's switch and VMID's source
  Filter g(v);
  g.advance(20e-6, 10e-6, 0, false, true);
  EXPECT_NEAR(g.vc - v.vmid, 10e-6 * (v.rz + v.r_prez + v.r_vmid), 1e-6);
  // the same with pump 3 drawing the same current out of VZ: nothing flows in the switch, VZ sits
  // at VMID and VC at VMID + I Rz (the gain trim's kick at the null code, rtl/trim.sv)
  Filter h(v);
  h.advance(20e-6, 10e-6, -10e-6, false, true);
  EXPECT_NEAR(h.vz, v.vmid, 1e-6);
  EXPECT_NEAR(h.vc - v.vmid, 10e-6 * v.rz, 1e-6);
  // both presets on, 10 uA into VC only: VC - VMID = I (Rprec || (Rz + Rprez) + Rvmid)
  Filter k(v);
  k.advance(20e-6, 10e-6, 0, true, true);
  const double par = 1.0 / (1.0 / v.r_prec + 1.0 / (v.rz + v.r_prez));
  EXPECT_NEAR(k.vc - v.vmid, 10e-6 * (par + v.r_vmid), 1e-6);
  // an ideal VMID (r_vmid = 0) leaves the old behaviour
  FilterValues w;
  Filter z(w);
  z.advance(20e-6, 10e-6, 0, false, true);
  EXPECT_NEAR(z.vc - w.vmid, 10e-6 * (w.rz + w.r_prez), 1e-6);
}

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

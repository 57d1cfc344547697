// The loop filter solved exactly between events (plan: "Model and benches").
//
//   Cp dVC/dt = Ivc - (VC - VZ)/Rz - Ic      pump 1 into VC; Ic through PREC's switch to VMID
//   Cz dVZ/dt = Ivz + (VC - VZ)/Rz - Iz      pumps 2, 3 and the fine trim into VZ; Iz through PREZ's
//
// The switches meet at the VMID node, which the bias drives from its open-circuit voltage vmid
// through its source resistance r_vmid (spice/bias.sp: a resistor ladder, 17.5 kohm at tt): a star
// of gC = 1/Rprec (PREC on, else 0), gZ = 1/Rprez and gM = 1/r_vmid. With M = (gC VC + gZ VZ +
// gM vmid) / (gC + gZ + gM), Ic = gC (VC - M) and Iz = gZ (VZ - M); r_vmid = 0 is an ideal VMID.
// So a current into a held node moves it by the switch's and VMID's resistance (the gain trim's
// kick through PREZ: doc/failures/model-gain-kick-through-prez.md). For currents held constant over an
// interval, x' = A x + b has the exact solution x(t) = x0 + t phi1(A t) (A x0 + b),
// phi1(z) = (e^z - 1)/z, taken on A's eigenvectors (an RC network: A's eigenvalues are real and
// not positive; one is 0 with both presets off, when the charge Cp VC + Cz VZ is conserved).
#pragma once
#include <Eigen/Dense>

namespace pllsim {

struct FilterValues {
  double rz = 4.3e3, cz = 13.2e-12, cp = 0.345e-12;  // ohm, F
  double r_prec = 2e3, r_prez = 2e3;                 // preset switches' on-resistance to VMID
  double r_vmid = 0;                                 // VMID's source resistance (0: ideal)
  double vmid = 0.35;                                // VMID's open-circuit voltage
};

class Filter {
 public:
  explicit Filter(const FilterValues& v);
  double vc = 0, vz = 0;
  // The voltages after dt with currents ivc (into VC) and ivz (into VZ) held constant;
  // does not change the state.
  Eigen::Vector2d at(double dt, double ivc, double ivz, bool prec, bool prez) const;
  void advance(double dt, double ivc, double ivz, bool prec, bool prez);
  // Adds a charge packet (C) to each node at once.
  void add_charge(double qvc, double qvz);
  const FilterValues& values() const { return v_; }

 private:
  struct Mode {
    Eigen::Matrix2d a, vec, inv;
    Eigen::Vector2d lambda;
    Eigen::Vector2d src;   // the VMID network's drive into (VC, VZ), V/s
  };
  FilterValues v_;
  Mode modes_[4];
  const Mode& mode(bool prec, bool prez) const { return modes_[(prec ? 1 : 0) + (prez ? 2 : 0)]; }
};

}  // namespace pllsim

// The loop filter solved exactly between events (plan: "Model and benches").
//
//   Cp dVC/dt = Ivc - (VC - VZ)/Rz - gC (VC - VMID)      pump 1 into VC, PREC's switch
//   Cz dVZ/dt = Ivz + (VC - VZ)/Rz - gZ (VZ - VMID)      pumps 2, 3 and the fine trim into VZ
//
// with gC = 1/Rprec while PREC is on (else 0), gZ likewise. For currents held constant over an
// interval, x' = A x + b has the exact solution x(t) = x0 + t phi1(A t) (A x0 + b),
// phi1(z) = (e^z - 1)/z, taken on A's eigenvectors (an RC network: A's eigenvalues are real and
// not positive; one is 0 with both presets off, when the charge Cp VC + Cz VZ is conserved).
#pragma once
#include <Eigen/Dense>

namespace pllsim {

struct FilterValues {
  double rz = 4.3e3, cz = 13.2e-12, cp = 0.345e-12;  // ohm, F
  double r_prec = 2e3, r_prez = 2e3;                 // preset switches' on-resistance to VMID
  double vmid = 0.35;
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
  };
  FilterValues v_;
  Mode modes_[4];
  const Mode& mode(bool prec, bool prez) const { return modes_[(prec ? 1 : 0) + (prez ? 2 : 0)]; }
};

}  // namespace pllsim

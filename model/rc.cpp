#include "rc.hpp"

#include <cmath>
#include <stdexcept>

namespace pllsim {

static double phi1(double z) {
  if (std::fabs(z) < 1e-5) return 1.0 + z / 2.0 + z * z / 6.0;
  return std::expm1(z) / z;
}

Filter::Filter(const FilterValues& v) : v_(v) {
  if (!(v.rz > 0 && v.cz > 0 && v.cp > 0 && v.r_prec > 0 && v.r_prez > 0 && v.r_vmid >= 0))
    throw std::runtime_error("filter: Rz, Cz, Cp and the switches' resistance must be positive");
  vc = vz = v.vmid;
  for (int m = 0; m < 4; ++m) {
    const double gc = (m & 1) ? 1.0 / v.r_prec : 0.0;
    const double gz = (m & 2) ? 1.0 / v.r_prez : 0.0;
    const double g = 1.0 / v.rz;
    Mode& md = modes_[m];
    // the star (gC, gZ, gM) seen from VC and VZ: G x - s vmid is the current out of (VC, VZ)
    Eigen::Matrix2d gs = Eigen::Matrix2d::Zero();
    Eigen::Vector2d s(0, 0);
    if (gc + gz > 0) {
      if (v.r_vmid == 0) {
        gs << gc, 0, 0, gz;
        s << gc, gz;
      } else {
        const double gm = 1.0 / v.r_vmid, sum = gc + gz + gm;
        gs << gc - gc * gc / sum, -gc * gz / sum, -gc * gz / sum, gz - gz * gz / sum;
        s << gc * gm / sum, gz * gm / sum;
      }
    }
    md.a << -(g + gs(0, 0)) / v.cp, (g - gs(0, 1)) / v.cp, (g - gs(1, 0)) / v.cz, -(g + gs(1, 1)) / v.cz;
    md.src << s(0) * v.vmid / v.cp, s(1) * v.vmid / v.cz;
    // eigenvalues of a 2x2 with a12 a21 > 0: real and distinct
    const double tr = md.a.trace(), det = md.a.determinant();
    const double disc = std::sqrt(std::max(0.0, tr * tr / 4 - det));
    md.lambda << tr / 2 + disc, tr / 2 - disc;
    for (int i = 0; i < 2; ++i) md.vec.col(i) << md.a(0, 1), md.lambda(i) - md.a(0, 0);
    md.inv = md.vec.inverse();
  }
}

Eigen::Vector2d Filter::at(double dt, double ivc, double ivz, bool prec, bool prez) const {
  const Mode& md = mode(prec, prez);
  const Eigen::Vector2d x0(vc, vz);
  const Eigen::Vector2d b = Eigen::Vector2d(ivc / v_.cp, ivz / v_.cz) + md.src;
  const Eigen::Vector2d y = md.inv * (md.a * x0 + b);
  const Eigen::Vector2d p(phi1(md.lambda(0) * dt) * y(0), phi1(md.lambda(1) * dt) * y(1));
  return x0 + dt * (md.vec * p);
}

void Filter::advance(double dt, double ivc, double ivz, bool prec, bool prez) {
  const Eigen::Vector2d x = at(dt, ivc, ivz, prec, prez);
  vc = x(0);
  vz = x(1);
}

void Filter::add_charge(double qvc, double qvz) {
  vc += qvc / v_.cp;
  vz += qvz / v_.cz;
}

}  // namespace pllsim

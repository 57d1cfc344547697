#!/usr/bin/env bash
# Installs and checks what ALPCAP uses. The EDA tools (ngspice 45 with XSPICE and ivlng, Icarus
# Verilog, Verilator, signoff) and the ASAP7 kit come with this kind of machine; Debian packages that
# the build, the model's tests and the plots need are installed when missing. A missing tool fails
# here, never later as a silent skip.
set -euo pipefail
need_apt=()
for pair in make:make g++:g++ python3:python3 stdbuf:coreutils patch:patch flock:util-linux; do
  command -v "${pair%%:*}" >/dev/null 2>&1 || need_apt+=("${pair#*:}")
done
# Libraries and Python packages, checked by a file they install (Debian's names).
for pair in /usr/include/gtest/gtest.h:libgtest-dev /usr/include/eigen3/Eigen/Dense:libeigen3-dev \
            /usr/include/fftw3.h:libfftw3-dev; do
  [ -e "${pair%%:*}" ] || need_apt+=("${pair#*:}")
done
/usr/bin/python3 -c 'import matplotlib' >/dev/null 2>&1 || need_apt+=(python3-matplotlib)
if ((${#need_apt[@]})); then
  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi
# tools/plot_tuning.py (make tuning) draws with Debian's matplotlib, for the system's python3
if ! /usr/bin/python3 -c "import matplotlib" >/dev/null 2>&1; then
  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib
fi
missing=0
for tool in ngspice iverilog vvp verilator signoff; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not installed on this machine" >&2; missing=1; }
done
[ -f "${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" ] || { echo "setup: the ASAP7 kit is missing under PDK_ROOT" >&2; missing=1; }
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "setup: ngspice's ivlng (d_cosim with Icarus) is missing" >&2; missing=1; }
exit $missing

# rtl: registers stayed X after a reset given by an initialiser

**What failed.** tb_mash111 declared `logic rst_n = 1'b0` and checked the outputs at 1 ps: the
modulus and the synchronised HOLD were X ("no X on m or held in reset" failed).

**Cause.** An asynchronous reset acts on the falling edge (`negedge rst_n`); a declaration
initialiser sets the value before the always blocks wait, so there is no edge, and with no clock
edge yet the `if (!rst_n)` branch never runs. The same holds in d_cosim: ivlng sets every input to
0 at the start of the simulation, which may be before the processes wait.

**Fix.** The benches start with RST_N high and drop it at 1 ps (a real edge). alpcap_cosim.sv adds
its own power-on reset, a 1 ps low pulse at 1 ps, ANDed with the RST_N pin (X on the pin counts as
released), and masks X at its outputs to ACQ = 1, LOCK = 0, M = NINT until then.

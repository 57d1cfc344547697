"""Tests of benches/dac_mm.py (the mismatch seeds' device list and spread) and tools/pumps_table.py
(the pumps' table from run logs): known answers, both orders where a worst is picked, missing or garbled
input fails.
Run: python3 -m unittest discover -s tests/model -p 'test_*.py'"""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..", "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import dac_mm  # noqa: E402
import pumps_table as pt  # noqa: E402

NETLIST = """* two levels
.subckt inv A Y VDD VSS
NP Y A VDD VDD pmos_lvt l=20n nfin=1
NN Y A VSS VSS nmos_lvt l=20n nfin=1
.ends inv
.subckt top A Y VDD VSS
N1 a b VSS VSS nmos_lvt l=40n
+ nfin=4  $ a comment with X and N in it
R1 a VSS 1k
XI a Y VDD VSS inv
Cw a VSS 1f
.ends top
"""


class DeviceList(unittest.TestCase):
    def test_every_instance_with_its_path(self):
        cells = dac_mm.subckts(NETLIST)
        self.assertEqual(dac_mm.devices(cells, "top", "xb"), ["n.xb.n1", "n.xb.xi.np", "n.xb.xi.nn"])

    def test_missing_cell_fails(self):
        cells = dac_mm.subckts(NETLIST)
        with self.assertRaises(SystemExit):
            dac_mm.devices(cells, "nosuch", "xb")

    def test_real_bias_block(self):
        with open(os.path.join(ROOT, "spice", "bias.sp")) as fh:
            cells = dac_mm.subckts(fh.read())
        devs = dac_mm.devices(cells, "bias", "xb")
        self.assertEqual(len(devs), len(set(devs)))
        self.assertIn("n.xb.nref", devs)
        self.assertIn("n.xb.xzd2.np", devs)
        # every N device line of the file, the decode gates' devices counted once for each use
        n_top = sum(1 for l in cells["bias"] if l.split() and l.split()[0].lower().startswith("n"))
        self.assertGreater(len(devs), n_top)

    def test_steps_only_between_neighbours(self):
        self.assertEqual(dac_mm.steps([0, 1, 2, 7, 8], [0.0, 1.0, 3.0, 10.0, 9.5]),
                         [(0, 1.0), (1, 2.0), (7, -0.5)])

    def test_need(self):
        codes = [0, 1, 8, 9]
        # rising DAC: target 5 sits between codes 1 (1.0) and 8 (8.0): code 5
        self.assertAlmostEqual(dac_mm.need(codes, [0.0, 1.0, 8.0, 9.0], 5.0), 5.0)
        self.assertEqual(dac_mm.need(codes, [6.0, 7.0, 8.0, 9.0], 5.0), -1.0)
        self.assertEqual(dac_mm.need(codes, [0.0, 1.0, 2.0, 3.0], 5.0), 256.0)

    def test_figures_known_dac(self):
        ip = [10.0 * 1.05 ** c for c in range(32)]
        idn = [x * 1.02 for x in ip]
        lsb = ip[16] * 0.0035
        iz = [0.45 * ip[16] + lsb * c for c in dac_mm.TRIM_CODES]
        isr = list(iz)
        isr[isr.index(isr[-1])] = isr[-2] - 1e-6      # the last step negative: not monotonic
        fi = [0.3 * (c - 256) for c in dac_mm.FINE_CODES]
        f = dac_mm.figures(ip, idn, iz, isr, fi)
        self.assertAlmostEqual(f["ip_step_max_pct"], 5.0)
        self.assertEqual(f["ip_monotonic"], 1.0)
        self.assertEqual(f["tz_monotonic"], 1.0)
        self.assertEqual(f["ts_monotonic"], 0.0)
        self.assertAlmostEqual(f["tz_step_max_pct_ip"], 0.35)
        # 0.9 Iup1 = 0.45 Ip + code x 0.35 % Ip: code 128.57
        self.assertAlmostEqual(f["tz_need"], 0.45 / 0.0035, places=3)
        self.assertAlmostEqual(f["fine_code256_na"], 0.0)
        self.assertAlmostEqual(f["fine_step_max_na"], 0.3)

    def test_stdev(self):
        self.assertAlmostEqual(dac_mm.stdev([1.0, 3.0]), 2 ** 0.5)
        self.assertAlmostEqual(dac_mm.stdev([3.0, 1.0, 2.0]), 1.0)


LOG_OK = """Circuit: charge
net_lock_na = -12.5
p1_lock_na = -10
vc_v = 0.2
"""


class Table(unittest.TestCase):
    def test_figures(self):
        f = pt.figures(LOG_OK + "Warning: x = y\n  ip_code16_ua = 2.0e+01\n")
        self.assertEqual(f["net_lock_na"], -12.5)
        self.assertEqual(f["ip_code16_ua"], 20.0)
        self.assertNotIn("warning", f)

    def _folder(self, root, name, bench, log, stamp="commit abc1234 date 2026-12-21\n", logname="run.log"):
        d = os.path.join(root, name, "spec", bench, "tt")
        os.makedirs(d)
        with open(os.path.join(d, logname), "w") as f:
            f.write(log)
        if stamp is not None:
            with open(os.path.join(root, name, "run.stamp"), "w") as f:
                f.write(stamp)

    def test_read_run(self):
        with tempfile.TemporaryDirectory() as root:
            self._folder(root, "charge_tt_lo", "charge", LOG_OK)
            f, commit, date = pt.read_run(root, "charge_tt_lo", "charge", ["net_lock_na", "vc_v"])
            self.assertEqual((f["vc_v"], commit, date), (0.2, "abc1234", "2026-12-21"))
            with self.assertRaises(pt.Missing):
                pt.read_run(root, "charge_ss_lo", "charge", ["net_lock_na"])

    def test_command_bench_log(self):
        with tempfile.TemporaryDirectory() as root:
            self._folder(root, "dac_mm_tt", "dac_mm", "mm_devices = 399\n", logname="command.log")
            f, _, _ = pt.read_run(root, "dac_mm_tt", "dac_mm", ["mm_devices"])
            self.assertEqual(f["mm_devices"], 399)

    def test_truncated_log_fails(self):
        with tempfile.TemporaryDirectory() as root:
            self._folder(root, "charge_tt_lo", "charge", LOG_OK.splitlines()[0] + "\n")
            with self.assertRaises(ValueError):
                pt.read_run(root, "charge_tt_lo", "charge", ["net_lock_na"])

    def test_garbled_stamp_fails_and_missing_stamp_is_no_passed_run(self):
        with tempfile.TemporaryDirectory() as root:
            self._folder(root, "a", "charge", LOG_OK, stamp="abc\n")
            self._folder(root, "b", "charge", LOG_OK, stamp=None)
            with self.assertRaises(ValueError):
                pt.read_run(root, "a", "charge", ["net_lock_na"])
            with self.assertRaises(pt.Missing):
                pt.read_run(root, "b", "charge", ["net_lock_na"])

    def test_tool_fails_on_a_truncated_run(self):
        with tempfile.TemporaryDirectory() as root:
            self._folder(root, "charge_tt_lo", "charge", LOG_OK)
            r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "pumps_table.py"), root],
                               capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("no figure", r.stderr)

    def test_tool_lists_runs_not_made(self):
        with tempfile.TemporaryDirectory() as root:
            r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "pumps_table.py"), root],
                               capture_output=True, text=True)
            self.assertEqual(r.returncode, 0, r.stderr)
            self.assertIn("| tt | 0.2 V | | no passed run |", r.stdout)


if __name__ == "__main__":
    unittest.main()

"""Known-answer tests of the start-up bench's measurement.

The measurement is the control block of benches/startup.sp itself. Each
test runs that block, with the deck's own parameters, in ngspice on a
stand-in for the mixer whose VOCM and VOCMREF are piecewise-linear sources
with a known time of entering the 10 mV band for good.
"""
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "startup.sp")
REF = "pwl(0 0 1u 0.7 8u 0.7)"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def measurement():
    """The deck's parameter lines and its control block."""
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    params = [line for line in lines if re.match(r"\.(cs)?param\b", line)]
    start = lines.index(".control")
    end = lines.index(".endc")
    if len(params) != 2:
        raise AssertionError(f"{DECK}: expected a .param and a .csparam line, found {params}")
    return params, lines[start:end + 1]


def run(vocm, vocmref=REF, with_vocm=True):
    """Run the deck's measurement on the stand-in; its printed figures and output."""
    params, control = measurement()
    source = f"VOCM vocm 0 {vocm}" if with_vocm else "RV vocm_absent 0 1k"
    deck = "\n".join([
        "startup measurement on a stand-in",
        *params,
        ".subckt standin vdd rfp rfn lop lon ifp ifn iref",
        source,
        f"VREF vocmref 0 {vocmref}",
        "VPCM pcm 0 dc 0.5",
        ".ends standin",
        "VDD vdd 0 pwl(0 0 1u 1.2)",
        "RL1 ifp 0 1k",
        "RL2 ifn 0 1k",
        "xdut vdd 0 0 0 0 ifp ifn 0 standin",
        *control,
        ".end",
    ]) + "\n"
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "t.sp"), "w") as handle:
            handle.write(deck)
        env = {k: v for k, v in os.environ.items() if k != "SPICE_USERINIT_DIR"}
        proc = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    figures = {m[1]: float(m[2]) for m in re.finditer(rf"^(\w+) = ({NUMBER})\s*$", proc.stdout, re.M)}
    return figures, proc.stdout


class Settle(unittest.TestCase):
    def test_late_settling(self):
        # 0.3 V low until 2.5 us, then a 100 ns ramp onto VOCMREF: inside
        # 10 mV from 2.5 + 0.1 * 29/30 = 2.5967 us, 1.5967 us after the ramp.
        got, out = run("pwl(0 0 1u 0.4 2.5u 0.4 2.6u 0.7 8u 0.7)")
        self.assertAlmostEqual(got["settle_us"], 1.5967, delta=0.004, msg=out[-500:])
        self.assertAlmostEqual(got["inband_us"], 2.5967, delta=0.004)

    def test_excursion_below_counts(self):
        # Inside all along but for a 20 mV dip below VOCMREF from 3.0 to
        # 3.21 us: back inside at 3.205 us, 2.205 us after the ramp.
        got, out = run("pwl(0 0 1u 0.7 3u 0.7 3.01u 0.68 3.2u 0.68 3.21u 0.7 8u 0.7)")
        self.assertAlmostEqual(got["settle_us"], 2.205, delta=0.004, msg=out[-500:])

    def test_never_settling_gives_run_length(self):
        # Latched 0.6 V below VOCMREF to the end: the run's 7 us after the ramp.
        got, out = run("pwl(0 0 1u 0.1 8u 0.1)")
        self.assertAlmostEqual(got["settle_us"], 7.0, delta=1e-6, msg=out[-500:])
        self.assertAlmostEqual(got["vocm_err_end_mv"], -600.0, delta=0.01)

    def test_latched_high_gives_run_length(self):
        got, out = run("pwl(0 0 1u 1.2 8u 1.2)")
        self.assertAlmostEqual(got["settle_us"], 7.0, delta=1e-6, msg=out[-500:])
        self.assertAlmostEqual(got["vocm_err_end_mv"], 500.0, delta=0.01)

    def test_settled_within_ramp_is_zero(self):
        # Behind by up to 0.35 V, then on VOCMREF from 0.6 us: inside from
        # 0.5 + 0.1 * 34/35 = 0.5971 us, before the ramp ends.
        got, out = run("pwl(0 0 0.5u 0 0.6u 0.42 1u 0.7 8u 0.7)")
        self.assertEqual(got["settle_us"], 0.0, msg=out[-500:])
        self.assertAlmostEqual(got["inband_us"], 0.5971, delta=0.004)

    def test_always_inside(self):
        got, out = run(REF)
        self.assertEqual(got["settle_us"], 0.0, msg=out[-500:])
        self.assertEqual(got["inband_us"], 0.0)

    def test_missing_node_prints_no_figure(self):
        got, out = run(REF, with_vocm=False)
        self.assertNotIn("settle_us", got, out[-500:])
        self.assertRegex(out, r"(?i)error")


class FaultPatch(unittest.TestCase):
    """The fault that the start-up row must catch still applies to the cell."""

    patch_file = os.path.join(ROOT, "tests", "faults", "cmfb_inputs_swapped.patch")

    def test_says_it_is_a_test_bug(self):
        with open(self.patch_file) as handle:
            self.assertTrue(handle.readline().startswith("Deliberate test bug"))

    def test_swaps_the_pair_inputs(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "cells"))
            shutil.copy(os.path.join(ROOT, "cells", "cmfb.spice"), os.path.join(folder, "cells"))
            with open(self.patch_file) as handle:
                proc = subprocess.run(["patch", "-p1"], cwd=folder, stdin=handle,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            self.assertEqual(proc.returncode, 0, proc.stdout)
            with open(os.path.join(folder, "cells", "cmfb.spice")) as handle:
                pair = [line.split()[:4] for line in handle if re.match(r"XM[12]\s", line)]
        self.assertEqual(pair, [["XM1", "NA", "VOCMREF", "NT"], ["XM2", "NB", "VOCM", "NT"]])


if __name__ == "__main__":
    unittest.main()

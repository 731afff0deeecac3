"""Known-answer tests of the start-up benches' measurements.

Each test runs a whole deck, benches/startup.sp or benches/startup_en.sp,
in ngspice with fagim replaced by a stand-in of the same ports whose VOCM
and VOCMREF are piecewise-linear sources with known times of entering the
10 mV band for good, and whose supply current is known.
"""
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STARTUP = os.path.join(ROOT, "benches", "startup.sp")
STARTUP_EN = os.path.join(ROOT, "benches", "startup_en.sp")
INCLUDE = ".include ../cells/fagim.spice"
REF = "pwl(0 0 1u 0.7 8u 0.7)"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
VDD = 1.2
# The stand-in draws 0.1 uA through RLEAK, 1 mA a volt of EN through GON
# and charges 100 pF during the ramp, so an off current taken while EN is
# high or the supply still ramps cannot come out at 0.1 uA.
LEAK_UA = 0.1


def standin(vocm, vocmref):
    source = f"VOCM vocm vss {vocm}" if vocm else "RV vocm_absent vss 1k"
    return [
        ".subckt fagim vdd vss rfp rfn lop_in lon_in ifp ifn iref en",
        source,
        f"VREF vocmref vss {vocmref}",
        "VPCM pcm vss dc 0.5",
        "RIP ifp vss 1k",
        "RIN ifn vss 1k",
        "RIR iref vss 1k",
        f"RLEAK vdd vss {VDD / (LEAK_UA * 1e-6):g}",
        "GON vdd vss en vss 1m",
        "CDD vdd vss 100p",
        ".ends fagim",
    ]


def run(path, vocm, vocmref=REF, params=None, replace=None):
    """Run the deck at `path` on the stand-in, with .param and .csparam
    values in `params` changed and the lines that start with a key of
    `replace` replaced; its printed figures and output."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if lines.count(INCLUDE) != 1:
        raise AssertionError(f"{path}: expected one line {INCLUDE!r}")
    text = []
    for line in lines:
        if line == INCLUDE:
            text += standin(vocm, vocmref)
            continue
        if re.match(r"\.(cs)?param\b", line):
            for name, value in (params or {}).items():
                line = re.sub(rf"\b{name}=\S+", f"{name}={value}", line)
        for start, new in (replace or {}).items():
            if line.split()[:1] == [start]:
                line = new
        text.append(line)
    # signoff supplies the supply's .param ahead of the deck
    deck = "\n".join([text[0], f".param vdd={VDD}", *text[1:]]) + "\n"
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "t.sp"), "w") as handle:
            handle.write(deck)
        env = {k: v for k, v in os.environ.items() if k != "SPICE_USERINIT_DIR"}
        proc = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    figures = {m[1]: float(m[2]) for m in re.finditer(rf"^(\w+) = ({NUMBER})\s*$", proc.stdout, re.M)}
    return figures, proc.stdout


def deck_line(path, start):
    with open(path) as handle:
        found = [line for line in handle.read().splitlines() if line.split()[:1] == [start]]
    if len(found) != 1:
        raise AssertionError(f"{path}: expected one line starting {start}, found {found}")
    return found[0].split()


class Settle(unittest.TestCase):
    def test_late_settling(self):
        # 0.3 V low until 2.5 us, then a 100 ns ramp onto VOCMREF: inside
        # 10 mV from 2.5 + 0.1 * 29/30 = 2.5967 us, 1.5967 us after the ramp.
        got, out = run(STARTUP, "pwl(0 0 1u 0.4 2.5u 0.4 2.6u 0.7 8u 0.7)")
        self.assertAlmostEqual(got["settle_us"], 1.5967, delta=0.004, msg=out[-500:])
        self.assertAlmostEqual(got["inband_us"], 2.5967, delta=0.004)

    def test_excursion_below_counts(self):
        # Inside all along but for a 20 mV dip below VOCMREF from 3.0 to
        # 3.21 us: back inside at 3.205 us, 2.205 us after the ramp.
        got, out = run(STARTUP, "pwl(0 0 1u 0.7 3u 0.7 3.01u 0.68 3.2u 0.68 3.21u 0.7 8u 0.7)")
        self.assertAlmostEqual(got["settle_us"], 2.205, delta=0.004, msg=out[-500:])

    def test_never_settling_gives_run_length(self):
        # Latched 0.6 V below VOCMREF to the end: the run's 7 us after the ramp.
        got, out = run(STARTUP, "pwl(0 0 1u 0.1 8u 0.1)")
        self.assertAlmostEqual(got["settle_us"], 7.0, delta=1e-6, msg=out[-500:])
        self.assertAlmostEqual(got["vocm_err_end_mv"], -600.0, delta=0.01)

    def test_latched_high_gives_run_length(self):
        got, out = run(STARTUP, "pwl(0 0 1u 1.2 8u 1.2)")
        self.assertAlmostEqual(got["settle_us"], 7.0, delta=1e-6, msg=out[-500:])
        self.assertAlmostEqual(got["vocm_err_end_mv"], 500.0, delta=0.01)

    def test_settled_within_ramp_is_zero(self):
        # Behind by up to 0.35 V, then on VOCMREF from 0.6 us: inside from
        # 0.5 + 0.1 * 34/35 = 0.5971 us, before the ramp ends.
        got, out = run(STARTUP, "pwl(0 0 0.5u 0 0.6u 0.42 1u 0.7 8u 0.7)")
        self.assertEqual(got["settle_us"], 0.0, msg=out[-500:])
        self.assertAlmostEqual(got["inband_us"], 0.5971, delta=0.004)

    def test_always_inside(self):
        got, out = run(STARTUP, REF)
        self.assertEqual(got["settle_us"], 0.0, msg=out[-500:])
        self.assertEqual(got["inband_us"], 0.0)

    def test_missing_node_prints_no_figure(self):
        got, out = run(STARTUP, None)
        self.assertNotIn("settle_us", got, out[-500:])
        self.assertRegex(out, r"(?i)error")

    def test_enable_tied_to_supply(self):
        words = deck_line(STARTUP, "xdut")
        self.assertEqual(words[-1], "fagim")
        self.assertEqual(len(words), 12, words)
        self.assertEqual(words[10], "vdd")


# startup_en: EN crosses half the supply 50 ps into each 100 ps edge.
EN_RISE1 = 2.00005
EN_FALL = 4.00005
EN_RISE2 = 4.20005
RUN_END = 6.0
REF_EN = "pwl(0 0 1u 0.7 6u 0.7)"
# Held at VDD while off, then 200 ns (first) and 100 ns (second) ramps
# from 1.2 V onto VOCMREF, inside 10 mV from 49/50 of each ramp.
WAKING = ("pwl(0 0 1u 1.2 2u 1.2 2.2u 0.7 4u 0.7 4.05u 1.2 4.2u 1.2 4.3u 0.7 6u 0.7)")
IN1 = 2.0 + 0.2 * 49 / 50
IN2 = 4.2 + 0.1 * 49 / 50
GRID = 0.002   # us, the deck's largest time step


class Entering(unittest.TestCase):
    def assertEntered(self, got, name, expected, out):
        # The first sample inside for good lies at the entry or up to one step after it.
        self.assertIn(name, got, out[-800:])
        self.assertGreaterEqual(got[name], expected - 1e-6, out[-800:])
        self.assertLessEqual(got[name], expected + GRID, out[-800:])


class WakeUp(Entering):
    def test_two_wake_ups(self):
        got, out = run(STARTUP_EN, WAKING, REF_EN)
        self.assertEntered(got, "wake1_us", IN1 - EN_RISE1, out)
        self.assertEntered(got, "wake2_us", IN2 - EN_RISE2, out)
        self.assertAlmostEqual(got["vocm_err_end_mv"], 0.0, delta=1e-6)

    def test_en_crossings(self):
        _, out = run(STARTUP_EN, WAKING, REF_EN)
        match = re.search(rf"EN crosses half the supply at t_us ({NUMBER}), ({NUMBER}) and ({NUMBER})", out)
        self.assertIsNotNone(match, out[-800:])
        for found, expected in zip(match.groups(), (EN_RISE1, EN_FALL, EN_RISE2)):
            self.assertAlmostEqual(float(found), expected, delta=1e-6)

    def test_excursion_while_on_counts(self):
        # Inside from 2.196 us, then 20 mV low from 3.0 to 3.21 us: back
        # inside at 3.205 us.
        vocm = ("pwl(0 0 1u 1.2 2u 1.2 2.2u 0.7 3u 0.7 3.01u 0.68 3.2u 0.68 3.21u 0.7 4u 0.7 "
                "4.05u 1.2 4.2u 1.2 4.3u 0.7 6u 0.7)")
        got, out = run(STARTUP_EN, vocm, REF_EN)
        self.assertEntered(got, "wake1_us", 3.205 - EN_RISE1, out)
        self.assertEntered(got, "wake2_us", IN2 - EN_RISE2, out)

    def test_outside_as_en_falls_gives_time_on(self):
        # Still 0.6 V low when EN falls: the 2 us that EN was high.
        vocm = "pwl(0 0 1u 1.2 2u 1.2 2.2u 0.1 4u 0.1 4.05u 1.2 4.2u 1.2 4.3u 0.7 6u 0.7)"
        got, out = run(STARTUP_EN, vocm, REF_EN)
        self.assertAlmostEqual(got["wake1_us"], EN_FALL - EN_RISE1, delta=1e-6, msg=out[-800:])
        self.assertEntered(got, "wake2_us", IN2 - EN_RISE2, out)

    def test_run_ending_outside_gives_time_on(self):
        # Latched low after the second rise: the run's 1.8 us after it.
        vocm = "pwl(0 0 1u 1.2 2u 1.2 2.2u 0.7 4u 0.7 4.05u 1.2 4.2u 1.2 4.3u 0.1 6u 0.1)"
        got, out = run(STARTUP_EN, vocm, REF_EN)
        self.assertEntered(got, "wake1_us", IN1 - EN_RISE1, out)
        self.assertAlmostEqual(got["wake2_us"], RUN_END - EN_RISE2, delta=1e-6, msg=out[-800:])
        self.assertAlmostEqual(got["vocm_err_end_mv"], -600.0, delta=0.01)

    def test_latched_high_fails_both(self):
        got, out = run(STARTUP_EN, "pwl(0 0 1u 1.2 6u 1.2)", REF_EN)
        self.assertAlmostEqual(got["wake1_us"], EN_FALL - EN_RISE1, delta=1e-6, msg=out[-800:])
        self.assertAlmostEqual(got["wake2_us"], RUN_END - EN_RISE2, delta=1e-6)
        self.assertAlmostEqual(got["vocm_err_end_mv"], 500.0, delta=0.01)

    def test_always_inside(self):
        got, out = run(STARTUP_EN, REF_EN, REF_EN)
        self.assertEqual(got["wake1_us"], 0.0, msg=out[-800:])
        self.assertEqual(got["wake2_us"], 0.0)

    def test_missing_node_prints_no_figure(self):
        got, out = run(STARTUP_EN, None, REF_EN)
        for name in ("wake1_us", "wake2_us", "off_current_ua", "vocm_err_end_mv"):
            self.assertNotIn(name, got, out[-800:])
        self.assertRegex(out, r"(?i)error")


class EnableTiming(Entering):
    def test_off_current_is_the_mixer_alone(self):
        # 0.1 uA only where the window lies after the ramp with EN low and
        # VDD does not feed IREF (20 uA more).
        got, out = run(STARTUP_EN, WAKING, REF_EN)
        self.assertAlmostEqual(got["off_current_ua"], LEAK_UA, delta=1e-4, msg=out[-800:])

    def test_later_edges_move_the_figures(self):
        # Every edge 0.5 us later, through the deck's parameters alone.
        vocm = "pwl(0 0 1u 1.2 2.5u 1.2 2.7u 0.7 4.5u 0.7 4.55u 1.2 4.7u 1.2 4.8u 0.7 6u 0.7)"
        got, out = run(STARTUP_EN, vocm, REF_EN, params={"ten1": "2.5u", "toff": "4.5u", "ten2": "4.7u"})
        self.assertEntered(got, "wake1_us", IN1 - EN_RISE1, out)
        self.assertEntered(got, "wake2_us", IN2 - EN_RISE2, out)
        self.assertAlmostEqual(got["off_current_ua"], LEAK_UA, delta=1e-4)

    def test_en_never_rising_prints_no_figure(self):
        got, out = run(STARTUP_EN, WAKING, REF_EN, replace={"VEN": "VEN en 0 dc 0"})
        for name in ("wake1_us", "wake2_us", "off_current_ua"):
            self.assertNotIn(name, got, out[-800:])
        self.assertIn("error: EN does not rise, fall and rise again", out)

    def test_en_rising_once_prints_no_figure(self):
        got, out = run(STARTUP_EN, WAKING, REF_EN, replace={"VEN": "VEN en 0 pwl(0 0 2u 0 2.0001u {vdd})"})
        for name in ("wake1_us", "wake2_us", "off_current_ua"):
            self.assertNotIn(name, got, out[-800:])
        self.assertIn("error: EN does not rise, fall and rise again", out)

    def test_en_rising_in_the_ramp_gives_no_off_current(self):
        got, out = run(STARTUP_EN, WAKING, REF_EN, params={"ten1": "0.95u"})
        self.assertNotIn("off_current_ua", got, out[-800:])
        self.assertIn("error: EN rises less than 101 ns after the ramp ends", out)

    def test_deck_edges(self):
        # EN low from 0 through the ramp, then three 100 ps edges.
        words = deck_line(STARTUP_EN, "VEN")
        self.assertEqual(words[:3], ["VEN", "en", "0"])
        self.assertEqual(" ".join(words[3:]), "pwl(0 0 {ten1} 0 {ten1 + tedge} {vdd} {toff} {vdd} "
                         "{toff + tedge} 0 {ten2} 0 {ten2 + tedge} {vdd})")
        params = dict(re.findall(r"(\w+)=(\S+)", " ".join(deck_line(STARTUP_EN, ".param"))))
        self.assertEqual({k: params[k] for k in ("tramp", "ten1", "toff", "ten2", "tedge", "tstop")},
                         {"tramp": "1u", "ten1": "2u", "toff": "4u", "ten2": "4.2u", "tedge": "100p", "tstop": "6u"})

    def test_reference_on_its_own_supply(self):
        self.assertEqual(deck_line(STARTUP_EN, "IREF")[1], "vddr")
        self.assertEqual(deck_line(STARTUP_EN, "VDDR")[3], deck_line(STARTUP_EN, "VDD")[3])
        self.assertEqual(deck_line(STARTUP_EN, "xdut")[10], "en")

    def test_control_reads_the_deck_parameters(self):
        params = dict(re.findall(r"(\w+)=(\S+)", " ".join(deck_line(STARTUP_EN, ".param"))))
        control = dict(re.findall(r"(\w+)=(\S+)", " ".join(deck_line(STARTUP_EN, ".csparam"))))
        for name, value in control.items():
            self.assertEqual(params.get(name), value, name)


class FaultPatch(unittest.TestCase):
    """The fault that the start-up row must catch still applies to the cell and its drawing."""

    patch_file = os.path.join(ROOT, "tests", "faults", "cmfb_inputs_swapped.patch")

    def test_says_it_is_a_test_bug(self):
        with open(self.patch_file) as handle:
            self.assertTrue(handle.readline().startswith("Deliberate test bug"))

    def test_swaps_the_pair_inputs(self):
        with tempfile.TemporaryDirectory() as folder:
            for part in ("cells/cmfb.spice", "layout/cmfb.py"):
                os.makedirs(os.path.join(folder, os.path.dirname(part)), exist_ok=True)
                shutil.copy(os.path.join(ROOT, part), os.path.join(folder, part))
            with open(self.patch_file) as handle:
                proc = subprocess.run(["patch", "-p1"], cwd=folder, stdin=handle,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            self.assertEqual(proc.returncode, 0, proc.stdout)
            with open(os.path.join(folder, "cells", "cmfb.spice")) as handle:
                pair = [line.split()[:4] for line in handle if re.match(r"XM[12]\s", line)]
            with open(os.path.join(folder, "layout", "cmfb.py")) as handle:
                gates = [line.strip() for line in handle if line.startswith("PAIR_GATE =")]
        self.assertEqual(pair, [["XM1", "NA", "VOCMREF", "NT"], ["XM2", "NB", "VOCM", "NT"]])
        self.assertEqual(gates, ['PAIR_GATE = {"A": "VOCMREF", "B": "VOCM"}'])

if __name__ == "__main__":
    unittest.main()

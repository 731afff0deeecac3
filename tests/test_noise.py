"""Tests of the noise bench's report: every share printed with its thermal
and flicker parts."""
import math
import unittest

import numpy as np

from fagim import frozen, noise, noise_design


class Shares(unittest.TestCase):
    def factor(self, by_block):
        p = np.where(np.cos(frozen.phases(4096)) >= 0, 1.0, -1.0)
        src = frozen.source_noise(np.zeros(4096), [p] * noise_design.KMAX, [p] * noise_design.KMAX, np.zeros(4096), noise_design.KMAX)
        return frozen.noise_factor(by_block, [src], extra={"ccs": (0.0, -1e-4)}, t_sim=frozen.T0, signed={"ccs"})

    def test_bleed_printed_with_its_parts_where_there_are_bleeders(self):
        ref = 2 * (2 / math.pi) ** 2
        zeros = [0.0] * noise_design.KMAX
        by_block = {"gm": [frozen.SourceNoise(0.0, [2.0 * ref] + zeros[1:], zeros, 0.0)],
                    "bleed": [frozen.SourceNoise(0.0, [0.25 * ref] + zeros[1:], [0.25 * ref] + zeros[1:],
                                                 0.0625 * ref)],
                    "load": [frozen.SourceNoise(4.0 * ref, zeros, zeros, 3.0 * ref)]}
        lines = noise.share_lines(self.factor(by_block))
        figures = dict(line.split(" = ") for line in lines)
        self.assertEqual(figures["share_bleed"], "0.5625")
        self.assertEqual(figures["share_bleed_thermal"], "0.5000")
        self.assertEqual(figures["share_bleed_flicker"], "0.0625")
        self.assertEqual(figures["share_load_thermal"], "4.0000")
        self.assertEqual(figures["share_load_flicker"], "3.0000")
        self.assertEqual(figures["share_ccs_flicker"], "-0.0001")
        # in SHARE_ORDER: after core_other, before source_harmonics; each share with its parts after it
        names = [line.split(" = ")[0] for line in lines]
        self.assertEqual(names[names.index("share_core_other"):names.index("share_source_harmonics")],
                         ["share_core_other", "share_core_other_thermal", "share_core_other_flicker",
                          "share_bleed", "share_bleed_thermal", "share_bleed_flicker"])
        for name in [n for n in names if not n.endswith(("_thermal", "_flicker"))]:
            self.assertAlmostEqual(float(figures[name]), float(figures[name + "_thermal"]) +
                                   float(figures[name + "_flicker"]), delta=2e-4, msg=name)

    def test_no_bleed_line_without_bleeders(self):
        ref = 2 * (2 / math.pi) ** 2
        zeros = [0.0] * noise_design.KMAX
        lines = noise.share_lines(self.factor({"load": [frozen.SourceNoise(ref, zeros, zeros, 0.0)]}))
        names = [line.split(" = ")[0] for line in lines]
        self.assertFalse([n for n in names if "bleed" in n])
        # every other block of SHARE_ORDER is printed, with its parts
        for block in [b for b in noise_design.SHARE_ORDER if b != "bleed"]:
            for suffix in ("", "_thermal", "_flicker"):
                self.assertIn(f"share_{block}{suffix}", names)


if __name__ == "__main__":
    unittest.main()

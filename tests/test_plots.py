"""Known-answer tests of the readers of doc/plots.py: a command bench's
figures and the model's records, and their refusal of what they cannot read."""
import importlib.util
import os
import subprocess
import sys
import types
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "plots.py")
CASES = os.path.join(ROOT, "tests", "cases", "plots")


def load():
    spec = importlib.util.spec_from_file_location("fagim_doc_plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load()


def case(name):
    return os.path.join(CASES, name)


class CommandLog(unittest.TestCase):
    def test_known_figures(self):
        # Remarks, op: lines and a repeated equal figure are passed over.
        figures = plots.read_figures(case("command.log.txt"))
        self.assertEqual(figures, {"nf_dsb_db": 11.25, "share_gm": 2.5, "share_load": 7.0,
                                   "share_ccs": -0.002, "lo_amp_v": 0.4})
        self.assertEqual([n for n in figures if n.startswith("share_")], ["share_gm", "share_load", "share_ccs"])
        self.assertEqual(plots.need(figures, "share_ccs"), -0.002)

    def test_noise_shares_without_their_parts(self):
        # the noise bench prints each share's thermal and flicker parts beside it
        log = plots.read_figures(case("noise_parts.log.txt"))
        inputs = types.SimpleNamespace(log=lambda bench, corner: log)
        data = plots.gather_noise_shares(inputs, None)
        self.assertEqual(data, {"shares": {"gm": 2.5, "load": 7.0, "ccs": -0.002}, "nf_db": 11.25})

    def test_absent_figure_names_the_file(self):
        figures = plots.read_figures(case("command.log.txt"))
        with self.assertRaisesRegex(plots.PlotError, r"command\.log\.txt: no figure gain_db"):
            plots.need(figures, "gain_db")

    def test_missing_file(self):
        with self.assertRaisesRegex(plots.PlotError, "cannot read the command log .*absent"):
            plots.read_figures(case("absent.log.txt"))

    def test_garbled_value(self):
        with self.assertRaisesRegex(plots.PlotError, r"garbled\.log\.txt:2: .*'38\.x1' is not a number"):
            plots.read_figures(case("garbled.log.txt"))

    def test_figure_given_twice(self):
        with self.assertRaisesRegex(plots.PlotError, r"twice\.log\.txt:2: gain_db is given twice"):
            plots.read_figures(case("twice.log.txt"))

    def test_failed_bench(self):
        with self.assertRaisesRegex(plots.PlotError, r"failed\.log\.txt:2: the bench reports"):
            plots.read_figures(case("failed.log.txt"))

    def test_log_without_figures(self):
        with self.assertRaisesRegex(plots.PlotError, "no line 'name = value'"):
            plots.read_figures(case("remarks.log.txt"))


class Records(unittest.TestCase):
    def setUp(self):
        self.records = plots.read_records(case("records.txt"))

    def test_known_lines(self):
        # Comments, the mismatch summary, the row and the closing line are passed over.
        self.assertEqual(set(self.records), {("model_records", "tt", "lo_emf=0.2"),
                                             ("model_records", "tt", "lo_emf=0.3"),
                                             ("model_records", "ss_hot", "lo_emf=0.3"),
                                             ("model_records", "tt", None)})
        self.assertEqual(self.records["model_records", "tt", "lo_emf=0.2"],
                         {"lo_emf_v": 0.2, "gain_db": 10.5, "iip3_dbm": -7.25})
        self.assertEqual(self.records["model_records", "tt", None], {"gain_db": 12.5, "iip3_dbm": -5.5})
        line = self.records["model_records", "tt", "lo_emf=0.3"]
        self.assertEqual(line["gain_2400_db"], 12.0)
        self.assertTrue(line.source.endswith("records.txt:5"))

    def test_none_is_not_a_number(self):
        line = self.records["model_records", "tt", "lo_emf=0.3"]
        self.assertIsNone(line["p1db_within_fit"])
        with self.assertRaisesRegex(plots.PlotError, "p1db_within_fit is none, not a number"):
            plots.need(line, "p1db_within_fit")

    def test_cut_line_says_so(self):
        line = self.records["model_records", "ss_hot", "lo_emf=0.3"]
        self.assertEqual(line, {"gain_db": 11.0, "iip3_dbm": -6.0})
        self.assertEqual(line.cut, 3)
        with self.assertRaisesRegex(plots.PlotError, "no figure gain_2400_db; .*3 more were left off"):
            plots.need(line, "gain_2400_db")

    def test_lo_drive(self):
        key = ("model_records", "tt", "lo_emf=0.2")
        self.assertEqual(plots.lo_drive(key, self.records[key]), 0.2)
        key = ("model_records", "ss_hot", "lo_emf=0.3")
        self.assertEqual(plots.lo_drive(key, self.records[key]), 0.3)
        with self.assertRaisesRegex(plots.PlotError, "run at lo_emf=0.3 V but lo_emf_v = 0.2"):
            plots.lo_drive(("model_records", "tt", "lo_emf=300m"), self.records[("model_records", "tt", "lo_emf=0.2")])
        key = ("model_records", "tt", None)
        with self.assertRaisesRegex(plots.PlotError, "no lo_emf"):
            plots.lo_drive(key, self.records[key])

    def test_missing_file(self):
        with self.assertRaisesRegex(plots.PlotError, "cannot read the records file .*absent"):
            plots.read_records(case("absent.txt"))

    def test_garbled_line(self):
        with self.assertRaisesRegex(plots.PlotError, r"records_garbled\.txt:3: cannot read 'gain_db=12\.1; "):
            plots.read_records(case("records_garbled.txt"))

    def test_failed_run_is_kept_as_failed(self):
        records = plots.read_records(case("records_failed.txt"))
        run = records["model_records", "ss_cold", "lo_emf=0.4"]
        self.assertIsInstance(run, plots.Failed)
        self.assertTrue(run.reason.startswith("the command exited with status 1"))

    def test_failed_run_left_out_and_named(self):
        inputs = plots.Inputs([], case("records_one_failed.txt"))
        data = plots.gather_gain_lo_drive(inputs, None)
        self.assertEqual(data["ss_cold"], [(0.3, 14.3, -7.1)])
        self.assertEqual(data["tt"], [(0.2, 10.5, -7.25), (0.3, 12.1, -5.2)])
        self.assertEqual(data[None], ["ss_cold at 0.2 V"])

    def test_failed_nominal_run_fails_its_plots(self):
        inputs = plots.Inputs([], case("records_nominal_failed.txt"))
        with self.assertRaisesRegex(plots.PlotError, r"records_nominal_failed\.txt:3: the model_records run at "
                                    r"ss_cold with lo_emf=0\.3 failed: the command of bench"):
            plots.gather_rf_sweep(inputs, None)

    def test_run_given_twice(self):
        with self.assertRaisesRegex(plots.PlotError, r"records_twice\.txt:2: model_records tt lo_emf=0\.3 is given twice"):
            plots.read_records(case("records_twice.txt"))


class Import(unittest.TestCase):
    def test_readers_need_no_matplotlib(self):
        code = ("import importlib.util, sys\n"
                f"spec = importlib.util.spec_from_file_location('p', {SCRIPT!r})\n"
                "module = importlib.util.module_from_spec(spec)\n"
                "spec.loader.exec_module(module)\n"
                "sys.exit(1 if 'matplotlib' in sys.modules else 0)\n")
        self.assertEqual(subprocess.run([sys.executable, "-c", code], cwd=ROOT).returncode, 0)


if __name__ == "__main__":
    unittest.main()

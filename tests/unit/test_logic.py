import importlib.util
import json
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench", "benches/logic/run.py")
flow = load("flow_bench", "benches/flow/run.py")


class Windows(unittest.TestCase):
    def test_model_lines(self):
        text = "tt PPPPPPPP\n\nss_cold ..PPPPP.\n"
        windows = logic.parse_windows(text)
        self.assertEqual([corner for corner, _ in windows], ["tt", "ss_cold"])
        self.assertEqual(windows[1][1], (False, False, True, True, True, True, True, False))

    def test_garbled_lines(self):
        for text in ("", "tt PPPPPPP\n", "tt PPPPPPPPP\n", "tt PPPXPPPP\n", "tt PPPP PPPP\n", "PPPPPPPP\n"):
            with self.assertRaises(ValueError, msg=repr(text)):
                logic.parse_windows(text)

    def test_window_and_map(self):
        # codes 2 to 4 pass: cut-off positions 2 (code 2 with EARLY) to 5 (code 4 without)
        window = logic.window_from_map(logic.parse_map("..PPP..."))
        self.assertEqual(window, (False, False, True, True, True, True, False, False, False))
        self.assertEqual(logic.format_map(logic.passing_from_window(window)), "..PPP...")

    def test_one_position_passes_no_code(self):
        window = tuple(position == 4 for position in range(9))
        self.assertEqual(logic.format_map(logic.passing_from_window(window)), "........")

    def test_map_that_no_window_gives(self):
        with self.assertRaises(ValueError):
            logic.window_from_map(logic.parse_map("P.P....."))


    def test_missing_model_script(self):
        saved = logic.WINDOWS_SCRIPT
        logic.WINDOWS_SCRIPT = ROOT / "model" / "no_such_windows.py"
        try:
            with self.assertRaises(SystemExit):
                logic.model_windows(None)
        finally:
            logic.WINDOWS_SCRIPT = saved

    def test_corner_missing_from_model(self):
        corners = logic.corner_names()
        text = "".join(f"{corner} PPPPPPPP\n" for corner in corners[1:])
        with self.assertRaises(ValueError):
            logic.cases(text)
        self.assertEqual(len(logic.cases(text + f"{corners[0]} ..PPP...\n")), len(corners) + 11)


class Expected(unittest.TestCase):
    def check(self, text, code, fail, clipped):
        _, got_code, got_fail, got_clipped = logic.expected(logic.window_from_map(logic.parse_map(text)))
        self.assertEqual((got_code, got_fail, got_clipped), (code, fail, clipped), text)

    def test_review_cases(self):
        self.check(".....PPP", 6, False, True)
        self.check("PPP.....", 1, False, True)
        self.check("..PPP...", 3, False, False)
        self.check("........", 4, True, False)

    def test_even_run_takes_upper_middle(self):
        self.check(".PPPP...", 3, False, False)
        self.check("......PP", 7, False, True)

    def test_longest_run_in_both_orders(self):
        self.check("PP..PPP.", 5, False, False)
        self.check("PPP..PP.", 1, False, True)


class BenchOutput(unittest.TestCase):
    LOG = "case a window 000000000\ncases = 2\nfailures = 3\nunknown_outputs = 1\n"

    def test_counts(self):
        self.assertEqual(logic.figures(self.LOG, 2), (3, 1))

    def test_missing_or_short(self):
        with self.assertRaises(ValueError):
            logic.figures(self.LOG, 3)
        with self.assertRaises(ValueError):
            logic.figures(self.LOG.replace("failures = 3\n", ""), 2)
        with self.assertRaises(ValueError):
            logic.figures(self.LOG + "failures = 0\n", 2)


class FlowReports(unittest.TestCase):
    UNITS = " time 1ns\n capacitance 1pF\n"

    def report(self, slow, fast):
        return self.UNITS + f"setup_slack slow {slow}\nsetup_slack fast {fast}\n"

    def test_worst_corner_in_both_orders(self):
        self.assertEqual(flow.worst_slack(self.report(0.4, 1.3), "setup"), 0.4)
        self.assertEqual(flow.worst_slack(self.report(1.3, -0.2), "setup"), -0.2)

    def test_bad_reports(self):
        for text in (self.report(0.4, "INF"), self.report(0.4, "-"), self.UNITS + "setup_slack slow 0.4\n",
                     self.report(0.4, 1.3).replace("1ns", "1ps")):
            with self.assertRaises(SystemExit, msg=text):
                flow.worst_slack(text, "setup")

    def test_route_counts(self):
        with tempfile.TemporaryDirectory() as folder:
            metrics, report = Path(folder, "5_2_route.json"), Path(folder, "5_route_drc.rpt")
            metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 2,
                                           "detailedroute__antenna__violating__nets": 1}))
            report.write_text("violation type: Short\n  bbox\nviolation type: Metal1.a\n  bbox\n")
            self.assertEqual(flow.route_violations(metrics, report), 3)

            report.write_text("violation type: Short\n")
            with self.assertRaises(SystemExit):
                flow.route_violations(metrics, report)
            metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 1}))
            with self.assertRaises(SystemExit):
                flow.route_violations(metrics, report)
            report.unlink()
            with self.assertRaises(SystemExit):
                flow.route_violations(metrics, report)


if __name__ == "__main__":
    unittest.main()

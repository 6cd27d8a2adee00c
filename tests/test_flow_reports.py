# ------------------------------------------------------------------------------
# test_flow_reports.py  known answers for the flow report reader
# ------------------------------------------------------------------------------
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flow_reports"
BASE  = "ihp-sg13g2/imtick_control/base"

sys.path.insert(0, str(ROOT / "flow"))

import run_flow


class Reports(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = pathlib.Path(self.folder.name) / "flow"
        shutil.copytree(CASES, self.work)

    def tearDown(self):
        self.folder.cleanup()

    def fresh(self):
        self.tearDown()
        self.setUp()

    def path(self, kind, name):
        return self.work / kind / BASE / name

    def edit(self, kind, name, old, new):
        path = self.path(kind, name)
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def test_known_answer(self):
        self.assertEqual(run_flow.read_results(self.work), (49.4804, 0.171546, 2))

    def test_negative_slack_is_read(self):
        self.edit("logs", "6_report.json", "49.4804", "-0.25")
        self.edit("logs", "6_report.json", "0.171546", "-0.031")
        self.assertEqual(run_flow.read_results(self.work)[:2], (-0.25, -0.031))

    def test_missing_reports(self):
        for kind, name in [("logs", "6_report.json"), ("logs", "6_report.log"),
                           ("logs", "5_2_route.json"), ("reports", "5_route_drc.rpt")]:
            with self.subTest(name=name):
                self.fresh()
                self.path(kind, name).unlink()
                with self.assertRaises(OSError):
                    run_flow.read_results(self.work)

    def test_garbled_metrics(self):
        cases = [("6_report.json", "49.4804,", "49.4804"),
                 ("6_report.json", "49.4804", '"49.4804"'),
                 ("6_report.json", "0.171546", "NaN"),
                 ("6_report.json", '"finish__timing__hold__ws"', '"finish__timing__hold__tns_"'),
                 ("5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 2.5'),
                 ("5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc": 2')]
        for name, old, new in cases:
            with self.subTest(new=new):
                self.fresh()
                self.edit("logs", name, old, new)
                with self.assertRaises(ValueError):
                    run_flow.read_results(self.work)

    def test_counts_disagree(self):
        self.edit("logs", "5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
        with self.assertRaises(ValueError):
            run_flow.read_results(self.work)

    def test_corner_or_derate_missing(self):
        for old in ["read_liberty -corner fast", "read_liberty -corner slow",
                    "imtick timing derate: early 0.95 late 1.05"]:
            with self.subTest(old=old):
                self.fresh()
                self.edit("logs", "6_report.log", old, "")
                with self.assertRaises(ValueError):
                    run_flow.read_results(self.work)


if __name__ == "__main__":
    unittest.main()

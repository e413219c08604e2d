import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import ctrlflow

COMMAND = ROOT / "bin" / "ctrlflow"
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


class CtrlFlowTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    # SLACK

    def test_known_slacks(self):
        slow = ctrlflow.worst_slacks(case("ctrlflow_slow.log"))
        fast = ctrlflow.worst_slacks(case("ctrlflow_fast.log"))
        self.assertEqual(slow, {"setup": 58.3014, "hold": -0.0312})
        self.assertEqual(fast, {"setup": -1.25, "hold": 0.1455})

    # Setup is worse at one corner and hold at the other, and each corner takes both names in turn.
    def test_worse_corner_picked(self):
        first = ctrlflow.worst_slacks(case("ctrlflow_slow.log"))
        second = ctrlflow.worst_slacks(case("ctrlflow_fast.log"))
        for corners in ({"slow": first, "fast": second}, {"slow": second, "fast": first},
                        {"fast": first, "slow": second}, {"fast": second, "slow": first}):
            with self.subTest(order=list(corners)):
                self.assertEqual(ctrlflow.worst(corners), {"setup": -1.25, "hold": -0.0312})

    def test_positive_slacks(self):
        corners = {"slow": {"setup": 58.3, "hold": 0.6}, "fast": {"setup": 59.2, "hold": 0.15}}
        self.assertEqual(ctrlflow.worst(corners), {"setup": 58.3, "hold": 0.15})

    def test_no_corner_fails(self):
        with self.assertRaises(ctrlflow.BenchError):
            ctrlflow.worst({})

    # ANTENNAS AND SIZE

    def test_antennas_and_size(self):
        text = case("ctrlflow_slow.log")
        self.assertEqual(ctrlflow.antenna_violations(text), 2)
        self.assertEqual(ctrlflow.design_size(text), (69, 787.0))

    def test_antennas_missing(self):
        with self.assertRaises(ctrlflow.BenchError):
            ctrlflow.antenna_violations(case("ctrlflow_fast.log"))

    # ROUTING

    def test_route_count(self):
        self.assertEqual(ctrlflow.route_violations(case("ctrlflow_route.log")), 3)

    def test_drc_report(self):
        self.assertEqual(ctrlflow.drc_report_violations(case("ctrlflow_drc.rpt")), 3)
        self.assertEqual(ctrlflow.drc_report_violations(""), 0)

    def write_route(self, log=None, report=None):
        if log is not None:
            (self.folder / "5_2_route.log").write_text(log)
        if report is not None:
            (self.folder / "5_route_drc.rpt").write_text(report)

    def test_route_and_report_agree(self):
        self.write_route(case("ctrlflow_route.log"), case("ctrlflow_drc.rpt"))
        self.assertEqual(ctrlflow.routed_violations(self.folder, self.folder), 3)

    def test_route_and_report_disagree(self):
        report = "".join(case("ctrlflow_drc.rpt").splitlines(keepends=True)[3:])
        self.write_route(case("ctrlflow_route.log"), report)
        with self.assertRaises(ctrlflow.BenchError):
            ctrlflow.routed_violations(self.folder, self.folder)

    # MISSING AND GARBLED REPORTS

    def test_missing_report(self):
        for log, report in ((case("ctrlflow_route.log"), None), (None, case("ctrlflow_drc.rpt"))):
            with self.subTest(log=log is not None, report=report is not None):
                for path in self.folder.iterdir():
                    path.unlink()
                self.write_route(log, report)
                with self.assertRaises(ctrlflow.BenchError):
                    ctrlflow.routed_violations(self.folder, self.folder)

    def test_garbled_session(self):
        text = case("ctrlflow_garbled.log")
        for parser in (ctrlflow.worst_slacks, ctrlflow.antenna_violations, ctrlflow.design_size):
            with self.subTest(parser=parser.__name__):
                with self.assertRaises(ctrlflow.BenchError):
                    parser(text)

    def test_truncated_session(self):
        for text in ("worst slack max 58.3\n", "worst slack max 58.3\nworst slack min 0.1\nworst slack min 0.2\n",
                     "worst slack max 1.2e30\nworst slack min 0.1\n", ""):
            with self.subTest(text=text):
                with self.assertRaises(ctrlflow.BenchError):
                    ctrlflow.worst_slacks(text)

    def test_garbled_drc_report(self):
        with self.assertRaises(ctrlflow.BenchError):
            ctrlflow.drc_report_violations(case("ctrlflow_drc_garbled.rpt"))

    def test_route_log_without_count(self):
        text = "".join(line for line in case("ctrlflow_route.log").splitlines(keepends=True)
                       if "DRT-0199" not in line)
        with self.assertRaises(ctrlflow.BenchError):
            ctrlflow.route_violations(text)

    # COMMAND

    def test_command_prints_nothing_on_failure(self):
        environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
        result = subprocess.run([str(COMMAND), "--reuse"], capture_output=True, text=True,
                                cwd=ROOT, env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("FLOW_HOME", result.stderr)


if __name__ == "__main__":
    unittest.main()

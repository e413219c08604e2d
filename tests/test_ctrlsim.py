import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import ctrlsim

COMMAND = ROOT / "bin" / "ctrlsim"
CASES = ROOT / "tests" / "cases"


def log(name):
    return (CASES / name).read_text()


class LogTest(unittest.TestCase):
    # KNOWN LOGS
    def test_counts(self):
        self.assertEqual(ctrlsim.read_count(log("ctrl_tb_failing.log"), "failures", "checks"), (2, 6930))
        self.assertEqual(ctrlsim.read_count(log("ctrl_reset_gates.log"), "unknown_outputs", "samples"),
                         (2, 143))

    # BROKEN LOGS
    def test_broken_logs_fail(self):
        cases = (
            ("ctrl_tb_no_count.log", r"^no failures count$"),
            ("ctrl_tb_garbled.log", r"^garbled failures count: 'failures = 2x'$"),
            ("ctrl_tb_unfinished.log", r"^the bench stopped before its checks line$"),
        )
        for name, message in cases:
            with self.subTest(name):
                with self.assertRaisesRegex(ctrlsim.BenchError, message):
                    ctrlsim.read_count(log(name), "failures", "checks")

    def test_count_of_the_other_bench_is_missing(self):
        with self.assertRaisesRegex(ctrlsim.BenchError, "no unknown_outputs count"):
            ctrlsim.read_count(log("ctrl_tb_failing.log"), "unknown_outputs", "samples")


class CommandTest(unittest.TestCase):
    def test_failed_compile_prints_no_figure(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([str(COMMAND), folder, "--netlist", str(CASES / "ctrl_gates_garbled.v")],
                                    capture_output=True, text=True, cwd=ROOT, env=environment)
            self.assertEqual(result.returncode, 2)
            self.assertEqual(result.stdout, "")
            self.assertRegex(result.stderr, r"^ctrlsim: reset_gates1: iverilog exit code \d+")


if __name__ == "__main__":
    unittest.main()

import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

NAME = "konlad_logic_tb"
FAILING = """FAIL at 10.000 ns: ideal ramp: DOUT 12 for VIN = 0.209375 V, expected 11
FAIL at 20.000 ns: pulse: no EOC in cycle 13
konlad_logic_tb: 500 checks, 2 failures
"""


class Counting(unittest.TestCase):
    def test_fail_lines(self):
        result = logic.count(NAME, 1, FAILING, "")
        self.assertEqual(result.failures, 2)
        self.assertEqual(result.checks, 500)
        self.assertTrue(result.complete)

    def test_clean_run(self):
        result = logic.count(NAME, 0, "konlad_logic_tb: 500 checks, 0 failures\n", "")
        self.assertEqual(result.failures, 0)
        self.assertTrue(result.complete)

    def test_reset_summary(self):
        text = "konlad_sar_reset_tb: 97 resets, 127 conversions, 0 failures\n"
        self.assertEqual(logic.count("konlad_sar_reset_tb", 0, text, "").failures, 0)

    def test_missing_summary(self):
        result = logic.count(NAME, 0, "FAIL at 10.000 ns: pulse: no EOC in cycle 13\n", "")
        self.assertEqual(result.failures, 2)
        self.assertFalse(result.complete)

    def test_cut_off_summary(self):
        result = logic.count(NAME, 0, "konlad_logic_tb: 500 checks, 0 fail", "")
        self.assertGreaterEqual(result.failures, 1)
        self.assertFalse(result.complete)

    def test_garbled_line(self):
        text = "konlad_logic_tb: ramp ok?\nkonlad_logic_tb: 500 checks, 0 failures\n"
        self.assertEqual(logic.count(NAME, 0, text, "").failures, 1)

    def test_summary_of_another_bench(self):
        text = "konlad_sar_reset_tb: 97 resets, 127 conversions, 0 failures\n"
        self.assertGreaterEqual(logic.count(NAME, 0, text, "").failures, 1)

    def test_failures_counted_only_in_summary(self):
        self.assertEqual(logic.count(NAME, 1, "konlad_logic_tb: 500 checks, 3 failures\n", "").failures, 3)

    def test_stderr(self):
        text = "konlad_logic_tb: 500 checks, 0 failures\n"
        self.assertEqual(logic.count(NAME, 0, text, "VCD warning: nothing to dump\n").failures, 1)

    def test_exit_code_alone(self):
        text = "konlad_logic_tb: 500 checks, 0 failures\n"
        self.assertEqual(logic.count(NAME, 3, text, "").failures, 1)

    def test_no_checks(self):
        self.assertEqual(logic.count(NAME, 0, "konlad_logic_tb: 0 checks, 0 failures\n", "").failures, 1)


class NoRun(unittest.TestCase):
    def test_run_that_did_not_happen(self):
        result = logic.count(NAME, None, "", "")
        self.assertGreaterEqual(result.failures, 1)
        self.assertFalse(result.complete)

    def test_empty_output(self):
        result = logic.count(NAME, 0, "", "")
        self.assertGreaterEqual(result.failures, 1)
        self.assertFalse(result.complete)

    def test_missing_tool(self):
        with tempfile.TemporaryDirectory() as folder:
            code, stdout, stderr = logic.run(["/nonexistent/vvp"], Path(folder) / "vvp.log")
        self.assertIsNone(code)
        self.assertGreaterEqual(logic.count(NAME, code, stdout, stderr).failures, 1)

    @unittest.skipUnless(shutil.which("iverilog"), "no iverilog")
    def test_compile_error(self):
        with tempfile.TemporaryDirectory() as folder:
            result = logic.bench(NAME, ["no_such_source.sv"], Path(folder))
        self.assertGreaterEqual(result.failures, 1)
        self.assertFalse(result.complete)


if __name__ == "__main__":
    unittest.main()

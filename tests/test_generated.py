import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class GeneratedNetlist(unittest.TestCase):
    def test_string_netlist_is_current(self):
        printed = subprocess.run([sys.executable, "spice/konlad_string.py"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout
        self.assertEqual(printed, (ROOT / "spice" / "konlad_string.sp").read_text(),
                         "spice/konlad_string.sp is stale: python3 spice/konlad_string.py > spice/konlad_string.sp")


if __name__ == "__main__":
    unittest.main()

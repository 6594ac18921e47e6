"""The SAR logic through d_cosim, as the whole-converter decks run it (ngspice, no analog blocks)."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import adc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build" / "rtl" / "konlad_sar.vvp"
PERIOD = 1 / 650e3
OUTPUTS = (["az", "sample", "conv"] + [f"col{i}" for i in range(15, -1, -1)] + [f"row{i}" for i in range(3, -1, -1)]
           + [f"fine{i}" for i in range(3, -1, -1)] + [f"gain_sel{i}" for i in range(15, -1, -1)]
           + [f"offset_code{i}" for i in range(3, -1, -1)] + [f"dout{i}" for i in range(9, -1, -1)] + ["eoc"])
WATCHED = ["az", "sample", "conv", "eoc", "gain_sel8", "offset_code3", "row2", "row3"]


def deck():
    # COMP stays high, so every trial bit is kept and the code is 1023
    return "\n".join([
        "* konlad_sar through d_cosim",
        f"vclk clk 0 pulse(0 1.2 0 100p 100p {PERIOD / 2 - 100e-12:.12g} {PERIOD:.12g})",
        "vrst rst_n 0 pwl(0 0 200n 0 200.1n 1.2)",
        "vst stconv 0 pwl(0 0 739n 0 739.1n 1.2)",
        "vhigh high 0 1.2",
        "vlow low 0 0",
        "ain [clk rst_n stconv high high low low low high low low low] [dclk drst dst dcomp o3 o2 o1 o0 g3 g2 g1 g0] inb",
        ".model inb adc_bridge in_low=0.6 in_high=0.6",
        f"alogic [dclk drst dst dcomp o3 o2 o1 o0 g3 g2 g1 g0] [{' '.join(OUTPUTS)}] logic",
        '.model logic d_cosim simulation="ivlng" sim_args=["konlad_sar.vvp"]',
        ".control",
        "tran 10n 24u",
        f"eprint {' '.join(WATCHED)}",
        ".endc",
        ".end",
        "",
    ])


def edges(text):
    """(time, {name: level}) for every event row that eprint lists."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == len(WATCHED) + 1 and re.fullmatch(r"[-+0-9.e]+", fields[0]):
            rows.append((float(fields[0]), dict(zip(WATCHED, (field[0] for field in fields[1:])))))
    return rows


def level(rows, name, moment):
    value = None
    for time, levels in rows:
        if time > moment:
            break
        value = levels[name]
    return value


class Cosim(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not LOGIC.exists():
            raise AssertionError(f"{LOGIC} is not built: run make rtl")
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "logic.sp").write_text(deck())
            shutil.copyfile(LOGIC, Path(folder, LOGIC.name))
            done = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
        cls.rows = edges(done.stdout)
        if done.returncode or not cls.rows or adc.FAILURE.search(done.stdout + done.stderr):
            raise AssertionError(f"ngspice gave no events:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")

    def at(self, name, cycle, fraction):
        """Level in the given cycle of the first conversion, which starts at the first falling edge."""
        return level(self.rows, name, PERIOD / 2 + (cycle - 1 + fraction) * PERIOD)

    def test_idle_after_reset(self):
        for name, expected in (("az", "1"), ("sample", "1"), ("conv", "0"), ("eoc", "0")):
            self.assertEqual(level(self.rows, name, 500e-9), expected, name)

    def test_sequence(self):
        self.assertEqual(self.at("az", 2, 0.25), "1")
        self.assertEqual(self.at("az", 2, 0.75), "0")
        self.assertEqual(self.at("sample", 2, 0.75), "1")
        self.assertEqual(self.at("conv", 2, 0.75), "0")
        self.assertEqual(self.at("conv", 3, 0.25), "1")
        self.assertEqual(self.at("sample", 3, 0.25), "0")
        self.assertEqual(self.at("eoc", 12, 0.5), "0")
        self.assertEqual(self.at("eoc", 13, 0.5), "1")

    def test_trim_words_and_code_reach_the_outputs(self):
        self.assertEqual(self.at("gain_sel8", 3, 0.5), "1")
        self.assertEqual(self.at("offset_code3", 3, 0.5), "1")
        # The MSB trial (512) sits in row 2, and the final 1023 in row 3
        self.assertEqual(self.at("row2", 3, 0.5), "1")
        self.assertEqual(self.at("row3", 3, 0.5), "0")
        self.assertEqual(self.at("row3", 13, 0.5), "1")
        self.assertEqual(self.at("row2", 13, 0.5), "0")


if __name__ == "__main__":
    unittest.main()

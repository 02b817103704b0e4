import pathlib
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in ("check_models.sv", "dco_model.sv", "divider_model.sv", "tdc_model.sv")]


def parameter_files(folder):
    cold, hot = ["128"] * 10, ["128"] * 10
    cold[5], hot[5] = "122", "124"
    rows = [f"{2.0e9 + 1e6 * n:.1f} {2.2e9 + 1e6 * n:.1f}" for n in range(0, 1410, 10)]
    (folder / "dco.txt").write_text("temperatures -40 125\nweights_cold " + " ".join(cold) + "\nweights_hot "
                                    + " ".join(hot) + f"\npoints {len(rows)} 0 10\n" + "\n".join(rows) + "\n")
    (folder / "divider.txt").write_text("delay -40 125 0.9 1.2\n")
    inl = ["0"] * 40
    inl[30] = "1"
    (folder / "tdc.txt").write_text("temperatures -40 125\nrings 0.84 0.672 0.91 0.714\nsweep 27 12.5 20\n"
                                    "done 1.0 0.06 0.8 1\ninl 40\n" + " ".join(inl) + "\n")


class Models(unittest.TestCase):
    def run_checks(self, change=None):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            parameter_files(folder)
            if change:
                change(folder)
            program = folder / "check.vvp"
            built = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES),
                                    str(ROOT / "rtl" / "tdc_decode.sv")], capture_output=True, text=True)
            self.assertEqual(built.returncode, 0, built.stdout + built.stderr)
            ran = subprocess.run(["vvp", "-n", str(program), f"+dco={folder / 'dco.txt'}",
                                  f"+tdc={folder / 'tdc.txt'}", f"+divider={folder / 'divider.txt'}"],
                                 capture_output=True, text=True, timeout=120)
            return ran.returncode, ran.stdout + ran.stderr

    def test_known_answers(self):
        code, text = self.run_checks()
        self.assertNotIn("FAIL", text)
        self.assertIn("PASS check_models", text)

    def test_known_answers_in_verilator(self):
        # the bench runs the models in Verilator, whose scheduling differs from Icarus's
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            parameter_files(folder)
            built = subprocess.run(["verilator", "--binary", "--timing", "--timescale", "1ns/1fs", "--top-module",
                                    "check_models", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Mdir", str(folder / "obj"),
                                    "-o", "check", *map(str, SOURCES), str(ROOT / "rtl" / "tdc_decode.sv")],
                                   capture_output=True, text=True)
            self.assertEqual(built.returncode, 0, built.stdout[-2000:] + built.stderr[-2000:])
            ran = subprocess.run([str(folder / "obj" / "check"), f"+dco={folder / 'dco.txt'}",
                                  f"+tdc={folder / 'tdc.txt'}", f"+divider={folder / 'divider.txt'}"],
                                 capture_output=True, text=True, timeout=120)
        self.assertNotIn("FAIL", ran.stdout + ran.stderr)
        self.assertIn("PASS check_models", ran.stdout)

    def test_swapped_temperature_ends_are_caught(self):
        def swap(folder):
            path = folder / "tdc.txt"
            path.write_text(path.read_text().replace("rings 0.84 0.672 0.91 0.714", "rings 0.91 0.714 0.84 0.672"))
        code, text = self.run_checks(swap)
        self.assertIn("FAIL", text)

    def test_garbled_parameters_fail(self):
        def garble(folder):
            (folder / "dco.txt").write_text("temperatures -40 125\nweights_cold 128 128\n")
        code, text = self.run_checks(garble)
        self.assertNotIn("PASS", text)
        self.assertTrue(code != 0 or "FATAL" in text.upper())


SHIFT_BENCH = """`timescale 1ns/1fs
module shift_check;
  logic [1:0] div_m = 2'b00;
  real frequency = 3.2e9, phase = 0.0, marked = 0.0, temperature = -40.0, jitter_ns = 0.0;
  logic div;
  divider_model divider (.div_m, .frequency, .phase, .marked, .temperature, .jitter_ns, .div);
  initial begin
    @(posedge div) $display("EDGE %0.6f", $realtime);
    @(posedge div) $display("EDGE %0.6f", $realtime);
    $finish;
  end
endmodule
"""


class DividerShift(unittest.TestCase):
    def edges(self, shift):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            parameter_files(folder)
            (folder / "shift.sv").write_text(SHIFT_BENCH)
            program = folder / "shift.vvp"
            built = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(folder / "shift.sv"),
                                    str(ROOT / "model" / "divider_model.sv")], capture_output=True, text=True)
            self.assertEqual(built.returncode, 0, built.stdout + built.stderr)
            ran = subprocess.run(["vvp", "-n", str(program), f"+divider={folder / 'divider.txt'}",
                                  f"+div_phase={shift}"], capture_output=True, text=True, timeout=60)
            return ran.returncode, [float(line.split()[1]) for line in ran.stdout.splitlines()
                                    if line.startswith("EDGE")], ran.stdout + ran.stderr

    def test_a_shift_within_the_modulus(self):
        # modulus 24 at 3.2 GHz, 0.9 ns late: terminal counts at 24 - 6 = 18 and 42 cycles
        _, edges, text = self.edges(6.0)
        self.assertEqual(len(edges), 2, text)
        self.assertAlmostEqual(edges[0], 18 / 3.2 + 0.9, places=5)
        self.assertAlmostEqual(edges[1], 42 / 3.2 + 0.9, places=5)

    def test_a_negative_shift_delays(self):
        # -6 cycles: terminal counts at 24 + 6 = 30 and 54 cycles
        _, edges, text = self.edges(-6.0)
        self.assertEqual(len(edges), 2, text)
        self.assertAlmostEqual(edges[0], 30 / 3.2 + 0.9, places=5)
        self.assertAlmostEqual(edges[1], 54 / 3.2 + 0.9, places=5)

    def test_a_shift_past_the_first_count_fails(self):
        # 30 cycles against the modulus of 24 in use at the start would drop a count, and a
        # change to 32 later would then come 8 cycles off: the step response asks for -2 instead
        for shift in (30.0, 24.0, -32.5):
            code, edges, text = self.edges(shift)
            self.assertEqual(edges, [], text)
            self.assertIn("div_phase", text)


if __name__ == "__main__":
    unittest.main()

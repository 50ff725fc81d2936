import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import design_point  # noqa: E402
import gmid  # noqa: E402


class GmOverId(unittest.TestCase):
    def test_exponential_current(self):
        # weak inversion with n = 1.5 at 300 K gives gm/ID = 1 / (n kT/q) everywhere
        slope = 1 / (1.5 * 0.025852)
        vgs = [0.01 * k for k in range(30)]
        current = [1e-9 * math.exp(slope * v) for v in vgs]
        for _, _, gm_id in gmid.gm_over_id(vgs, current):
            self.assertAlmostEqual(gm_id, slope, delta=0.01 * slope)

    def test_square_law(self):
        # ID = k (Vgs - 0.5)^2 gives gm/ID = 2 / (Vgs - 0.5)
        vgs = [0.7 + 0.001 * k for k in range(200)]
        current = [1e-4 * (v - 0.5) ** 2 for v in vgs]
        rows = gmid.gm_over_id(vgs, current)
        self.assertAlmostEqual(rows[100][2], 2 / (vgs[100] - 0.5), delta=0.01)

    def test_falling_current_has_negative_slope(self):
        rows = gmid.gm_over_id([0.0, 0.1, 0.2], [3e-6, 2e-6, 1e-6])
        self.assertLess(rows[1][2], 0)

    def test_rejects_bad_input(self):
        with self.assertRaises(ValueError):
            gmid.gm_over_id([0.0, 0.1], [1e-9, 2e-9])
        with self.assertRaises(ValueError):
            gmid.gm_over_id([0.0, 0.1, 0.2], [1e-9, 0.0, 2e-9])
        with self.assertRaises(ValueError):
            gmid.gm_over_id([0.0, 0.1, 0.2], [1e-9, 2e-9])


class Threshold(unittest.TestCase):
    def test_constant_current_crossing(self):
        vgs = [0.01 * k for k in range(100)]
        current = [1e-9 * math.exp(20 * v) for v in vgs]
        # 1e-9 exp(20 v) = 1e-7 at v = ln(100) / 20
        self.assertAlmostEqual(gmid.threshold(vgs, current, 1e-7), math.log(100) / 20, places=4)

    def test_never_reached(self):
        with self.assertRaises(ValueError):
            gmid.threshold([0.0, 0.1, 0.2], [1e-9, 2e-9, 3e-9], 1e-6)


class Columns(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_pairs(self):
        path = self.write("0 1 0 2\n1 3 1 4\n")
        self.assertEqual(gmid.read_columns(path, 2), [[0.0, 1.0, 2.0], [1.0, 3.0, 4.0]])

    def test_garbled(self):
        with self.assertRaises(ValueError):
            gmid.read_columns(self.write("0 1 0\n"), 2)
        with self.assertRaises(ValueError):
            gmid.read_columns(self.write("0 x 0 2\n"), 2)
        with self.assertRaises(ValueError):
            gmid.read_columns(self.write("\n"), 1)

    def test_missing(self):
        with self.assertRaises(OSError):
            gmid.read_columns("/nonexistent/vs_t.dat", 1)


class Units(unittest.TestCase):
    def test_stack_ratio_and_area(self):
        unit = gmid.Unit("nfet_01v8_lvt", 4, 19, 5, 4)
        self.assertAlmostEqual(unit.ratio, 16 / 95)
        self.assertEqual(unit.area, 1520)

    def test_stack_lines(self):
        lines = gmid.stack("M1", gmid.Unit("nfet_01v8", 6, 6, 3, 2), "d", "g", "s", "b")
        self.assertEqual(len(lines), 6)
        self.assertTrue(lines[0].startswith("XM1_0_0 M1_0_1 g s b "))
        self.assertTrue(lines[2].startswith("XM1_0_2 d g M1_0_2 b "))
        self.assertNotIn(" m=", " ".join(lines))


class Nonlinearity(unittest.TestCase):
    def test_parabola(self):
        # bow of 1 mV at 35 C on a -1 mV/C line is 1 C
        temps = list(range(0, 71))
        vs = [0.8 - 1e-3 * t + 1e-3 * (1 - ((t - 35) / 35) ** 2) for t in temps]
        self.assertAlmostEqual(design_point.endpoint_nonlinearity(temps, vs), 1.0, places=6)

    def test_straight_line(self):
        temps = [0, 35, 70]
        self.assertAlmostEqual(design_point.endpoint_nonlinearity(temps, [0.9, 0.865, 0.83]), 0)

    def test_sign_of_slope_does_not_matter(self):
        temps = [0, 35, 70]
        up = design_point.endpoint_nonlinearity(temps, [0.0, 0.036, 0.07])
        down = design_point.endpoint_nonlinearity(temps, [0.07, 0.034, 0.0])
        self.assertAlmostEqual(up, down)
        self.assertAlmostEqual(up, 1.0)

    def test_rejects_flat_or_short(self):
        with self.assertRaises(ValueError):
            design_point.endpoint_nonlinearity([0, 35, 70], [0.8, 0.81, 0.8])
        with self.assertRaises(ValueError):
            design_point.endpoint_nonlinearity([0, 70], [0.8, 0.74])


class Budget(unittest.TestCase):
    def summary(self, **change):
        row = dict(m1="nfet_01v8_lvt_4x19_s5p4", m2="nfet_01v8_6x6_s12p4",
                   mirror="pfet_01v8_8x16_s3p6", m1_area="1600", m2_area="1600",
                   mirror_area="2500", dvs_dvt1="2", dvs_dvt2="3", dvs_dvt4="-2")
        row.update(change)
        return row

    def test_sigma_parts(self):
        parts = design_point.sigma_parts(self.summary())
        self.assertAlmostEqual(parts["thresholds"], math.hypot(2 * 5.456 / 40, 3 * 3.356 / 40))
        self.assertAlmostEqual(parts["mirror"], 2 * math.sqrt(2) * 5.856 / 50)
        self.assertAlmostEqual(parts["total"], math.sqrt(
            parts["thresholds"] ** 2 + parts["mirror"] ** 2 + 0.5 ** 2 + 0.3 ** 2 + 0.2 ** 2))

    def test_mirror_sign_ignored(self):
        plus = design_point.sigma_parts(self.summary(dvs_dvt4="2"))
        minus = design_point.sigma_parts(self.summary(dvs_dvt4="-2"))
        self.assertEqual(plus["mirror"], minus["mirror"])

    def test_unknown_device(self):
        with self.assertRaises(ValueError):
            design_point.sigma_parts(self.summary(m1="nfet_05v0_4x19_s5p4"))

    def test_closure(self):
        # 8.525 C half range less 2 C corner, 3 x 1.3 x 1 C and 0.3 C
        self.assertAlmostEqual(design_point.closure(2.0, 1.0), 8.525 - 6.2)
        self.assertAlmostEqual(design_point.closure(-2.0, 1.0), design_point.closure(2.0, 1.0))


class Tables(unittest.TestCase):
    def test_missing_table(self):
        with self.assertRaises(FileNotFoundError):
            design_point.read_table("/nonexistent/cell_vs.csv", ("vs",))

    def test_missing_column(self):
        with tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False) as handle:
            handle.write("candidate,temp\no,0\n")
        self.addCleanup(os.unlink, handle.name)
        with self.assertRaises(ValueError):
            design_point.read_table(handle.name, ("candidate", "vs"))

    def test_main_fails_without_tables(self):
        self.assertEqual(design_point.main(["--tables", "/nonexistent"]), 2)


if __name__ == "__main__":
    unittest.main()


class EffectiveParameter(unittest.TestCase):
    cards = [("nlowvt_model.1", dict(lmin="5e-7", lmax="2e-6", wmin="1e-6", wmax="1e-5",
                                     ute="-1.5", lute="5e-7", wute="-7e-7", lint="0", wint="0")),
             ("nlowvt_model.2", dict(lmin="2e-6", lmax="4e-6", wmin="1e-6", wmax="1e-5",
                                     ute="-2.0", lint="{1e-7-sw_polycd}", wint="0"))]

    def test_length_and_width_terms(self):
        # -1.5 + 0.5 um / 1 um - 0.7 um / 7 um
        unit = gmid.Unit("nfet_01v8_lvt", 7, 1)
        self.assertAlmostEqual(gmid.effective(unit, "ute", self.cards), -1.1)

    def test_lint_shortens_length(self):
        unit = gmid.Unit("nfet_01v8_lvt", 7, 0.6)
        short = gmid.Unit("nfet_01v8_lvt", 7, 0.5)
        self.assertAlmostEqual(gmid.effective(short, "ute", self.cards), -1.5 + 1.0 - 0.1)
        self.assertGreater(gmid.effective(short, "ute", self.cards),
                           gmid.effective(unit, "ute", self.cards))

    def test_missing_terms_are_zero(self):
        unit = gmid.Unit("nfet_01v8_lvt", 7, 3)
        self.assertAlmostEqual(gmid.effective(unit, "ute", self.cards), -2.0)

    def test_stack_weights_by_length(self):
        # 2 um of 1 um units at -1.1 and 1 um of 0.5 um units at -0.6
        stack = gmid.Unit("nfet_01v8_lvt", 7, 1, 2, 4, 2, 0.5)
        self.assertAlmostEqual(gmid.stack_effective(stack, "ute", self.cards),
                               (2 * -1.1 + 1 * -0.6) / 3)

    def test_no_bin(self):
        with self.assertRaises(ValueError):
            gmid.effective(gmid.Unit("nfet_01v8_lvt", 20, 1), "ute", self.cards)
        with self.assertRaises(ValueError):
            gmid.effective(gmid.Unit("nfet_01v8", 7, 1), "ute", self.cards)

# Sizing fit tests

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sizing"))
import fit  # noqa: E402


def sweep_rows(count=fit.SWEEP_POINTS):
    rows = []
    for index in range(count):
        vdd = fit.SWEEP_START + index * fit.SWEEP_STEP
        rows.append(f"{vdd:.2f},{1e-9 * math.exp(10 * vdd):.6e}")
    return rows


class Sweeps(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "sweep_nmos_2.csv")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, lines):
        with open(self.path, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def test_good_sweep_reads(self):
        self.write(["vdd_v,current_a"] + sweep_rows())
        voltages, currents = fit.read_sweep(self.path)
        self.assertEqual(len(voltages), 106)
        self.assertAlmostEqual(voltages[-1], 1.2)
        self.assertTrue(np.all(currents > 0))

    def test_missing_sweep_raises(self):
        with self.assertRaisesRegex(fit.SweepError, "no such sweep file"):
            fit.read_sweep(os.path.join(self.folder.name, "sweep_nmos_9.csv"))

    def test_non_numeric_value_raises(self):
        rows = sweep_rows()
        rows[40] = "0.55,nan-ish"
        self.write(["vdd_v,current_a"] + rows)
        with self.assertRaisesRegex(fit.SweepError, "not numeric"):
            fit.read_sweep(self.path)

    def test_missing_column_raises(self):
        rows = sweep_rows()
        rows[12] = rows[12].split(",")[0]
        self.write(["vdd_v,current_a"] + rows)
        with self.assertRaisesRegex(fit.SweepError, "1 columns"):
            fit.read_sweep(self.path)

    def test_missing_header_column_raises(self):
        self.write(["vdd_v"] + [row.split(",")[0] for row in sweep_rows()])
        with self.assertRaisesRegex(fit.SweepError, "header"):
            fit.read_sweep(self.path)

    def test_short_sweep_raises(self):
        self.write(["vdd_v,current_a"] + sweep_rows(105))
        with self.assertRaisesRegex(fit.SweepError, "105 of 106"):
            fit.read_sweep(self.path)

    def test_negative_current_raises(self):
        rows = sweep_rows()
        rows[3] = "0.18,-1.0e-09"
        self.write(["vdd_v,current_a"] + rows)
        with self.assertRaisesRegex(fit.SweepError, "positive"):
            fit.read_sweep(self.path)

    def test_missing_threshold_raises(self):
        path = os.path.join(self.folder.name, "vt.csv")
        with open(path, "w") as handle:
            handle.write("device,vt_v\nnmos,0.45\n")
        with self.assertRaisesRegex(fit.SweepError, "no VT for pmos"):
            fit.read_thresholds(path)


class Bound(unittest.TestCase):
    def test_just_inside_passes(self):
        errors = fit.relative_errors([1.0e-6], [1.0999e-6])
        self.assertEqual(fit.misses([0.46], errors), [])

    def test_just_past_misses(self):
        errors = fit.relative_errors([1.0e-6], [1.1001e-6])
        found = fit.misses([0.46], errors)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0][0], 0.46)
        self.assertAlmostEqual(found[0][1], 0.1001, places=6)

    def test_low_side_just_past_misses(self):
        errors = fit.relative_errors([1.0e-6], [0.8999e-6])
        self.assertEqual(len(fit.misses([0.5], errors)), 1)

    def test_non_number_misses(self):
        self.assertEqual(len(fit.misses([0.5], [float("nan")])), 1)


class Worst(unittest.TestCase):
    def test_worst_last(self):
        self.assertEqual(fit.worst_point([0.3, 0.4], [0.02, 0.07]), (0.4, 0.07))

    def test_worst_first(self):
        self.assertEqual(fit.worst_point([0.3, 0.4], [0.07, 0.02]), (0.3, 0.07))

    def test_empty_raises(self):
        with self.assertRaises(ValueError):
            fit.worst_point([], [])


class Model(unittest.TestCase):
    def test_fit_recovers_parameters(self):
        voltages = fit.SWEEP_START + fit.SWEEP_STEP * np.arange(fit.SWEEP_POINTS)
        currents = fit.model(voltages - 0.45, 2e-6, 1.5, 1.8)
        result = fit.fit_window(voltages, currents, 0.45, 0.31, 0.61)
        self.assertEqual(result["points"], 31)
        self.assertAlmostEqual(result["i0_a_per_um"] / 2e-6, 1.0, places=6)
        self.assertAlmostEqual(result["alpha_per_v"], 1.5, places=6)
        self.assertAlmostEqual(result["n"], 1.8, places=6)
        self.assertLess(result["worst_error"], 1e-9)
        self.assertEqual(result["misses"], [])

    def test_ratio_of_half_current_is_two(self):
        single = {"i0_a_per_um": 2e-6, "alpha_per_v": 0.5, "n": 4.0}
        stacked = {"i0_a_per_um": 1e-6, "alpha_per_v": 0.5, "n": 4.0}
        self.assertAlmostEqual(fit.width_ratio(single, stacked, 1.2, 0.45), 2.0)
        self.assertAlmostEqual(fit.width_ratio(stacked, single, 1.2, 0.45), 0.5)

    def test_near_threshold_supply_rounds_up(self):
        self.assertAlmostEqual(fit.near_threshold_supply(0.4532), 0.46)
        self.assertAlmostEqual(fit.near_threshold_supply(0.45), 0.45)
        self.assertAlmostEqual(fit.near_threshold_supply(0.4501), 0.46)


class ListedMisses(unittest.TestCase):
    def test_window_verdicts(self):
        self.assertEqual(fit.window_verdict(0, False), "ok")
        self.assertEqual(fit.window_verdict(2, False), "FAILED")
        self.assertEqual(fit.window_verdict(2, True), "listed miss")
        self.assertEqual(fit.window_verdict(0, True), "FAILED, listed as a miss but fits")

    def test_rows_from_pending(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pending")
            with open(path, "w") as handle:
                handle.write("# rows\nstudy:sizing/fit:nmos_2/near_threshold  7 points past 10%\n"
                             "study:sizing/ratio:nmos/stack2_nt  other\n")
            self.assertEqual(fit.listed_misses(path), {"nmos_2/near_threshold"})

    def test_pending_missing(self):
        with self.assertRaises(fit.SweepError):
            fit.listed_misses("/nonexistent/iccarry/pending")


class ReadChecks(unittest.TestCase):
    HEADER = "device,depth,supply_v,supply,direct_ratio,fitted_ratio,difference,result"

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "ratio_check.csv")
        sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sizing"))
        import report
        self.report = report

    def tearDown(self):
        self.folder.cleanup()

    def write(self, rows):
        with open(self.path, "w") as handle:
            handle.write("\n".join([self.HEADER] + rows) + "\n")

    def rows(self):
        rows = []
        for device in ("nmos", "pmos"):
            for depth in (2, 3):
                for key, vdd in (("1p2", "1.20"), ("nt", "0.46")):
                    rows.append(f"{device},{depth},{vdd},{key},1.9,1.87,-0.01,ok")
        return rows

    def test_good_file_reads(self):
        self.write(self.rows())
        checks = self.report.read_checks(self.path)
        self.assertEqual(len(checks), 8)
        self.assertAlmostEqual(checks[("pmos", 3, "nt")]["direct"], 1.9)

    def test_missing_file_fails(self):
        with self.assertRaises(fit.SweepError):
            self.report.read_checks(os.path.join(self.folder.name, "none.csv"))

    def test_short_file_fails(self):
        self.write(self.rows()[:7])
        with self.assertRaises(fit.SweepError):
            self.report.read_checks(self.path)

    def test_garbled_value_fails(self):
        rows = self.rows()
        rows[3] = rows[3].replace("1.9,", "1.9x,", 1)
        self.write(rows)
        with self.assertRaises(fit.SweepError):
            self.report.read_checks(self.path)


if __name__ == "__main__":
    unittest.main(verbosity=2)

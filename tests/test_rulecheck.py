# Cases of layout/rulecheck.py on small layouts drawn into build/rulecheck

import os
import random
import re
import subprocess
import sys
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rulecheck.py")
WORK = os.path.join(ROOT, "build", "rulecheck")

# Layer numbers are repeated here from the kit's layer table, so that a wrong
# number in the script fails a case instead of agreeing with itself.
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

VIOLATION = re.compile(r"^(LU\.b|spacing) .* at \((-?[\d.]+), (-?[\d.]+)\): (.+)$")
SUMMARY = re.compile(r"^(LU\.b|spacing): (\d+) violations?, (.+)$")
FIGURE = re.compile(r"^worst (-?[\d.]+) um")


def draw(name, boxes, tops=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(top) for top in tops]
    for layer, box in boxes:
        cells[0].shapes(layout.layer(*layer)).insert(db.DBox(*box))
    os.makedirs(WORK, exist_ok=True)
    path = os.path.join(WORK, name + ".gds")
    layout.write(path)
    return path


def tie(x1, y1, x2, y2, layers=(ACTIV, PSD, CONT)):
    middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
    shapes = {ACTIV: (x1, y1, x2, y2),
              PSD: (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1),
              CONT: (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)}
    return [(layer, shapes[layer]) for layer in layers]


def lines(x_wide, width, x_narrow, run, layer=METAL[1], narrow=0.16, length=5.0):
    return [(layer, (x_wide, 0, x_wide + width, length)),
            (layer, (x_narrow, 0, x_narrow + narrow, run))]


class Result:
    def __init__(self, path, *extra):
        run = subprocess.run([sys.executable, SCRIPT, path, *extra],
                             capture_output=True, text=True, timeout=300)
        self.code = run.returncode
        self.stderr = run.stderr
        self.violations = []
        self.summaries = {}
        for line in run.stdout.splitlines():
            if match := SUMMARY.match(line):
                self.summaries[match[1]] = (int(match[2]), match[3])
            elif match := VIOLATION.match(line):
                self.violations.append((match[1], float(match[2]), float(match[3]), line))
            else:
                raise AssertionError(f"unparsed line from rulecheck: {line!r}")
        if self.code in (0, 1) and sorted(self.summaries) != ["LU.b", "spacing"]:
            raise AssertionError(f"missing summary lines in:\n{run.stdout}{run.stderr}")

    def count(self, rule):
        return self.summaries[rule][0]

    def worst(self, rule):
        match = FIGURE.match(self.summaries[rule][1])
        if not match:
            raise AssertionError(f"no worst figure in {rule}: {self.summaries[rule][1]}")
        return float(match[1])

    def lines(self, rule):
        return [violation[3] for violation in self.violations if violation[0] == rule]


class TieDistance(unittest.TestCase):

    def test_near_tie_passes(self):
        result = Result(draw("lu_near", tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 7, 2))]))
        self.assertEqual(result.code, 0)
        self.assertEqual(result.count("LU.b"), 0)
        self.assertAlmostEqual(result.worst("LU.b"), 37 ** 0.5, delta=0.002)

    def test_far_corner_tie_left(self):
        # The near corner is 5 um from the tie and the far corner exactly 25 um.
        result = Result(draw("lu_tie_left", tie(0, 0, 1, 1) + [(ACTIV, (4, 5, 16, 21))]))
        self.assertEqual(result.code, 1)
        self.assertEqual(result.count("LU.b"), 1)
        self.assertAlmostEqual(result.worst("LU.b"), 25.0, delta=0.002)
        _, x, y, line = result.violations[0]
        self.assertIn("25.00", line)
        self.assertAlmostEqual(x, 16.0, delta=0.01)
        self.assertAlmostEqual(y, 21.0, delta=0.01)

    def test_far_corner_tie_right(self):
        result = Result(draw("lu_tie_right", tie(-1, 0, 0, 1) + [(ACTIV, (-16, 5, -4, 21))]))
        self.assertEqual(result.code, 1)
        self.assertEqual(result.count("LU.b"), 1)
        self.assertAlmostEqual(result.worst("LU.b"), 25.0, delta=0.002)
        _, x, y, _ = result.violations[0]
        self.assertAlmostEqual(x, -16.0, delta=0.01)
        self.assertAlmostEqual(y, 21.0, delta=0.01)

    def test_ties_on_both_sides(self):
        # The middle of the bar is the farthest point, exactly 20 um from both ties.
        boxes = tie(-1, 0, 0, 1) + tie(40, 0, 41, 1) + [(ACTIV, (0.5, 0, 39.5, 1))]
        result = Result(draw("lu_both_sides", boxes))
        self.assertEqual(result.code, 0)
        self.assertAlmostEqual(result.worst("LU.b"), 20.0, delta=0.002)

        result = Result(draw("lu_one_side", boxes[3:]))
        self.assertEqual(result.code, 1)
        self.assertAlmostEqual(result.worst("LU.b"), 39.5, delta=0.002)

    def test_tie_in_nwell_does_not_count(self):
        boxes = tie(0, 0, 1, 1) + [(NWELL, (-1, -1, 2, 2)), (ACTIV, (5, 0, 7, 2))]
        result = Result(draw("lu_tie_in_nwell", boxes))
        self.assertEqual(result.code, 1)
        self.assertEqual(result.count("LU.b"), 1)
        self.assertIn("no substrate tie", result.summaries["LU.b"][1])

    def test_tie_without_contact_does_not_count(self):
        boxes = tie(0, 0, 1, 1, layers=(ACTIV, PSD)) + [(ACTIV, (5, 0, 7, 2))]
        result = Result(draw("lu_tie_no_contact", boxes))
        self.assertEqual(result.code, 1)
        self.assertIn("no substrate tie", result.summaries["LU.b"][1])

    def test_far_tie_with_contact_counts(self):
        boxes = tie(0, 0, 1, 1, layers=(ACTIV, PSD)) + tie(30, 0, 31, 1) + [(ACTIV, (5, 0, 7, 1))]
        result = Result(draw("lu_far_tie", boxes))
        self.assertEqual(result.code, 1)
        self.assertAlmostEqual(result.worst("LU.b"), 25.0, delta=0.002)

    def test_nplus_out_of_the_substrate_is_not_checked(self):
        boxes = tie(0, 0, 1, 1) + [(ACTIV, (3, 0, 4, 1)),
                                   (NWELL, (40, -1, 50, 10)), (ACTIV, (42, 0, 48, 8)),
                                   (PWELL_BLOCK, (60, -1, 70, 10)), (ACTIV, (62, 0, 68, 8)),
                                   (ACTIV, (80, 0, 81, 1)), (PSD, (79.9, -0.1, 81.1, 1.1))]
        result = Result(draw("lu_outside_substrate", boxes))
        self.assertEqual(result.code, 0)
        self.assertAlmostEqual(result.worst("LU.b"), 3.0, delta=0.002)


class Spacing(unittest.TestCase):

    def test_metal1_at_limit_passes(self):
        result = Result(draw("m1_pass", lines(0, 0.5, 0.72, 3)))
        self.assertEqual(result.code, 0)
        self.assertEqual(result.count("spacing"), 0)
        self.assertAlmostEqual(result.worst("spacing"), 0.22, delta=0.0005)
        self.assertIn("M1.e", result.summaries["spacing"][1])

    def test_metal1_wide_line_left_and_right(self):
        for name, boxes in (("m1_wide_left", lines(0, 0.5, 0.7, 3)),
                            ("m1_wide_right", lines(0.36, 0.5, 0, 3))):
            with self.subTest(name):
                result = Result(draw(name, boxes))
                self.assertEqual(result.code, 1)
                self.assertEqual(result.count("spacing"), 1)
                self.assertIn("spacing M1.e Metal1", result.lines("spacing")[0])
                self.assertAlmostEqual(result.worst("spacing"), 0.2, delta=0.0005)

    def test_two_wide_lines_give_one_violation(self):
        result = Result(draw("m1_two_wide", lines(0, 0.5, 0.7, 5, narrow=0.5)))
        self.assertEqual(result.code, 1)
        self.assertEqual(result.count("spacing"), 1)
        self.assertAlmostEqual(result.worst("spacing"), 0.2, delta=0.0005)

    def test_run_must_exceed_one_um(self):
        result = Result(draw("m1_run_1um", lines(0, 0.5, 0.7, 1.0)))
        self.assertEqual(result.code, 0)
        result = Result(draw("m1_run_1um01", lines(0, 0.5, 0.7, 1.01)))
        self.assertEqual(result.code, 1)

    def test_width_must_exceed_limit(self):
        result = Result(draw("m1_width_030", lines(0, 0.3, 0.5, 3)))
        self.assertEqual(result.code, 0)
        result = Result(draw("m1_width_031", lines(0, 0.31, 0.51, 3)))
        self.assertEqual(result.code, 1)

    def test_metal2_to_metal5(self):
        for number in range(2, 6):
            with self.subTest(metal=number):
                layer = METAL[number]
                result = Result(draw(f"m{number}_fail", lines(0, 0.4, 0.63, 3, layer, narrow=0.2)))
                self.assertEqual(result.code, 1)
                self.assertIn(f"spacing M{number}.e Metal{number}", result.lines("spacing")[0])
                self.assertAlmostEqual(result.worst("spacing"), 0.23, delta=0.0005)

                result = Result(draw(f"m{number}_narrow", lines(0, 0.39, 0.62, 3, layer, narrow=0.2)))
                self.assertEqual(result.code, 0)

    def test_over_10um(self):
        for number in (1, 5):
            with self.subTest(metal=number):
                layer = METAL[number]
                boxes = lines(0, 10.5, 11, 11, layer, narrow=1, length=30)
                result = Result(draw(f"m{number}_10um_fail", boxes))
                self.assertEqual(result.code, 1)
                self.assertEqual(result.count("spacing"), 1)
                self.assertIn(f"M{number}.f", result.lines("spacing")[0])
                self.assertAlmostEqual(result.worst("spacing"), 0.5, delta=0.0005)

                boxes = lines(0, 10.5, 11, 9, layer, narrow=1, length=30)
                result = Result(draw(f"m{number}_10um_short", boxes))
                self.assertEqual(result.code, 0)

    def test_topmetal2(self):
        boxes = lines(0, 6, 10, 60, TOPMETAL2, narrow=2, length=80)
        result = Result(draw("tm2_fail", boxes))
        self.assertEqual(result.code, 1)
        self.assertIn("spacing TM2.bR TopMetal2", result.lines("spacing")[0])
        self.assertAlmostEqual(result.worst("spacing"), 4.0, delta=0.0005)

        result = Result(draw("tm2_mirrored", lines(2 + 4, 6, 0, 60, TOPMETAL2, narrow=2, length=80)))
        self.assertEqual(result.code, 1)
        self.assertAlmostEqual(result.worst("spacing"), 4.0, delta=0.0005)

        result = Result(draw("tm2_short", lines(0, 6, 10, 40, TOPMETAL2, narrow=2, length=80)))
        self.assertEqual(result.code, 0)

        result = Result(draw("tm2_inductor", boxes + [(IND, (-1, -1, 7, 81))]))
        self.assertEqual(result.code, 0)


class BadInput(unittest.TestCase):

    def assertFails(self, result, message):
        self.assertEqual(result.code, 2)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.summaries, {})

    def test_missing_file(self):
        self.assertFails(Result(os.path.join(WORK, "missing.gds")), "no such file")

    def test_empty_file(self):
        os.makedirs(WORK, exist_ok=True)
        path = os.path.join(WORK, "empty.gds")
        open(path, "wb").close()
        self.assertFails(Result(path), "cannot read")

    def test_garbled_file(self):
        os.makedirs(WORK, exist_ok=True)
        path = os.path.join(WORK, "garbled.gds")
        with open(path, "wb") as stream:
            stream.write(random.Random(7).randbytes(4096))
        self.assertFails(Result(path), "cannot read")

    def test_truncated_file(self):
        boxes = [(METAL[1], (index, 0, index + 0.5, 5)) for index in range(200)]
        path = draw("truncated", boxes)
        with open(path, "rb") as stream:
            data = stream.read()
        with open(path, "wb") as stream:
            stream.write(data[:len(data) // 2])
        self.assertFails(Result(path), "cannot read")

    def test_no_top_cell(self):
        self.assertFails(Result(draw("no_cell", [], tops=())), "no top cell")

    def test_several_top_cells(self):
        path = draw("two_tops", lines(0, 0.5, 0.7, 3), tops=("first", "second"))
        self.assertFails(Result(path), "2 top cells")
        self.assertFails(Result(path, "third"), "no cell named third")
        self.assertEqual(Result(path, "first").code, 1)

    def test_no_checked_layers(self):
        self.assertFails(Result(draw("nwell_only", [(NWELL, (0, 0, 5, 5))])), "no shapes")


if __name__ == "__main__":
    unittest.main()

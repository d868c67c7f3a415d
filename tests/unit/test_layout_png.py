"""Tests of the layout picture script"""

import os
import subprocess
import sys
import tempfile
import unittest

SCRIPTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts")
sys.path.insert(0, SCRIPTS)
import layout_png  # noqa: E402


class Cell:
    def __init__(self, name):
        self.name = name


class Layout:
    def __init__(self, *names):
        self.cells = [Cell(name) for name in names]

    def top_cells(self):
        return self.cells


class ImageSize(unittest.TestCase):
    def test_keeps_aspect_ratio(self):
        self.assertEqual(layout_png.image_size(146.2, 89.3), (800, 489))

    def test_tall_cell_is_capped(self):
        self.assertEqual(layout_png.image_size(10.0, 1000.0), (800, layout_png.MAX_HEIGHT))

    def test_empty_cell_is_refused(self):
        with self.assertRaises(ValueError):
            layout_png.image_size(0.0, 0.0)


class TopCell(unittest.TestCase):
    def test_single_top_cell(self):
        self.assertEqual(layout_png.top_cell(Layout("lna"), "x/other.gds").name, "lna")

    def test_named_after_file_among_several(self):
        layout = Layout("sky130_fd_pr__cap_mim_m3_1_A", "lna")
        self.assertEqual(layout_png.top_cell(layout, "build/layout/lna/lna.gds").name, "lna")

    def test_no_top_cell(self):
        with self.assertRaisesRegex(ValueError, "no top cell"):
            layout_png.top_cell(Layout(), "empty.gds")

    def test_several_unnamed_top_cells(self):
        with self.assertRaisesRegex(ValueError, "several top cells"):
            layout_png.top_cell(Layout("a", "b"), "lna.gds")


class CommandLine(unittest.TestCase):
    def run_script(self, *arguments):
        script = os.path.join(SCRIPTS, "layout_png.py")
        return subprocess.run([sys.executable, script, *arguments], capture_output=True, text=True)

    def test_missing_gds_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(os.path.join(folder, "none.gds"), os.path.join(folder, "none.png"))
            self.assertEqual(result.returncode, 1)
            self.assertIn("does not exist", result.stderr)
            self.assertFalse(os.path.exists(os.path.join(folder, "none.png")))

    def test_wrong_arguments_fail(self):
        result = self.run_script("only.gds")
        self.assertEqual(result.returncode, 2)
        self.assertIn("usage", result.stderr)


if __name__ == "__main__":
    unittest.main()

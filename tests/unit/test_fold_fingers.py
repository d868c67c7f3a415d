"""Tests of the finger fold of extracted cells"""

import os
import subprocess
import sys
import tempfile
import unittest

SCRIPTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts")
sys.path.insert(0, SCRIPTS)
import fold_fingers  # noqa: E402

SCHEMATIC = """** sch_path: pair.sch
.subckt pair vdd vss in out bias
*.PININFO vdd:B vss:B in:I out:O bias:I
XM1 out in tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 tail bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='0' as='0' pd='0' ps='0' mult=1 m=1
XM3 tail bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='0' as='0' pd='0' ps='0' mult=1 m=1
XR1 out vdd vss sky130_fd_pr__res_high_po W=1.41 L=2 mult=1 m=1
.ends
"""

EXTRACTED = """* pair, extracted by Magic
.subckt pair vdd vss in out bias
X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=4 w=2 l=0.15
X1 tail in out vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.5 as=0.4 ps=2.5 w=2 l=0.15
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0 ps=0 w=2 l=0.15
X6 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X3 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5
+ w=2 l=0.5
X4 vss bias tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=0.5
X5 vdd out vss sky130_fd_pr__res_high_po_1p41 l=2
Cw0 out in 1.5e-15
Cw1 tail vss 2.5e-15
.ends
"""


def devices(text):
    """Folded transistor lines by name: nodes and parameters."""
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            tokens = line.split()
            parameters = dict(token.split("=") for token in tokens[6:])
            found[tokens[0]] = (tokens[1:5], {key: float(value) for key, value in parameters.items()})
    return found


class Fold(unittest.TestCase):
    def fold(self, extracted=EXTRACTED, schematic=SCHEMATIC):
        return fold_fingers.fold(extracted, schematic, "pair")

    def test_pair_of_fingers(self):
        print("two 2 um fingers in either orientation fold into XM1, W 4, nf 2")
        text, summary = self.fold()
        nodes, parameters = devices(text)["XM1"]
        self.assertEqual(nodes, ["out", "in", "tail", "vss"])
        self.assertEqual((parameters["w"], parameters["nf"], parameters["l"]), (4.0, 2.0, 0.15))
        self.assertEqual(summary, {"fingers": 4, "instances": 2, "dummies": 2})

    def test_junctions_follow_their_nets(self):
        print("the drain area is the sum on out (0.5 + 0.4), the source on tail (0.7 + 0.6)")
        _, parameters = devices(self.fold()[0])["XM1"]
        self.assertAlmostEqual(parameters["ad"], 0.9)
        self.assertAlmostEqual(parameters["as"], 1.3)
        self.assertAlmostEqual(parameters["pd"], 5.5)
        self.assertAlmostEqual(parameters["ps"], 7.5)

    def test_parallel_instances_take_first_name(self):
        print("two schematic instances on the same nets become one XM2 of W 4")
        found = devices(self.fold()[0])
        self.assertIn("XM2", found)
        self.assertNotIn("XM3", found)
        self.assertEqual(found["XM2"][1]["w"], 4.0)

    def test_dummy_dropped(self):
        print("dummies with gate, drain and source on one net are left out, on vss and on tail")
        text, _ = self.fold()
        self.assertEqual(sum(line.startswith("XM") for line in text.splitlines()), 2)

    def test_other_lines_kept(self):
        print("the resistor and every wiring capacitor stay as they were")
        text, _ = self.fold()
        for line in ("X5 vdd out vss sky130_fd_pr__res_high_po_1p41 l=2", "Cw0 out in 1.5e-15", "Cw1 tail vss 2.5e-15"):
            self.assertIn(line, text.splitlines())
        self.assertIn(".subckt pair vdd vss in out bias", text)

    def test_unmatched_fingers_fail(self):
        print("fingers on nets that no schematic device has fail")
        with self.assertRaises(fold_fingers.FoldError):
            self.fold(EXTRACTED.replace("X4 vss bias tail", "X4 vss bias out"))

    def test_missing_device_fails(self):
        print("a schematic device with no fingers fails")
        schematic = SCHEMATIC.replace(".ends", "XM4 in in vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1\n.ends")
        with self.assertRaises(fold_fingers.FoldError):
            self.fold(schematic=schematic)

    def test_unequal_fingers_fail(self):
        print("fingers of one device with different widths fail")
        with self.assertRaises(fold_fingers.FoldError):
            self.fold(EXTRACTED.replace("X1 tail in out vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.5 as=0.4 ps=2.5 w=2",
                                        "X1 tail in out vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.5 as=0.4 ps=2.5 w=3"))

    def test_garbled_number_fails(self):
        print("an unreadable width fails")
        with self.assertRaises(fold_fingers.FoldError):
            self.fold(EXTRACTED.replace("w=2 l=0.15", "w=2x l=0.15", 1))

    def test_missing_area_fails(self):
        print("a finger without its drain area fails")
        with self.assertRaises(fold_fingers.FoldError):
            self.fold(EXTRACTED.replace("X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.5 ",
                                        "X0 out in tail vss sky130_fd_pr__nfet_01v8 "))

    def test_wrong_cell_fails(self):
        print("a netlist without the cell's .subckt fails")
        with self.assertRaises(fold_fingers.FoldError):
            fold_fingers.fold(EXTRACTED, SCHEMATIC, "mixer")

    def test_command_line(self):
        print("the command writes the folded netlist, and exits 1 on a missing file")
        folder = tempfile.mkdtemp(prefix="fold")
        paths = {}
        for name, text in (("extracted", EXTRACTED), ("schematic", SCHEMATIC)):
            paths[name] = os.path.join(folder, f"{name}.spice")
            with open(paths[name], "w") as handle:
                handle.write(text)
        output = os.path.join(folder, "folded.spice")
        script = os.path.join(SCRIPTS, "fold_fingers.py")
        result = subprocess.run([sys.executable, script, "pair", paths["extracted"], paths["schematic"], output],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0)
        self.assertIn("4 fingers into 2 instances", result.stdout)
        self.assertTrue(os.path.isfile(output))
        result = subprocess.run([sys.executable, script, "pair", os.path.join(folder, "none.spice"),
                                 paths["schematic"], output], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)

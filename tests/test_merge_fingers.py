import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_fingers  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8_lvt"


class MergeFingers(unittest.TestCase):
    def merged(self, body):
        return merge_fingers.merge([".subckt cell a b c vdd", *body, ".ends cell"])

    def test_fingers_in_either_orientation_become_one_instance(self):
        out = self.merged([
            f"X0 a b c vdd {PFET} ad=1 pd=4 as=2 ps=6 w=20 l=1.5",
            f"X1 c b a vdd {PFET} ad=3 pd=8 as=1 ps=4 w=20 l=1.5",
        ])
        devices = [line for line in out if line.startswith("X")]
        self.assertEqual(len(devices), 1)
        # X1 is turned round to drain a, so its as=1 and ps=4 are a's side
        self.assertEqual(devices[0], f"X0 a b c vdd {PFET} ad=1 pd=4 as=2.5 ps=7 w=20 l=1.5 m=2 mult=2")

    def test_other_sizes_and_nodes_stay_apart(self):
        out = self.merged([
            f"X0 a b c vdd {PFET} ad=1 pd=4 as=1 ps=4 w=20 l=1.5",
            f"X1 a b c vdd {PFET} ad=1 pd=4 as=1 ps=4 w=10 l=1.5",
            f"X2 a b c vdd {PFET} ad=1 pd=4 as=1 ps=4 w=20 l=2",
            f"X3 a a c vdd {PFET} ad=1 pd=4 as=1 ps=4 w=20 l=1.5",
        ])
        self.assertEqual(sum(1 for line in out if line.startswith("X")), 4)

    def test_other_lines_pass_through(self):
        lines = ["X5 a b vss sky130_fd_pr__res_high_po_1p41 l=32.6", "C0 a b 1.5e-15"]
        out = self.merged(lines)
        for line in lines:
            self.assertIn(line, out)

    def test_suffixed_areas_are_read(self):
        out = self.merged([
            f"X0 c c c vdd {PFET} ad=5.8 pd=40.58 as=450.08 ps=3.15272k w=20 l=1.5",
            f"X1 c c c vdd {PFET} ad=5.8 pd=40.58 as=450.08 ps=3.15272k w=20 l=1.5",
        ])
        self.assertIn("ps=3152.72", [line for line in out if line.startswith("X")][0])

    def test_a_device_already_multiplied_is_refused(self):
        with self.assertRaises(ValueError):
            self.merged([f"X0 a b c vdd {PFET} w=20 l=1.5 nf=2"])

    def test_an_unclosed_subcircuit_is_refused(self):
        with self.assertRaises(ValueError):
            merge_fingers.merge([".subckt cell a b", f"X0 a b a b {PFET} w=20 l=1.5"])


if __name__ == "__main__":
    unittest.main()

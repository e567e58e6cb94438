"""The idle-column stand-in keeps the sizes of midcol_dds"""

import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CHANNEL = os.path.join(ROOT, "spice", "midcol_channel.spice")
DDS = os.path.join(ROOT, "build", "netlist", "midcol_dds.spice")


def devices(text, subckt):
    """Name to (model, L, W, nf) of each MOS in one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt {subckt}\b.*?^\.ends", text, re.M | re.S)
    if not match:
        raise AssertionError(f"no subcircuit {subckt}")
    found = {}
    for line in match.group(0).splitlines():
        if not line.startswith("XM"):
            continue
        fields = line.split()
        model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
        sizes = dict(re.findall(r"\b(L|W|nf)=([0-9.]+)", line))
        found[fields[0]] = (model, float(sizes["L"]), float(sizes["W"]), int(sizes["nf"]))
    return found


class IdleColumnsTest(unittest.TestCase):

    def test_sizes_follow_midcol_dds(self):
        with open(CHANNEL) as handle:
            stand_in = devices(handle.read(), "midcol_idle_columns")
        with open(DDS) as handle:
            cell = devices(handle.read(), "midcol_dds")
        self.assertEqual(len(stand_in), 13)
        for name, size in stand_in.items():
            print(f"idle columns: {name} {size}")
            self.assertIn(name, cell)
            self.assertEqual(size, cell[name], name)

    def test_parser_sees_a_changed_size(self):
        text = ".subckt x a\nXMP a b c d sky130_fd_pr__pfet_g5v0d10v5 L=1 W=88\n+ nf=44 mult=1\n.ends\n"
        self.assertEqual(devices(text, "x")["XMP"], ("sky130_fd_pr__pfet_g5v0d10v5", 1.0, 88.0, 44))
        with self.assertRaises(AssertionError):
            devices(text, "y")


if __name__ == "__main__":
    unittest.main()

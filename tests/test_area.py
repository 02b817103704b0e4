import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import area  # noqa: E402

NETLIST = """
.subckt inv a y vdd vss wn=0.3u wp=0.6u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends inv
.subckt top a y vdd vss
xi1 a m vdd vss inv wn=1u
xi2 m y vdd vss inv m=2
xr a y rppd w=0.5u l=10u m=1 b=0
+ 
xq a y vss vss npn13G2 Nx=2
.ends top
"""


class Footprints(unittest.TestCase):
    def test_kit_boxes(self):
        # bounding boxes of the kit's PCells: nmos 0.15/0.13 0.87 x 0.51, nmos 1/2 2.68 x 1.36,
        # rppd 0.5 x 86.5 0.9 x 87.72, cmim 7.3 x 7.3 8.5 x 8.5, npn13G2 Nx=1 6.7 x 7.11
        self.assertAlmostEqual(area.footprint_um2("sg13_lv_nmos", {"w": 0.15e-6, "l": 0.13e-6}), 0.87 * 0.51, delta=0.01)
        self.assertAlmostEqual(area.footprint_um2("sg13_lv_nmos", {"w": 1e-6, "l": 2e-6}), 2.68 * 1.36, delta=0.1)
        self.assertAlmostEqual(area.footprint_um2("rppd", {"w": 0.5e-6, "l": 86.5e-6}), 0.9 * 87.72, delta=0.1)
        self.assertAlmostEqual(area.footprint_um2("cap_cmim", {"w": 7.3e-6, "l": 7.3e-6}), 72.25, delta=0.01)
        self.assertAlmostEqual(area.footprint_um2("npn13G2", {}), 6.7 * 7.11, delta=0.1)

    def test_fingers_and_count(self):
        one = area.footprint_um2("sg13_lv_pmos", {"w": 2e-6, "l": 0.13e-6})
        self.assertAlmostEqual(area.footprint_um2("sg13_lv_pmos", {"w": 2e-6, "l": 0.13e-6, "m": 3}), 3 * one)
        two = area.footprint_um2("sg13_lv_pmos", {"w": 2e-6, "l": 0.13e-6, "ng": 2})
        self.assertLess(two, one)

    def test_unknown_device(self):
        with self.assertRaises(area.Failed):
            area.footprint_um2("nokit_nmos", {"w": 1e-6, "l": 1e-6})


class Hierarchy(unittest.TestCase):
    def test_known(self):
        library = area.subcircuits(NETLIST)
        inv = lambda wn, wp: area.footprint_um2("sg13_lv_nmos", {"w": wn, "l": 0.13e-6}) + \
            area.footprint_um2("sg13_lv_pmos", {"w": wp, "l": 0.13e-6})
        mos, other = area.area_um2("top", library)
        self.assertAlmostEqual(mos, inv(1e-6, 0.6e-6) + 2 * inv(0.3e-6, 0.6e-6))
        self.assertAlmostEqual(other, 0.9 * 11.22 + 47.64 + 13.15)

    def test_xschem_top(self):
        text = "**.subckt cell a b\nxm a b vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1\n**.ends\n.end\n"
        mos, other = area.area_um2("cell", area.subcircuits(text))
        self.assertAlmostEqual(mos, 1.74 * 1.36)

    def test_garbled(self):
        with self.assertRaises(area.Failed):
            area.area_um2("top", area.subcircuits(NETLIST.replace("w={wp}", "w={wq}")))
        with self.assertRaises(area.Failed):
            area.area_um2("top", area.subcircuits(NETLIST.replace("l=10u", "l=ten")))
        with self.assertRaises(area.Failed):
            area.area_um2("top", area.subcircuits(NETLIST.replace("inv m=2", "nand m=2")))


if __name__ == "__main__":
    unittest.main()

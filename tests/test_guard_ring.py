"""Tests of checks/guard_ring.py on synthetic layouts and the real PNP group.

Run from the repository root:
    $PYTHON_EXE -m unittest -v tests/test_guard_ring.py
The synthetic GDS files are written by tests/cases/guard/make_cases.py into
a temporary folder that is removed afterwards.  The real-layout tests need
build/chip_a/gds/pnp_group.gds (written by `bin/oratrim tile chip_a`) and
fail, never skip, when it is missing.
"""
import contextlib
import importlib.util
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "guard_ring.py")
REAL_GDS = os.path.join(ROOT, "build", "chip_a", "gds", "pnp_group.gds")
PASS_LINE = "GUARD PASS: 4 PNP devices, each inside a closed p+ tap ring " \
            "tied to VSS"


def load(name, path):
    """Returns the Python module at path, imported under name."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load("make_cases", os.path.join(ROOT, "tests", "cases", "guard",
                                        "make_cases.py"))
guard_ring = load("guard_ring", CHECK)


def run_check(*args):
    """Returns (exit status, stdout lines) of the check run as a command."""
    proc = subprocess.run([sys.executable, CHECK, *args], capture_output=True,
                          text=True, cwd=ROOT)
    return proc.returncode, proc.stdout.splitlines()


def side_band(box, side, width):
    """Returns the db.Box of the given width inside one edge of box (dbu)."""
    db = guard_ring.db
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    return {"left": db.Box(x1, y1, x1 + width, y2),
            "right": db.Box(x2 - width, y1, x2, y2),
            "bottom": db.Box(x1, y1, x2, y1 + width),
            "top": db.Box(x1, y2 - width, x2, y2)}[side]


def cut_side(src, dst, side, top="pnp_group"):
    """Returns the number of tap shapes removed from one side of the ring.

    Flattens top in a copy of src, deletes every p+ tap shape (65/44 over
    psdm 94/20) that touches a 0.1 um band inside the given edge (left,
    right, bottom, top) of the p+ tap bounding box, and writes dst.
    """
    db = guard_ring.db
    ly = db.Layout()
    ly.read(src)
    cell = ly.cell(top)
    cell.flatten(-1, True)
    tap, psdm = ly.find_layer(65, 44), ly.find_layer(94, 20)
    ptap = db.Region(cell.shapes(tap)) & db.Region(cell.shapes(psdm))
    band = db.Region(side_band(ptap.bbox(), side, int(0.1 / ly.dbu)))
    doomed = [s for s in cell.shapes(tap).each()
              if not s.is_text()
              and not band.interacting(db.Region(s.polygon)).is_empty()
              and not ptap.interacting(db.Region(s.polygon)).is_empty()]
    for shape in doomed:
        cell.shapes(tap).erase(shape)
    ly.write(dst)
    return len(doomed)


class GuardRingSynthetic(unittest.TestCase):
    """The check on the synthetic layouts of make_cases.py."""

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.mkdtemp(prefix="guard_cases_")
        cls.gds = cases.write_all(cls.tmp)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp)

    def assertPasses(self, case, *args):
        status, lines = run_check(self.gds[case], *args)
        self.assertEqual(status, 0, "\n".join(lines))
        self.assertTrue(lines and lines[-1].startswith("GUARD PASS: "), lines)
        return lines

    def assertFails(self, case, reason, *args):
        path = self.gds.get(case, case)
        status, lines = run_check(path, *args)
        self.assertEqual(status, 1, "\n".join(lines))
        self.assertTrue(lines and lines[-1].startswith("GUARD FAIL: "), lines)
        self.assertIn(reason, lines[-1])
        return lines

    def test_group_of_four_in_closed_ring_tied_to_vss_passes(self):
        """4 PNPs in one closed ring with a VSS label on met1 pass."""
        lines = self.assertPasses("ring_vss")
        self.assertEqual(lines[-1], PASS_LINE)
        self.assertEqual(lines[:4], [
            "pnp 1 at (5.000, 5.000) um: ring ok",
            "pnp 2 at (15.000, 5.000) um: ring ok",
            "pnp 3 at (5.000, 15.000) um: ring ok",
            "pnp 4 at (15.000, 15.000) um: ring ok"])

    def test_ring_with_one_segment_missing_fails(self):
        """Leaving out one side of the ring opens the loop."""
        lines = self.assertFails("ring_gap", "no closed p+ tap loop")
        self.assertIn("4 of 4 PNP devices", lines[-1])

    def test_group_without_ring_fails(self):
        """A group with no ring at all fails."""
        self.assertFails("no_ring", "no closed p+ tap loop")

    def test_ring_without_label_fails(self):
        """A closed ring tied to nothing (no label) fails."""
        self.assertFails("ring_no_label", "loop not tied to VSS")

    def test_ring_labelled_vdd_fails(self):
        """A closed ring whose only label is VDD fails."""
        self.assertFails("ring_vdd_label", "loop not tied to VSS")

    def test_two_rings_one_per_half_pass(self):
        """Two closed rings, one around each half, both tied to VSS, pass."""
        self.assertEqual(self.assertPasses("two_rings")[-1], PASS_LINE)

    def test_pnp_outside_ring_fails(self):
        """A ring around three of four PNPs fails on the fourth."""
        lines = self.assertFails("one_outside", "no closed p+ tap loop")
        self.assertIn("1 of 4 PNP devices", lines[-1])
        self.assertIn("first: pnp 4 at (35.000, 15.000) um", lines[-1])

    def test_missing_file_fails(self):
        """A GDS path that does not exist fails."""
        self.assertFails(os.path.join(self.tmp, "absent.gds"),
                         "file not found")

    def test_random_bytes_fail(self):
        """A file of random bytes is not GDS and fails."""
        self.assertFails("random.gds", "not a GDS file")

    def test_text_file_fails(self):
        """A text file (a Magic-like listing) is not GDS and fails."""
        self.assertFails("text.gds", "not a GDS file")

    def test_empty_file_fails(self):
        """An empty file fails."""
        self.assertFails("empty.gds", "not a GDS file")

    def test_truncated_gds_fails(self):
        """A GDS cut in half (valid header, garbled body) fails."""
        self.assertFails("truncated.gds", "unreadable by klayout")

    def test_layout_without_pnp_fails(self):
        """A ring tied to VSS with no PNP in it is nothing to prove: fail."""
        self.assertFails("no_pnp", "no PNP device")

    def test_segments_touching_at_one_corner_fail(self):
        """Just past the limit: sides meeting only at a corner point fail."""
        self.assertFails("corner_kiss", "no closed p+ tap loop")

    def test_gap_of_one_database_unit_fails(self):
        """Just past the limit: a 0.001 um gap in the tap opens the loop."""
        self.assertFails("gap_1dbu", "no closed p+ tap loop")

    def test_metal_loop_with_one_side_without_tap_fails(self):
        """A closed li1/met1 loop does not stand in for the p+ tap loop."""
        self.assertFails("metal_only_side", "no closed p+ tap loop")

    def test_side_with_nplus_select_fails(self):
        """A side of n+ tap (nsdm) is not p+ tap: the loop is open."""
        self.assertFails("nplus_side", "no closed p+ tap loop")

    def test_side_inside_nwell_fails(self):
        """Tap over nwell is not a substrate tap: the loop is open."""
        self.assertFails("side_in_nwell", "no closed p+ tap loop")

    def test_vss_label_on_li1_drawing_datatype_passes(self):
        """A VSS text on 67/20 (li1 drawing datatype) ties the ring."""
        self.assertPasses("label_li1_dt20")

    def test_vss_label_on_met1_pin_datatype_passes(self):
        """A VSS text on 68/16 (met1 pin) ties the ring."""
        self.assertPasses("label_met1_pin")

    def test_vss_label_on_met2_through_via_passes(self):
        """The trace climbs met1 -> via -> met2 to a VSS text on 69/5."""
        self.assertPasses("label_met2_via")

    def test_vss_label_on_met2_without_via_fails(self):
        """met2 over the ring without a via is not connected."""
        self.assertFails("label_met2_no_via", "loop not tied to VSS")

    def test_vss_label_on_unconnected_met1_fails(self):
        """A VSS text on met1 that does not reach the ring does not count."""
        self.assertFails("label_elsewhere", "loop not tied to VSS")

    def test_nested_rings_inner_tied_outer_untied_pass(self):
        """Order 1: the tied loop is the inner of two enclosing loops."""
        self.assertPasses("nested_inner_tied")

    def test_nested_rings_inner_untied_outer_tied_pass(self):
        """Order 2: the tied loop is the outer of two enclosing loops."""
        self.assertPasses("nested_outer_tied")

    def test_first_failure_named_open_loop_before_untied(self):
        """Order 1: pnp 1 has no loop, pnp 2 an untied loop; pnp 1 named."""
        lines = self.assertFails("fail_order_open_first",
                                 "first: pnp 1 at (5.000, 5.000) um: "
                                 "no closed p+ tap loop")
        self.assertIn("2 of 2 PNP devices", lines[-1])
        self.assertEqual(lines[1], "pnp 2 at (45.000, 5.000) um: "
                                   "loop not tied to VSS")

    def test_first_failure_named_untied_before_open_loop(self):
        """Order 2: pnp 1 has an untied loop, pnp 2 none; pnp 1 named."""
        lines = self.assertFails("fail_order_untied_first",
                                 "first: pnp 1 at (5.000, 5.000) um: "
                                 "loop not tied to VSS")
        self.assertEqual(lines[1], "pnp 2 at (45.000, 5.000) um: "
                                   "no closed p+ tap loop")

    def test_pnpid_over_ring_counts_each_nwell_as_one_pnp(self):
        """A PNPID marker grown over the ring still gives 4 PNPs that pass."""
        self.assertEqual(self.assertPasses("pnpid_over_ring")[-1], PASS_LINE)

    def test_two_top_cells_fail_without_top_option(self):
        """An ambiguous top cell fails."""
        self.assertFails("two_tops", "ambiguous")

    def test_two_top_cells_pass_with_top_named(self):
        """--top picks one of two top cells."""
        self.assertPasses("two_tops", "--top", "pnp_group")

    def test_missing_top_cell_fails(self):
        """--top naming a cell that is not there fails."""
        self.assertFails("ring_vss", "top cell no_such_cell not in layout",
                         "--top", "no_such_cell")

    def test_no_arguments_fail(self):
        """A run without a GDS argument fails with a GUARD FAIL line."""
        status, lines = run_check()
        self.assertEqual(status, 1)
        self.assertTrue(lines[-1].startswith("GUARD FAIL: usage"), lines)

    def test_side_cutter_opens_synthetic_ring(self):
        """The side cutter used on the real layout opens ring_vss, any side."""
        for side in ("left", "right", "bottom", "top"):
            with self.subTest(side=side):
                cut = os.path.join(self.tmp, f"ring_vss_cut_{side}.gds")
                self.assertGreater(cut_side(self.gds["ring_vss"], cut,
                                            side), 0)
                self.assertFails(cut, "no closed p+ tap loop")


class GuardRingCrash(unittest.TestCase):
    """The check's own failures are never a pass."""

    def run_main(self, gds):
        """Returns (status, output) of guard_ring.main run in process."""
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            status = guard_ring.main([gds])
        return status, out.getvalue()

    def test_klayout_exception_fails(self):
        """An exception raised inside the check gives GUARD FAIL, exit 1."""
        def boom(layout, name):
            raise RuntimeError("simulated klayout error")
        saved = guard_ring.top_cell
        guard_ring.top_cell = boom
        try:
            with tempfile.TemporaryDirectory() as tmp:
                gds = cases.write_case(cases.ring_vss,
                                       os.path.join(tmp, "ring_vss.gds"))
                status, out = self.run_main(gds)
        finally:
            guard_ring.top_cell = saved
        self.assertEqual(status, 1)
        self.assertIn("GUARD FAIL: check crashed: RuntimeError", out)

    def test_missing_klayout_module_fails(self):
        """Without klayout.db the check fails instead of passing."""
        saved = guard_ring.db
        guard_ring.db = None
        try:
            status, out = self.run_main("any.gds")
        finally:
            guard_ring.db = saved
        self.assertEqual(status, 1)
        self.assertIn("GUARD FAIL: klayout.db not importable", out)


class GuardRingRealLayout(unittest.TestCase):
    """The check on the tiled PNP group of chip A."""

    def require_layout(self):
        """Fails the test, naming the file, when the layout is not built."""
        if not os.path.isfile(REAL_GDS):
            self.fail(f"layout not built: {REAL_GDS} is missing "
                      "(run `bin/oratrim tile chip_a` first)")

    def test_real_pnp_group_passes(self):
        """build/chip_a/gds/pnp_group.gds passes the check."""
        self.require_layout()
        status, lines = run_check(REAL_GDS, "--top", "pnp_group")
        self.assertEqual(status, 0, "\n".join(lines))
        self.assertTrue(lines[-1].startswith("GUARD PASS: "), lines)

    def assertSideCutFails(self, side):
        """Asserts that the real group with one ring side deleted fails."""
        self.require_layout()
        with tempfile.TemporaryDirectory() as tmp:
            cut = os.path.join(tmp, f"pnp_group_cut_{side}.gds")
            self.assertGreater(cut_side(REAL_GDS, cut, side), 0,
                               f"no ring shape found on the {side} side")
            status, lines = run_check(cut, "--top", "pnp_group")
        self.assertEqual(status, 1, "\n".join(lines))
        self.assertTrue(lines[-1].startswith("GUARD FAIL: "), lines)
        self.assertIn("no closed p+ tap loop", lines[-1])

    def test_real_pnp_group_with_left_side_cut_fails(self):
        """The real group with its ring's left side deleted fails."""
        self.assertSideCutFails("left")

    def test_real_pnp_group_with_right_side_cut_fails(self):
        """The real group with its ring's right side deleted fails."""
        self.assertSideCutFails("right")

    def test_real_pnp_group_with_bottom_side_cut_fails(self):
        """The real group with its ring's bottom side deleted fails."""
        self.assertSideCutFails("bottom")

    def test_real_pnp_group_with_top_side_cut_fails(self):
        """The real group with its ring's top side deleted fails."""
        self.assertSideCutFails("top")


if __name__ == "__main__":
    unittest.main()

# ============================================================================
# test_guard_ring.py  tests of the guard ring check
# ============================================================================

import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
CHECK     = ROOT / "checks" / "guard_ring.py"
GENERATOR = ROOT / "tests" / "cases" / "guard_ring_cases.py"
CASES     = ROOT / "build" / "test" / "guard_ring"
BUILT     = ROOT / "build" / "layout"

sys.path.insert(0, str(CHECK.parent))
sys.path.insert(0, str(GENERATOR.parent))

import guard_ring
import guard_ring_cases


def setUpModule():
    shutil.rmtree(CASES, ignore_errors=True)
    result = subprocess.run([sys.executable, str(GENERATOR), str(CASES)],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"case generator failed: {result.stderr.strip()}")


def check(path, *options):
    result = subprocess.run([sys.executable, str(CHECK), str(path), *options],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout.strip(), result.stderr.strip()


class GuardRingTest(unittest.TestCase):

    def verdict(self, case, status, *phrases, options=()):
        code, line, errors = check(CASES / case, *options)
        self.assertEqual(code, status, line or errors)
        self.assertEqual(len(line.splitlines()), 1, line)
        for phrase in phrases:
            self.assertIn(phrase, line)
        return line

    # ------------------------------------------------------------------
    # Ring geometry
    # ------------------------------------------------------------------
    def test_closed_ring_passes(self):
        self.verdict("closed.gds", 0, "PASS tia_case", "20.000 x 14.000 um",
                     "width 1.000 um", "encloses 2 MOS gates")

    def test_grid_gap_fails(self):
        self.verdict("grid_gap.gds", 1, "1 gap", "bottom side at (10.000, 0.000; 10.005, 1.000) um",
                     "lacks Activ")

    def test_metal_gap_fails(self):
        self.verdict("metal_gap.gds", 1, "top side at (8.000, 13.000; 11.000, 14.000) um",
                     "lacks Metal1")

    def test_poly_across_ring_fails(self):
        self.verdict("poly_across.gds", 1, "left side at (0.000, 9.000; 1.000, 9.200) um",
                     "has GatPoly over it")

    def test_nplus_ring_fails(self):
        self.verdict("nplus_ring.gds", 1, "no p+ active under Metal1", "lacks pSD",
                     "has nSD over it")

    def test_ring_in_nwell_fails(self):
        self.verdict("nwell_ring.gds", 1, "no p+ active under Metal1", "has NWell over it")

    def test_gate_on_inner_edge_passes(self):
        self.verdict("gate_inside.gds", 0, "encloses 3 MOS gates")

    def test_gate_on_outer_edge_fails(self):
        self.verdict("gate_outside.gds", 1, "encloses 2 of 3 MOS gates",
                     "gate at (20.000, 5.000; 21.000, 7.000) um")

    def test_larger_of_two_rings_named(self):
        for case in ("two_rings_right.gds", "two_rings_left.gds"):
            self.verdict(case, 1, "ring at (0.000, 0.000; 20.000, 14.000) um encloses 2 of 3 MOS gates")

    def test_side_without_contact_fails(self):
        self.verdict("bare_side.gds", 1, "no contact on its left side")

    # ------------------------------------------------------------------
    # Inputs that cannot be judged
    # ------------------------------------------------------------------
    def test_missing_gds_fails(self):
        self.verdict("missing.gds", 2, "no such file")

    def test_garbled_file_fails(self):
        self.verdict("garbled.gds", 2, "not a GDSII stream")

    def test_empty_file_fails(self):
        self.verdict("empty.gds", 2, "empty file")

    def test_truncated_gds_fails(self):
        self.verdict("truncated.gds", 2, "unreadable GDS")

    def test_gds_without_cell_fails(self):
        self.verdict("no_cell.gds", 2, "holds no cell")

    def test_missing_cell_fails(self):
        self.verdict("closed.gds", 2, "cell tia not found", options=("--cell", "tia"))

    def test_cell_without_gates_fails(self):
        self.verdict("no_gates.gds", 2, "no MOS gate")

    # ------------------------------------------------------------------
    # Kit layers and the built cells
    # ------------------------------------------------------------------
    def test_layer_table_matches_kit(self):
        kit = guard_ring_cases.kit_layers()
        for name, source in guard_ring.LAYERS.items():
            self.assertEqual(kit.get(name), source, name)

    def built(self, cell, test):
        path = BUILT / f"{cell}.gds"
        if not path.is_file():
            reason = f"{path.relative_to(ROOT)} not built, run make layout first"
            print(f"\nskipped {test}: {reason}", file=sys.stderr)
            self.skipTest(reason)
        code, line, errors = check(path, "--cell", cell)
        self.assertEqual(code, 0, line or errors)
        self.assertTrue(line.startswith(f"guard_ring: PASS {cell}:"), line)

    def test_built_cell_passes(self):
        self.built("tia", "test_built_cell_passes")

    def test_built_comparator_passes(self):
        self.built("comparator", "test_built_comparator_passes")


if __name__ == "__main__":
    unittest.main()

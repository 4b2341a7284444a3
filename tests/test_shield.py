"""Shield check of the spiral cell."""

import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT, spiral_cell
from loire import shield
from loire.shield import ShieldError
from loire.sizing import load
from loire.spiral import Plan, Spiral, grid, intercept

SIZING = ROOT / "designs/lna/sizing.toml"
coil = load(SIZING).spiral
plan = Plan.of(Spiral(coil.w_um * 1e-6, coil.s_um * 1e-6, coil.d_um * 1e-6, coil.turns))

# The generator's ring lies 0.5 um outside IND (RING_GAP)
RING_HOLE = 2 * (plan.keepout + 0.5)

# Straps cross the space between these two squares, and nothing else of the shield does
SHIELD_EDGE = plan.outer + 10.0

# Place of the second spiral in the pair
SHIFT = 400.0


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "loire.shield", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def figures_of(path):
    return {(figure.spiral, figure.name): figure for figure in shield.check(path)}


def um_box(half, middle=(0.0, 0.0)):
    x, y = middle
    return db.Region(db.DBox(x - half, y - half, x + half, y + half).to_itype(0.001))


def octagon(apothem):
    """Outline of the outer turn as the generator draws it, in dbu."""
    a, c = grid(apothem), intercept(apothem)
    points = [(c - a, a), (a, c - a), (a, a - c), (c - a, -a), (a - c, -a), (-a, a - c), (-a, c - a), (a - c, a)]
    return db.Region(db.DPolygon([db.DPoint(x, y) for x, y in points]).to_itype(0.001))


def coverage_of(metal1):
    """Second calculation of coverage, on the generator's octagon in place of the hull."""
    hull = octagon(plan.outer)
    return 100.0 * (metal1 & hull).area() / hull.area()


class Copy:
    """The built cell, flattened, for damage with klayout.db."""

    def __init__(self, built):
        self.layout = db.Layout()
        self.layout.read(str(built))
        self.top = self.layout.top_cell()
        self.top.flatten(True)

    def region(self, spec):
        """The layer's shapes, copied so that they outlive the layout."""
        return db.Region(list(db.Region(self.top.begin_shapes_rec(self.layout.layer(*spec))).each()))

    def replace(self, spec, region):
        shapes = self.top.shapes(self.layout.layer(*spec))
        shapes.clear()
        shapes.insert(region)

    def cut(self, spec, region):
        self.replace(spec, self.region(spec) - region)

    def write(self, path):
        self.layout.write(str(path))
        return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return spiral_cell(tmp_path_factory)


@pytest.fixture(scope="module")
def thinned(built, tmp_path_factory):
    """Copies with fingers removed, each up to 1 um from its spine: one just over 90 % coverage
    and one just under."""
    folder = tmp_path_factory.mktemp("thinned")
    copy = Copy(built)
    metal1 = copy.region(shield.METAL1)
    pieces = (metal1 & um_box(plan.outer + 1.0)).merged()
    fingers = sorted(((db.Region(piece), coverage_of(db.Region(piece))) for piece in pieces.each()),
                     key=lambda pair: -pair[1])

    # Remove the largest fingers that keep coverage above 90.05 %
    coverage = coverage_of(metal1)
    kept = []
    for finger, share in fingers:
        if coverage - share > 90.05:
            metal1 -= finger
            coverage -= share
        else:
            kept.append((finger, share))
    over = coverage_of(metal1)

    # Remove one more that brings it under 90 % and not under 89 %
    last = next(finger for finger, share in kept if 89.05 < over - share < 89.95)
    copy.replace(shield.METAL1, metal1)
    copy.write(folder / "over.gds")
    copy.replace(shield.METAL1, metal1 - last)
    copy.write(folder / "under.gds")
    print(f"shield: thinned copies at {over:.2f} % and {coverage_of(metal1 - last):.2f} % by the octagon")
    return {"over": folder / "over.gds", "under": folder / "under.gds"}


# Built cell


def test_built_cell_passes(built):
    print(f"shield: python -m loire.shield on {built}")
    done = command(built)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "shield: pass, 1 spiral, 0 misses" in done.stdout
    assert "loop: none" in done.stdout
    assert done.stdout.count("ok spiral 1 at (0.000, 0.000) um") == 4


def test_built_figures_match_second_calculation(built):
    print(f"shield: coverage against the outer octagon, ring hole against {RING_HOLE:.3f} um")
    figures = figures_of(built)
    metal1 = Copy(built).region(shield.METAL1)
    assert figures[1, "coverage"].value == pytest.approx(coverage_of(metal1), abs=0.01)
    assert figures[1, "ring"].value == pytest.approx(RING_HOLE, abs=0.001)
    assert figures[1, "nets"].value == 4


# Damaged copies


def missing_shield(copy):
    copy.cut(shield.METAL1, um_box(RING_HOLE / 2))


def cut_ring(copy):
    gap = db.Region(db.DBox(plan.keepout, 40.0, plan.keepout + 5.0, 42.0).to_itype(0.001))
    for spec in (shield.ACTIV, shield.PSD, shield.CONT, shield.METAL1):
        copy.cut(spec, gap)


def solid_plate(copy):
    copy.cut(shield.METAL1, um_box(SHIELD_EDGE))
    copy.replace(shield.METAL1, copy.region(shield.METAL1) + um_box(SHIELD_EDGE))


def no_straps(copy):
    copy.cut(shield.METAL1, um_box(RING_HOLE / 2) - um_box(SHIELD_EDGE))


def holed_plate(copy):
    solid_plate(copy)
    copy.cut(shield.METAL1, um_box(5.0))


def bridges(copy, corners):
    """Metal1 squares across the slits between the combs, 10 um out along the diagonals."""
    for x, y in corners:
        copy.replace(shield.METAL1, copy.region(shield.METAL1) + um_box(1.0, (x, y)))


def four_bridges(copy):
    bridges(copy, ((10, 10), (-10, 10), (-10, -10), (10, -10)))


def loose_ring(copy):
    copy.replace(shield.CONT, um_box(0.08, (200.0, 200.0)))


@pytest.mark.parametrize("damage, says", [
    (missing_shield, ("MISS spiral 1 at (0.000, 0.000) um: coverage 0.0 % of the hull of TopMetal2, under 90 %",
                      "MISS spiral 1 at (0.000, 0.000) um: nets: no shield")),
    (cut_ring, ("MISS spiral 1 at (0.000, 0.000) um: ring: no ptap ring (Activ and pSD outside NWell) closes round",
                "MISS spiral 1 at (0.000, 0.000) um: loop: not judged, no ring hole")),
    (solid_plate, ("MISS spiral 1 at (0.000, 0.000) um: loop: a Metal1 plate covers the centre",)),
    (holed_plate, ("MISS spiral 1 at (0.000, 0.000) um: loop: Metal1 closes round the centre (the centre of IND's "
                   "box), enclosing 100.0 um2",)),
    (four_bridges, ("MISS spiral 1 at (0.000, 0.000) um: loop: Metal1 closes round the centre",)),
    (no_straps, ("GND holds the ring and 0 of 4 shield pieces; pieces off GND: 1, 2, 3, 4",)),
    (loose_ring, ("GND holds 4 of 4 shield pieces; the ring is off GND",)),
], ids=lambda value: value.__name__ if callable(value) else "")
def test_damaged_copy_fails(built, tmp_path, damage, says):
    print(f"shield: {damage.__name__} must print {says}")
    copy = Copy(built)
    damage(copy)
    done = command(copy.write(tmp_path / f"{damage.__name__}.gds"))
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    for line in says:
        assert line in done.stdout
    assert "shield: FAIL" in done.stdout


def test_plate_keeps_the_other_figures(built, tmp_path):
    print("shield: a solid plate covers 100 % and stays on GND")
    copy = Copy(built)
    solid_plate(copy)
    figures = figures_of(copy.write(tmp_path / "plate.gds"))
    assert figures[1, "coverage"].value == pytest.approx(100.0, abs=0.01)
    assert figures[1, "nets"].passed and figures[1, "ring"].passed


def test_three_bridges_leave_the_loop_open(built, tmp_path):
    print("shield: three of the four slits bridged")
    copy = Copy(built)
    bridges(copy, ((10, 10), (-10, 10), (-10, -10)))
    done = command(copy.write(tmp_path / "three_bridges.gds"))
    print(done.stdout + done.stderr)
    assert done.returncode == 0 and "ok spiral 1 at (0.000, 0.000) um: loop: none" in done.stdout


@pytest.mark.parametrize("side, passed", [("over", True), ("under", False)])
def test_coverage_either_side_of_90(thinned, side, passed):
    print(f"shield: fingers removed to just {side} 90 %")
    done = command(thinned[side])
    print(done.stdout + done.stderr)
    coverage = figures_of(thinned[side])[1, "coverage"].value
    metal1 = Copy(thinned[side]).region(shield.METAL1)
    assert coverage == pytest.approx(coverage_of(metal1), abs=0.01)
    if passed:
        assert 90.0 < coverage < 91.0 and done.returncode == 0
    else:
        assert 89.0 < coverage < 90.0 and done.returncode == 1
        assert f"MISS spiral 1 at (0.000, 0.000) um: coverage {coverage:.1f} % of the hull of TopMetal2, under 90 %" \
            in done.stdout


# Two spirals in one GDS


def pair(first, second, path):
    layout = db.Layout()
    top = layout.create_cell("pair")
    for index, (source, x) in enumerate(((first, 0.0), (second, SHIFT))):
        original = db.Layout()
        original.read(str(source))
        cell = layout.create_cell(f"spiral{index}")
        cell.copy_tree(original.top_cell())
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0.0)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("order", ["worse second", "worse first"])
def test_two_spirals_fail_on_the_worse(built, thinned, tmp_path, order):
    files = (built, thinned["under"]) if order == "worse second" else (thinned["under"], built)
    worse = 2 if order == "worse second" else 1
    print(f"shield: the built cell and the thinned copy side by side, {order}")
    done = command(pair(*files, tmp_path / "pair.gds"))
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    places = {1: "(0.000, 0.000)", 2: f"({SHIFT:.3f}, 0.000)"}
    for spiral, place in places.items():
        state = "MISS" if spiral == worse else "ok"
        assert f"{state} spiral {spiral} at {place} um: coverage" in done.stdout
        assert f"ok spiral {spiral} at {place} um: ring: hole" in done.stdout
        assert f"ok spiral {spiral} at {place} um: nets:" in done.stdout
    assert f"shield: FAIL, 2 spirals, 1 miss; least coverage 89." in done.stdout
    assert f"(spiral {worse})" in done.stdout.splitlines()[-1]


# Other sizings


@pytest.mark.xfail(strict=True, reason="a one-turn spiral's TopMetal2 feeds widen the hull down to IND's edge")
def test_one_turn_spiral_passes(tmp_path_factory):
    out = spiral_cell(tmp_path_factory, "one turn")
    done = command(out)
    print(done.stdout + done.stderr)
    assert done.returncode == 0


# Files the check cannot judge


def test_missing_file_fails(tmp_path):
    print("shield: a file that does not exist")
    done = command(tmp_path / "absent.gds")
    print(done.stdout + done.stderr)
    assert done.returncode == 2 and "absent.gds: no such file" in done.stdout


def test_text_file_fails():
    print("shield: a text file in place of a GDS")
    done = command(CASES / "shield_not_gds.txt")
    print(done.stdout + done.stderr)
    assert done.returncode == 2 and "not a GDS file" in done.stdout


def test_truncated_gds_fails(built, tmp_path):
    print("shield: the built GDS cut short")
    path = tmp_path / "truncated.gds"
    path.write_bytes(built.read_bytes()[:2000])
    done = command(path)
    print(done.stdout + done.stderr)
    assert done.returncode == 2 and "unreadable GDS" in done.stdout


def test_empty_gds_fails(tmp_path):
    print("shield: a GDS without cells")
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    done = command(path)
    print(done.stdout + done.stderr)
    assert done.returncode == 2 and "0 top cells" in done.stdout


def test_missing_layer_fails(built, tmp_path):
    print("shield: the built cell without Cont")
    copy = Copy(built)
    copy.replace(shield.CONT, db.Region())
    done = command(copy.write(tmp_path / "no_cont.gds"))
    print(done.stdout + done.stderr)
    assert done.returncode == 2 and "no Cont (6/0) shapes in inductor2_le" in done.stdout


def test_no_spiral_fails(built, tmp_path):
    print("shield: the built cell with its TopMetal2 moved off IND")
    copy = Copy(built)
    copy.replace(shield.TOPMETAL2, copy.region(shield.TOPMETAL2).moved(500000, 0))
    with pytest.raises(ShieldError, match="no spiral"):
        shield.check(copy.write(tmp_path / "no_spiral.gds"))


# Hand cell


def hand_cell(path):
    """A square ring, an IND octagon, a TopMetal2 octagon band and six Metal1 boxes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hand")

    def insert(spec, region):
        top.shapes(layout.layer(*spec)).insert(region)

    def box(left, bottom, right, top_edge):
        return db.Region(db.DBox(left, bottom, right, top_edge).to_itype(0.001))

    def cut_octagon(half, corner):
        points = [(half, corner - half), (corner - half, half), (half - corner, half), (-half, corner - half),
                  (-half, half - corner), (half - corner, -half), (corner - half, -half), (half, half - corner)]
        return db.Region(db.DPolygon([db.DPoint(x, y) for x, y in points]).to_itype(0.001))

    ring = um_box(75.0) - um_box(70.0)
    for spec in (shield.ACTIV, shield.PSD, shield.METAL1):
        insert(spec, ring)
    for x, y in ((72.5, 0.0), (-72.5, 0.0), (0.0, 72.5), (0.0, -72.5)):
        insert(shield.CONT, um_box(0.08, (x, y)))
    insert(shield.IND, cut_octagon(60.0, 84.0))
    insert(shield.TOPMETAL2, cut_octagon(50.0, 70.0) - cut_octagon(40.0, 56.0))
    for piece in (box(-30, 5, 30, 25), box(-30, -25, 30, -5), box(30, 30, 50, 50),
                  box(30, 10, 72, 20), box(-72, -20, -30, -10), box(50, 35, 72, 45)):
        insert(shield.METAL1, piece)
    top.shapes(layout.layer(8, 25)).insert(db.DText("GND", db.DTrans(-72.5, 0.0)))
    layout.write(str(path))
    return path


def test_hand_cell(tmp_path):
    print("shield: hand cell, coverage 2850 / 8200 um2")
    figures = figures_of(hand_cell(tmp_path / "hand.gds"))
    # The hull is the TopMetal2 octagon: a 100 um square with |x| + |y| <= 70, so four corners of
    # 30 um legs are cut, 10000 - 4 * 450 = 8200 um2. Inside it lie the two 60 x 20 um boxes
    # (2400), 20 x 10 um of each strap from x = 30 to the straight side at 50 um (400), and of the
    # corner box from 30 to 50 um only the triangle under the diagonal, 10 x 10 / 2 = 50; the strap
    # beyond it lies outside. Coverage is 2850 / 8200 = 34.756 %. The ring's hole is 140 um square,
    # and the three Metal1 pieces reach the ring's Metal1 through their straps.
    assert figures[1, "coverage"].value == pytest.approx(100.0 * 2850 / 8200, abs=0.1)
    assert not figures[1, "coverage"].passed
    assert figures[1, "ring"].value == pytest.approx(140.0, abs=0.001)
    assert figures[1, "loop"].passed
    assert figures[1, "nets"].passed and figures[1, "nets"].value == 3
    assert "1 net on the ring and shield" in figures[1, "nets"].text

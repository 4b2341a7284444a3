"""The spiral read back from its GDS against the sizing it was drawn from."""

import math

import klayout.db as db
import pytest

from conftest import CASES, ROOT, SPIRAL_CHANGES, spiral_cell
from loire.sizing import load
from loire.spiral import Plan, Spiral, grid, intercept
from loire.spiral_gds import GDS_HEADER, SpiralGdsError, dimensions, main, read

SIZING = ROOT / "designs/lna/sizing.toml"

# The centre line crosses only the vertical sides of the turns, whose edges lie on the 5 nm
# drawing grid; the diagonals, snapped to twice the grid, do not enter. grid(d / 2) and each
# apothem are rounded by up to 2.5 nm, so w, s and d read within one grid step of the sizing.
TOLERANCE = 0.005

# Changed cells (conftest.SPIRAL_CHANGES): each value differs from the committed one by far more
# than TOLERANCE
CHANGES = SPIRAL_CHANGES


def built(factory, name="committed"):
    """The spiral cell drawn from the committed sizing, or from it with one change of CHANGES."""
    return spiral_cell(factory, name)


def sized(name="committed"):
    coil = load(SIZING).changed(CHANGES.get(name, {})).spiral
    return coil.w_um, coil.s_um, coil.d_um, coil.turns


def plan(name="committed"):
    w, s, d, turns = sized(name)
    return Plan.of(Spiral(w * 1e-6, s * 1e-6, d * 1e-6, turns))


def only(path):
    spirals = read(path)
    assert len(spirals) == 1
    return spirals[0]


# Centre-line figures


def test_committed_cell_reads_as_sized(tmp_path_factory):
    spiral = only(built(tmp_path_factory))
    w, s, d, turns = sized()
    print(f"spiral_gds: committed cell reads w {spiral.w} um, s {spiral.s} um, d {spiral.d} um, {spiral.turns} turns")
    assert spiral.turns == turns == spiral.polygons
    assert spiral.w == pytest.approx(w, abs=TOLERANCE)
    assert spiral.s == pytest.approx(s, abs=TOLERANCE)
    assert spiral.d == pytest.approx(d, abs=TOLERANCE)
    assert spiral.centre == pytest.approx((0.0, 0.0))


@pytest.mark.parametrize("name", ["d", "turns"])
def test_changed_cell_reads_its_changed_value(name, tmp_path_factory):
    spiral = only(built(tmp_path_factory, name))
    w, s, d, turns = sized(name)
    print(f"spiral_gds: cell with {name} changed reads w {spiral.w} um, s {spiral.s} um, d {spiral.d} um, "
          f"{spiral.turns} turns")
    read_values = {"w": spiral.w, "s": spiral.s, "d": spiral.d}
    for key, value in {"w": w, "s": s, "d": d}.items():
        assert read_values[key] == pytest.approx(value, abs=TOLERANCE)
    assert spiral.turns == turns
    committed = dict(zip(("w", "s", "d", "turns"), sized()))
    changed = {"w": spiral.w, "d": spiral.d, "turns": spiral.turns}[name]
    assert abs(changed - committed[name]) > TOLERANCE


def sides(widths, gaps, radius, centre=0.0):
    """Pieces (left, right) in um on both sides of the centre, innermost first."""
    pieces = []
    for sign in (-1, 1):
        near = radius
        for index, width in enumerate(widths):
            span = sorted((centre + sign * near, centre + sign * (near + width)))
            pieces.append(tuple(span))
            near += width + (gaps[index] if index < len(gaps) else 0.0)
    return pieces


def test_centre_line_figures_by_hand():
    turns, w, s, d = dimensions(sides([3.0, 3.0, 3.0], [2.0, 2.0], 40.0, centre=100.0), 100.0)
    assert (turns, w, s, d) == (3, pytest.approx(3.0), pytest.approx(2.0), pytest.approx(80.0))


@pytest.mark.parametrize("spread, fails", [(0.019, False), (0.021, True)])
def test_unequal_trace_widths_just_inside_and_past_the_limit(spread, fails):
    # One of four widths lies spread above their mean m: 3 w + x = 4 m and x = (1 + spread) m
    mean = 3 * 3.0 / (3 - spread)
    pieces = sides([3.0, 3.0], [2.0], 40.0)
    left, right = pieces[-1]
    pieces[-1] = (left, left + (1 + spread) * mean)
    if fails:
        with pytest.raises(SpiralGdsError, match="trace widths"):
            dimensions(pieces, 0.0)
    else:
        assert dimensions(pieces, 0.0)[1] == pytest.approx(mean)


@pytest.mark.parametrize("order", ["more on the left", "more on the right"])
def test_sides_with_other_turn_counts_fail(order):
    left = [piece for piece in sides([3.0, 3.0, 3.0], [2.0, 2.0], 40.0) if piece[1] <= 0]
    right = [piece for piece in sides([3.0, 3.0], [2.0], 40.0) if piece[0] >= 0]
    if order == "more on the right":
        left, right = [(-b, -a) for a, b in right], [(-b, -a) for a, b in left]
    with pytest.raises(SpiralGdsError, match="turns on the left"):
        dimensions(left + right, 0.0)


def test_spiral_off_its_centre_fails():
    pieces = [(a - 1.0, b - 1.0) for a, b in sides([3.0, 3.0], [2.0], 40.0)]
    with pytest.raises(SpiralGdsError, match="d / 2"):
        dimensions(pieces, 0.0)


# Conductor path


def test_committed_path_by_hand(tmp_path_factory):
    spiral = only(built(tmp_path_factory))
    layout = plan()
    w, feed = layout.w, layout.feed_width

    # Centre-line octagon of each turn: apothem a and diagonals |x| + |y| = c
    def perimeter(turn):
        a = layout.inner(turn) + w / 2
        c = (intercept(layout.inner(turn)) + intercept(layout.inner(turn) + w)) / 2
        return 8 * (c - a) + 4 * math.sqrt(2) * (2 * a - c)

    # Feed centre f, crossing half-width h, half-gap g of a crossing, feed length from IND's edge
    f = layout.feed_gap + feed / 2
    h = layout.pitch / 2
    g = layout.gap
    feed_length = grid(layout.keepout) - (layout.inner(0) + w / 2)
    topmetal2 = perimeter(0) + perimeter(1) - 2 * f - 2 * h - 2 * g + 2 * math.sqrt(2) * h
    bridge = 2 * (g - h) + 2 * math.sqrt(2) * h
    print(f"spiral_gds: committed path {spiral.length:.3f} um, TopMetal2 {spiral.squares('TopMetal2'):.3f} and "
          f"TopMetal1 {spiral.squares('TopMetal1'):.3f} squares, cuts {spiral.cuts}; by hand "
          f"{topmetal2 + bridge + 2 * feed_length:.3f} um, {topmetal2 / w:.3f} and "
          f"{bridge / w + 2 * feed_length / feed:.3f} squares")
    assert spiral.length == pytest.approx(topmetal2 + bridge + 2 * feed_length, abs=0.01)
    assert spiral.squares("TopMetal2") == pytest.approx(topmetal2 / w, rel=0.003)
    assert spiral.squares("TopMetal1") == pytest.approx(bridge / w + 2 * feed_length / feed, rel=0.003)

    # LA's feed, the bridge from the outer turn to the inner, LB's feed
    feeds, _, inner, outer = layout.vias()
    assert spiral.cuts == [feeds, outer, inner, feeds]
    assert [(c.before, c.after) for c in spiral.connections] == [("TopMetal1", "TopMetal2"), ("TopMetal2", "TopMetal1"),
                                                                 ("TopMetal1", "TopMetal2"), ("TopMetal2", "TopMetal1")]


def test_path_runs_from_la_to_lb_without_a_break(tmp_path_factory):
    spiral = only(built(tmp_path_factory))
    first, last = spiral.segments[0], spiral.segments[-1]
    edge = -grid(plan().keepout)
    assert (first.x0, first.y0) == pytest.approx((-(plan().feed_gap + plan().feed_width / 2), edge))
    assert (last.x1, last.y1) == pytest.approx((plan().feed_gap + plan().feed_width / 2, edge))
    for one, other in zip(spiral.segments, spiral.segments[1:]):
        assert (one.x1, one.y1) == (other.x0, other.y0)


@pytest.mark.parametrize("name, layers", [("one turn", {"TopMetal2"}), ("turns", {"TopMetal2", "TopMetal1"})])
def test_one_and_three_turn_paths(name, layers, tmp_path_factory):
    spiral = only(built(tmp_path_factory, name))
    layout = plan(name)
    print(f"spiral_gds: {name} cell: path {spiral.length:.3f} um, TopMetal2 {spiral.squares('TopMetal2'):.3f} and "
          f"TopMetal1 {spiral.squares('TopMetal1'):.3f} squares, cuts {spiral.cuts}")
    assert {segment.layer for segment in spiral.segments} == layers
    assert sorted(spiral.cuts) == sorted(layout.vias())
    if name == "one turn":
        # One octagon less the feeds' gap, and two feeds of the trace width
        a = layout.inner(0) + layout.w / 2
        c = (intercept(layout.inner(0)) + intercept(layout.inner(0) + layout.w)) / 2
        octagon = 8 * (c - a) + 4 * math.sqrt(2) * (2 * a - c)
        centre = layout.feed_gap + layout.w / 2
        feeds = 2 * (grid(layout.keepout) - a)
        assert spiral.length == pytest.approx(octagon - 2 * centre + feeds, abs=0.01)


# Files


def combined(paths, out):
    """One top cell holding each cell of paths, 400 um apart, inserted in that order."""
    layout = db.Layout()
    top = layout.create_cell("pair")
    for index, path in enumerate(paths):
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(f"spiral{index}")
        cell.copy_tree(source.top_cell())
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(round(400 / layout.dbu) * index, 0))))
    layout.write(str(out))
    return out


def test_two_spirals_read_in_both_orders(tmp_path_factory, tmp_path):
    committed, changed = built(tmp_path_factory), built(tmp_path_factory, "d")
    for order, paths in (("committed first", [committed, changed]), ("changed first", [changed, committed])):
        spirals = read(combined(paths, tmp_path / "pair.gds"))
        diameters = [spiral.d for spiral in spirals]
        print(f"spiral_gds: two spirals, {order}: d {diameters} um at {[spiral.centre for spiral in spirals]}")
        assert sorted(diameters) == pytest.approx([sized()[2], sized("d")[2]], abs=TOLERANCE)
        assert [spiral.centre[0] for spiral in spirals] == pytest.approx([0.0, 400.0])


def test_stray_topmetal2_inside_ind_fails(tmp_path_factory, tmp_path):
    layout = db.Layout()
    layout.read(str(built(tmp_path_factory)))
    layer = layout.layer(134, 0)
    layout.top_cell().shapes(layer).insert(db.DBox(-1, 20, 1, 22))
    out = tmp_path / "stray.gds"
    layout.write(str(out))
    with pytest.raises(SpiralGdsError, match="2 turns on the centre line but 3 merged TopMetal2 polygons"):
        read(out)
    assert main([str(out)]) != 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiralGdsError, match="no such file"):
        read(tmp_path / "absent.gds")
    assert main([str(tmp_path / "absent.gds")]) != 0


def test_file_that_is_no_gds_fails(tmp_path):
    # The case is kept as text, because the repository ignores *.gds
    note = tmp_path / "note.gds"
    note.write_bytes((CASES / "spiral_not_a_gds.txt").read_bytes())
    with pytest.raises(SpiralGdsError, match="not a GDS"):
        read(note)
    assert main([str(note)]) != 0


def test_gds_without_a_spiral_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("empty")
    top.shapes(layout.layer(27, 0)).insert(db.DBox(-50, -50, 50, 50))
    top.shapes(layout.layer(134, 0)).insert(db.DBox(60, -5, 70, 5))
    out = tmp_path / "empty.gds"
    layout.write(str(out))
    with pytest.raises(SpiralGdsError, match="no spiral"):
        read(out)
    assert main([str(out)]) != 0


def test_truncated_gds_fails(tmp_path):
    out = tmp_path / "truncated.gds"
    out.write_bytes(GDS_HEADER + bytes(range(40)))
    with pytest.raises(SpiralGdsError, match="unreadable GDS"):
        read(out)


def test_command_prints_each_spiral(tmp_path_factory, capsys):
    assert main([str(built(tmp_path_factory))]) == 0
    printed = capsys.readouterr().out
    print(printed)
    w, s, d, turns = sized()
    feeds, _, inner, outer = plan().vias()
    assert f"{turns} turns, w {w:.4f} um, s {s:.4f} um, d {d:.4f} um" in printed
    assert f"TopVia2 cuts at each change of layer from LA to LB: {feeds}, {outer}, {inner}, {feeds}" in printed

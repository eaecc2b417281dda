# Guard-ring check cases

import gdstk
import pytest

from lerk_sizer.checks import guard_ring

ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
WIDTH = 0.5


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def contact_row(cell, x0, y0, x1, y1, bare=None):
    # Contacts along a side at 0.34 um pitch; bare = (start, length) leaves that stretch
    # of a horizontal side without contacts, bounded by a contact edge at each end
    horizontal = (x1 - x0) > (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - 0.34) // 0.34)
    middle = (y0 + y1) / 2
    for index in range(count):
        offset = 0.34 + index * 0.34
        centre = (x0 + offset, middle) if horizontal else ((x0 + x1) / 2, y0 + offset)
        if bare and bare[0] - 0.5 < centre[0] < bare[0] + bare[1] + 0.5:
            continue
        rect(cell, CONT, centre[0] - 0.08, centre[1] - 0.08, centre[0] + 0.08, centre[1] + 0.08)
    if bare:
        start, stretch = bare
        rect(cell, CONT, start - 0.16, middle - 0.08, start, middle + 0.08)
        rect(cell, CONT, start + stretch, middle - 0.08, start + stretch + 0.16, middle + 0.08)


def ring(cell, outer, p_type, gap=None, bare=None):
    # Four sides of tap diffusion under metal; gap cuts the bottom side, bare drops its contacts
    x0, y0, x1, y1 = outer
    sides = [(x0, y0, x1, y0 + WIDTH), (x0, y1 - WIDTH, x1, y1),
             (x0, y0 + WIDTH, x0 + WIDTH, y1 - WIDTH), (x1 - WIDTH, y0 + WIDTH, x1, y1 - WIDTH)]
    for number, (a, b, c, d) in enumerate(sides):
        pieces = [(a, c)]
        if number == 0 and gap is not None:
            middle = round((a + c) / 2, 3)
            pieces = [(a, middle), (round(middle + gap, 3), c)]
        for left, right in pieces:
            rect(cell, ACTIV, left, b, right, d)
            rect(cell, METAL1, left, b, right, d)
            if p_type:
                rect(cell, PSD, left - 0.1, b - 0.1, right + 0.1, d + 0.1)
        contact_row(cell, a, b, c, d, bare=bare if number == 0 else None)


def pair_cell(name="pair", n_ring=True, p_ring=True, gap=None, bare=None):
    cell = gdstk.Cell(name)
    rect(cell, NWELL, -1.7, -1.7, 11.7, 11.7)
    rect(cell, PSD, 1.6, 1.6, 8.4, 8.4)
    rect(cell, ACTIV, 2, 2, 8, 8)
    for x in (3, 5, 7):
        rect(cell, GATPOLY, x - 0.2, 1.8, x + 0.2, 8.2)
    if n_ring:
        ring(cell, (-1, -1, 11, 11), p_type=False, gap=gap)
    if p_ring:
        ring(cell, (-3, -3, 13, 13), p_type=True, bare=bare)
    return cell


def write(tmp_path, cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / f"{cell.name}.gds"
    library.write_gds(str(path))
    return path


def test_closed_rings_pass(tmp_path):
    print("closed rings")
    name, findings = guard_ring.check(write(tmp_path, pair_cell()))
    assert findings == []


def test_gap_just_wider_than_grid_fails_with_its_place(tmp_path):
    print("gap of 10 nm in the n-tap ring")
    name, findings = guard_ring.check(write(tmp_path, pair_cell(gap=0.01)))
    assert len(findings) == 1
    assert findings[0].startswith("n-tap ring has a gap at (5.005, -0.750)")


def test_missing_ring_fails(tmp_path):
    print("no rings at all")
    name, findings = guard_ring.check(write(tmp_path, pair_cell(n_ring=False, p_ring=False)))
    assert "no n-tap ring: the cell has no n-tap diffusion" in findings
    assert "no p-tap ring: the cell has no p-tap diffusion" in findings


def test_missing_outer_ring_alone_fails(tmp_path):
    print("n-tap ring only")
    name, findings = guard_ring.check(write(tmp_path, pair_cell(p_ring=False)))
    assert findings == ["no p-tap ring: the cell has no p-tap diffusion"]


def test_uncontacted_stretch_just_past_reach_fails(tmp_path):
    # A contact covers 1 um to either side, so a bare stretch of 2.01 um leaves 10 nm uncovered
    print("bare stretch just past the contact reach")
    name, findings = guard_ring.check(write(tmp_path, pair_cell(bare=(3.0, 2.01))))
    assert len(findings) == 1
    assert findings[0].startswith("p-tap ring has no contact under metal near")


def test_uncontacted_stretch_within_reach_passes(tmp_path):
    print("bare stretch within the contact reach")
    name, findings = guard_ring.check(write(tmp_path, pair_cell(bare=(3.0, 1.99))))
    assert findings == []


def test_no_device_fails(tmp_path):
    print("cell with rings and no transistor")
    cell = gdstk.Cell("empty")
    ring(cell, (-1, -1, 11, 11), p_type=False)
    name, findings = guard_ring.check(write(tmp_path, cell))
    assert findings == ["no transistor gate in empty"]


def test_missing_gds_fails(tmp_path):
    print("missing GDS")
    with pytest.raises(guard_ring.RingError, match="no such GDS file"):
        guard_ring.check(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    print("garbled GDS")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(guard_ring.RingError, match="not a readable GDS"):
        guard_ring.check(path)


def test_command_exits_non_zero_on_a_gap(tmp_path, capsys):
    print("command line on a gap")
    assert guard_ring.main([str(write(tmp_path, pair_cell(gap=0.01)))]) == 1
    assert "guard ring: FAIL pair: n-tap ring has a gap" in capsys.readouterr().out

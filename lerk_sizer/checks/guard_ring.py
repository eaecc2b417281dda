# Guard-ring check of the input pair

import argparse
import pathlib
import sys

import klayout.db as db

from ..layout.layers import ACTIV, CONT, GATPOLY, METAL1, NWELL, PSD

# A ring stretch farther than this from a contact under metal counts as uncontacted
CONTACT_REACH_UM = 1.0

# Closing distance used only to point at a gap, never to decide whether the ring is closed
GAP_SEARCH_UM = 2.0


class RingError(RuntimeError):
    pass


def load(path, cell_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RingError(f"{path}: expected one top cell, found {len(tops)}")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RingError(f"{path}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def place(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


def ring_findings(kind, taps, contacted, inside, layout):
    # Judge one tap ring: closed around everything inside, and contacted all round
    dbu = layout.dbu
    if taps.is_empty():
        return [f"no {kind} ring: the cell has no {kind} diffusion"]

    outside = inside - taps.holes()
    findings = []
    if not outside.is_empty():
        reach = int(round(GAP_SEARCH_UM / dbu))
        closed = taps.sized(reach).sized(-reach)
        if (inside - closed.holes()).is_empty():
            places = ", ".join(place(gap.bbox(), dbu) for gap in (closed - taps).each())
            findings.append(f"{kind} ring has a gap at {places}")
        else:
            findings.append(f"{kind} ring is not closed around the pair; the part left outside "
                            f"spans {place(outside.bbox(), dbu)}")

    reach = int(round(CONTACT_REACH_UM / dbu))
    bare = taps - contacted.sized(reach)
    for piece in bare.each():
        findings.append(f"{kind} ring has no contact under metal near {place(piece.bbox(), dbu)}")
    return findings


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    metal1 = region(layout, cell, METAL1)
    gates = region(layout, cell, GATPOLY) & activ

    if gates.is_empty():
        return cell.name, [f"no transistor gate in {cell.name}"]

    # Split the diffusion into tap kinds, each contacted where it carries a contact under metal
    n_taps = (activ & nwell) - psd
    p_taps = (activ & psd) - nwell
    n_contacted = cont & n_taps & metal1
    p_contacted = cont & p_taps & metal1

    findings = ring_findings("n-tap", n_taps, n_contacted, gates, layout)
    findings += ring_findings("p-tap", p_taps, p_contacted, gates + n_taps, layout)
    return cell.name, findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lerk-sizer check-ring",
                                     description="prove that the input pair sits inside closed, contacted tap rings")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    try:
        name, findings = check(arguments.gds, arguments.cell)
    except RingError as error:
        print(f"guard ring: FAIL {error}")
        return 1
    if findings:
        for finding in findings:
            print(f"guard ring: FAIL {name}: {finding}")
        return 1
    print(f"guard ring: PASS {name}: closed n-tap and p-tap rings, contacted all round")
    return 0


if __name__ == "__main__":
    sys.exit(main())

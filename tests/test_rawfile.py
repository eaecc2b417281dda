# Binary raw files

import numpy as np
import pytest

from lerk_sizer import rawfile


def raw_bytes(names, table, flags="real", dims=None, points=None, count=None):
    points = table.shape[0] if points is None else points
    count = len(names) if count is None else count
    lines = ["Title: test", "Plotname: DC transfer characteristic", f"Flags: {flags}",
             f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        extra = f" dims={dims[index]}" if dims and dims[index] is not None else ""
        lines.append(f"\t{index}\t{name}\tvoltage{extra}")
    return ("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes()


def test_reads_vectors_by_name(tmp_path):
    print("two vectors of three points")
    table = np.array([[0.0, 1.0], [0.5, 2.0], [1.0, 4.0]])
    path = tmp_path / "good.raw"
    path.write_bytes(raw_bytes(["v(gate)", "@n.xm0.nsg13_hv_nmos[gm]"], table))
    vectors = rawfile.read(path)
    assert list(vectors) == ["v(gate)", "@n.xm0.nsg13_hv_nmos[gm]"]
    assert vectors["@n.xm0.nsg13_hv_nmos[gm]"].tolist() == [1.0, 2.0, 4.0]


def test_missing_file_fails(tmp_path):
    print("raw file that ngspice never wrote")
    with pytest.raises(rawfile.RawError, match="wrote no raw file"):
        rawfile.read(tmp_path / "absent.raw")


def test_short_data_fails(tmp_path):
    print("raw file cut one value short")
    path = tmp_path / "short.raw"
    path.write_bytes(raw_bytes(["v(gate)", "v(drain)"], np.zeros((3, 2)))[:-8])
    with pytest.raises(rawfile.RawError, match="bytes of data"):
        rawfile.read(path)


def test_header_without_data_fails(tmp_path):
    print("raw file cut inside its header")
    path = tmp_path / "header.raw"
    path.write_bytes(raw_bytes(["v(gate)"], np.zeros((3, 1))).split(b"Binary:")[0])
    with pytest.raises(rawfile.RawError, match="no binary section"):
        rawfile.read(path)


def test_empty_vector_fails(tmp_path):
    print("vector saved with dims=0, as ngspice writes an unknown device quantity")
    path = tmp_path / "empty.raw"
    path.write_bytes(raw_bytes(["v(gate)", "v(@n.xm0.nsg13_hv_nmos[vdsat])"], np.zeros((3, 2)), dims=[None, 0]))
    with pytest.raises(rawfile.RawError, match=r"vdsat\]\) is empty"):
        rawfile.read(path)


def test_complex_data_fails(tmp_path):
    print("raw file of complex data")
    path = tmp_path / "complex.raw"
    path.write_bytes(raw_bytes(["frequency"], np.zeros((3, 1)), flags="complex"))
    with pytest.raises(rawfile.RawError, match="expected real data"):
        rawfile.read(path)


def test_wrong_variable_count_fails(tmp_path):
    print("header that promises three vectors and lists two")
    path = tmp_path / "count.raw"
    path.write_bytes(raw_bytes(["v(gate)", "v(drain)"], np.zeros((3, 2)), count=3))
    with pytest.raises(rawfile.RawError, match="lists 2 variables, not 3"):
        rawfile.read(path)


def test_garbled_variable_line_fails(tmp_path):
    print("variable line without a type")
    path = tmp_path / "garbled.raw"
    data = raw_bytes(["v(gate)"], np.zeros((3, 1))).replace(b"\t0\tv(gate)\tvoltage", b"v(gate)")
    path.write_bytes(data)
    with pytest.raises(rawfile.RawError, match="unreadable variable line"):
        rawfile.read(path)


def test_quantity_names_lose_their_wrapper():
    print("device quantity names")
    assert rawfile.quantity_name("v(@n.xm0.nsg13_hv_nmos[lp_cgbov])") == "@n.xm0.nsg13_hv_nmos[lp_cgbov]"
    assert rawfile.quantity_name("i(@n.xm3.nsg13_hv_pmos[ids])") == "@n.xm3.nsg13_hv_pmos[ids]"
    assert rawfile.quantity_name("@n.xm0.nsg13_hv_nmos[gm]") == "@n.xm0.nsg13_hv_nmos[gm]"
    assert rawfile.quantity_name("v(gate)") == "v(gate)"

# Device table build and store

import os
import pathlib
import signal
import subprocess
import sys
import threading
import time

import numpy as np
import pytest

from lerk_sizer import kit, lookup, spice, tables

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Two lengths on a coarse bias grid, enough to exercise the runner and the store in a fraction of a second
SMALL_GRID = {
    "lengths_um": (0.45, 1.0),
    "finger_widths_um": (2.0, 5.0),
    "vgs_step": 0.3,
    "vds_step": 0.3,
    "vgs_stop": 3.3,
    "vds_stop": 3.3,
    "vsb": (0.0, 1.5),
}


def small_build(folder, **options):
    return tables.build(folder, devices=("sg13_hv_nmos",), corners=("tt",), temperatures=(27,),
                        grid=SMALL_GRID, **options)


def synthetic_vectors(device, grid):
    # Vectors as a raw file of the sweep deck would hold them
    grid_axes = tables.axes(grid)
    gate, drain = np.meshgrid(grid_axes["vgs"], grid_axes["vds"])
    sign = -1.0 if device == "sg13_hv_pmos" else 1.0
    vectors = {"v(gate)": sign * gate.ravel(), "v(drain)": sign * drain.ravel()}
    count = len(grid_axes["finger_widths_um"]) * len(grid_axes["vsb"])
    for index in range(count):
        for quantity in tables.QUANTITIES:
            vectors[f"v({tables.vector(index, device, quantity)})"] = gate.ravel() + index
    return vectors


# Sweep parsing

def test_sweep_is_parsed_onto_the_grid():
    print("synthetic sweep of the small grid")
    result = tables.parse_sweep(synthetic_vectors("sg13_hv_pmos", SMALL_GRID), "sg13_hv_pmos", SMALL_GRID, "deck")
    gate = tables.axes(SMALL_GRID)["vgs"]
    assert result["gm"].shape == (2, len(gate), len(gate), 2)
    assert result["gm"][0, :, 3, 0].tolist() == pytest.approx(gate.tolist())
    assert result["gm"][1, 4, 0, 1] == pytest.approx(gate[4] + 3)


def test_short_sweep_fails():
    print("sweep with one point fewer than the grid")
    vectors = {name: values[:-1] for name, values in synthetic_vectors("sg13_hv_nmos", SMALL_GRID).items()}
    with pytest.raises(tables.TableError, match="deck: 143 points where the grid asks for 144"):
        tables.parse_sweep(vectors, "sg13_hv_nmos", SMALL_GRID, "deck")


def test_reordered_sweep_fails():
    print("sweep whose gate and drain loops are swapped")
    vectors = synthetic_vectors("sg13_hv_nmos", SMALL_GRID)
    vectors["v(gate)"], vectors["v(drain)"] = vectors["v(drain)"], vectors["v(gate)"]
    with pytest.raises(tables.TableError, match="does not follow the grid"):
        tables.parse_sweep(vectors, "sg13_hv_nmos", SMALL_GRID, "deck")


def test_missing_quantity_vector_fails():
    print("sweep without one saved quantity")
    vectors = synthetic_vectors("sg13_hv_nmos", SMALL_GRID)
    del vectors[f"v({tables.vector(3, 'sg13_hv_nmos', 'sfl')})"]
    with pytest.raises(tables.TableError, match=r"no vector @n.xm3.nsg13_hv_nmos\[sfl\]"):
        tables.parse_sweep(vectors, "sg13_hv_nmos", SMALL_GRID, "deck")


def test_non_finite_value_fails():
    print("sweep with a NaN")
    vectors = synthetic_vectors("sg13_hv_nmos", SMALL_GRID)
    vectors[f"v({tables.vector(0, 'sg13_hv_nmos', 'gds')})"][5] = np.nan
    with pytest.raises(tables.TableError, match="gds holds a value that is not finite"):
        tables.parse_sweep(vectors, "sg13_hv_nmos", SMALL_GRID, "deck")


def test_overlaps_are_added():
    # Overlaps 2 and 3 less the fringes 0.25 and 0.5 leave 1.75 and 2.5 a finger, so cgg is 10 + 1.75 + 2.5,
    # cgs 4 + 1.75, css 5 + 1.75, cgd 1 + 2.5, cdd 6 + 2.5 and cdg 7 + 2.5, and cds keeps its -3
    print("per-finger overlap capacitances folded in, against the sums written out in the test")
    values = {name: np.array([value]) for name, value in
              {"cgg": 10.0, "cgs": 4.0, "css": 5.0, "cgd": 1.0, "cdd": 6.0, "cdg": 7.0, "cds": -3.0, "cgsol": 2.0,
               "cgdol": 3.0, "lp_cfr": 0.25, "lp_cfrd": 0.5, "lp_cgbov": 0.4}.items()}
    result = tables.add_overlaps(values)
    assert [float(result[name][0]) for name in ("cgg", "cgs", "css", "cgd", "cdd", "cdg", "cds")] == \
        [14.25, 5.75, 6.75, 3.5, 8.5, 9.5, -3.0]


# Junction parts

def junction_vectors(device, parts):
    # Vectors of the junction sweep for given area, perimeter and width parts
    axis = tables.junction_axis()
    sign = -1.0 if device == "sg13_hv_pmos" else 1.0
    vectors = {"v(bias)": sign * axis}
    for index, (area, perimeter) in enumerate(tables.JUNCTION_SHAPES):
        value = (parts[0] * area * 1e-12 + parts[1] * perimeter * 1e-6
                 + parts[2] * tables.JUNCTION_WIDTH_UM * 1e-6) * (1 + 0.1 * axis)
        for side in ("cjd", "cjs"):
            vectors[f"v({tables.vector(index, device, side)})"] = value
    return vectors


@pytest.mark.parametrize("device", tables.DEVICES)
def test_junction_parts_are_recovered(device):
    print(f"{device} junction sweep built from known parts, split back into them")
    parts = (1e-3, 1e-10, 2e-11)
    found = tables.parse_junctions(junction_vectors(device, parts), device, "deck")
    for side in ("junction_drain", "junction_source"):
        for index, part in enumerate(parts):
            assert found[side][index] == pytest.approx(part * (1 + 0.1 * tables.junction_axis()), rel=1e-9)


def test_short_junction_sweep_fails():
    print("junction sweep one point short")
    vectors = {name: values[:-1] for name, values in junction_vectors("sg13_hv_nmos", (1e-3, 1e-10, 0)).items()}
    with pytest.raises(tables.TableError, match="does not follow"):
        tables.parse_junctions(vectors, "sg13_hv_nmos", "deck")


def test_missing_junction_vector_fails():
    print("junction sweep without the third shape's cjs")
    vectors = junction_vectors("sg13_hv_nmos", (1e-3, 1e-10, 0))
    del vectors[f"v({tables.vector(2, 'sg13_hv_nmos', 'cjs')})"]
    with pytest.raises(tables.TableError, match="no vector"):
        tables.parse_junctions(vectors, "sg13_hv_nmos", "deck")


def test_junction_without_an_area_part_fails():
    print("junction sweep whose doubled area adds nothing")
    with pytest.raises(tables.TableError, match="not finite and positive"):
        tables.parse_junctions(junction_vectors("sg13_hv_nmos", (0.0, 1e-10, 0)), "sg13_hv_nmos", "deck")


# Choices and kit

def test_unknown_corner_and_device_fail():
    print("unknown corner, device and temperature")
    with pytest.raises(tables.TableError, match="unknown corner 'xx'"):
        tables.build("unused", corners=("xx",))
    with pytest.raises(tables.TableError, match="unknown device 'nfet'"):
        tables.build("unused", devices=("nfet",))
    with pytest.raises(tables.TableError, match="unknown temperature 85"):
        lookup.load("sg13_hv_nmos", "tt", 85)


def test_command_names_the_bad_input():
    print("lerk-sizer tables with an unknown corner and an unknown device")
    for option, value, message in (("--corner", "xx", "unknown corner 'xx'"),
                                   ("--device", "nfet", "unknown device 'nfet'")):
        result = subprocess.run([sys.executable, "-m", "lerk_sizer", "tables", option, value],
                                cwd=ROOT, capture_output=True, text=True, timeout=120)
        assert result.returncode == 1
        assert message in result.stderr


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    print("table build without PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        small_build(tmp_path)


def test_made_up_kit_fails(tmp_path):
    print("table build for the kit nokit")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        small_build(tmp_path, kit_name="nokit")


# Store

def test_truncated_table_is_refused_and_rebuilt(tmp_path, kit_available):
    print("small table, cut in half, then rebuilt")
    path, = small_build(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(tables.TableError, match=f"{path.name}: unreadable table"):
        tables.read_table(path)

    lines = []
    assert small_build(tmp_path, report=lines.append) == [path]
    assert lines[0].startswith("tables: 0 of 1 up to date")
    assert tables.read_table(path)["gm"].dtype == np.float32


def test_table_lacking_a_quantity_is_refused(tmp_path, kit_available):
    print("small table without sfl")
    path, = small_build(tmp_path)
    contents = dict(tables.read_table(path))
    del contents["sfl"]
    np.savez(path, **contents)
    with pytest.raises(tables.TableError, match="lacks sfl"):
        tables.read_table(path)


def test_table_with_a_short_junction_part_is_refused(tmp_path, kit_available):
    print("small table whose drain junction parts lose a voltage")
    path, = small_build(tmp_path)
    contents = dict(tables.read_table(path))
    contents["junction_drain"] = contents["junction_drain"][:, :-1]
    np.savez(path, **contents)
    with pytest.raises(tables.TableError, match="junction_drain has shape"):
        tables.read_table(path)


def test_missing_table_is_refused(tmp_path):
    print("lookup in an empty folder")
    with pytest.raises(tables.TableError, match="sg13_hv_pmos_ss_125C.npz: no such table"):
        lookup.load("sg13_hv_pmos", "ss", 125, folder=tmp_path)


def test_stale_table_is_refused(tmp_path, typical_tables):
    print("table whose key belongs to other models")
    contents = dict(tables.read_table(typical_tables / "sg13_hv_nmos_tt_27C.npz"))
    contents["key"] = np.array("0" * 64)
    np.savez(tmp_path / "sg13_hv_nmos_tt_27C.npz", **contents)
    with pytest.raises(tables.TableError, match="stale table"):
        lookup.load("sg13_hv_nmos", "tt", 27, folder=tmp_path)


def test_lookup_refuses_the_made_up_kit(typical_tables):
    print("lookup for the kit nokit")
    lookup.models_digest.cache_clear()
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        lookup.load("sg13_hv_nmos", "tt", 27, kit_name="nokit")


def test_interrupted_build_leaves_no_table(tmp_path, kit_available):
    # Stop a two-table build after half of its 24 sweeps, when the first table may be complete
    print("two-table build stopped after half its sweeps")
    command = [sys.executable, "-m", "lerk_sizer", "tables", "--folder", str(tmp_path),
               "--device", "sg13_hv_nmos", "--corner", "tt", "--temperature", "27", "-40", "--workers", "2"]
    # Leave out PYTHONUNBUFFERED, so that the progress lines arrive only as the command flushes them
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONUNBUFFERED"}
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True, env=environment)
    finished = 0
    for line in process.stdout:
        print(line.rstrip())
        if line.startswith("tables: ["):
            finished += 1
            if finished == 12:
                os.killpg(process.pid, signal.SIGKILL)
                break
    process.wait(timeout=60)
    assert finished == 12
    assert list(tmp_path.glob("*.npz")) == []
    for temperature in (27, -40):
        with pytest.raises(tables.TableError, match="no such table"):
            lookup.load("sg13_hv_nmos", "tt", temperature, folder=tmp_path)


# Runner

def test_quantity_missing_from_show_list_fails_the_build(tmp_path, kit_available):
    print("build that also asks for vdsat, which PSP 103 calls vdss")
    with pytest.raises(tables.TableError, match="sg13_hv_nmos has no quantity vdsat in the model's show list"):
        small_build(tmp_path, quantities=tables.QUANTITIES + ("vdsat",))
    assert list(tmp_path.glob("*.npz*")) == []


def test_sweep_of_a_missing_quantity_fails(tmp_path, kit_available):
    # ngspice exits with 0 and prints nothing here, and only the empty vector in the raw file tells
    print("sweep deck that saves vdsat")
    job = ("sg13_hv_nmos", "tt", 27, 1.0, tmp_path / "sweep")
    with pytest.raises(tables.TableError, match=r"sweep.sp: .*vdsat\]\) is empty"):
        tables.run_job(job, SMALL_GRID, quantities=("ids", "vdsat"))


def test_model_show_list_holds_every_quantity(tmp_path, kit_available):
    print("show lists of both devices")
    for device in tables.DEVICES:
        names = tables.model_quantities(device, tmp_path / device)
        assert set(tables.QUANTITIES) <= names
        assert "vdsat" not in names and "id" not in names


def test_failing_job_fails_the_whole_build(tmp_path, kit_available, monkeypatch):
    print("build whose sweep names a source that does not exist")
    deck = tables.sweep_deck
    monkeypatch.setattr(tables, "sweep_deck", lambda *arguments, **options:
                        deck(*arguments, **options).replace("dc vgate", "dc vmissing"))
    with pytest.raises(tables.TableError, match=r"sweep.sp: ngspice exited with 1: .*no simulations run"):
        small_build(tmp_path)
    assert list(tmp_path.glob("*.npz*")) == []


def test_short_job_fails_the_whole_build(tmp_path, kit_available, monkeypatch):
    print("build whose drain sweep stops one step early")
    deck = tables.sweep_deck
    monkeypatch.setattr(tables, "sweep_deck", lambda *arguments, **options:
                        deck(*arguments, **options).replace("vdrain 0 3.3 0.3", "vdrain 0 3 0.3"))
    with pytest.raises(tables.TableError, match="sweep.sp: 132 points where the grid asks for 144"):
        small_build(tmp_path)
    assert list(tmp_path.glob("*.npz*")) == []


def ngspice_threads(parent):
    # Threads of each ngspice child of one process, read from /proc
    found = {}
    for status in pathlib.Path("/proc").glob("[0-9]*/status"):
        try:
            fields = dict(line.split(":", 1) for line in status.read_text().splitlines() if ":" in line)
        except OSError:
            continue
        if fields.get("Name", "").strip() == "ngspice" and int(fields["PPid"]) == parent:
            found[int(status.parent.name)] = int(fields["Threads"])
    return found


def watch_threads(running):
    most = {}
    together = 0
    while running():
        seen = ngspice_threads(os.getpid())
        together = max(together, len(seen))
        for pid, count in seen.items():
            most[pid] = max(most.get(pid, 0), count)
        time.sleep(0.02)
    return most, together


def test_two_jobs_run_one_thread_each(tmp_path, kit_available):
    print("two full-grid sweeps at once, threads counted from /proc")
    jobs = [("sg13_hv_nmos", "tt", 27, 10.0, tmp_path / "first"), ("sg13_hv_pmos", "tt", 27, 10.0, tmp_path / "second")]
    errors = []

    def run(job):
        try:
            tables.run_job(job, tables.GRID)
        except Exception as error:
            errors.append(error)

    threads = [threading.Thread(target=run, args=(job,)) for job in jobs]
    for thread in threads:
        thread.start()
    most, together = watch_threads(lambda: any(thread.is_alive() for thread in threads))
    print(f"threads per ngspice: {most}, at most {together} at once")
    assert errors == []
    assert together == 2
    assert len(most) == 2 and set(most.values()) == {1}


def test_thread_count_sees_the_kit_default(tmp_path, kit_available):
    # Without the added line ngspice starts a second thread, which the counter must see
    print("one sweep with the kit's own .spiceinit")
    folder = tmp_path / "kit_default"
    spice.prepare(folder)
    source = kit.root() / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(source.read_text())
    (folder / "sweep.sp").write_text(tables.sweep_deck("sg13_hv_nmos", "tt", 27, 10.0, tables.GRID))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    process = subprocess.Popen(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    most, _ = watch_threads(lambda: process.poll() is None)
    print(f"threads per ngspice: {most}")
    assert process.returncode == 0
    assert max(most.values()) >= 2

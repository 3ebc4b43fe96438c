import csv
from pathlib import Path
from types import SimpleNamespace

import pytest

import serviceage.spice.runner as runner
from serviceage.config import load_cells, load_corners
from serviceage.liberty.header import read_header
from serviceage.netlist import write_netlists
from serviceage.studies.paths import gate
from serviceage.studies.paths.config import load_paths
from serviceage.studies.paths.sta import StaError

CORNER = "tt_025C_1v80"


def row(sta_ns, ngspice_ns, path="chain", edge="rise"):
    return gate.Row(corner=CORNER, path=path, input_edge=edge, output_edge=edge, sta_ns=sta_ns,
                    sdf_ns=sta_ns, ngspice_ns=ngspice_ns)


# LIMIT

@pytest.mark.parametrize("sta_ns, passes", [(1.099, True), (1.101, False), (0.901, True),
                                            (0.899, False)])
def test_a_path_passes_within_10_percent_only(sta_ns, passes):
    found = row(sta_ns, 1.0)
    assert found.error_pct == pytest.approx((sta_ns - 1.0) * 100)
    assert found.passed is passes


def test_error_is_taken_against_ngspice():
    assert row(2.2, 2.0).error_pct == pytest.approx(10.0)
    assert row(2.0, 2.2).error_pct == pytest.approx(-9.0909, abs=1e-4)


def test_an_ngspice_delay_of_zero_cannot_be_judged():
    with pytest.raises(gate.PathGateError, match="cannot be compared"):
        row(1.0, 0.0).error_pct


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_the_greatest_magnitude_in_either_order(order):
    rows = [row(1.05, 1.0, "chain"), row(0.92, 1.0, "ring"), row(1.07, 1.0, "enable")][::order]
    assert gate.worst(rows).path == "ring"


def test_no_rows_is_no_pass():
    with pytest.raises(gate.PathGateError, match="no timed path"):
        gate.worst([])


def test_the_report_counts_misses_and_names_the_worst(capsys):
    assert gate.report([row(1.05, 1.0, "chain"), row(1.101, 1.0, "ring", "fall")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("PASS timed path tt_025C_1v80 chain rise -> rise")
    assert lines[1].startswith("FAIL timed path tt_025C_1v80 ring fall -> fall")
    assert lines[2] == ("timed paths: 1 of 2 within 10 percent; worst tt_025C_1v80 ring fall: "
                        "+10.10 %")


# MERGING

def path(edges=("rise", "fall")):
    return SimpleNamespace(name="chain", input="in", output="out", edges=list(edges))


def timing(edges, output_edge="rise", arrival=1.0):
    return ({edge: {"output_edge": output_edge, "arrival_ns": arrival,
                    "sdf_arrival_ns": arrival} for edge in edges},
            {edge: {"output_edge": output_edge, "ngspice_ns": 1.0} for edge in edges})


def test_each_edge_becomes_a_row():
    sta, ngspice = timing(["rise", "fall"])
    rows = gate.merge(CORNER, path(), sta, ngspice)
    assert [(found.input_edge, found.sta_ns) for found in rows] == [("rise", 1.0), ("fall", 1.0)]


def test_another_output_edge_in_opensta_fails():
    sta, ngspice = timing(["rise"])
    sta["rise"]["output_edge"] = "fall"
    with pytest.raises(gate.PathGateError, match="gives out fall in OpenSTA and rise in ngspice"):
        gate.merge(CORNER, path(["rise"]), sta, ngspice)


def test_an_edge_left_untimed_fails():
    sta, ngspice = timing(["rise"])
    with pytest.raises(gate.PathGateError, match="fall of in is not timed by OpenSTA"):
        gate.merge(CORNER, path(), sta, ngspice)
    sta, ngspice = timing(["rise", "fall"])
    with pytest.raises(gate.PathGateError, match="OpenSTA timed fall"):
        gate.merge(CORNER, path(["rise"]), sta, ngspice)


# THE WHOLE RUN, WITH OPENSTA AND NGSPICE STOOD IN FOR

@pytest.fixture
def stood_in(tmp_path, monkeypatch):
    data, cells, _ = load_cells()
    corner = load_corners()[CORNER]
    write_netlists(list(cells.values()), [corner], tmp_path)
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"serviceage__{CORNER}.lib").write_text("library (stand_in) {}\n")

    def decks_run(decks, build_dir, jobs):
        # every crossing 1 ns after the input's, and Z at its pulled rail of 0 V
        return [{name: 0.0 if name.endswith("_z") else 1e-9 for name in deck.measures}
                for deck in decks]

    monkeypatch.setattr(runner, "run_decks", decks_run)
    return SimpleNamespace(cells=cells, corner=corner, build=tmp_path, paths=load_paths(),
                           header=read_header(data["kit_header"]))


def run_with(stood_in, time_path):
    return gate.run([stood_in.corner], list(stood_in.paths.values()), stood_in.cells,
                    stood_in.header, stood_in.build, time_path=time_path)


OUTPUT_EDGES = {"chain": {"rise": "rise", "fall": "fall"}, "enable": {"fall": "rise"},
                "ring": {"rise": "fall", "fall": "rise"}}


def sta_at(arrivals):
    def time_path(corner, path, library, spef, out_dir, cache_dir):
        assert library.is_file() and spef.is_file()
        assert Path(cache_dir).resolve() == Path(out_dir).parent.parent / "cache"
        arrival = arrivals.get(path.name, 1.0)
        return {edge: {"output_edge": OUTPUT_EDGES[path.name][edge], "arrival_ns": arrival,
                       "sdf_arrival_ns": arrival} for edge in path.edges}
    return time_path


def test_the_run_writes_one_row_an_edge(stood_in):
    rows = run_with(stood_in, sta_at({"chain": 1.101, "ring": 0.95}))
    assert [(found.path, found.input_edge, found.passed) for found in rows] == [
        ("chain", "rise", False), ("chain", "fall", False), ("enable", "fall", True),
        ("ring", "rise", True), ("ring", "fall", True)]
    with open(stood_in.build / "paths" / f"{CORNER}.csv", newline="") as handle:
        written = list(csv.DictReader(handle))
    assert list(written[0]) == gate.COLUMNS
    assert [(found["path"], found["error_pct"], found["verdict"]) for found in written][:3] == [
        ("chain", "10.100", "fail"), ("chain", "10.100", "fail"), ("enable", "0.000", "pass")]
    assert gate.read_rows(stood_in.build / "paths" / f"{CORNER}.csv", CORNER)[3].sta_ns == 0.95


def test_a_failed_opensta_run_fails_the_stage(stood_in):
    def time_path(corner, path, library, spef, out_dir, cache_dir):
        raise StaError(f"path {path.name} at {corner.name}: OpenSTA wrote no SDF")

    with pytest.raises(StaError, match="wrote no SDF"):
        run_with(stood_in, time_path)
    assert not (stood_in.build / "paths" / f"{CORNER}.csv").exists()


def test_a_missing_library_fails_the_stage(stood_in):
    (stood_in.build / "lib" / f"serviceage__{CORNER}.lib").unlink()
    with pytest.raises(gate.PathGateError, match="no such file"):
        run_with(stood_in, sta_at({}))


# THREE WAYS

@pytest.mark.parametrize("values", [(1.05, 1.19, 1.12), (1.19, 1.12, 1.05)])
def test_the_flat_derate_is_the_greatest_written_one(tmp_path, values):
    from serviceage.studies.paths.gate import flat_derate
    lines = ["# a test file"] + [
        f"set_timing_derate -late -cell_delay -{edge} {value:.6f} [get_lib_cells x/c{index}]"
        for index, (edge, value) in enumerate(zip(("rise", "fall", "rise"), values))]
    tcl = tmp_path / "aged.tcl"
    tcl.write_text("\n".join(lines) + "\n")
    assert flat_derate(tcl) == pytest.approx(1.19)


@pytest.mark.parametrize("text, words", [("# only a comment\n", "writes no derate"),
                                         ("set_timing_derate -early 1.1 [x]\n", "cannot read"),
                                         (None, "no such file")])
def test_a_garbled_or_missing_derate_file_fails(tmp_path, text, words):
    from serviceage.studies.paths.gate import flat_derate
    tcl = tmp_path / "aged.tcl"
    if text is not None:
        tcl.write_text(text)
    with pytest.raises(gate.PathGateError, match=words):
        flat_derate(tcl)


def test_ways_time_each_aged_path_twice_more(tmp_path):
    calls = []

    def time_path(corner, path, library, spef, out_dir, cache_dir, derate_tcl=None,
                  flat_derate=None):
        assert cache_dir == tmp_path / "cache"
        calls.append((library.name, derate_tcl is not None, flat_derate))
        arrival = 1.05 if derate_tcl is not None else 1.2
        return {"rise": {"output_edge": "rise", "arrival_ns": arrival, "sdf_arrival_ns": arrival}}

    (tmp_path / "derate").mkdir()
    (tmp_path / "derate" / "aged.tcl").write_text(
        "# test\nset_timing_derate -late -cell_delay -rise 1.100000 [get_lib_cells x/y]\n")
    aged = SimpleNamespace(name="aged", aged=True)
    path = SimpleNamespace(name="chain")
    rows = [gate.Row(corner="aged", path="chain", input_edge="rise", output_edge="rise",
                     sta_ns=0.98, sdf_ns=0.98, ngspice_ns=1.0)]
    found = gate.ways(rows, [aged], lambda corner: SimpleNamespace(name="fresh"), [path],
                      tmp_path, time_path=time_path)
    assert calls == [("serviceage__fresh.lib", True, None), ("serviceage__fresh.lib", False, 1.1)]
    assert [round(value, 6) for value in found[0].errors()] == [-2.0, 5.0, 20.0]
    written = (tmp_path / "paths" / "ways_aged.csv").read_text().splitlines()
    assert written[0].split(",") == gate.WAY_COLUMNS
    assert written[1].split(",")[4] == "-2.000" and written[1].split(",")[-1] == "1.100000"

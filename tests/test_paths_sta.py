import json
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from serviceage.config import ROOT, expand, load_cells
from serviceage.studies.paths import sta
from serviceage.studies.paths.config import load_paths
from serviceage.studies.paths.spef_writer import write_spef
from serviceage.studies.paths.sta import StaError, compare, expand_enables, read_report, time_path

CASES = Path(__file__).parent / "cases" / "paths"
PATHS = load_paths()
SAMPLE = ROOT / "samples/serviceage__tt_025C_1v20__sa_inv_1.lib"
BUILT = ["tt_025C_1v80", "tt_025C_1v20", "tt_025C_1v20_5y_w98_in0"]


@pytest.fixture(scope="module")
def cells():
    return load_cells()[1]


@pytest.fixture
def ring_spef(tmp_path, cells):
    path = PATHS["ring"]
    return write_spef(path, expand(path.tech_lef), tmp_path / "ring.spef", cells)


def patched_script(tmp_path, patch):
    copy = tmp_path / "paths.tcl"
    shutil.copy(ROOT / "sta/paths.tcl", copy)
    done = subprocess.run(["patch", str(copy), str(CASES / patch)], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


# WHOLE RUNS ON THE COMMITTED SAMPLE

def test_the_ring_on_the_sample_library(tmp_path, ring_spef, cells, record_property):
    result = time_path("tt_025C_1v20", PATHS["ring"], SAMPLE, ring_spef, tmp_path / "out",
                       cells=cells)
    assert sorted(result) == ["fall", "rise"]
    assert result["rise"]["output_edge"] == "fall" and result["fall"]["output_edge"] == "rise"
    for edge, found in result.items():
        assert abs(found["sdf_arrival_ns"] - found["arrival_ns"]) <= 0.001
        record_property(f"ring {edge} on the sa_inv_1 sample at tt_025C_1v20:",
                        f"{found['arrival_ns']:.6f} ns, SDF {found['sdf_arrival_ns']:.6f} ns")
    assert (tmp_path / "out/ring.sdf").is_file()
    assert (tmp_path / "out/ring.spef.log").is_file() and (tmp_path / "out/ring.sdf.log").is_file()


def test_a_flat_derate_reaches_both_runs(tmp_path, ring_spef, cells):
    plain = time_path("tt_025C_1v20", PATHS["ring"], SAMPLE, ring_spef, tmp_path / "a",
                      cells=cells)
    derated = time_path("tt_025C_1v20", PATHS["ring"], SAMPLE, ring_spef, tmp_path / "b",
                        flat_derate=1.05, cells=cells)
    # the derate is on cell delays only, and the wires add about 0.5 ps
    for edge in plain:
        for key in ("arrival_ns", "sdf_arrival_ns"):
            assert derated[edge][key] == pytest.approx(plain[edge][key] * 1.05, abs=5e-5)


@pytest.mark.parametrize("delta_ps, passed", [(0.9, True), (1.1, False), (-0.9, True),
                                              (-1.1, False)])
def test_an_sdf_run_just_inside_and_past_one_ps(tmp_path, ring_spef, cells, monkeypatch,
                                                delta_ps, passed):
    monkeypatch.setattr(sta, "SCRIPT", patched_script(tmp_path, "sdf_increment.patch"))
    out = tmp_path / "out"
    out.mkdir()
    (out / "increment.sdf").write_text(
        (CASES / "increment.sdf").read_text().replace("DELTA", f"{delta_ps / 1000:.6f}"))
    if passed:
        time_path("tt_025C_1v20", PATHS["ring"], SAMPLE, ring_spef, out, cells=cells)
    else:
        with pytest.raises(StaError, match="more than 1 ps apart"):
            time_path("tt_025C_1v20", PATHS["ring"], SAMPLE, ring_spef, out, cells=cells)


@pytest.mark.parametrize("patch, message", [
    ("no_sdf.patch", "OpenSTA wrote no SDF"),
    ("warning.patch", "OpenSTA says .Warning 366"),
    ("exit_code.patch", "exit code 3"),
])
def test_a_planted_bug_in_the_script_fails(tmp_path, ring_spef, cells, monkeypatch, patch,
                                           message):
    monkeypatch.setattr(sta, "SCRIPT", patched_script(tmp_path, patch))
    with pytest.raises(StaError, match=message):
        time_path("tt_025C_1v20", PATHS["ring"], SAMPLE, ring_spef, tmp_path / "out",
                  cells=cells)


def test_an_unpatched_copy_of_the_script_passes(tmp_path, ring_spef, cells, monkeypatch):
    copy = tmp_path / "paths.tcl"
    shutil.copy(ROOT / "sta/paths.tcl", copy)
    monkeypatch.setattr(sta, "SCRIPT", copy)
    time_path("tt_025C_1v20", PATHS["ring"], SAMPLE, ring_spef, tmp_path / "out", cells=cells)


def test_a_stale_sdf_is_not_read(tmp_path, ring_spef, cells, monkeypatch):
    out = tmp_path / "out"
    time_path("tt_025C_1v20", PATHS["ring"], SAMPLE, ring_spef, out, cells=cells)
    monkeypatch.setattr(sta, "SCRIPT", patched_script(tmp_path, "no_sdf.patch"))
    with pytest.raises(StaError, match="OpenSTA wrote no SDF"):
        time_path("tt_025C_1v20", PATHS["ring"], SAMPLE, ring_spef, out, cells=cells)


@pytest.mark.parametrize("old, new, message", [
    ("*RES", "*RESISTORS", "syntax error"),
    ("2 n1:1 u2:A", "2 n1:1 u2:Q", "pin u2:Q not found"),
])
def test_a_garbled_spef_fails(tmp_path, ring_spef, cells, old, new, message):
    garbled = tmp_path / "garbled.spef"
    assert old in ring_spef.read_text()
    garbled.write_text(ring_spef.read_text().replace(old, new, 1))
    with pytest.raises(StaError, match=message):
        time_path("tt_025C_1v20", PATHS["ring"], SAMPLE, garbled, tmp_path / "out", cells=cells)


@pytest.mark.parametrize("role", ["library", "SPEF", "derate Tcl"])
def test_a_missing_input_fails(tmp_path, ring_spef, cells, role):
    files = {"library": SAMPLE, "SPEF": ring_spef, "derate Tcl": None}
    files[role] = tmp_path / "none"
    with pytest.raises(StaError, match=f"the {role} .* is missing"):
        time_path("tt_025C_1v20", PATHS["ring"], files["library"], files["SPEF"],
                  tmp_path / "out", derate_tcl=files["derate Tcl"], cells=cells)


def test_a_missing_tool_fails(tmp_path, ring_spef, cells, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="not on PATH"):
        time_path("tt_025C_1v20", PATHS["ring"], SAMPLE, ring_spef, tmp_path / "out",
                  cells=cells)


def test_a_run_that_does_not_end_fails(tmp_path, ring_spef, cells, monkeypatch):
    def hung(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], sta.TIMEOUT_S)
    monkeypatch.setattr(sta.subprocess, "run", hung)
    with pytest.raises(StaError, match="did not end"):
        time_path("tt_025C_1v20", PATHS["ring"], SAMPLE, ring_spef, tmp_path / "out",
                  cells=cells)


# REPORT LINES

def test_the_report_is_read():
    report = (CASES / "ring_report.txt").read_text()
    assert read_report(report, PATHS["ring"], "ring") == {"rise": ("fall", 1.421824),
                                                          "fall": ("rise", 1.581065)}
    report = (CASES / "enable_report.txt").read_text()
    assert read_report(report, PATHS["enable"], "enable") == {"fall": ("rise", 2.703356)}


@pytest.mark.parametrize("old, new, message", [
    ("Startpoint: in (input port)\nEndpoint: out (output port)\nPath Group: unconstrained\n"
     "Path Type: max\n", "No paths found.\n", "finds no path from in rise to out"),
    ("Path Type: max\n", "Path Type: max\nPath Type: min\n", "cannot read line 6"),
    ("   1.421824   data arrival time\n", "", "no timed path for in rise"),
    ("Endpoint: out (output port)", "Endpoint: n10 (output port)", "not out"),
    ("0.000000 ^ input external delay", "0.000000 v input external delay", "starts with"),
    ("   1.421824   data arrival time", "   1.421825   data arrival time", "its last stage"),
    ("path fall\n", "path rise\n", "times rise twice"),
    ("   0.088443    0.088443 v u1/Y (sa_inv_1)", "   0.088443    0.088443 v u1/Y sa_inv_1",
     "cannot read line"),
])
def test_a_garbled_report_fails(old, new, message):
    report = (CASES / "ring_report.txt").read_text()
    assert old in report
    with pytest.raises(StaError, match=message):
        read_report(report.replace(old, new, 1), PATHS["ring"], "ring")


def test_an_untimed_edge_in_the_report_fails():
    report = (CASES / "ring_report.txt").read_text()
    with pytest.raises(StaError, match="not timed"):
        read_report(report, PATHS["enable"].__class__(**{**PATHS["ring"].__dict__,
                                                          "edges": ["rise"]}), "ring")


# AGREEMENT OF THE TWO RUNS

@pytest.mark.parametrize("sdf_ns, passed", [
    (2.0 + 0.00099, True), (2.0 + 0.00101, False), (2.0 - 0.00099, True), (2.0 - 0.00101, False),
])
def test_arrivals_just_inside_and_past_one_ps(sdf_ns, passed):
    timed, again = {"rise": ("fall", 2.0)}, {"rise": ("fall", sdf_ns)}
    if passed:
        assert compare(timed, again, "x")["rise"] == {"output_edge": "fall", "arrival_ns": 2.0,
                                                      "sdf_arrival_ns": sdf_ns}
    else:
        with pytest.raises(StaError, match="more than 1 ps apart"):
            compare(timed, again, "x")


def test_arrivals_at_another_output_edge_fail():
    with pytest.raises(StaError, match="as fall with the SPEF and as rise with the SDF"):
        compare({"rise": ("fall", 2.0)}, {"rise": ("rise", 2.0)}, "x")


# THREE-STATE ENABLES

def test_the_enable_passes_z_at_the_edge_that_a_tie_gives(tmp_path, cells):
    assert sta.enable_through(PATHS["enable"], cells, "x") == ("u1/Z", "rise")
    assert sta.enable_through(PATHS["chain"], cells, "x") == ("", "")
    verilog = tmp_path / "enable.v"
    verilog.write_text((ROOT / "sta/paths/enable.v").read_text().replace(".A(1'b1)", ".A(1'b0)"))
    low = PATHS["enable"].__class__(**{**PATHS["enable"].__dict__, "verilog": verilog})
    assert sta.enable_through(low, cells, "x") == ("u1/Z", "fall")


def test_a_disable_is_not_timed(cells):
    both = PATHS["enable"].__class__(**{**PATHS["enable"].__dict__, "edges": ["rise", "fall"]})
    with pytest.raises(StaError, match="a disable is not a timed path"):
        sta.enable_through(both, cells, "x")


def test_an_enable_with_its_data_input_on_a_port_needs_a_tie(tmp_path, cells):
    verilog = tmp_path / "enable.v"
    text = (ROOT / "sta/paths/enable.v").read_text()
    text = text.replace("module enable (en_b, out);", "module enable (en_b, a, out);")
    text = text.replace("input en_b;", "input en_b, a;").replace(".A(1'b1)", ".A(a)")
    verilog.write_text(text)
    loose = PATHS["enable"].__class__(**{**PATHS["enable"].__dict__, "verilog": verilog})
    with pytest.raises(StaError, match="u1.A must be tied"):
        sta.enable_through(loose, cells, "x")
    for level, edge in ((1, "rise"), (0, "fall")):
        tied = PATHS["enable"].__class__(**{**loose.__dict__, "ties": {"a": level}})
        assert sta.enable_through(tied, cells, "x") == ("u1/Z", edge)


@pytest.mark.parametrize("line, written", [
    ("    (IOPATH TE_B Z (1.465835::1.465835) (0.509226::0.509226))",
     "    (IOPATH TE_B Z () () () (1.465835::1.465835) () (0.509226::0.509226))"),
    ("    (IOPATH TE_B Z (0.000000::0.000000))",
     "    (IOPATH TE_B Z () () () (0.000000::0.000000) () (0.000000::0.000000))"),
    ("    (IOPATH TE_B Z () (0.5::0.5))", "    (IOPATH TE_B Z () () () () () (0.5::0.5))"),
    ("    (IOPATH A Z (2.8::2.8) (0.86::0.87))", "    (IOPATH A Z (2.8::2.8) (0.86::0.87))"),
])
def test_enable_delays_take_the_places_of_z1_and_z0(cells, line, written):
    text = f' (CELL\n  (CELLTYPE "sa_ebufn_1")\n  (INSTANCE u1)\n{line}\n'
    assert expand_enables(text, cells).splitlines()[-1] == written


def test_the_same_pins_of_another_cell_are_left_alone(cells):
    text = ' (CELL\n  (CELLTYPE "sa_inv_1")\n    (IOPATH TE_B Z (1.0::1.0) (2.0::2.0))\n'
    assert expand_enables(text, cells) == text


def test_an_enable_line_that_cannot_be_read_fails(cells):
    text = ' (CELL\n  (CELLTYPE "sa_ebufn_1")\n    (IOPATH TE_B Z (1.0::1.0) x)\n'
    with pytest.raises(StaError, match="cannot read the enable delays"):
        expand_enables(text, cells)


# EVERY PATH ON THE BUILT LIBRARIES

@pytest.mark.parametrize("corner", BUILT)
@pytest.mark.parametrize("name", sorted(PATHS))
def test_every_path_on_the_built_library(tmp_path, cells, corner, name, record_property):
    library = ROOT / f"build/lib/serviceage__{corner}.lib"
    assert library.is_file(), f"{library} is missing; `make libs` writes it"
    path = PATHS[name]
    spef = write_spef(path, expand(path.tech_lef), tmp_path / f"{name}.spef", cells)
    result = time_path(corner, path, library, spef, tmp_path / "out", cells=cells)
    for edge, found in result.items():
        record_property(f"{name} {edge} to {found['output_edge']} at {corner}:",
                        f"{found['arrival_ns']:.6f} ns, SDF {found['sdf_arrival_ns']:.6f} ns")


# KEPT RUNS

@pytest.fixture
def kept(tmp_path, ring_spef, cells, monkeypatch):
    """Copies of every input of the ring's runs, with the OpenSTA runs counted by the file
    that each reads in place of the parasitics."""
    library = tmp_path / "sample.lib"
    shutil.copy(SAMPLE, library)
    verilog = tmp_path / "ring.v"
    shutil.copy(PATHS["ring"].verilog, verilog)
    script = tmp_path / "paths.tcl"
    shutil.copy(ROOT / "sta/paths.tcl", script)
    derate = tmp_path / "derate.tcl"
    derate.write_text("set_timing_derate -late -cell_delay -rise 1.100000 "
                      "[get_lib_cells serviceage__tt_025C_1v20/sa_inv_1]\n")
    monkeypatch.setattr(sta, "SCRIPT", script)
    calls = []
    real = sta.run_sta

    def run_sta(settings, log, where):
        calls.append("SPEF" if settings["SPEF"] else "SDF")
        return real(settings, log, where)

    monkeypatch.setattr(sta, "run_sta", run_sta)
    files = {"library": library, "verilog": verilog, "script": script, "SPEF": ring_spef,
             "derate Tcl": derate}

    def timed():
        return time_path("tt_025C_1v20", replace(PATHS["ring"], verilog=verilog), library,
                         ring_spef, tmp_path / "out", derate_tcl=derate, cells=cells,
                         cache_dir=tmp_path / "cache")

    return SimpleNamespace(files=files, calls=calls, timed=timed, out=tmp_path / "out",
                           cache=tmp_path / "cache")


def edited(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def test_an_unchanged_rerun_runs_no_opensta(kept):
    first = kept.timed()
    assert kept.calls == ["SPEF", "SDF"]
    sdf = (kept.out / "ring.sdf").read_text()
    kept.calls.clear()
    (kept.out / "ring.sdf").unlink()
    assert kept.timed() == first
    assert kept.calls == []
    assert (kept.out / "ring.sdf").read_text() == sdf


@pytest.mark.parametrize("role, old, new, runs", [
    ("library", "nom_temperature : 25;", "nom_temperature : 26;", ["SPEF", "SDF"]),
    ("verilog", "endmodule", "// edited\nendmodule", ["SPEF", "SDF"]),
    ("script", "# CONSTRAINTS", "# CONSTRAINTS, edited", ["SPEF", "SDF"]),
    ("derate Tcl", "1.100000", "1.100001", ["SPEF", "SDF"]),
    # the SDF that the SPEF run writes is the same, so the SDF run is not taken again
    ("SPEF", '*DATE ""', '*DATE "edited"', ["SPEF"]),
    # a wire capacitance changes the SDF too, which the SDF run reads
    ("SPEF", "1 u1:Y 0.000423715", "1 u1:Y 0.000523715", ["SPEF", "SDF"]),
])
def test_a_changed_input_reruns_exactly_the_runs_that_read_it(kept, role, old, new, runs):
    kept.timed()
    kept.calls.clear()
    edited(kept.files[role], old, new)
    kept.timed()
    assert kept.calls == runs
    kept.calls.clear()
    kept.timed()
    assert kept.calls == []


def test_a_kept_result_is_judged_as_a_fresh_one(kept, monkeypatch):
    kept.timed()
    kept.calls.clear()
    monkeypatch.setattr(sta, "AGREEMENT_NS", 1e-9)
    with pytest.raises(StaError, match="more than 1 ps apart"):
        kept.timed()
    assert kept.calls == []


def test_a_failed_run_is_not_kept(kept, tmp_path):
    with open(kept.files["script"], "a") as script:
        script.write('puts "Warning: planted"\n')
    for _ in range(2):
        with pytest.raises(StaError, match="Warning: planted"):
            kept.timed()
    assert kept.calls == ["SPEF", "SPEF"]
    assert not kept.cache.exists()


def test_a_missing_tool_fails_with_every_run_kept(kept, tmp_path, monkeypatch):
    kept.timed()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(StaError, match="sta is not on PATH"):
        kept.timed()


def test_a_kept_run_without_its_sdf_is_run_again(kept):
    kept.timed()
    for entry in kept.cache.glob("*.json"):
        found = json.loads(entry.read_text())
        found["result"].pop("sdf", None)
        entry.write_text(json.dumps(found))
    kept.calls.clear()
    kept.timed()
    assert kept.calls == ["SPEF"]


# AN INTERRUPTED SPEF RUN

def test_an_interrupt_before_the_enables_are_rewritten_leaves_no_sdf(tmp_path, ring_spef,
                                                                      cells, monkeypatch):
    out = tmp_path / "out"
    time_path("tt_025C_1v20", PATHS["ring"], SAMPLE, ring_spef, out, cells=cells)

    def interrupted(text, cells):
        raise KeyboardInterrupt

    monkeypatch.setattr(sta, "expand_enables", interrupted)
    with pytest.raises(KeyboardInterrupt):
        time_path("tt_025C_1v20", PATHS["ring"], SAMPLE, ring_spef, out, cells=cells)
    # the logs of the first run and of this one, and neither OpenSTA's SDF nor a stale one
    assert sorted(path.name for path in out.iterdir()) == ["ring.sdf.log", "ring.spef.log"]

import json
import shutil
import subprocess
from dataclasses import replace
from types import SimpleNamespace

import pytest

from serviceage.studies import synth
from serviceage.config import ROOT, load_cells, load_corners, side_states
from serviceage.liberty.header import read_header
from serviceage.liberty.writer import write_library

CASES = ROOT / "tests/cases/synth"
SLEWS = [0.01, 0.1, 1.5]
CAPS = {"capacitance": 0.002, "rise_capacitance": 0.0021, "fall_capacitance": 0.0019}


# TEST LIBRARY

def delay_table(base, loads):
    return [[base + 0.1 * slew + 2.0 * load for load in loads] for slew in SLEWS]


def arcs_of(cell):
    base = 0.02 * len(cell.inputs)
    arcs = []
    for pin in cell.inputs:
        if pin == cell.three_state:
            kinds = [("negative_unate", "three_state_enable"),
                     ("positive_unate", "three_state_disable")]
        else:
            senses = {sense for _, sense in side_states(cell, pin)}
            kinds = [(senses.pop() if len(senses) == 1 else "non_unate", "combinational")]
        for sense, kind in kinds:
            arcs.append({"related_pin": pin, "output": cell.output, "timing_sense": sense,
                         "timing_type": kind,
                         "cell_rise": delay_table(base, cell.loads_pf),
                         "rise_transition": delay_table(2 * base, cell.loads_pf),
                         "cell_fall": delay_table(base, cell.loads_pf),
                         "fall_transition": delay_table(2 * base, cell.loads_pf)})
    return arcs


def write_test_library(folder, leave_out=()):
    data, cells, _ = load_cells(CASES / "cells.toml", ROOT / "cells" / "sky130")
    corner = load_corners()["tt_025C_1v80"]
    chosen = [cell for name, cell in cells.items() if name not in leave_out]
    for cell in chosen:
        pins = {pin: CAPS for pin in cell.inputs}
        if cell.three_state:
            pins[cell.output] = CAPS
        path = folder / "tables" / corner.name / f"{cell.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": cell.name, "corner": corner.name, "slews_ns": SLEWS,
                                    "loads_pf": cell.loads_pf, "arcs": arcs_of(cell),
                                    "pins": pins}))
    return write_library(folder / f"serviceage__{corner.name}.lib",
                         f"serviceage__{corner.name}", corner, read_header(data["kit_header"]),
                         chosen, folder / "tables", data["kit_lef"])


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapped")
    library = write_test_library(folder)
    result = synth.run(library, folder / "run")
    return library, folder / "run" / "mapped.v", result


def patched(netlist, patch, folder):
    copy = folder / "mapped.v"
    shutil.copy(netlist, copy)
    done = subprocess.run(["patch", str(copy), str(CASES / patch)], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


# MAPPING

def test_a_library_of_three_table_sizes_maps_and_proves(mapped):
    library, _, result = mapped
    text = library.read_text()
    for name in ("delay_template_3x3", "delay_template_3x5", "delay_template_3x4"):
        assert f'lu_table_template ("{name}")' in text
    assert 'cell_rise ("delay_template_3x5")' in text
    assert result.cells["sa_ebufn_1"] == 3
    assert all(name.startswith("sa_") for name in result.cells)
    assert result.area > 0
    assert result.proof.startswith("proven")
    assert result.simulation == "256 vectors equal"


def test_a_library_without_a_buffer_fails_in_one_line(tmp_path):
    library = write_test_library(tmp_path, leave_out=["sa_buf_1"])
    with pytest.raises(synth.SynthError) as error:
        synth.run(library, tmp_path / "run")
    assert "\n" not in str(error.value)
    assert str(error.value).endswith("no buffer cell (one input, function equal to it); ABC's "
                                     "mapper stops on a library without one")


def test_a_cut_short_library_fails(mapped, tmp_path):
    library, _, _ = mapped
    cut = tmp_path / "cut.lib"
    lines = library.read_text().splitlines(keepends=True)
    cut.write_text("".join(lines[: len(lines) // 2]))
    with pytest.raises(synth.SynthError, match=r"cut.lib: cannot parse: Error on line \d+"):
        synth.run(cut, tmp_path / "run")


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(synth.SynthError, match="absent.lib does not exist"):
        synth.run(tmp_path / "absent.lib", tmp_path / "run")


def test_every_corner_gets_a_line_and_a_failure_is_counted(mapped, tmp_path, capsys):
    library, _, _ = mapped
    corners = load_corners()
    shutil.copy(library, tmp_path / "serviceage__tt_025C_1v80.lib")
    failures = synth.synth_all([corners["tt_025C_1v80"], corners["tt_025C_1v20"]], tmp_path,
                               tmp_path / "synth")
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("PASS synth tt_025C_1v80: ")
    assert printed[1] == failures[0]
    assert failures == [f"FAIL synth tt_025C_1v20: {tmp_path}/serviceage__tt_025C_1v20.lib "
                        "does not exist"]
    assert "proof proven" in (tmp_path / "synth" / "tt_025C_1v80.txt").read_text()
    assert (tmp_path / "synth" / "tt_025C_1v20.txt").read_text() == failures[0] + "\n"


def test_a_missing_tool_fails(mapped, tmp_path, monkeypatch):
    library, netlist, _ = mapped
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(synth.SynthError, match="proof: yosys is not on PATH"):
        synth.prove(library, netlist, tmp_path)


# PLANTED BUGS IN THE MAPPED NETLIST

def test_the_unpatched_copy_passes(mapped, tmp_path):
    library, netlist, _ = mapped
    copy = tmp_path / "mapped.v"
    shutil.copy(netlist, copy)
    assert synth.judge(library, copy, tmp_path).simulation == "256 vectors equal"


@pytest.mark.parametrize("patch", ["swap_cell.patch", "invert_enable.patch"])
def test_a_planted_bug_fails_the_proof(mapped, tmp_path, patch):
    library, netlist, _ = mapped
    with pytest.raises(synth.SynthError, match=r"proof failed: ERROR: Found \d+ unproven"):
        synth.prove(library, patched(netlist, patch, tmp_path), tmp_path)


@pytest.mark.parametrize("patch, first", [
    ("swap_cell.patch", "MISMATCH"),
    ("invert_enable.patch", "MISMATCH a=000 b=000 select=0 enable=0: rtl 000 0 zzz, mapped 000 0 000"),
])
def test_a_planted_bug_fails_the_simulation(mapped, tmp_path, patch, first):
    library, netlist, _ = mapped
    with pytest.raises(synth.SynthError, match=r"simulation: \d+ of 256 vectors differ") as error:
        synth.simulate(library, patched(netlist, patch, tmp_path), tmp_path)
    assert f"first {first}" in str(error.value)


def test_a_cell_not_of_the_library_fails(mapped, tmp_path):
    library, netlist, _ = mapped
    with pytest.raises(synth.SynthError, match=r"not of the library: sky130_fd_sc_hd__inv_1 \(1\)$"):
        synth.judge(library, patched(netlist, "kit_cell.patch", tmp_path), tmp_path)


@pytest.mark.parametrize("cells, words", [
    ({"sa_inv_1": 3, "$_NOT_": 1}, r"\$_NOT_ \(1\)"),
    ({"sa_inv_1": 3, "sa_and2_1": 2}, r"sa_and2_1 \(2\)"),
    ({}, "holds no cell"),
])
def test_only_cells_of_the_library_pass(cells, words):
    with pytest.raises(synth.SynthError, match=words):
        synth.check_cells(cells, {"sa_inv_1", "sa_buf_1"})
    synth.check_cells({"sa_inv_1": 3, "sa_buf_1": 1}, {"sa_inv_1", "sa_buf_1"})


# TABLE SIZES AGAINST THEIR TEMPLATES

def test_tables_of_their_template_size_pass():
    assert synth.size_mismatches(CASES / "sizes_match.lib") == []


@pytest.mark.parametrize("case, words", [
    ("sizes_index2_longer.lib", "sa_inv_4/Y from A cell_fall is 2x4 with 2x4 values under "
                                "delay_template_2x3, which is 2x3"),
    ("sizes_index1_longer.lib", "sa_inv_4/Y from A cell_rise is 3x3 with 3x3 values under "
                                "delay_template_2x3, which is 2x3"),
    ("sizes_values_short.lib", "sa_inv_1/Y from A rise_transition is 2x3 with 2x2 values under "
                               "delay_template_2x3, which is 2x3"),
    ("sizes_no_template.lib", "sa_inv_1/Y from A cell_rise names no lu_table_template "
                              "(delay_template)"),
])
def test_a_table_of_another_size_is_caught_in_one_line(tmp_path, case, words):
    assert synth.size_mismatches(CASES / case) == [words]
    with pytest.raises(synth.SynthError) as error:
        synth.check_library(CASES / case)
    assert str(error.value) == (f"{CASES / case}: {words}; ABC's Liberty reader asserts on a "
                                "table whose size differs from its template")
    with pytest.raises(synth.SynthError, match="ABC's Liberty reader asserts"):
        synth.run(CASES / case, tmp_path)


def test_every_table_of_another_size_is_counted():
    assert synth.size_mismatches(CASES / "sizes_two_tables.lib") == [
        "sa_inv_4/Y from A cell_rise is 2x4 with 2x4 values under delay_template_2x3, which is 2x3",
        "sa_inv_4/Y from A cell_fall is 2x4 with 2x4 values under delay_template_2x3, which is 2x3"]
    with pytest.raises(synth.SynthError, match=r"cell_rise is 2x4 .* which is 2x3 \(and 1 more\); "):
        synth.check_library(CASES / "sizes_two_tables.lib")


@pytest.mark.parametrize("case, words", [
    ("sizes_garbled_index.lib", "lu_table_template delay_template_2x3: cannot read index_2"),
    ("sizes_garbled_values.lib", "sa_inv_1/Y from A cell_fall: cannot read values"),
    ("sizes_no_tables.lib", "no timing table"),
])
def test_a_garbled_library_fails(case, words):
    with pytest.raises(synth.SynthError, match=words):
        synth.size_mismatches(CASES / case)


def test_a_run_that_does_not_end_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(synth, "TIMEOUT_S", 1)
    with pytest.raises(synth.SynthError, match="did not end within 1 s"):
        synth.run_tool(["sleep", "5"], tmp_path / "sleep.log")


# KEPT RUNS

def counted(monkeypatch):
    calls = []
    real = synth.run_tool

    def run_tool(command, log, environment=None, step=None):
        calls.append(step or command[0])
        return real(command, log, environment, step)

    monkeypatch.setattr(synth, "run_tool", run_tool)
    return calls


def edited(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


MAPPING = ["mapping"]
COUNT = ["cell count"]
PROOF = ["proof"]
SIMULATION = ["cell models", "simulation compile", "simulation"]


@pytest.fixture(scope="module")
def warm(mapped, tmp_path_factory):
    """A copy of the library and of synth/ with every run of them kept once."""
    folder = tmp_path_factory.mktemp("kept")
    library = folder / "serviceage__tt_025C_1v80.lib"
    shutil.copy(mapped[0], library)
    shutil.copytree(synth.SYNTH, folder / "synth")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(synth, "SYNTH", folder / "synth")
        result = synth.run(library, folder / "run", folder / "cache")
    return SimpleNamespace(library=library, synth=folder / "synth", run=folder / "run",
                           cache=folder / "cache", result=result)


@pytest.fixture
def kept(warm, tmp_path, monkeypatch):
    """The warm copy with its own copy of the cache and the tool runs counted. The inputs
    keep their places, because a file outside the project is keyed by its absolute path, and
    each is put back after the test."""
    inputs = [warm.library, *warm.synth.iterdir()]
    texts = {path: path.read_text() for path in inputs}
    shutil.copytree(warm.cache, tmp_path / "cache")
    monkeypatch.setattr(synth, "SYNTH", warm.synth)
    yield SimpleNamespace(library=warm.library, synth=warm.synth, run=warm.run,
                          cache=tmp_path / "cache", result=warm.result,
                          calls=counted(monkeypatch))
    for path, text in texts.items():
        path.write_text(text)


def test_an_unchanged_rerun_runs_no_tool(kept):
    again = synth.run(kept.library, kept.run, kept.cache)
    assert kept.calls == []
    assert again.summary() == kept.result.summary()
    assert (kept.run / "mapped.v").is_file()


@pytest.mark.parametrize("file, old, new, runs", [
    # every run reads the library
    ("library", "nom_temperature : 25;", "nom_temperature : 26;",
     MAPPING + COUNT + PROOF + SIMULATION),
    # a comment leaves the mapped netlist as it was, so its cell count is not taken again
    ("design.v", "endmodule", "// edited\nendmodule", MAPPING + PROOF + SIMULATION),
    ("map.tcl", "# MAPPING", "# MAPPING, edited", MAPPING),
    ("tbuf_map.v", "endmodule", "// edited\nendmodule", MAPPING),
    ("prove.tcl", "# PROOF", "# PROOF, edited", PROOF),
    ("split_map.v", "endmodule", "// edited\nendmodule", PROOF),
    ("testbench.v", "endmodule", "// edited\nendmodule", SIMULATION),
])
def test_a_changed_input_reruns_exactly_the_runs_that_read_it(kept, file, old, new, runs):
    edited(kept.library if file == "library" else kept.synth / file, old, new)
    synth.run(kept.library, kept.run, kept.cache)
    assert kept.calls == runs
    kept.calls.clear()
    synth.run(kept.library, kept.run, kept.cache)
    assert kept.calls == []


def test_a_kept_result_is_judged_as_a_fresh_one(kept, monkeypatch):
    monkeypatch.setattr(synth, "INPUT_BITS", 9)
    with pytest.raises(synth.SynthError, match="simulation ran 256 vectors, not 512"):
        synth.run(kept.library, kept.run, kept.cache)
    assert kept.calls == []


def test_a_failed_proof_is_not_kept(mapped, tmp_path, monkeypatch):
    library, netlist, _ = mapped
    calls = counted(monkeypatch)
    wrong = patched(netlist, "swap_cell.patch", tmp_path)
    for _ in range(2):
        with pytest.raises(synth.SynthError, match="proof failed"):
            synth.prove(library, wrong, tmp_path, tmp_path / "cache")
    assert calls == PROOF + PROOF
    assert not (tmp_path / "cache").exists()


def test_a_missing_tool_fails_with_every_run_kept(kept, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(synth.SynthError, match="mapping: yosys is not on PATH"):
        synth.run(kept.library, kept.run, kept.cache)


def test_a_cut_short_entry_is_run_again(kept):
    for entry in kept.cache.glob("*.json"):
        entry.write_text(entry.read_text()[:40])
    synth.run(kept.library, kept.run, kept.cache)
    assert kept.calls == MAPPING + COUNT + PROOF + SIMULATION


def test_every_file_the_scripts_read_beside_them_is_keyed():
    # the mapping reads the three-state techmap that it writes from the template, which its
    # key holds apart (test_a_changed_input_reruns_exactly_the_runs_that_read_it)
    assert sorted(synth.script_files(synth.SYNTH / "map.tcl")) == ["design.v", "script"]
    assert sorted(synth.script_files(synth.SYNTH / "prove.tcl")) == ["design.v", "script",
                                                                     "split_map.v"]


def test_the_three_state_techmap_of_each_kit():
    assert synth.three_state_cell() == ("sa_ebufn_1", "A", "TE_B", "Z")
    source = synth.tbuf_map(("sa_ebufn_2", "A", "TE_B", "Z"))
    assert "sa_ebufn_2 _TECHMAP_REPLACE_ (.A(A), .TE_B(enable_low), .Z(Y));" in source
    assert "@" not in source


def test_a_kit_with_no_or_two_three_state_cells_is_refused():
    _, cells, _ = load_cells()
    with pytest.raises(synth.SynthError, match="needs one three-state cell in the kit, and it has 0"):
        synth.three_state_cell({name: cell for name, cell in cells.items() if not cell.three_state})
    twice = {**cells, "sa_ebufn_9": replace(cells["sa_ebufn_1"], name="sa_ebufn_9")}
    with pytest.raises(synth.SynthError, match="it has 2: sa_ebufn_1, sa_ebufn_9"):
        synth.three_state_cell(twice)


def test_a_three_state_cell_of_two_data_inputs_is_refused():
    _, cells, _ = load_cells()
    wide = replace(cells["sa_ebufn_1"], inputs=["A", "B", "TE_B"])
    with pytest.raises(synth.SynthError, match="sa_ebufn_1 has data inputs A, B; the three-state "
                                               "buffer takes one"):
        synth.three_state_cell({"sa_ebufn_1": wide})


def test_a_template_without_its_field_is_refused(tmp_path, monkeypatch):
    template = tmp_path / "tbuf_map.v"
    template.write_text((synth.SYNTH / "tbuf_map.v").read_text().replace("@ENABLE@", "TE_B"))
    monkeypatch.setattr(synth, "SYNTH", tmp_path)
    with pytest.raises(synth.SynthError, match="tbuf_map.v has no @ENABLE@"):
        synth.tbuf_map(("sa_ebufn_1", "A", "TE_B", "Z"))


def test_the_stage_keeps_its_runs_beside_its_folder(mapped, tmp_path, monkeypatch):
    library, _, _ = mapped
    shutil.copy(library, tmp_path / "serviceage__tt_025C_1v80.lib")
    corners = [load_corners()["tt_025C_1v80"]]
    assert synth.synth_all(corners, tmp_path, tmp_path / "synth") == []
    calls = counted(monkeypatch)
    assert synth.synth_all(corners, tmp_path, tmp_path / "synth") == []
    assert calls == []
    assert len(list((tmp_path / "cache").glob("*.json"))) == 4


# A SYNTAX ERROR IN THE RTL

def test_a_syntax_error_in_the_rtl_names_its_file_and_line(kept):
    design = kept.synth / "design.v"
    lines = design.read_text().splitlines()
    number = next(index for index, line in enumerate(lines, 1) if "assign less" in line)
    edited(design, "assign less = a < b;", "assign less = a < ;")
    with pytest.raises(synth.SynthError) as error:
        synth.run(kept.library, kept.run, kept.cache)
    assert f"mapping failed: {design}:{number}: ERROR: syntax error" in str(error.value)
    assert str(error.value).endswith(f"(log {kept.run / 'map.log'})")
    assert kept.calls == MAPPING

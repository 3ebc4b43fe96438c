import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from serviceage.spice.runner import (DONE_MARK, Deck, SimulationError, cache_key, include_targets,
                                     included_files, parse_output, project_relative, run_decks,
                                     run_one)

CASES = Path(__file__).parent / "cases"

RC = """* rc stage
vin in 0 pwl(0 0 10p 0 110p 1.8 1 1.8)
r1 in out {resistance}
c1 out 0 0.1p
.control
{control}
.endc
.end
"""
DELAY = "meas tran m0_0_0_d trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1"
DONE = f'echo "{DONE_MARK}"'
POINT = "rc, slew 0.06 ns, load 0.1 pF (point 0,0)"


def rc_deck(control, resistance="1k", name="rc"):
    text = RC.format(resistance=resistance, control="\n".join(control))
    return Deck(name=name, text=text, measures={"m0_0_0_d": POINT}, label="rc at 1v80")


@pytest.fixture
def chain(tmp_path):
    folder = tmp_path / "include_chain"
    shutil.copytree(CASES / "include_chain", folder)
    return folder


def chain_deck(folder):
    # ngspice runs in a worker folder, so the deck names its first include by full path
    text = (folder / "deck.sp").read_text().replace(".include a.spice",
                                                     f".include {folder / 'a.spice'}")
    return Deck(name="chain", text=text, measures={"m0_0_0_d": POINT}, label="include chain")


# CACHE KEY

def test_included_files_follow_the_chain(chain):
    found = included_files((chain / "deck.sp").read_text(), chain)
    assert found == [(chain / "a.spice").resolve(), (chain / "b.spice").resolve()]


def test_key_changes_with_a_nested_include(chain):
    text = chain_deck(chain).text
    before = cache_key(text, chain)

    model = chain / "b.spice"
    model.write_text(model.read_text().replace("r_stage=1k", "r_stage=2k"))

    assert cache_key(text, chain) != before


def test_key_stays_when_nothing_changes(chain):
    text = chain_deck(chain).text
    before = cache_key(text, chain)

    # Rewriting a file with the same bytes moves its time stamp, not its key
    for name in ("a.spice", "b.spice"):
        path = chain / name
        path.write_bytes(path.read_bytes())

    assert cache_key(text, chain) == before


def test_missing_nested_include_raises(chain):
    (chain / "b.spice").unlink()
    with pytest.raises(SimulationError, match="b.spice does not exist"):
        cache_key(chain_deck(chain).text, chain)


def test_relative_include_in_a_deck_raises(chain):
    with pytest.raises(SimulationError, match="relative path"):
        cache_key((chain / "deck.sp").read_text(), chain)


def test_include_lines_are_found_only_at_a_line_start():
    text = (".LIB /x/y.lib tt\n.lib tt\n  .inc 'a.sp'\n* .include no.sp\n.include b.sp\n"
            ".libx c.sp\nr1 a b 1k .lib d.sp\n\t.include \"e.sp\"\n")
    assert include_targets(text) == ["/x/y.lib", "a.sp", "b.sp", "e.sp"]


def test_lib_section_lines_name_their_file(chain):
    text = f"* sections\n.lib {chain / 'b.spice'} tt\n.lib tt\n.endl tt\n"
    assert included_files(text, chain) == [(chain / "b.spice").resolve()]


# CAPTURED OUTPUT

def test_parse_output_reads_measures():
    deck = rc_deck([])
    output = ("m0_0_0_d            =  7.344776e-11 targ=  1.334478e-10 trig=  6.000000e-11\n"
              f"{DONE_MARK}\n")
    assert parse_output(deck, output) == {"m0_0_0_d": 7.344776e-11}


def test_missing_measure_names_the_point():
    with pytest.raises(SimulationError, match=r"m0_0_0_d gave no value at .*\(point 0,0\)"):
        parse_output(rc_deck([]), f"No. of Data Rows : 2014\n{DONE_MARK}\n")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.23e-09, timestep = 1.25e-22",
    # a singular matrix with no operating-point search after it
    "Warning: singular matrix:  check node y",
    "run simulation(s) aborted",
    "Error: no such vector as 'v(y)'",
    "frobnicate: no such command available in ngspice",
])
def test_error_line_in_captured_output_raises(line):
    output = ("m0_0_0_d            =  7.344776e-11 targ=  1.334478e-10 trig=  6.000000e-11\n"
              f"{line}\n{DONE_MARK}\n")
    with pytest.raises(SimulationError, match="ngspice reported"):
        parse_output(rc_deck([]), output)


FALLBACK = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
            "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
            "Note: Starting source stepping"]


@pytest.mark.parametrize("search", [
    # the ring path of sg13g2 at w98, its operating point found by source stepping
    FALLBACK + ["Note: Source stepping completed"],
    # the chain path of sg13g2 at w90, a singular first matrix and then gmin stepping
    ["Warning: singular matrix:  check node xu7.xmp1s.gi", "",
     "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"],
])
def test_an_operating_point_that_its_search_finds_stands(search):
    output = "\n".join(search + ["m0_0_0_d            =  7.344776e-11", DONE_MARK]) + "\n"
    assert parse_output(rc_deck([]), output) == {"m0_0_0_d": 7.344776e-11}


@pytest.mark.parametrize("ending, words", [
    (["Warning: Source stepping failed"], "Source stepping failed"),
    ([], "Dynamic gmin stepping failed"),
    (["Doing analysis at TEMP = 25.000000", "Note: Source stepping completed"],
     "Dynamic gmin stepping failed"),
])
def test_an_operating_point_search_that_does_not_complete_raises(ending, words):
    output = "\n".join(FALLBACK + ending + ["m0_0_0_d            =  7.344776e-11",
                                            DONE_MARK]) + "\n"
    with pytest.raises(SimulationError, match=f"ngspice reported '.*{words}'"):
        parse_output(rc_deck([]), output)


# NGSPICE RUNS

def test_measure_that_cannot_cross_names_the_point(tmp_path):
    unreachable = DELAY.replace("targ v(out) val=0.9", "targ v(out) val=2.5")
    deck = rc_deck(["tran 1p 2n", unreachable, DONE])
    with pytest.raises(SimulationError, match=r"m0_0_0_d .* at .*\(point 0,0\)"):
        run_one(deck, tmp_path)


def test_ngspice_error_line_raises(tmp_path):
    deck = rc_deck(["alter @vmissing[pwl] = [ 0 0 1 1.8 ]", "tran 1p 2n", DELAY, DONE])
    with pytest.raises(SimulationError, match="no such device or model name vmissing"):
        run_one(deck, tmp_path)


def test_deck_stopping_before_its_end_mark_raises(tmp_path):
    deck = rc_deck(["tran 1p 2n", DELAY, "quit", DONE])
    with pytest.raises(SimulationError, match="stopped before the end of deck rc"):
        run_one(deck, tmp_path)


def test_run_decks_returns_results_in_deck_order(tmp_path):
    resistances = ["3k", "1k", "2k"]
    decks = [rc_deck(["tran 1p 2n", DELAY, DONE], resistance, f"rc_{resistance}")
             for resistance in resistances]

    results = run_decks(decks, build_dir=tmp_path, jobs=3)

    delays = [values["m0_0_0_d"] for values in results]
    assert delays[1] < delays[2] < delays[0]
    assert len(list((tmp_path / "cache").glob("*.json"))) == 3


def test_cached_result_is_used_until_a_nested_include_changes(chain, tmp_path):
    build = tmp_path / "build"
    first = run_decks([chain_deck(chain)], build_dir=build, jobs=1, base_dir=chain)[0]

    # A planted value can only come back from the cache
    cached = next((build / "cache").glob("*.json"))
    cached.write_text(json.dumps({"values": {"m0_0_0_d": -1.0},
                                  "usage": {"wall_s": 1.0, "cpu_s": 1.0, "peak_mb": 1.0}}))
    assert run_decks([chain_deck(chain)], build_dir=build, jobs=1, base_dir=chain)[0] == {
        "m0_0_0_d": -1.0}

    model = chain / "b.spice"
    model.write_text(model.read_text().replace("r_stage=1k", "r_stage=2k"))
    rerun = run_decks([chain_deck(chain)], build_dir=build, jobs=1, base_dir=chain)[0]
    assert rerun["m0_0_0_d"] > first["m0_0_0_d"] > 0


def test_run_without_gnu_time_fails(tmp_path, monkeypatch):
    from serviceage.spice import runner
    monkeypatch.setattr(runner, "PEAK_TOOL", str(tmp_path / "no_time"))
    with pytest.raises(SimulationError, match="GNU time.* is missing"):
        run_one(rc_deck(["tran 1p 2n", DELAY, DONE]), tmp_path)


def test_run_without_setpriv_fails(tmp_path, monkeypatch):
    from serviceage.spice import runner
    monkeypatch.setattr(runner, "DEATH_TOOL", str(tmp_path / "no_setpriv"))
    with pytest.raises(SimulationError, match="no_setpriv .util-linux. is missing"):
        run_one(rc_deck(["tran 1p 2n", DELAY, DONE]), tmp_path)


def runs_in(folder):
    """Processes whose working folder lies under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if entry.name.isdigit() and Path(os.readlink(entry / "cwd")).is_relative_to(folder):
                found.append(int(entry.name))
        except OSError:
            pass
    return found


def test_a_run_does_not_outlive_its_worker(tmp_path):
    # a deck of many seconds, run by a worker that is then killed as the pool kills it
    deck = rc_deck(["tran 0.01p 200n", DELAY, DONE])
    script = (f"from serviceage.spice.runner import Deck, run_one\n"
              f"run_one(Deck(name='slow', text={deck.text!r}, measures={deck.measures!r}), "
              f"{str(tmp_path)!r})\n")
    worker = subprocess.Popen([sys.executable, "-c", script], cwd=Path(__file__).parent.parent)
    try:
        deadline = time.monotonic() + 30
        while len(runs_in(tmp_path)) < 2 and time.monotonic() < deadline:
            time.sleep(0.1)
        assert len(runs_in(tmp_path)) == 2, "time and ngspice did not start"
        worker.kill()
        worker.wait()
        deadline = time.monotonic() + 5
        while runs_in(tmp_path) and time.monotonic() < deadline:
            time.sleep(0.1)
        assert runs_in(tmp_path) == []
    finally:
        worker.kill()
        for pid in runs_in(tmp_path):
            os.kill(pid, signal.SIGKILL)


@pytest.mark.parametrize("text", [None, "", "Command terminated by signal 9\n"])
def test_missing_or_garbled_peak_file_fails(tmp_path, text):
    from serviceage.spice.runner import peak_kilobytes
    path = tmp_path / "deck.peak"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError, match="wrote no peak memory"):
        peak_kilobytes(rc_deck([]), path)
    path.write_text("Command exited with non-zero status 1\n23456\n")
    assert peak_kilobytes(rc_deck([]), path) == 23456


def test_all_cached_batch_starts_no_pool(chain, tmp_path, monkeypatch):
    from serviceage.spice import runner
    build = tmp_path / "build"
    first = run_decks([chain_deck(chain)] * 2, build_dir=build, jobs=2, base_dir=chain)

    def no_pool(*args, **kwargs):
        raise AssertionError("a pool was started for cached decks")

    monkeypatch.setattr(runner, "Parallel", no_pool)
    assert run_decks([chain_deck(chain)] * 2, build_dir=build, jobs=2, base_dir=chain) == first


def test_one_batch_reads_each_included_file_once(chain, monkeypatch):
    from serviceage.spice import runner
    reads = []
    real = runner.Path.read_bytes
    monkeypatch.setattr(runner.Path, "read_bytes", lambda self: reads.append(self.name) or real(self))
    memo = {}
    keys = {cache_key(chain_deck(chain).text + f"\n* copy {copy}", chain, memo) for copy in range(3)}
    assert len(keys) == 3
    assert sorted(reads) == ["a.spice", "b.spice"]


def test_truncated_cache_entry_is_run_again(chain, tmp_path):
    build = tmp_path / "build"
    first = run_decks([chain_deck(chain)], build_dir=build, jobs=1, base_dir=chain)[0]
    cached = next((build / "cache").glob("*.json"))
    cached.write_text('{"values": {"m0_0_0_d": 7.3')
    assert run_decks([chain_deck(chain)], build_dir=build, jobs=1, base_dir=chain)[0] == first

    # an entry written in the earlier format, without the run's usage, is run again too
    cached.write_text(json.dumps({"m0_0_0_d": 7.3}))
    assert run_decks([chain_deck(chain)], build_dir=build, jobs=1, base_dir=chain)[0] == first


@pytest.mark.parametrize("values", [{}, {"m0_0_1_d": 7.3}, [7.3], "m0_0_0_d"])
def test_cache_entry_without_a_deck_measure_is_run_again(chain, tmp_path, values):
    build = tmp_path / "build"
    first = run_decks([chain_deck(chain)], build_dir=build, jobs=1, base_dir=chain)[0]
    cached = next((build / "cache").glob("*.json"))
    usage = {"wall_s": 1.0, "cpu_s": 1.0, "peak_mb": 1.0}
    cached.write_text(json.dumps({"values": values, "usage": usage}))

    assert run_decks([chain_deck(chain)], build_dir=build, jobs=1, base_dir=chain)[0] == first
    assert json.loads(cached.read_text())["values"] == first


def test_cache_entry_without_a_data_file_is_run_again(tmp_path):
    first = run_decks([data_deck()], build_dir=tmp_path, jobs=1)[0]
    cached = next((tmp_path / "cache").glob("*.json"))
    entry = json.loads(cached.read_text())
    cached.write_text(json.dumps({**entry, "values": {}}))

    assert run_decks([data_deck()], build_dir=tmp_path, jobs=1)[0] == first
    assert json.loads(cached.read_text())["values"] == first


def test_usage_is_the_run_s_own_and_comes_back_from_the_cache(chain, tmp_path):
    build = tmp_path / "build"
    usage = []
    run_decks([chain_deck(chain)], build_dir=build, jobs=1, base_dir=chain, usage=usage)
    row = usage[0]
    # one ngspice thread cannot use more CPU time than the wall time it ran
    assert row["wall_s"] > 0 and 0 <= row["cpu_s"] <= row["wall_s"] * 1.05 + 0.01
    # ngspice with the tiny chain deck stays far below 100 MB and above 1 MB
    assert 1 < row["peak_mb"] < 100
    again = []
    run_decks([chain_deck(chain)], build_dir=build, jobs=1, base_dir=chain, usage=again)
    assert again == usage


def test_key_changes_with_the_cache_version(chain, monkeypatch):
    from serviceage.spice import runner
    text = chain_deck(chain).text
    before = cache_key(text, chain)
    monkeypatch.setattr(runner, "CACHE_VERSION", runner.CACHE_VERSION + 1)
    assert cache_key(text, chain) != before
    monkeypatch.undo()
    assert cache_key(text, chain) == before
    monkeypatch.setattr(runner, "SPICEINIT", runner.SPICEINIT + "set ngbehavior=ps\n")
    assert cache_key(text, chain) != before


def test_a_deck_of_its_own_start_up_keys_the_compiled_models_by_their_bytes(chain, tmp_path):
    text = chain_deck(chain).text
    model = tmp_path / "model.osdi"
    model.write_bytes(b"first")
    init = f"set num_threads=1\nosdi '{model}'\n"
    first = cache_key(text, chain, init=init)
    assert first != cache_key(text, chain)
    model.write_bytes(b"second")
    assert cache_key(text, chain, init=init) != first
    model.unlink()
    with pytest.raises(SimulationError, match="model.osdi does not exist"):
        cache_key(text, chain, init=init)


# DATA FILES

def data_deck(write=True, rows=11):
    control = ["set wr_singlescale", "dc vin 0 1 0.1"]
    if write:
        control.append("wrdata out.txt v(out)")
    deck = rc_deck(control + [DONE])
    return Deck(name=deck.name, text=deck.text, label=deck.label, data={"out.txt": rows})


def test_data_file_comes_back_as_columns_and_is_cached(tmp_path):
    values = run_decks([data_deck()], build_dir=tmp_path, jobs=1)[0]

    scale, out = values["out.txt"]
    assert scale == pytest.approx([step / 10 for step in range(11)])
    assert out == pytest.approx(scale)
    cached = json.loads(next((tmp_path / "cache").glob("*.json")).read_text())
    assert cached["values"] == values


def test_data_file_left_by_an_earlier_deck_is_not_read(tmp_path):
    run_one(data_deck(), tmp_path)
    with pytest.raises(SimulationError, match="rc at 1v80: deck rc wrote no out.txt"):
        run_one(data_deck(write=False), tmp_path)


def test_data_file_with_fewer_rows_than_the_sweep_raises(tmp_path):
    with pytest.raises(SimulationError, match="out.txt holds 11 rows where the sweep has 12 points"):
        run_one(data_deck(rows=12), tmp_path)


# A BUILD MOVED WITH ITS PROJECT

def project_chain(project):
    """The include chain as a netlist under the project's build, and its deck."""
    folder = project / "build" / "include_chain"
    if not folder.exists():
        shutil.copytree(CASES / "include_chain", folder)
    return folder, chain_deck(folder)


def test_a_build_moved_with_its_project_runs_no_deck_again(tmp_path, monkeypatch):
    from serviceage.spice import runner
    first = tmp_path / "first" / "project"
    folder, deck = project_chain(first)
    before = run_decks([deck], build_dir=first / "build", jobs=1, base_dir=folder, root=first)

    moved = tmp_path / "moved" / "project"
    moved.parent.mkdir()
    first.rename(moved)
    folder, deck = project_chain(moved)
    assert str(moved) in deck.text and str(first) not in deck.text
    monkeypatch.setattr(runner, "Parallel", lambda *args, **kwargs: pytest.fail("a deck ran"))
    assert run_decks([deck], build_dir=moved / "build", jobs=1, base_dir=folder,
                     root=moved) == before


def test_a_changed_file_of_a_moved_project_still_changes_the_key(tmp_path):
    first = tmp_path / "first"
    folder, deck = project_chain(first)
    before = cache_key(deck.text, folder, root=first)
    moved = tmp_path / "moved"
    first.rename(moved)
    folder, deck = project_chain(moved)
    assert cache_key(deck.text, folder, root=moved) == before
    model = folder / "b.spice"
    model.write_text(model.read_text().replace("r_stage=1k", "r_stage=2k"))
    assert cache_key(deck.text, folder, root=moved) != before


def test_files_outside_the_project_keep_their_absolute_paths(tmp_path):
    keys = []
    for name in ("one", "two"):
        folder, deck = project_chain(tmp_path / name)
        keys.append(cache_key(deck.text, folder, root=tmp_path / "project"))
    assert keys[0] != keys[1]


@pytest.mark.parametrize("text, expected", [
    (".include /p/q/a.sp\n", ".include <project>/a.sp\n"),
    (".lib '/p/q/b.lib' tt\n", ".lib '<project>/b.lib' tt\n"),
    ('.inc "/p/q/c.sp"\nx=/p/q/d\n', '.inc "<project>/c.sp"\nx=<project>/d\n'),
    (".include /p/q2/a.sp\n", ".include /p/q2/a.sp\n"),
    (".include /x/p/q/a.sp\n", ".include /x/p/q/a.sp\n"),
    ("* the project /p/q\n", "* the project /p/q\n"),
])
def test_the_project_root_is_replaced_only_where_it_opens_a_path(text, expected):
    assert project_relative(text, Path("/p/q")) == expected


@pytest.mark.parametrize("jobs", [0, -3, True, 1.5])
def test_jobs_below_one_or_not_whole_are_refused(tmp_path, jobs):
    with pytest.raises(SimulationError, match=f"jobs must be a whole number of 1 or more, not "
                                              f"{jobs!r}"):
        run_decks([rc_deck(["tran 1p 2n", DELAY, DONE])], build_dir=tmp_path, jobs=jobs)
    assert not (tmp_path / "cache").exists()

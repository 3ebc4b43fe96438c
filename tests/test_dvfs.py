import csv
import math
from pathlib import Path

import pytest

from serviceage.bti.dvfs import ProfileError, guard_points, load_profiles, point_name, points
from serviceage.bti.model import Model, ModelError, check_anchor, load_model, load_workloads
from serviceage.config import ConfigError, Corner, kit_file, load_corners, load_devices
from serviceage.errors import ServiceageError
from serviceage.studies.dvfs import first_order, network_classes

CASES = Path(__file__).parent / "cases" / "dvfs"


@pytest.fixture(scope="module")
def project():
    return load_model(), load_workloads(), load_corners()


def profiles_of(project, path=None):
    """The kit's own profiles, or a variant of them."""
    _, workloads, corners = project
    return load_profiles(path or kit_file("dvfs.toml"), workloads, corners,
                         load_devices().rated_vdd)


def hand_rows():
    lines = [line for line in (CASES / "hand_points.csv").read_text().splitlines()
             if not line.startswith("#")]
    return list(csv.DictReader(lines))


# SHIFTS BY HAND

@pytest.mark.parametrize("row", hand_rows(), ids=lambda row: f"{row['profile']}_s{row['step']}")
def test_every_guard_band_point_against_the_hand_working(project, row):
    model, workloads, _ = project
    found = {point.step: point for point in points(profiles_of(project)[row["profile"]], model,
                                                    workloads)}
    point = found[int(row["step"])]
    assert point.kind == row["kind"]
    assert point.start_mV["aggressive"] == pytest.approx(float(row["aggressive_mV"]), abs=0.01)
    assert point.start_mV["complementary"] == pytest.approx(float(row["complementary_mV"]),
                                                             abs=0.01)


def test_the_hand_working_itself():
    # the closed forms of the working in hand_points.csv, evaluated apart from the model
    n, r, t1, years = 0.16, 0.1, 1e-6, 157788000.0
    left = lambda since: 1 - r * math.log10(1 + since / t1)
    a12 = 35.3 / years ** n
    a18 = a12 * 3.375
    released = a18 * 1000 ** n
    equivalent = (a12 * 100 ** n / a18) ** (1 / n)
    assert released * left(100) + a12 * 100 ** n == pytest.approx(7.1088, abs=1e-4)
    assert released * left(1100) + a18 * (equivalent + 1000) ** n == pytest.approx(19.2360, abs=1e-4)
    field_s3 = a18 * (years / 3.375 ** (1 / n) + 1e5) ** n
    assert field_s3 == pytest.approx(40.2461, abs=1e-4)
    assert field_s3 * left(10) + a12 * 10 ** n == pytest.approx(14.5632, abs=1e-4)


@pytest.mark.parametrize("fault", ["no recovery", "negative recovery", "natural log"])
def test_a_wrong_recovery_misses_the_recovering_points(project, fault):
    model, workloads, _ = project

    class Wrong(Model):
        def remaining(self, since):
            if fault == "no recovery":
                return 1.0
            if fault == "negative recovery":
                return 1 + self.recovery_slope * math.log10(1 + since / self.recovery_reference_s)
            return max(0.0, 1 - self.recovery_slope * math.log(1 + since / self.recovery_reference_s))

    wrong = Wrong(**{key: getattr(model, key) for key in model.__dataclass_fields__})
    expected = {(row["profile"], int(row["step"])): float(row["aggressive_mV"])
                for row in hand_rows()}
    profiles = profiles_of(project)
    for name, step in (("cycle", 3), ("field", 4)):
        found = {point.step: point for point in points(profiles[name], wrong, workloads)}
        assert abs(found[step].start_mV["aggressive"] - expected[(name, step)]) > 0.01


@pytest.mark.parametrize("second", [1.0, 1.0 + 1e-9])
def test_a_level_split_in_two_steps_gives_one_step(project, second):
    # the second step at a hair above the first takes the step-up law, which must carry the
    # shift on from its equivalent time; the profile file refuses two steps at one supply
    model, _, _ = project
    a = model.prefactor(0.0353, 1.8)
    whole = model.profile([(1000.0, a)], 1000.0)
    split = model.profile([(400.0, a), (600.0, a * second)], 1000.0)
    assert split == pytest.approx(whole, rel=1e-8)


def test_the_voltage_law(project):
    model, _, _ = project
    assert model.voltage_exponent == 3.0
    assert model.prefactor(0.0353, 1.8) / model.prefactor(0.0353, 1.2) == pytest.approx(3.375)
    assert model.prefactor(0.0353, 1.2) == pytest.approx(model.prefactor(0.0353))
    with pytest.raises(ModelError, match="no stress prefactor"):
        model.prefactor(0.0353, 0.0)


# WORST AND BEST

def fake(step, kind, aggressive, complementary=1.0):
    from serviceage.bti.dvfs import Point
    shifts = {"aggressive": aggressive, "complementary": complementary}
    return Point("case", step, 0.0, 1.0, 1.2, kind, shifts, shifts)


@pytest.mark.parametrize("order", [(10.0, 12.0), (12.0, 10.0)])
def test_worst_and_best_in_either_order(order):
    first, second = order
    found = [fake(1, "first", 0.0), fake(2, "worst", first), fake(3, "best", first),
             fake(4, "worst", second), fake(5, "best", second)]
    worst, best = guard_points(found)
    assert worst.start_mV["aggressive"] == 12.0 and best.start_mV["aggressive"] == 10.0
    assert worst.step == (2 if first > second else 4)
    assert best.step == (3 if first < second else 5)


def test_a_profile_without_both_kinds_has_no_corners():
    with pytest.raises(ProfileError, match="needs a step down and a step up"):
        guard_points([fake(1, "first", 0.0), fake(2, "worst", 5.0)])


def test_the_specified_corners(project):
    model, workloads, _ = project
    names = []
    for name, profile in profiles_of(project).items():
        worst, best = guard_points(points(profile, model, workloads))
        for point in (worst, best):
            fresh = "tt_025C_1v20" if point.vdd == 1.2 else "tt_025C_1v80"
            names.append(point_name(fresh, name, point.step))
    assert names == ["tt_025C_1v20_dvfs_cycle_s4", "tt_025C_1v80_dvfs_cycle_s3",
                     "tt_025C_1v20_dvfs_field_s3", "tt_025C_1v80_dvfs_field_s4"]


# BAD PROFILES

def variant(tmp_path, old, new):
    text = kit_file("dvfs.toml").read_text()
    assert old in text
    path = tmp_path / "dvfs.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, words", [
    ("duration_s = 100.0\n", "duration_s = 0.0\n", r"\[profile.cycle\] step 2 lasts 0 s"),
    ("duration_s = 100.0\n", "duration_s = -5.0\n", r"\[profile.cycle\] step 2 lasts -5 s"),
    ("duration_s = 1000.0\nvdd = 1.8\n", "duration_s = 1000.0\nvdd = 1.5\n",
     r"step 1 runs at 1.5 V, where the kit has no fresh corner"),
    ("duration_s = 1000.0\nvdd = 1.8\n", "duration_s = 1000.0\nvdd = 1.95\n",
     r"step 1 runs at 1.95 V, above the devices' rated 1.8 V \(rated_vdd of devices.toml\)"),
    ('workload = "w98"', 'workload = "w99"', r"workload w99 is not a row"),
    ("duration_s = 100.0\nvdd = 1.2\n", "duration_s = 100.0\nvdd = 1.8\n",
     r"step 2 keeps the 1.8 V of the step before it"),
    ("stress_level = 0", "stress_level = 2", r"stress_level must be 0 or 1"),
    ("[profile.cycle]\n", "rated = 2\n[profile.cycle]\n", r"the file has unknown key rated"),
    ("duration_s = 1000.0", "duration_s = \"1000\"", r"step 1 duration_s must be a number"),
    ("duration_s = 1000.0", "duration_s = 1000.0 s", r"dvfs.toml:\d+:\d+: "),
])
def test_a_bad_profile_stops_with_its_place(project, tmp_path, old, new, words):
    with pytest.raises(ServiceageError, match=words) as error:
        profiles_of(project, variant(tmp_path, old, new))
    assert str(tmp_path / "dvfs.toml") in str(error.value) and "\n" not in str(error.value)


def test_a_missing_profile_file_is_named(project, tmp_path):
    with pytest.raises(ConfigError, match="absent.toml: no such file"):
        profiles_of(project, tmp_path / "absent.toml")


# ANCHOR

def test_a_dvfs_corner_at_1v8_passes_the_anchor_check(project):
    model, _, corners = project
    point = Corner(name="tt_025C_1v80_dvfs_cycle_s3", process="tt", vdd=1.8, temp=25,
                   axes="1v80", workload="w98", stress_level=0, profile="cycle", point=3)
    check_anchor(model, [*corners.values(), point])
    table_i = Corner(name="tt_025C_1v80_5y_w98_in0", process="tt", vdd=1.8, temp=25,
                     axes="1v80", workload="w98", stress_level=0)
    with pytest.raises(ModelError, match="runs at 1.8 V"):
        check_anchor(model, [table_i])


# FIRST ORDER

def test_equation_one_by_hand():
    # 35.3 mV on the pfet at 1.2 V with Vt 0.78 V and alpha 2.0, 12 mV on the nfet with Vt
    # 0.71 V and alpha 1.5
    fits = {"pfet": (0.78, 2.0), "nfet": (0.71, 1.5)}
    found = first_order({"pfet": 35.3, "nfet": 12.0}, fits, 1.2)
    assert found == pytest.approx(-(0.0353 / 0.42 + 0.012 / 0.49) / 2)
    alpha = first_order({"pfet": 35.3, "nfet": 12.0}, fits, 1.2, with_alpha=True)
    assert alpha == pytest.approx(-(2.0 * 0.0353 / 0.42 + 1.5 * 0.012 / 0.49) / 2)
    with pytest.raises(ServiceageError, match="Vt 1.250 V at 1.2 V is not below the supply"):
        first_order({"pfet": 35.3, "nfet": 12.0}, {"pfet": (1.25, 2.0), "nfet": (0.71, 1.5)}, 1.2)


def test_network_classes_refuse_a_split_network():
    rows = [{"device": "sky130_fd_pr__nfet_01v8", "class": "aggressive"},
            {"device": "sky130_fd_pr__nfet_01v8", "class": "complementary"}]
    with pytest.raises(ServiceageError, match="case.csv: the ring cell's nfets hold both"):
        network_classes(rows, load_devices().polarity, "case.csv")


# THE STAGE ON RECORDED RUNS

FRESH_NS = {1.2: 3.0, 1.8: 0.9}


def point_stress(build, corner_name, shifts):
    """The ring cell's stress file of a point, classes as the hand table gives them."""
    from serviceage.bti.hand_classes import read_hand_classes
    from serviceage.config import load_cells
    from serviceage.files import digest_line
    cell = load_cells()[1]["sa_inv_1"]
    classes = read_hand_classes(level=0)["sa_inv_1"]
    lines = [digest_line("#", "cell", cell.netlist),
             "instance,device,W_um,L_um,Vgs_V,class,shift_mV",
             f"XMN0,sky130_fd_pr__nfet_01v8,0.65,0.15,0,{classes['XMN0']},"
             f"{shifts[classes['XMN0']]:g}",
             f"XMP0,sky130_fd_pr__pfet_01v8_hvt,1,0.15,-1.2,{classes['XMP0']},"
             f"{shifts[classes['XMP0']]:g}"]
    path = build / "stress" / corner_name / "sa_inv_1.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def build(tmp_path, project):
    import shutil
    from serviceage.bti.dvfs import guard_corners
    from serviceage.config import ROOT, load_cells, load_devices
    from serviceage.netlist import write_netlists
    model, workloads, corners = project
    build = tmp_path / "build"
    for (corner, shifts) in guard_corners(profiles_of(project), model, workloads,
                                           corners).values():
        point_stress(build, corner.name, {"aggressive": shifts.aggressive_v * 1000,
                                          "complementary": shifts.complementary_v * 1000})
    cell = load_cells()[1]["sa_inv_1"]
    write_netlists([cell], [corners["tt_025C_1v80"], corners["tt_025C_1v20"]], build,
                   devices=load_devices())
    (build / "vt").mkdir()
    shutil.copy(CASES / "fits.json", build / "vt" / "fits.json")
    # the STA run is recorded, so the 1.8 V library only gives sa_inv_1's pin capacitance
    (build / "lib").mkdir()
    for name in ("tt_025C_1v80", "tt_025C_1v20"):
        shutil.copy(ROOT / "samples" / "serviceage__tt_025C_1v20__sa_inv_1.lib",
                    build / "lib" / f"serviceage__{name}.lib")
    return build


def shifted_period(deck, fresh_only=False):
    """A recorded ring period: the fresh one of the deck's supply, slowed by the mean shift of
    the cell netlist it includes at 0.4 percent a millivolt."""
    import re
    vdd = float(re.search(r"vvpwr vpwr 0 (\S+)", deck.text).group(1))
    line = [line for line in deck.text.splitlines() if line.startswith(".include")][-1]
    text = Path(line.split()[1]).read_text()
    shifts = [float(value) for value in re.findall(r"dvt=(\S+)", text)]
    shifts += [float(value) for value in re.findall(r"^VXM\S+ \S+ \S+ dc (\S+)", text, re.M)]
    mean = sum(shifts) / 2 * 1000 if shifts and not fresh_only else 0.0
    period = FRESH_NS[vdd] * (1 + 0.004 * mean)
    return {"rise_first": 1e-9, "rise_last": 1e-9 + 10 * period * 1e-9}


def recorded_sta(corner, path, library, spef, out_dir, cells=None, cache_dir=None):
    half = FRESH_NS[corner.vdd] / 2
    return {edge: {"output_edge": "rise", "arrival_ns": half, "sdf_arrival_ns": half}
            for edge in ("rise", "fall")}


def run_stage(project, build, fresh_points=False):
    from serviceage.config import load_cells, load_devices
    from serviceage.studies import dvfs as stage
    model, workloads, corners = project

    def runs(decks, build_dir, jobs):
        return [shifted_period(deck, fresh_only=fresh_points and "dvfs_" in deck.name
                               and "hand" not in deck.name and "fresh" not in deck.name)
                for deck in decks]

    return stage.run(profiles_of(project), model, workloads, corners, load_cells()[1],
                     load_devices(), build, run_decks=runs, time_path=recorded_sta)


def test_the_stage_writes_every_point_with_its_ring(project, build):
    found, checks = run_stage(project, build)
    rows = list(csv.DictReader((build / "dvfs" / "cycle.csv").open()))
    assert [row["kind"] for row in rows] == ["first", "worst", "best", "worst"]
    assert rows[3]["corner"] == "tt_025C_1v20_dvfs_cycle_s4"
    assert float(rows[3]["aggressive_start_mV"]) == pytest.approx(19.236, abs=0.001)
    # 0.4 percent a millivolt of the mean shift, 12.888 mV at cycle_s4
    mean = (19.2360 + 6.5392) / 2
    assert float(rows[3]["ring_df_over_f"]) == pytest.approx(1 / (1 + 0.004 * mean) - 1, abs=2e-6)
    assert float(rows[0]["ring_df_over_f"]) == 0.0
    assert float(rows[3]["first_order_df_over_f"]) < 0
    assert [(check.profile, check.step, check.passed) for check in checks] == [
        (name, step, True) for name in ("cycle", "field") for step in (2, 3, 4)]
    assert [row["corner"] for row in rows] == ["", "", "tt_025C_1v80_dvfs_cycle_s3",
                                               "tt_025C_1v20_dvfs_cycle_s4"]
    assert (build / "dvfs" / "field_curve.csv").is_file()


def test_a_point_run_on_the_fresh_netlist_fails_the_ring_check(project, build):
    _, checks = run_stage(project, build, fresh_points=True)
    assert not any(check.passed for check in checks)


@pytest.mark.parametrize("factor, passed", [(1.099, True), (0.901, True), (1.101, False),
                                            (0.899, False)])
def test_the_ring_check_bound_in_both_signs(factor, passed):
    from serviceage.studies.dvfs import HandPoint
    check = HandPoint("cycle", 3, "tt_025C_1v80_dvfs_cycle_s3", reported=-0.01 * factor,
                      hand=-0.01)
    assert check.passed is passed


def test_a_ring_that_does_not_move_fails():
    from serviceage.studies.dvfs import HandPoint
    assert not HandPoint("cycle", 3, "x", reported=-0.01, hand=0.0).passed


def test_a_missing_point_stress_file_stops_the_stage(project, build):
    import shutil
    shutil.rmtree(build / "stress" / "tt_025C_1v80_dvfs_cycle_s3")
    with pytest.raises(ServiceageError, match="tt_025C_1v80_dvfs_cycle_s3"):
        run_stage(project, build)


def test_a_stress_file_of_old_shifts_stops_the_stage(project, build):
    point_stress(build, "tt_025C_1v80_dvfs_cycle_s3", {"aggressive": 7.2, "complementary": 2.4166})
    with pytest.raises(ServiceageError, match="XMP0 carries 7.2 mV, the point 7.10882 mV; run "
                                              "`serviceage stress` again"):
        run_stage(project, build)


# A DERATE OF A 1.8 V GUARD-BAND CORNER, SIMULATED TWICE

@pytest.mark.slow
def test_a_1v8_guard_band_derate_is_taken_against_the_1v8_fresh_corner(project, tmp_path,
                                                                     record_property):
    """sa_inv_1's cell_rise at tt_025C_1v80_dvfs_cycle_s3, one point: the derate of the aged
    netlist over the fresh 1.8 V run must agree with a second simulation on the cell file with
    gate sources at the point's shifts within the derate check's 10 percent, and the same aged
    delay over the fresh 1.2 V run, the fault this guards against, must not."""
    from serviceage.bti.gate_sources import gate_source_netlist, write_netlist
    from serviceage.characterise import assemble, plan_series
    from serviceage.cli import fresh_of
    from serviceage.config import load_cells, load_devices
    from serviceage.liberty.header import read_header
    from serviceage.netlist import write_netlists
    from serviceage.spice.decks import arc_deck
    from serviceage.spice.runner import run_decks
    _, _, corners = project
    data, cells, _ = load_cells()
    cell = cells["sa_inv_1"]
    header = read_header(data["kit_header"])
    corner = corners["tt_025C_1v80_dvfs_cycle_s3"]
    assert fresh_of(corner, corners).name == "tt_025C_1v80"
    build = tmp_path / "build"
    shifts = {"aggressive": 7.10882, "complementary": 2.4166}
    point_stress(build, corner.name, shifts)
    devices = load_devices()
    write_netlists([cell], [corners["tt_025C_1v80"], corners["tt_025C_1v20"], corner], build,
                   devices=devices)
    classes = {"XMN0": "complementary", "XMP0": "aggressive"}
    zero = write_netlist(tmp_path, cell, gate_source_netlist(
        cell, {name: 0.0 for name in classes}, devices.polarity, "zero"))
    placed = write_netlist(tmp_path, cell, gate_source_netlist(
        cell, {name: shifts[kind] / 1000 for name, kind in classes.items()}, devices.polarity,
        "the point's shifts"))
    runs = [(corners["tt_025C_1v80"], build / "tt_025C_1v80" / "sa_inv_1.spice"),
            (corner, build / corner.name / "sa_inv_1.spice"),
            (corners["tt_025C_1v20"], build / "tt_025C_1v20" / "sa_inv_1.spice"),
            (corners["tt_025C_1v80"], zero), (corner, placed)]
    plans = [plan_series(cell, [0.1], [0.005]) for _ in runs]
    decks = []
    for index, ((run_corner, netlist), plan) in enumerate(zip(runs, plans)):
        deck = arc_deck(cell, run_corner, plan, header, netlist)
        deck.name += f"_{index}"
        decks.append(deck)
    values = run_decks(decks, build_dir=tmp_path, jobs=2)
    rise = [assemble(cell, run_corner, plan, value, header, with_charge=False)["arcs"][0]
            ["cell_rise"][0][0] for (run_corner, _), plan, value in zip(runs, plans, values)]
    fresh_1v8, aged, fresh_1v2, zero_run, placed_run = rise
    derate = aged / fresh_1v8
    second = placed_run / zero_run
    assert abs((derate - 1) - (second - 1)) <= 0.1 * abs(second - 1)
    wrong = aged / fresh_1v2
    assert abs((wrong - 1) - (second - 1)) > 0.1 * abs(second - 1)
    record_property("sa_inv_1", f"cell_rise at tt_025C_1v80_dvfs_cycle_s3, 0.1 ns and 5 fF: "
                    f"derate {derate:.5f}, gate sources {second:.5f}, against the 1.2 V fresh run "
                    f"{wrong:.5f}")
    assert derate > 1 and wrong < 0.5

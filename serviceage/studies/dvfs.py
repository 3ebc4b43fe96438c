import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from serviceage.bti.dvfs import CLASSES, fresh_at, guard_points, point_corner, points
from serviceage.errors import ServiceageError
from serviceage.files import write_if_changed
from serviceage.studies.ring import (CELL, HAND_LIMIT_PERCENT, PATH, frequency_change, period_ns,
                                     ring_deck, sta_period)

COLUMNS = ["step", "start_s", "end_s", "vdd_V", "kind", "corner", "aggressive_start_mV",
           "aggressive_end_mV", "complementary_start_mV", "complementary_end_mV", "vt_nfet_V",
           "vt_pfet_V", "first_order_df_over_f", "ring_period_ns", "fresh_period_ns",
           "ring_df_over_f"]
CURVE_COLUMNS = ["time_s", "vdd_V", "aggressive_mV", "complementary_mV",
                 "first_order_df_over_f"]
HAND_COLUMNS = ["profile", "step", "corner", "df_over_f_reported", "df_over_f_hand",
                "error_pct"]
CURVE_POINTS = 40               # samples of each step on a log time axis
FIRST_SAMPLE_S = 1e-3           # s after a step's start, the earliest sample drawn


class DvfsError(ServiceageError, ValueError):
    pass


# FIRST ORDER

def network_thresholds(cell, fits, vdd):
    """{polarity: fitted Vt at vdd} of the ring cell's nfet and pfet."""
    from serviceage.bti.stress import instances
    from serviceage.devices.fits import alpha_fit
    found = {}
    for instance in instances(cell.netlist, cell.name):
        kind = "nfet" if "nfet" in instance.device else "pfet"
        curve = alpha_fit(fits, instance.device, instance.width, instance.length, vdd)
        found[kind] = curve["vt_V"]["value"]
    if sorted(found) != ["nfet", "pfet"]:
        raise DvfsError(f"{cell.name} needs one nfet and one pfet for the first-order figure")
    return found


def first_order(shifts_mV, vts, vdd):
    """Equation (1) of the reference on BTI under DVFS, df/f = -dVt / (VDD - Vt), taken for the
    pull-down and the pull-up and averaged, because the ring's period is a rise and a fall.
    `shifts_mV` holds each network's shift."""
    terms = []
    for kind in ("nfet", "pfet"):
        if vdd <= vts[kind]:
            raise DvfsError(f"the fitted {kind} Vt {vts[kind]:.3f} V is not below {vdd:g} V")
        terms.append(-shifts_mV[kind] / 1000 / (vdd - vts[kind]))
    return sum(terms) / len(terms)


def network_classes(rows):
    """{nfet or pfet: class} of the ring cell from its stress rows."""
    found = {}
    for row in rows:
        kind = "nfet" if "nfet" in row["device"] else "pfet"
        if kind in found and found[kind] != row["class"]:
            raise DvfsError(f"the ring cell's {kind}s hold both classes")
        found[kind] = row["class"]
    return found


# CURVES

def curve(profile, model, workloads, vts_by_supply, classes):
    """Samples of both classes' shifts and of the first-order df/f over the profile, on a log
    time axis within each step, for the report's plot."""
    from serviceage.bti.dvfs import prefactors
    row = workloads[profile.workload]
    levels = {"aggressive": prefactors(model, profile, row.aggressive_v),
              "complementary": prefactors(model, profile, row.complementary_v)}
    rows = []
    start = 0.0
    for step in profile.steps:
        span = step.duration_s
        first = min(FIRST_SAMPLE_S, span / 10)
        for offset in np.geomspace(first, span, CURVE_POINTS):
            time = start + float(offset)
            shifts = {kind: model.profile(levels[kind], time) * 1000 for kind in CLASSES}
            by_network = {net: shifts[classes[net]] for net in ("nfet", "pfet")}
            rows.append([time, step.vdd, shifts["aggressive"], shifts["complementary"],
                         first_order(by_network, vts_by_supply[step.vdd], step.vdd)])
        start += span
    return rows


# HAND CHECK

@dataclass(frozen=True)
class HandPoint:
    profile: str
    step: int
    corner: str
    reported: float
    hand: float

    @property
    def error_pct(self):
        if not self.hand:
            return math.nan
        return (self.reported - self.hand) / abs(self.hand) * 100

    @property
    def passed(self):
        return abs(self.error_pct) <= HAND_LIMIT_PERCENT

    def values(self):
        return [self.profile, str(self.step), self.corner, f"{self.reported:.6f}",
                f"{self.hand:.6f}", f"{self.error_pct:.3f}"]

    def line(self):
        return (f"{'PASS' if self.passed else 'FAIL'} dvfs ring check {self.profile} step "
                f"{self.step} ({self.corner}): df/f {self.reported * 100:+.3f} % on the aged "
                f"netlist, {self.hand * 100:+.3f} % with gate sources at the profile's shifts, "
                f"{self.error_pct:+.2f} % (limit {HAND_LIMIT_PERCENT:g} %)")


def hand_shifts(cell, level, point):
    """{instance: V} of the ring cell from the hand class table and the point's shifts."""
    from serviceage.bti.hand_classes import read_hand_classes
    classes = read_hand_classes(level=level)
    if cell.name not in classes:
        raise DvfsError(f"the hand class table has no {cell.name}")
    return {instance: point.start_mV[kind] / 1000 for instance, kind in classes[cell.name].items()}


# STAGE

def write_csv(path, columns, rows):
    lines = [",".join(columns)] + [",".join(str(value) for value in row) for row in rows]
    return write_if_changed(Path(path), "\n".join(lines) + "\n")


def number(value, digits=6):
    return f"{value:.{digits}f}"


def run(profiles, model, workloads, corners, cells, devices, build_dir, jobs=None,
        run_decks=None, time_path=None):
    """Shifts, stress files and rings of every guard-band point of every profile; writes
    build/dvfs/PROFILE.csv, PROFILE_curve.csv and hand.csv, and returns the hand checks."""
    from serviceage.bti.gate_sources import gate_source_netlist, write_netlist
    from serviceage.bti.stress import read_stress
    from serviceage.netlist import current_netlist, write_netlists
    from serviceage.studies.paths.config import load_paths
    from serviceage.studies.paths.lef import read_layers
    from serviceage.studies.paths.spef import read_spef
    from serviceage.studies.paths.spef_writer import write_spef
    from serviceage.studies.paths.verilog import read_verilog
    from serviceage.studies.ring import read_fits
    if run_decks is None:
        from serviceage.spice.runner import run_decks
    if time_path is None:
        from serviceage.studies.paths.sta import time_path
    build_dir = Path(build_dir)
    out = build_dir / "dvfs"
    cell = cells[CELL]

    # SHIFTS AND NETLISTS
    # the stress stage wrote each point's stress file; the netlists of the ring cell are
    # written here for the points that are no corner of the kit
    found = {name: points(profile, model, workloads) for name, profile in profiles.items()}
    guard = []
    for name, profile in profiles.items():
        guard_points(found[name])
        for point in found[name]:
            if point.kind != "first":
                guard.append((profile, point, point_corner(profile, point, corners)))
    write_netlists([cell], [corner for _, _, corner in guard], build_dir, devices=devices)

    # RINGS
    paths = load_paths()
    path = paths[PATH]
    module = read_verilog(path.verilog, cells)
    spef_file = write_spef(path, read_layers(path.tech_lef), build_dir / "paths" / "ring.spef",
                           cells)
    spef = read_spef(spef_file)
    supplies = sorted({point.vdd for points_of in found.values() for point in points_of})
    fresh = {vdd: fresh_at(corners, vdd) for vdd in supplies}
    guesses = {vdd: sta_period(corner, path, cells, spef_file, build_dir, time_path)
               for vdd, corner in fresh.items()}
    runs = [(fresh[vdd], current_netlist(cell, fresh[vdd], build_dir), f"dvfs_fresh_{vdd:g}",
             "fresh netlist") for vdd in supplies]
    runs += [(corner, current_netlist(cell, corner, build_dir), corner.name,
              "netlist of the guard-band point") for _, _, corner in guard]
    for profile, point, corner in guard:
        if point.step != profile.checked_step:
            continue
        zero = gate_source_netlist(cell, {name: 0.0 for name in cell_instances(cell)},
                                   devices.polarity, "every source at zero")
        aged = gate_source_netlist(cell, hand_shifts(cell, profile.stress_level, point),
                                   devices.polarity, f"shifts of {corner.name} from the "
                                   "profile and the hand class table, written by serviceage dvfs")
        runs.append((fresh[point.vdd], write_netlist(out / "gate_sources", cell, zero),
                     f"{corner.name}_hand_zero", "gate sources at zero"))
        runs.append((corner, write_netlist(out / "gate_sources", cell, aged),
                     f"{corner.name}_hand", "gate sources at the profile's shifts"))
    decks = [ring_deck(path, module, spef, corner, netlist, guesses[corner.vdd], name, note)
             for corner, netlist, name, note in runs]
    results = run_decks(decks, build_dir=build_dir, jobs=jobs)
    periods = {name: period_ns(values, deck.label)
               for (_, _, name, _), deck, values in zip(runs, decks, results)}

    # FIGURES
    fits = read_fits(build_dir / "vt" / "fits.json")
    vts = {vdd: network_thresholds(cell, fits, vdd) for vdd in supplies}
    checks = []
    for name, profile in profiles.items():
        first_corner = point_corner(profile, found[name][1], corners)
        classes = network_classes(read_stress(build_dir / "stress" / first_corner.name /
                                              f"{cell.name}.csv"))
        rows = []
        for point in found[name]:
            fresh_period = periods[f"dvfs_fresh_{point.vdd:g}"]
            by_network = {net: point.start_mV[classes[net]] for net in ("nfet", "pfet")}
            if point.kind == "first":
                corner_name, period = "", fresh_period
            else:
                corner_name = point_corner(profile, point, corners).name
                period = periods[corner_name]
            rows.append([point.step, f"{point.start_s:.12g}", f"{point.end_s:.12g}",
                         f"{point.vdd:g}", point.kind, corner_name,
                         number(point.start_mV["aggressive"], 4),
                         number(point.end_mV["aggressive"], 4),
                         number(point.start_mV["complementary"], 4),
                         number(point.end_mV["complementary"], 4),
                         number(vts[point.vdd]["nfet"]), number(vts[point.vdd]["pfet"]),
                         number(first_order(by_network, vts[point.vdd], point.vdd)),
                         number(period), number(fresh_period),
                         number(frequency_change(period, fresh_period))])
            if point.step == profile.checked_step:
                corner = point_corner(profile, point, corners)
                checks.append(HandPoint(
                    profile=name, step=point.step, corner=corner.name,
                    reported=frequency_change(period, fresh_period),
                    hand=frequency_change(periods[f"{corner.name}_hand"],
                                          periods[f"{corner.name}_hand_zero"])))
        write_csv(out / f"{name}.csv", COLUMNS, rows)
        samples = curve(profile, model, workloads, vts, classes)
        write_csv(out / f"{name}_curve.csv", CURVE_COLUMNS,
                  [[f"{time:.12g}", f"{vdd:g}", number(agg, 4), number(comp, 4), number(df)]
                   for time, vdd, agg, comp, df in samples])
    write_csv(out / "hand.csv", HAND_COLUMNS, [check.values() for check in checks])
    return found, checks


def cell_instances(cell):
    from serviceage.bti.stress import instances
    return [instance.name for instance in instances(cell.netlist, cell.name)]


def report(found, checks, out_dir):
    """Print every guard-band point and each hand check; returns the count of failures."""
    for name, rows in found.items():
        print(f"dvfs {name}: {Path(out_dir) / f'{name}.csv'}")
        for point in rows:
            print(f"  step {point.step} {point.kind} at {point.vdd:g} V from {point.start_s:.6g} s: "
                  f"aggressive {point.start_mV['aggressive']:.3f} mV, complementary "
                  f"{point.start_mV['complementary']:.3f} mV")
    for check in checks:
        print(check.line())
    return sum(not check.passed for check in checks)

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from serviceage.bti.dvfs import CLASSES, fresh_at, guard_points, point_corner, points, prefactors
from serviceage.errors import ServiceageError
from serviceage.studies.ring import (CELL, HAND_LIMIT_PERCENT, PATH, frequency_change, period_ns,
                                     ring_deck, sta_period, write_csv)

COLUMNS = ["step", "start_s", "end_s", "vdd_V", "kind", "point", "corner",
           "aggressive_start_mV", "aggressive_end_mV", "complementary_start_mV",
           "complementary_end_mV", "vt_nfet_V", "vt_pfet_V", "alpha_nfet", "alpha_pfet",
           "first_order_df_over_f", "alpha_df_over_f", "ring_period_ns", "fresh_period_ns",
           "ring_df_over_f"]
CURVE_COLUMNS = ["time_s", "vdd_V", "aggressive_mV", "complementary_mV",
                 "first_order_df_over_f", "alpha_df_over_f"]
HAND_COLUMNS = ["profile", "step", "point", "df_over_f_reported", "df_over_f_hand",
                "error_pct"]
CURVE_POINTS = 40               # samples of each step on a log time axis
FIRST_SAMPLE_S = 1e-3           # s after a step's start, the earliest sample drawn
WRITTEN_MV = 1e-5               # relative, the stress stage writes a shift to six figures
STOP_SLACK = 3.0                # a point's ring may be this many times its alpha-form slow-down
                                # slower than the fresh STA period before its window runs short
NETWORKS = {"nmos": "nfet", "pmos": "pfet"}


class DvfsError(ServiceageError, ValueError):
    pass


# FIRST ORDER

def network_fits(cell, fits, vdd, polarity):
    """{nfet or pfet: (Vt, alpha)} of the ring cell's two devices, fitted at the supply. The Vt
    is the alpha-power fit's parameter at that supply, not a constant-current threshold."""
    from serviceage.bti.stress import instances
    from serviceage.devices.fits import alpha_fit
    found = {}
    for instance in instances(cell.netlist, cell.name):
        kind = NETWORKS[polarity[instance.device]]
        curve = alpha_fit(fits, instance.device, instance.width, instance.length, vdd)
        found[kind] = (curve["vt_V"]["value"], curve["alpha"]["value"])
    if sorted(found) != ["nfet", "pfet"]:
        raise DvfsError(f"{cell.netlist}: {cell.name} needs one nfet and one pfet for the "
                        "first-order figure")
    return found


def first_order(shifts_mV, device_fits, vdd, with_alpha=False):
    """df/f of equation (1) of the reference on BTI under DVFS, -dVt / (VDD - Vt), or its
    alpha-power form -alpha * dVt / (VDD - Vt), for the pull-down and the pull-up and averaged,
    because the ring's period is a rise and a fall. Negative for a slower ring, as the ring's
    own df/f."""
    terms = []
    for kind in ("nfet", "pfet"):
        vt, alpha = device_fits[kind]
        if vdd <= vt:
            raise DvfsError(f"the {kind}'s fitted Vt {vt:.3f} V at {vdd:g} V is not below the "
                            "supply")
        terms.append(-(alpha if with_alpha else 1.0) * shifts_mV[kind] / 1000 / (vdd - vt))
    return sum(terms) / len(terms)


def network_classes(rows, polarity, path):
    """{nfet or pfet: class} of the ring cell from its stress rows."""
    found = {}
    for row in rows:
        kind = NETWORKS[polarity[row["device"]]]
        if kind in found and found[kind] != row["class"]:
            raise DvfsError(f"{path}: the ring cell's {kind}s hold both classes")
        found[kind] = row["class"]
    return found


def check_shifts(rows, point, path):
    """The stress file of a point must carry the point's shifts: a file written before the
    model or the profile changed would ring the old shifts under the new figures."""
    for row in rows:
        expected = point.start_mV[row["class"]]
        if abs(row["shift_mV"] - expected) > WRITTEN_MV * max(abs(expected), 1.0):
            raise DvfsError(f"{path}: {row['instance']} carries {row['shift_mV']:g} mV, the "
                            f"point {expected:.6g} mV; run `serviceage stress` again")


# CURVES

def curve(profile, model, workloads, fits_by_supply, classes):
    """Samples of both classes' shifts and of the first-order df/f over the profile, on a log
    time axis within each step, for the report's plot."""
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
            fitted = fits_by_supply[step.vdd]
            rows.append([time, step.vdd, shifts["aggressive"], shifts["complementary"],
                         first_order(by_network, fitted, step.vdd),
                         first_order(by_network, fitted, step.vdd, with_alpha=True)])
        start += span
    return rows


# HAND CHECK

@dataclass(frozen=True)
class HandPoint:
    profile: str
    step: int
    point: str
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
        return [self.profile, str(self.step), self.point, f"{self.reported:.6f}",
                f"{self.hand:.6f}", f"{self.error_pct:.3f}"]

    def line(self):
        return (f"{'PASS' if self.passed else 'FAIL'} dvfs ring check {self.profile} step "
                f"{self.step} ({self.point}): df/f {self.reported * 100:+.3f} % on the aged "
                f"netlist, {self.hand * 100:+.3f} % with gate sources at the profile's shifts, "
                f"{self.error_pct:+.2f} % (limit {HAND_LIMIT_PERCENT:g} %)")


def hand_shifts(cell, level, point):
    """{instance: V} of the ring cell from the hand class table and the point's shifts."""
    from serviceage.bti.hand_classes import read_hand_classes
    classes = read_hand_classes(level=level)
    if cell.name not in classes:
        raise DvfsError(f"the hand class table has no {cell.name} with every input at {level}")
    return {instance: point.start_mV[kind] / 1000 for instance, kind in classes[cell.name].items()}


# STAGE

def fixed(value, digits=6):
    return f"{value:.{digits}f}"


def run(profiles, model, workloads, corners, cells, devices, build_dir, jobs=None,
        run_decks=None, time_path=None):
    """The ring at every guard-band point of every profile, each also run with gate sources at
    the point's shifts; writes build/dvfs/PROFILE.csv, PROFILE_curve.csv and hand.csv, and
    returns the points and the ring checks."""
    from serviceage.bti.gate_sources import gate_source_netlist, write_netlist
    from serviceage.bti.stress import instances, read_stress
    from serviceage.netlist import current_netlist, write_netlists
    from serviceage.studies.paths.config import load_paths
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
    polarity = devices.polarity

    # POINTS
    # the stress stage wrote every point's stress file; each must hold the point's shifts,
    # and the ring cell's netlist of every point is written here
    found = {name: points(profile, model, workloads) for name, profile in profiles.items()}
    chosen = {}
    guard = []
    for name, profile in profiles.items():
        for point in guard_points(found[name], profile.source):
            chosen[(name, point.step)] = point.kind
        for point in found[name][1:]:
            corner = point_corner(profile, point, corners)
            stress = build_dir / "stress" / corner.name / f"{cell.name}.csv"
            check_shifts(read_stress(stress), point, stress)
            guard.append((profile, point, corner))
    write_netlists([cell], [corner for _, _, corner in guard], build_dir, devices=devices)
    fits = read_fits(build_dir / "vt" / "fits.json")
    supplies = sorted({point.vdd for points_of in found.values() for point in points_of})
    device_fits = {vdd: network_fits(cell, fits, vdd, polarity) for vdd in supplies}
    classes = {}
    for profile, point, corner in guard:
        stress = build_dir / "stress" / corner.name / f"{cell.name}.csv"
        classes[profile.name] = network_classes(read_stress(stress), polarity, stress)

    def by_network(profile, point):
        return {net: point.start_mV[classes[profile.name][net]] for net in ("nfet", "pfet")}

    # RINGS
    path = load_paths()[PATH]
    module = read_verilog(path.verilog, cells)
    spef_file = write_spef(path, path.tech_lef, build_dir / "paths" / "ring.spef", cells)
    spef = read_spef(spef_file)
    fresh = {vdd: fresh_at(corners, vdd, f"the ring at {vdd:g} V") for vdd in supplies}
    periods_sta = {vdd: sta_period(corner, path, cells, spef_file, build_dir, time_path)
                   for vdd, corner in fresh.items()}
    names = [instance.name for instance in instances(cell.netlist, cell.name)]
    runs = [(fresh[vdd], current_netlist(cell, fresh[vdd], build_dir), f"dvfs_fresh_{vdd:g}",
             "fresh netlist", periods_sta[vdd]) for vdd in supplies]
    zero = gate_source_netlist(cell, {name: 0.0 for name in names}, polarity,
                               "every source at zero")
    for vdd in supplies:
        runs.append((fresh[vdd], write_netlist(out / "gate_sources", cell, zero),
                     f"dvfs_zero_{vdd:g}", "gate sources at zero", periods_sta[vdd]))
    for profile, point, corner in guard:
        # the window is set from the fresh period, stretched by the point's expected slow-down
        slow = -first_order(by_network(profile, point), device_fits[point.vdd], point.vdd,
                            with_alpha=True)
        guess = periods_sta[point.vdd] * (1 + STOP_SLACK * slow)
        placed = gate_source_netlist(cell, hand_shifts(cell, profile.stress_level, point),
                                     polarity, f"shifts of {corner.name} from the profile and "
                                     "the hand class table, written by serviceage dvfs")
        runs.append((corner, current_netlist(cell, corner, build_dir), corner.name,
                     "netlist of the guard-band point", guess))
        runs.append((corner, write_netlist(out / "gate_sources", cell, placed),
                     f"{corner.name}_hand", "gate sources at the point's shifts", guess))
    decks = [ring_deck(path, module, spef, corner, netlist, guess, name, note)
             for corner, netlist, name, note, guess in runs]
    results = run_decks(decks, build_dir=build_dir, jobs=jobs)
    periods = {run[2]: period_ns(values, deck.label)
               for run, deck, values in zip(runs, decks, results)}

    # FIGURES
    checks = []
    for name, profile in profiles.items():
        rows = []
        for point in found[name]:
            fresh_period = periods[f"dvfs_fresh_{point.vdd:g}"]
            fitted = device_fits[point.vdd]
            shifts = by_network(profile, point) if point.kind != "first" else \
                {"nfet": 0.0, "pfet": 0.0}
            if point.kind == "first":
                point_name, corner_name, period = "", "", fresh_period
            else:
                point_name = point_corner(profile, point, corners).name
                corner_name = point_name if (name, point.step) in chosen else ""
                period = periods[point_name]
                checks.append(HandPoint(
                    profile=name, step=point.step, point=point_name,
                    reported=frequency_change(period, fresh_period),
                    hand=frequency_change(periods[f"{point_name}_hand"],
                                          periods[f"dvfs_zero_{point.vdd:g}"])))
            rows.append([point.step, f"{point.start_s:.12g}", f"{point.end_s:.12g}",
                         f"{point.vdd:g}", point.kind, point_name, corner_name,
                         fixed(point.start_mV["aggressive"], 4),
                         fixed(point.end_mV["aggressive"], 4),
                         fixed(point.start_mV["complementary"], 4),
                         fixed(point.end_mV["complementary"], 4),
                         fixed(fitted["nfet"][0]), fixed(fitted["pfet"][0]),
                         fixed(fitted["nfet"][1]), fixed(fitted["pfet"][1]),
                         fixed(first_order(shifts, fitted, point.vdd)),
                         fixed(first_order(shifts, fitted, point.vdd, with_alpha=True)),
                         fixed(period), fixed(fresh_period),
                         fixed(frequency_change(period, fresh_period))])
        write_csv(out / f"{name}.csv", COLUMNS, rows)
        samples = curve(profile, model, workloads, device_fits, classes[name])
        write_csv(out / f"{name}_curve.csv", CURVE_COLUMNS,
                  [[f"{time:.12g}", f"{vdd:g}", fixed(agg, 4), fixed(comp, 4), fixed(plain),
                    fixed(alpha)] for time, vdd, agg, comp, plain, alpha in samples])
    write_csv(out / "hand.csv", HAND_COLUMNS, [check.values() for check in checks])
    return found, checks


def report(found, checks, out_dir):
    """Print every guard-band point and each ring check; returns the count of failures."""
    for name, rows in found.items():
        print(f"dvfs {name}: {Path(out_dir) / f'{name}.csv'}")
        for point in rows:
            print(f"  step {point.step} {point.kind} at {point.vdd:g} V from "
                  f"{point.start_s:.12g} s: aggressive {point.start_mV['aggressive']:.3f} mV, "
                  f"complementary {point.start_mV['complementary']:.3f} mV")
    for check in checks:
        print(check.line())
    return sum(not check.passed for check in checks)

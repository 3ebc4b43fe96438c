import math
from dataclasses import dataclass

from serviceage.bti.model import ModelError, Workload
from serviceage.config import Corner, entries, number, read_toml, tables, text, whole
from serviceage.errors import ServiceageError

CLASSES = ("aggressive", "complementary")
KINDS = ("first", "worst", "best")


class ProfileError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Step:
    duration_s: float
    vdd: float


@dataclass(frozen=True)
class Profile:
    name: str
    workload: str
    stress_level: int
    steps: tuple
    source: str = ""            # the file it was read from, for messages


@dataclass(frozen=True)
class Point:
    """One step of a profile, with each class's shift in mV at its start and at its end."""
    profile: str
    step: int                   # 1 for the first step
    start_s: float
    end_s: float
    vdd: float
    kind: str
    start_mV: dict
    end_mV: dict


# PROFILES

def fresh_supplies(corners):
    return sorted({corner.vdd for corner in corners.values() if not corner.aged})


def load_profiles(path, workloads, corners, rated):
    """{name: Profile} of the kit's dvfs.toml. A step of no length, a supply above the devices'
    rated one or with no fresh corner of the kit, a step that keeps the supply of the one before
    (the two must be one step), an unknown row and a garbled file each stop with the file and
    the place."""
    data = entries(read_toml(path), path, "the file", ["profile"])
    supplies = fresh_supplies(corners)
    profiles = {}
    for name, row in tables(data["profile"], path, "[profile]").items():
        place = f"[profile.{name}]"
        entries(row, path, place, ["workload", "stress_level", "step"])
        workload = text(row["workload"], path, f"{place} workload")
        if workload not in workloads:
            raise ProfileError(f"{path}: {place} workload {workload} is not a row of "
                               f"config/workloads.csv ({', '.join(sorted(workloads))})")
        level = whole(row["stress_level"], path, f"{place} stress_level")
        if level not in (0, 1):
            raise ProfileError(f"{path}: {place} stress_level must be 0 or 1")
        if not isinstance(row["step"], list) or len(row["step"]) < 2:
            raise ProfileError(f"{path}: {place} needs two or more [[profile.{name}.step]], "
                               "because a guard-band point follows a step of the supply")
        steps = []
        for index, item in enumerate(row["step"], 1):
            where = f"{place} step {index}"
            entries(item, path, where, ["duration_s", "vdd"])
            duration = number(item["duration_s"], path, f"{where} duration_s")
            vdd = number(item["vdd"], path, f"{where} vdd")
            if not (math.isfinite(duration) and duration > 0):
                raise ProfileError(f"{path}: {where} lasts {duration:g} s; a step must last "
                                   "longer than zero")
            if vdd > rated:
                raise ProfileError(f"{path}: {where} runs at {vdd:g} V, above the devices' "
                                   f"rated {rated:g} V (rated_vdd of devices.toml)")
            if vdd not in supplies:
                known = ", ".join(f"{value:g} V" for value in supplies)
                raise ProfileError(f"{path}: {where} runs at {vdd:g} V, where the kit has no "
                                   f"fresh corner ({known})")
            if steps and vdd == steps[-1].vdd:
                raise ProfileError(f"{path}: {where} keeps the {vdd:g} V of the step before it; "
                                   "join the two steps")
            steps.append(Step(duration, vdd))
        profiles[name] = Profile(name, workload, level, tuple(steps), str(path))
    return profiles


# SHIFTS

def prefactors(model, profile, shift_v):
    """(duration, A at the step's supply) of each step, for one class's Table I shift."""
    return [(step.duration_s, model.prefactor(shift_v, step.vdd)) for step in profile.steps]


def kind_of(steps, index):
    if index == 0:
        return "first"
    return "worst" if steps[index].vdd < steps[index - 1].vdd else "best"


def points(profile, model, workloads):
    """Every step of a profile, with each class's shift at its start and end. The model
    releases a shift where the prefactor steps down, which is where the supply does, because
    the voltage exponent is positive."""
    row = workloads[profile.workload]
    shifts = {"aggressive": row.aggressive_v, "complementary": row.complementary_v}
    levels = {kind: prefactors(model, profile, shift) for kind, shift in shifts.items()}
    found = []
    start = 0.0
    for index, step in enumerate(profile.steps):
        end = start + step.duration_s
        try:
            at_start = {kind: model.profile(levels[kind], start) * 1000 for kind in CLASSES}
            at_end = {kind: model.profile(levels[kind], end) * 1000 for kind in CLASSES}
        except ModelError as error:
            raise ProfileError(f"{profile.source}: [profile.{profile.name}] step {index + 1}: "
                               f"{error}") from None
        found.append(Point(profile.name, index + 1, start, end, step.vdd,
                           kind_of(profile.steps, index), at_start, at_end))
        start = end
    return found


def shift_order(point):
    return (point.start_mV["aggressive"], point.start_mV["complementary"])


def guard_points(found, source=""):
    """The worst point with the greatest shift and the best point with the least, each by its
    aggressive shift and then its complementary one; the earlier point wins a tie."""
    worst = [point for point in found if point.kind == "worst"]
    best = [point for point in found if point.kind == "best"]
    if not worst or not best:
        profile = found[0].profile if found else "?"
        raise ProfileError(f"{source}: [profile.{profile}] needs a step down and a step up for "
                           "its worst and best points")
    greatest = max(worst, key=lambda point: (shift_order(point), -point.step))
    least = min(best, key=lambda point: (shift_order(point), point.step))
    return greatest, least


def fresh_at(corners, vdd, where=""):
    """The fresh corner of a supply, whose ring and axes a guard-band point shares."""
    found = [corner for corner in corners.values() if not corner.aged and corner.vdd == vdd]
    if len(found) != 1:
        raise ProfileError(f"{where}: {len(found)} fresh corners run at {vdd:g} V; a "
                           "guard-band point needs exactly one")
    return found[0]


def point_corner(profile, point, corners):
    """The guard-band point as a corner: the fresh corner of its supply, aged by the point."""
    fresh = fresh_at(corners, point.vdd, f"{profile.source}: [profile.{profile.name}] step "
                                         f"{point.step}")
    return Corner(name=point_name(fresh.name, profile.name, point.step), process=fresh.process,
                  vdd=point.vdd, temp=fresh.temp, axes=fresh.axes, workload=profile.workload,
                  stress_level=profile.stress_level, profile=profile.name, point=point.step)


def point_shifts(point, percent):
    """The point's two class shifts in the form of a workload row, for the stress stage."""
    return Workload(percent=percent, aggressive_v=point.start_mV["aggressive"] / 1000,
                    complementary_v=point.start_mV["complementary"] / 1000)


def guard_corners(profiles, model, workloads, corners):
    """{corner name: (Corner, shifts)} of every guard-band point of every profile."""
    found = {}
    for profile in profiles.values():
        steps = points(profile, model, workloads)
        guard_points(steps, profile.source)
        for point in steps[1:]:
            corner = point_corner(profile, point, corners)
            found[corner.name] = (corner, point_shifts(point, workloads[profile.workload].percent))
    return found


def point_name(fresh_name, profile, step):
    """tt_025C_1v20_dvfs_cycle_s4: the fresh corner of the point's supply, the profile and the
    step."""
    return f"{fresh_name}_dvfs_{profile}_s{step}"


import math
from dataclasses import dataclass, field
from pathlib import Path

from serviceage.config import ROOT, ConfigError, entries, number, read_toml
from serviceage.errors import ServiceageError
from serviceage.files import csv_rows

SECONDS_PER_YEAR = 365.25 * 24 * 3600
# Table I gives each shift after five years at 1.2 V, and the aged corners take it as it is
TABLE_I_YEARS = 5.0
TABLE_I_VDD = 1.2


class ModelError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Model:
    exponent: float
    recovery_slope: float
    recovery_reference_s: float
    lifetime_years: float
    anchor_vdd: float
    voltage_exponent: float
    source: Path = field(default=ROOT / "config/bti.toml", compare=False)

    @property
    def lifetime_s(self):
        return self.lifetime_years * SECONDS_PER_YEAR

    def prefactor(self, shift_at_lifetime, vdd=None):
        """A of the power law that reaches the given shift at the lifetime at the anchor
        supply, scaled to `vdd` by the voltage law where one is given."""
        anchored = shift_at_lifetime / self.lifetime_s ** self.exponent
        if vdd is None:
            return anchored
        if not vdd > 0:
            raise ModelError(f"a supply of {vdd!r} V has no stress prefactor")
        return anchored * (vdd / self.anchor_vdd) ** self.voltage_exponent

    # STRESS

    def stress(self, prefactor, time):
        if time < 0:
            raise ModelError(f"stress time {time} s is negative")
        return prefactor * time ** self.exponent

    # RECOVERY

    def remaining(self, since):
        """Share of a shift left `since` seconds after its stress ended, clipped at zero."""
        if since < 0:
            raise ModelError(f"recovery time {since} s is negative")
        share = 1 - self.recovery_slope * math.log10(1 + since / self.recovery_reference_s)
        return max(0.0, share)

    def recovery(self, shift_at_end, since):
        return shift_at_end * self.remaining(since)

    # SUPERPOSITION

    def profile(self, steps, time):
        """Shift at `time` under steps of (duration s, prefactor A) that follow each other.

        A step down releases the shift stressed so far, which then recovers on its own clock,
        and starts a fresh power-law component of the new level. A step up carries the shift
        stressed so far on at the new level from its equivalent stress time, so a level split
        into two steps gives the same shift as one step.
        """
        if time < 0:
            raise ModelError(f"time {time} s is negative")
        released = []                  # (shift, time of release)
        start = 0.0                    # equivalent start of the stressed component
        prefactor = None
        step_start = 0.0
        for duration, level in steps:
            if duration <= 0:
                raise ModelError(f"step duration {duration} s is not positive")
            if prefactor is None:
                prefactor = level
            elif level < prefactor:
                released.append((self.stress(prefactor, step_start - start), step_start))
                start, prefactor = step_start, level
            elif level > prefactor:
                stressed = self.stress(prefactor, step_start - start)
                start = step_start - (stressed / level) ** (1 / self.exponent)
                prefactor = level
            end = step_start + duration
            if time <= end:
                recovering = sum(self.recovery(shift, time - release) for shift, release in released)
                return recovering + self.stress(prefactor, time - start)
            step_start = end
        raise ModelError(f"time {time} s lies after the profile's end at {step_start} s")


def load_model(path=ROOT / "config/bti.toml"):
    names = ["exponent", "recovery_slope", "recovery_reference_s", "lifetime_years", "anchor_vdd",
             "voltage_exponent"]
    try:
        data = entries(read_toml(path), path, "the file", names)
        model = Model(**{name: number(data[name], path, name) for name in names}, source=path)
    except ConfigError as error:
        raise ModelError(str(error)) from None
    if not 0 < model.exponent < 1:
        raise ModelError(f"{path}: exponent {model.exponent} must lie between 0 and 1")
    if model.recovery_slope < 0 or model.recovery_reference_s <= 0 or model.lifetime_years <= 0:
        raise ModelError(f"{path}: recovery slope, reference time and lifetime must be positive")
    if model.anchor_vdd <= 0:
        raise ModelError(f"{path}: anchor_vdd {model.anchor_vdd:g} V must be positive")
    # a step of the supply releases the stressed shift only where the prefactor steps down
    # with it, so an exponent of zero would let a step down go unreleased
    if not model.voltage_exponent > 0:
        raise ModelError(f"{path}: voltage_exponent {model.voltage_exponent:g} must be positive, "
                         "because a higher supply degrades more")
    return model


def check_anchor(model, corners):
    """The Table I corners carry the Table I shifts unscaled, so the model must be anchored
    where Table I is: five years at 1.2 V, the supply of every Table I corner. A DVFS
    guard-band corner carries the shifts of its profile and may run at another supply."""
    path = model.source
    if model.lifetime_years != TABLE_I_YEARS:
        raise ModelError(f"{path}: lifetime_years is {model.lifetime_years:g}, but the aged "
                         f"corners carry the Table I shifts of {TABLE_I_YEARS:g} years")
    if model.anchor_vdd != TABLE_I_VDD:
        raise ModelError(f"{path}: anchor_vdd is {model.anchor_vdd:g} V, but the Table I shifts "
                         f"are given at {TABLE_I_VDD:g} V")
    for corner in corners:
        if corner.aged and not corner.profile and corner.vdd != model.anchor_vdd:
            raise ModelError(f"{path}: anchor_vdd is {model.anchor_vdd:g} V, but the aged corner "
                             f"{corner.name} runs at {corner.vdd:g} V")


# WORKLOADS

@dataclass(frozen=True)
class Workload:
    percent: int
    aggressive_v: float
    complementary_v: float

    @property
    def name(self):
        return f"w{self.percent}"


def load_workloads(path=ROOT / "config/workloads.csv"):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    expected = ["workload_pct", "aggressive_mV", "complementary_mV"]
    workloads = {}
    lines = {}
    for line, row in csv_rows(path, expected, ModelError):
        try:
            percent = int(row["workload_pct"])
            shifts = {key: float(row[key]) for key in expected[1:]}
        except ValueError as error:
            raise ModelError(f"{path}:{line}: cannot read the row: {error}") from None
        if not 0 < percent <= 100:
            raise ModelError(f"{path}:{line}: workload_pct {percent} must lie between 1 and 100")
        # float() takes nan and inf, which would reach the netlists as dvt
        for key, shift in shifts.items():
            if not math.isfinite(shift) or shift < 0:
                raise ModelError(f"{path}:{line}: {key} {row[key].strip()} is not a shift of 0 "
                                 "mV or more")
        workload = Workload(percent, shifts["aggressive_mV"] / 1000,
                            shifts["complementary_mV"] / 1000)
        if workload.name in lines:
            raise ModelError(f"{path}:{line}: workload {percent} repeats the row of line "
                             f"{lines[workload.name]}")
        lines[workload.name] = line
        workloads[workload.name] = workload
    if not workloads:
        raise ModelError(f"{path} holds no workload")
    return workloads

import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from serviceage.config import ROOT
from serviceage.errors import ServiceageError

SECONDS_PER_YEAR = 365.25 * 24 * 3600


class ModelError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Model:
    exponent: float
    recovery_slope: float
    recovery_reference_s: float
    lifetime_years: float
    anchor_vdd: float

    @property
    def lifetime_s(self):
        return self.lifetime_years * SECONDS_PER_YEAR

    def prefactor(self, shift_at_lifetime):
        """A of the power law that reaches the given shift at the lifetime."""
        return shift_at_lifetime / self.lifetime_s ** self.exponent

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
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    try:
        model = Model(**data)
    except TypeError as error:
        raise ModelError(f"{path}: {error}") from error
    if not 0 < model.exponent < 1:
        raise ModelError(f"{path}: exponent {model.exponent} must lie between 0 and 1")
    if model.recovery_slope < 0 or model.recovery_reference_s <= 0 or model.lifetime_years <= 0:
        raise ModelError(f"{path}: recovery slope, reference time and lifetime must be positive")
    return model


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
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    expected = ["workload_pct", "aggressive_mV", "complementary_mV"]
    if reader.fieldnames != expected:
        raise ModelError(f"{path}: columns are {reader.fieldnames}, expected {expected}")
    workloads = []
    for row in reader:
        try:
            workloads.append(Workload(int(row["workload_pct"]),
                                      float(row["aggressive_mV"]) / 1000,
                                      float(row["complementary_mV"]) / 1000))
        except (TypeError, ValueError) as error:
            raise ModelError(f"{path}: cannot read row {row}: {error}") from error
    if not workloads:
        raise ModelError(f"{path} holds no workload")
    return {workload.name: workload for workload in workloads}

import json
from dataclasses import dataclass
from pathlib import Path

from serviceage.bti.stress import instances, read_stress
from serviceage.checks.pending import PENDING, listed, verdicts
from serviceage.derate import greatest, read_derate_csv
from serviceage.config import power_pins, shown_kit_file
from serviceage.devices.fits import fit_of
from serviceage.errors import ServiceageError



class DerateSenseError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Sense:
    corner: str
    cell: str
    arc: str
    table: str
    derate: float
    network: tuple              # (instance, shift in mV) of the devices that drive the edge
    first_order: float          # alpha * dVt / (VDD - Vt) of the driving network, reported only
    slew_ns: float
    load_pf: float
    fresh_ns: float

    @property
    def error(self):
        return self.derate - 1

    @property
    def shift_sign(self):
        """+1 or -1 where every device of the network is shifted that way, else 0."""
        signs = {(shift > 0) - (shift < 0) for _, shift in self.network}
        return signs.pop() if len(signs) == 1 else 0

    @property
    def item(self):
        pin, timing_type, sense = self.arc.split()
        return f"{self.cell}/{pin.split('-')[0]}/{sense}/{self.table}/{self.corner}"

    @property
    def passed(self):
        return self.shift_sign != 0 and self.error * self.shift_sign > 0

    def describe(self):
        devices = ", ".join(f"{name} {shift:+g} mV" for name, shift in self.network)
        times = f"{self.error / self.first_order:.2f}" if self.first_order else "no"
        return (f"{self.corner} {self.cell} {self.arc} {self.table}: derate minus 1 "
                f"{self.error:+.4f} against shifts {devices}; first order "
                f"{self.first_order:+.4f} ({times} times) at {self.slew_ns:g} ns and "
                f"{self.load_pf * 1000:.4g} fF, where the fresh delay is "
                f"{self.fresh_ns / self.slew_ns:.3f} of the slew")


def driving_network(netlist, cell_name, output, polarity, pull):
    """Devices of one polarity whose channels join the output to a supply; `pull` is nmos or
    pmos. The topology is read from the cell, the shifts are not."""
    found = [instance for instance in instances(netlist, cell_name)
             if polarity[instance.device] == pull]
    supplies = {pin.lower() for pin, _ in power_pins()}
    reached = {output.lower()}
    network = []
    changed = True
    while changed:
        changed = False
        for instance in found:
            ends = {instance.drain.lower(), instance.source.lower()}
            if instance in network or not ends & reached:
                continue
            network.append(instance)
            reached |= ends - supplies
            changed = True
    if not network:
        raise DerateSenseError(f"{cell_name}: no {pull} device reaches {output}")
    return network


def network_polarity(timing_type, table):
    """nmos or pmos: the network that an output edge of the arc switches. A disable from 0
    (cell_rise) turns the pull-down off, and one from 1 (cell_fall) the pull-up."""
    rising = table == "cell_rise"
    if timing_type == "three_state_disable":
        rising = not rising
    return "pmos" if rising else "nmos"


def first_order(network, shifts, fits, vdd):
    """Mean over the network of alpha * dVt / (VDD - Vt), with each device's own fit."""
    terms = []
    for instance in network:
        alpha, vt = fit_of(fits, instance.device, instance.width, instance.length)
        if vdd <= vt:
            raise DerateSenseError(f"{instance.name}: fitted Vt {vt:.3f} V is not below {vdd} V")
        terms.append(alpha * shifts[instance.name] / (vdd - vt))
    return sum(terms) / len(terms)


def judge(corner, cells, derate_csv, stress_dir, fits_path, polarity):
    """One verdict for each written derate of an aged corner: the greatest ratio of each cell,
    arc and delay table. The shifts come from the stress files, never from a netlist."""
    fits = json.loads(Path(fits_path).read_text())
    rows = read_derate_csv(derate_csv)
    found = []
    for (cell_name, pin, timing_type, sense, table), row in sorted(greatest(rows).items()):
        if cell_name not in cells:
            raise DerateSenseError(f"{derate_csv} names {cell_name}, which "
                                   f"{shown_kit_file('cells.toml')} lacks")
        cell = cells[cell_name]
        stress = read_stress(Path(stress_dir) / corner.name / f"{cell_name}.csv")
        shifts = {row["instance"]: row["shift_mV"] / 1000 for row in stress}
        pull = network_polarity(timing_type, table)
        network = driving_network(cell.netlist, cell.name, cell.output, polarity, pull)
        missing = [instance.name for instance in network if instance.name not in shifts]
        if missing:
            raise DerateSenseError(f"{cell_name}: the stress rows lack {', '.join(missing)}")
        found.append(Sense(corner=corner.name, cell=cell_name,
                           arc=f"{pin}-{cell.output} {timing_type} {sense}", table=table,
                           derate=row["derate"],
                           first_order=first_order(network, shifts, fits, corner.vdd),
                           network=tuple((i.name, shifts[i.name] * 1000) for i in network),
                           slew_ns=row["slew_ns"], load_pf=row["load_pf"],
                           fresh_ns=row["fresh_ns"]))
    if not found:
        raise DerateSenseError(f"{derate_csv} gives no derate to judge")
    return found


def report(rows, pending=PENDING):
    """Print every verdict; failures not held open by signoff/pending, and stale rows, count.
    Rows of cells or corners that this build does not hold are not judged."""
    built = {(row.cell, row.corner) for row in rows}
    judged, stale = verdicts([(row.item, row.passed, row.error * 100) for row in rows],
                             "derate-sense", pending,
                             scope=lambda item: (item.split("/")[0], item.split("/")[-1]) in built)
    rows_listed = listed("derate-sense", pending)
    for row in rows:
        note = f" [open: {rows_listed[row.item][1]}]" if judged[row.item] == "OPEN" else ""
        print(f"{judged[row.item]} derate sense {row.describe()}{note}")
    for item in stale:
        print(f"FAIL derate sense: signoff/pending holds check:derate-sense:{item}, which did not "
              "fail")
    return sum(verdict == "FAIL" for verdict in judged.values()) + len(stale)

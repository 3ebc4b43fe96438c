import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

from serviceage.config import (ROOT, library_name, model_lines, power_pins, spice_init,
                               supply_lines)
from serviceage.errors import ServiceageError
from serviceage.files import write_if_changed
from serviceage.studies.paths.gate import LIMIT_PERCENT, error_pct
from serviceage.spice.decks import render
from serviceage.spice.runner import Deck

CELL = "sa_inv_1"
PATH = "ring"
RING_VDD = 1.2                  # V, the supply of Table I, where the ring runs
HAND_ROW = "w98"                # the Table I row whose ring is run again with gate sources
HAND_LIMIT_PERCENT = 10.0
FIRST_RISE = 5
LAST_RISE = 15
STOP_PERIODS = 17
GUESS_MARGIN = 1.25         # the STA period that sets the stop time may be this much too short
MAX_STEP = 1e-12            # s, the step of the timed paths
COLUMNS = ["corner", "period_ns", "df_over_f", "dvt_mV", "vt_V", "alpha", "dvt_over_headroom",
           "alpha_dvt_over_headroom", "sta_period_ns", "sta_error_pct", "sta_df_over_f"]
HAND_COLUMNS = ["corner", "df_over_f_reported", "df_over_f_hand", "error_pct"]


class RingError(ServiceageError, ValueError):
    pass


# FIGURES

def frequency_change(period_ns, fresh_period_ns):
    """(f - f_fresh) / f_fresh from two periods, negative for a slower ring."""
    if not (period_ns > 0 and fresh_period_ns > 0):
        raise RingError(f"periods of {period_ns!r} and {fresh_period_ns!r} ns give no frequency")
    return fresh_period_ns / period_ns - 1


def headroom_estimates(dvt_mV, vt_V, alpha, vdd):
    """dVt / (VDD - Vt) and alpha * dVt / (VDD - Vt), each a relative slow-down."""
    if vdd <= vt_V:
        raise RingError(f"the fitted Vt {vt_V:.3f} V is not below {vdd:g} V")
    plain = dvt_mV / 1000 / (vdd - vt_V)
    return plain, alpha * plain


@dataclass(frozen=True)
class RingRow:
    corner: str
    vdd: float
    period_ns: float
    fresh_period_ns: float
    dvt_mV: float
    vt_V: float
    alpha: float
    sta_period_ns: float
    sta_fresh_period_ns: float

    @property
    def df_over_f(self):
        return frequency_change(self.period_ns, self.fresh_period_ns)

    @property
    def estimates(self):
        return headroom_estimates(self.dvt_mV, self.vt_V, self.alpha, self.vdd)

    @property
    def sta_error_pct(self):
        return error_pct(self.sta_period_ns, self.period_ns)

    @property
    def sta_df_over_f(self):
        return frequency_change(self.sta_period_ns, self.sta_fresh_period_ns)

    @property
    def passed(self):
        return abs(self.sta_error_pct) <= LIMIT_PERCENT

    def values(self):
        plain, alpha_form = self.estimates
        return [self.corner, f"{self.period_ns:.6f}", f"{self.df_over_f:.6f}",
                f"{self.dvt_mV:.4f}", f"{self.vt_V:.6f}", f"{self.alpha:.6f}", f"{plain:.6f}",
                f"{alpha_form:.6f}", f"{self.sta_period_ns:.6f}", f"{self.sta_error_pct:.3f}",
                f"{self.sta_df_over_f:.6f}"]

    def line(self):
        plain, alpha_form = self.estimates
        return (f"{'PASS' if self.passed else 'FAIL'} ring {self.corner}: period "
                f"{self.period_ns:.5f} ns, df/f {self.df_over_f * 100:+.3f} %, against "
                f"dVt/(VDD-Vt) {-plain * 100:+.3f} % and alpha form {-alpha_form * 100:+.3f} % "
                f"(reported, not gated); STA {self.sta_period_ns:.5f} ns, "
                f"{self.sta_error_pct:+.2f} % (limit {LIMIT_PERCENT:g} %), STA df/f "
                f"{self.sta_df_over_f * 100:+.3f} %")


@dataclass(frozen=True)
class HandCheck:
    corner: str
    reported: float             # df/f of the ring on the corner's aged netlist
    hand: float                 # df/f of the ring with gate sources at the hand table's shifts

    @property
    def error_pct(self):
        if not self.hand:
            return math.nan
        return (self.reported - self.hand) / abs(self.hand) * 100

    @property
    def passed(self):
        return abs(self.error_pct) <= HAND_LIMIT_PERCENT

    def values(self):
        return [self.corner, f"{self.reported:.6f}", f"{self.hand:.6f}", f"{self.error_pct:.3f}"]

    def line(self):
        return (f"{'PASS' if self.passed else 'FAIL'} ring hand check {self.corner}: df/f "
                f"{self.reported * 100:+.3f} % reported, {self.hand * 100:+.3f} % with gate "
                f"sources from the hand class table and Table I, {self.error_pct:+.2f} % "
                f"(limit {HAND_LIMIT_PERCENT:g} %)")


def period_ns(values, label):
    """Mean period over rising crossings FIRST_RISE to LAST_RISE of the measured node."""
    first, last = values.get("rise_first"), values.get("rise_last")
    if first is None or last is None:
        raise RingError(f"{label}: fewer than {LAST_RISE} rising crossings")
    if not 0 < first < last:
        raise RingError(f"{label}: rising crossing {FIRST_RISE} at {first!r} s and "
                        f"{LAST_RISE} at {last!r} s")
    return (last - first) / (LAST_RISE - FIRST_RISE) * 1e9


# INPUTS

def read_fits(path):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such file; `serviceage vt` writes it")
    try:
        fits = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RingError(f"{path}: cannot be read: {error}") from None
    if not isinstance(fits, dict) or not isinstance(fits.get("alpha_power"), list):
        raise RingError(f"{path} has no alpha_power list")
    return fits


def device_fits(cell, fits):
    """Mean fitted 1.2 V threshold and alpha of the cell's devices."""
    from serviceage.bti.stress import instances
    from serviceage.devices.fits import fit_of
    found = [fit_of(fits, item.device, item.width, item.length)
             for item in instances(cell.netlist, cell.name)]
    alphas = [alpha for alpha, _ in found]
    thresholds = [vt for _, vt in found]
    return sum(thresholds) / len(thresholds), sum(alphas) / len(alphas)


def mean_shift_mV(cell, stress_dir, corner):
    from serviceage.bti.stress import instances, read_stress
    path = Path(stress_dir) / corner.name / f"{cell.name}.csv"
    shifts = {row["instance"]: row["shift_mV"] for row in read_stress(path)}
    names = sorted(item.name for item in instances(cell.netlist, cell.name))
    if sorted(shifts) != names:
        raise RingError(f"{path} names {sorted(shifts)}, {cell.name} has {names}")
    return sum(shifts.values()) / len(shifts)


def pin_capacitance(library, cell_name, pin):
    """The capacitance attribute of one input pin in a Liberty file, in pF."""
    from serviceage.liberty.reader import read_library, text
    library = Path(library)
    if not library.is_file():
        raise RingError(f"{library}: no such file; `serviceage liberty` writes it")
    for cell in read_library(library).get_groups("cell"):
        if text(cell.args[0]) != cell_name:
            continue
        for group in cell.get_groups("pin"):
            if text(group.args[0]) == pin:
                try:
                    value = float(group.get("capacitance"))
                except (TypeError, ValueError):
                    value = math.nan
                if not value > 0:
                    raise RingError(f"{library}: {cell_name}/{pin} has no positive capacitance")
                return value
    raise RingError(f"{library} has no pin {cell_name}/{pin}")


# DECK

def stages(module, path):
    """Instances of the cut-open ring from the input to the output, in order."""
    order = []
    net = path.input
    while net != path.output:
        loads = module.loads(net)
        if len(loads) != 1 or loads[0][0] is None:
            raise RingError(f"module {module.name}: net {net} must feed exactly one cell")
        item = loads[0][0]
        if item.cell.name != CELL or item in order:
            raise RingError(f"module {module.name}: {item.name} is not a stage of a ring of "
                            f"{CELL}")
        order.append(item)
        net = item.pins[item.cell.output]
    if len(order) != len(module.instances) or len(order) % 2 == 0:
        raise RingError(f"module {module.name}: {len(order)} stages from {path.input} to "
                        f"{path.output} of {len(module.instances)} cells; a ring needs all of "
                        "them and an odd count")
    return order


def ring_deck(path, module, spef, corner, netlist, guess_ns, name, note):
    """The cut-open ring closed on itself, on one netlist of the cell."""
    from serviceage.studies.paths.deck import pin_nodes
    if spef.design != module.name:
        raise RingError(f"the SPEF is for design {spef.design}, not {module.name}")
    if path.input in spef.nets:
        raise RingError(f"the SPEF puts a wire on {path.input}; the ring closes through the "
                        f"wire on {path.output} alone")
    order = stages(module, path)
    nodes, wires = pin_nodes(module, spef)
    vdd = corner.vdd

    # The first stage's input takes the far end of the output wire, where the path's load
    # stood, so the closing stage drives the same wire and pin as every other stage.
    closing = nodes[(None, path.output)]
    first_pin = (order[0].name, module.loads(path.input)[0][1])
    power = {pin: pin.lower() for pin, _ in power_pins()}
    instances = []
    for item in order:
        ports = []
        for port in item.cell.ports():
            if port in power:
                ports.append(power[port])
            elif (item.name, port) == first_pin:
                ports.append(closing)
            else:
                ports.append(nodes[(item.name, port)])
        instances.append(f"x{item.name} {' '.join(ports)} {item.cell.name}")
    outputs = [nodes[(item.name, item.cell.output)] for item in order]
    start = " ".join(f"v({node})={vdd if index % 2 == 0 else 0:g}"
                     for index, node in enumerate(outputs))

    stop = STOP_PERIODS * guess_ns * GUESS_MARGIN * 1e-9
    text = render(ROOT / "templates/ring.sp", {
        "STAGES": len(order),
        "CELL": CELL,
        "CORNER": corner.name,
        "VDD": f"{vdd:g}",
        "SUPPLIES": supply_lines(f"{vdd:g}"),
        "TEMP": f"{corner.temp:g}",
        "NOTE": note,
        "MODELS": model_lines(),
        "NETLIST": Path(netlist).resolve(),
        "INSTANCES": "\n".join(instances),
        "WIRES": "\n".join(wires),
        "START": start,
        "NODE": closing,
        "STEP": f"{MAX_STEP:g}",
        "STOP": f"{stop:.6g}",
        "HALF": f"{vdd / 2:g}",
        "FIRST": FIRST_RISE,
        "LAST": LAST_RISE,
    })
    label = f"ring at {corner.name}, {note}"
    return Deck(name=f"ring_{name}", text=text, label=label, init=spice_init(),
                measures={"rise_first": f"{label}, rising crossing {FIRST_RISE}",
                          "rise_last": f"{label}, rising crossing {LAST_RISE}"})


# RUN

def fresh_of_ring(corners):
    """The kit's fresh corner at the ring's supply."""
    found = [corner for corner in corners.values() if not corner.aged and corner.vdd == RING_VDD]
    if len(found) != 1:
        raise RingError(f"the ring runs at {RING_VDD:g} V, where the kit has {len(found)} fresh "
                        "corners")
    return found[0]


def hand_of(aged):
    """The Table I corner of the hand row with every input low, among the aged corners."""
    return next((corner for corner in aged if corner.workload == HAND_ROW and not corner.profile
                 and corner.stress_level == 0 and corner.vdd == RING_VDD), None)


def sta_period(corner, path, cells, spef_file, build_dir, time_path):
    """Rise plus fall arrival of the cut-open ring, loaded by the first stage's own input."""
    library = Path(build_dir) / "lib" / f"{library_name(corner.name)}.lib"

    # The path's own load_pf in the kit's paths.toml belongs to the timed paths, so the ring
    # overrides it here with the input pin capacitance of the corner's library.
    load = pin_capacitance(library, CELL, cells[CELL].inputs[0])
    timed = time_path(corner, replace(path, load_pf=load), library.resolve(),
                      Path(spef_file).resolve(), (Path(build_dir) / "ring" / "sta" /
                                                  corner.name).resolve(), cells=cells,
                      cache_dir=Path(build_dir) / "cache")
    return timed["rise"]["arrival_ns"] + timed["fall"]["arrival_ns"]


def hand_netlists(cell, corner, out_dir, polarity):
    """The cell with gate sources at zero and at the hand class table's Table I shifts."""
    from serviceage.bti.gate_sources import gate_source_netlist, write_netlist
    from serviceage.bti.hand_classes import TABLE_I, hand_shifts, read_hand_classes
    from serviceage.bti.table_i import read_table_i
    classes = read_hand_classes(level=corner.stress_level)
    if cell.name not in classes:
        raise RingError(f"the hand class table has no {cell.name}")
    shifts = hand_shifts(corner, classes[cell.name], read_table_i(TABLE_I))
    zero = gate_source_netlist(cell, {name: 0.0 for name in shifts}, polarity,
                               "every source at zero")
    aged = gate_source_netlist(cell, shifts, polarity, f"shifts of {corner.name} from the hand "
                               "class table and Table I, written by serviceage ring")
    return write_netlist(out_dir, cell, zero), write_netlist(out_dir, cell, aged)


def run(fresh, aged, cells, build_dir, polarity, paths=None, jobs=None, run_decks=None,
        time_path=None):
    """The ring at the fresh corner and each aged one in ngspice and OpenSTA, and the second
    simulation at the hand corner. The rows and the hand check are also written to build/ring."""
    from serviceage.netlist import current_netlist
    from serviceage.studies.paths.spef import read_spef
    from serviceage.studies.paths.spef_writer import write_spef
    from serviceage.studies.paths.verilog import read_verilog
    if run_decks is None:
        from serviceage.spice.runner import run_decks
    if time_path is None:
        from serviceage.studies.paths.sta import time_path
    if paths is None:
        from serviceage.studies.paths.config import load_paths
        paths = load_paths()
    build_dir = Path(build_dir)
    out = build_dir / "ring"
    cell = cells[CELL]
    path = paths[PATH]
    hand_corner = hand_of(aged)
    if fresh.aged or fresh.vdd != RING_VDD or hand_corner is None:
        raise RingError(f"the ring runs at a fresh corner of {RING_VDD:g} V and needs the "
                        f"Table I corner of row {HAND_ROW} with every input low")

    # WIRES
    module = read_verilog(path.verilog, cells)
    spef_file = write_spef(path, path.tech_lef, build_dir / "paths" / "ring.spef", cells)
    spef = read_spef(spef_file)

    # SHIFTS AND FITS
    vt, alpha = device_fits(cell, read_fits(build_dir / "vt" / "fits.json"))
    shifts = {corner.name: mean_shift_mV(cell, build_dir / "stress", corner) for corner in aged}

    # OPENSTA
    sta = {corner.name: sta_period(corner, path, cells, spef_file, build_dir, time_path)
           for corner in [fresh, *aged]}

    # NGSPICE
    runs = []
    for corner in [fresh, *aged]:
        netlist = current_netlist(cell, corner, build_dir)
        runs.append((corner, netlist, corner.name, "netlist of the build"))
    zero, hand = hand_netlists(cell, hand_corner, out / "gate_sources", polarity)
    runs.append((fresh, zero, "hand_zero", "gate sources at zero"))
    runs.append((hand_corner, hand, "hand", "gate sources from the hand class table"))
    decks = [ring_deck(path, module, spef, corner, netlist, sta[corner.name], name, note)
             for corner, netlist, name, note in runs]
    results = run_decks(decks, build_dir=build_dir, jobs=jobs)
    periods = {name: period_ns(values, deck.label)
               for (_, _, name, _), deck, values in zip(runs, decks, results)}

    # FIGURES
    rows = [RingRow(corner=corner.name, vdd=corner.vdd, period_ns=periods[corner.name],
                    fresh_period_ns=periods[fresh.name], dvt_mV=shifts.get(corner.name, 0.0),
                    vt_V=vt, alpha=alpha, sta_period_ns=sta[corner.name],
                    sta_fresh_period_ns=sta[fresh.name])
            for corner in [fresh, *aged]]
    reported = next(row for row in rows if row.corner == hand_corner.name)
    check = HandCheck(corner=hand_corner.name, reported=reported.df_over_f,
                      hand=frequency_change(periods["hand"], periods["hand_zero"]))
    write_csv(out / "ring.csv", COLUMNS, [row.values() for row in rows])
    write_csv(out / "hand.csv", HAND_COLUMNS, [check.values()])
    return rows, check


def write_csv(path, columns, rows):
    lines = [",".join(columns)] + [",".join(str(value) for value in row) for row in rows]
    return write_if_changed(Path(path), "\n".join(lines) + "\n")


def report(rows, check):
    """Print every corner and the hand check, and return the count of failures."""
    for row in rows:
        print(row.line())
    print(check.line())
    return sum(not row.passed for row in rows) + (not check.passed)

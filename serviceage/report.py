import json
import math
import os
import re
import statistics
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from serviceage.config import ROOT, shown_kit_file
from serviceage.errors import ServiceageError
from serviceage.files import csv_rows, write_atomic

CLASSES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "three_state_enable",
           "three_state_disable")
ITEM_CLASSES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
                ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}
BINS = 30

THREE_STATE_COLUMNS = ["cell", "table", "quantity", "place", "slew_ns", "load_pf", "table_ns",
                       "simulated_ns", "error_ps", "allowed_ps"]
RING_COLUMNS = ["corner", "period_ns", "df_over_f", "dvt_mV", "vt_V", "alpha",
                "dvt_over_headroom", "alpha_dvt_over_headroom", "sta_period_ns", "sta_error_pct",
                "sta_df_over_f"]
# a fresh ring has no shift, so these may be left empty on its row
RING_AGED_ONLY = {"df_over_f", "dvt_mV", "vt_V", "alpha", "dvt_over_headroom",
                  "alpha_dvt_over_headroom", "sta_df_over_f"}
HAND_COLUMNS = ["corner", "df_over_f_reported", "df_over_f_hand", "error_pct"]
PATH_COLUMNS = ["path", "input_edge", "output_edge", "sta_ns", "sdf_ns", "ngspice_ns",
                "error_pct", "verdict"]
WAYS_COLUMNS = ["path", "input_edge", "ngspice_ns", "aged_ns", "aged_error_pct", "derate_ns",
                "derate_error_pct", "flat_ns", "flat_error_pct", "flat_derate"]


class ReportError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Item:
    corner: str
    cell: str
    kind: str                   # one of CLASSES
    name: str
    error_pct: float


@dataclass
class Parts:
    signoff: dict
    items: list
    skipped: int                # report.json items that hold no table, such as capacitances
    points: int                 # three-state check points among the items
    kit: list
    proof: list
    derates: list
    ring: list
    hand: list
    paths: list
    ways: list
    corners: list = field(default_factory=list)
    aged: list = field(default_factory=list)        # Corner objects of the aged corners
    dvfs: dict = field(default_factory=dict)        # profile: (steps, curve) of serviceage dvfs
    dvfs_hand: list = field(default_factory=list)
    model: object = None                            # the threshold-shift model, for its notes
    kit_library: str = "sky130_fd_sc_hd"            # whose cells the kit entries compare with
    kit_corner: str = "tt_025C_1v80"
    others: list = field(default_factory=list)      # KitPart of each further kit

    def kits(self):
        """(entries, library, corner) of the kit comparison of each kit."""
        return [(self.kit, self.kit_library, self.kit_corner)] + [
            (other.kit, other.kit_library, other.kit_corner) for other in self.others]


@dataclass
class KitPart:
    """What a further kit adds: its arcs items, which join the histograms, and its own kit
    comparison."""
    signoff: dict
    items: list
    skipped: int
    points: int
    corners: list
    kit: list
    kit_library: str
    kit_corner: str


# SIGNOFF'S ARCS ITEMS

def range_error(table_ps, low_ps, high_ps, where):
    """Percent by which a table value lies outside the range of signoff's ngspice runs, taken
    against the nearer end. signoff's arcs check accepts a table anywhere within its bound of
    the range of the sensitising states, so a value inside the range counts as zero."""
    if low_ps <= table_ps <= high_ps:
        return 0.0
    end = high_ps if table_ps > high_ps else low_ps
    if end == 0:
        raise ReportError(f"{where}: an ngspice time of 0 ps has no relative error")
    return (table_ps - end) / abs(end) * 100


def finite(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def arc_class(cell, kind, arc, edge, where):
    pin, _, sense = arc.partition("~")
    pin = pin.split("-")[0]
    if cell is not None and cell.three_state and pin == cell.three_state:
        # signoff runs no disable table, so a three-state pin's items are the enable
        if sense != "neg":
            raise ReportError(f"{where}: a three-state arc of sense {sense or 'none'} is not an "
                              "enable")
        return "three_state_enable"
    return ITEM_CLASSES[(kind, edge)]


def signoff_items(path, cells):
    """The delay and slew items of signoff's arcs check with their class and error, the
    report's name and verdict, and the number of items that hold no table."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file; `signoff run signoff/serviceage.toml` "
                          "writes it")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}:{error.lineno}:{error.colno}: {error.msg}") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    arcs = checks.get("arcs") if isinstance(checks, dict) else None
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise ReportError(f"{path} has no arcs check with a list of items")

    items = []
    skipped = 0
    for number, item in enumerate(arcs["items"], 1):
        where = f"{path}: arcs item {number}"
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str):
            raise ReportError(f"{where} has no name")
        where = f"{path}: arcs item {name}"
        parts = name.split("/")
        if len(parts) < 3:
            raise ReportError(f"{where}: the name is not CELL/CORNER/KIND/...")
        cell_name, corner, kind = parts[:3]
        if kind not in ("delay", "slew"):
            skipped += 1
            continue
        # signoff adds a point between grid points and, where a table bends sharply, one at
        # each bend (sa_inv_4 of sg13g2)
        if (len(parts) not in (5, 6) or parts[4] not in ("rise", "fall")
                or (len(parts) == 6 and not re.fullmatch(r"between|bend[1-9][0-9]*", parts[5]))):
            raise ReportError(f"{where}: the name is not "
                              f"CELL/CORNER/{kind}/ARC/EDGE[/between|/bendN]")
        if cell_name not in cells:
            raise ReportError(f"{where}: {shown_kit_file('cells.toml')} has no cell {cell_name}")
        table = item.get("table_ps")
        ngspice = item.get("ngspice_ps")
        if not finite(table):
            raise ReportError(f"{where}: table_ps {table!r} is not a number")
        if (not isinstance(ngspice, list) or not ngspice
                or not all(finite(value) for value in ngspice)):
            raise ReportError(f"{where}: ngspice_ps {ngspice!r} is not a list of numbers")
        items.append(Item(corner=corner, cell=cell_name,
                          kind=arc_class(cells[cell_name], kind, parts[3], parts[4], where),
                          name=name,
                          error_pct=range_error(table, min(ngspice), max(ngspice), where)))
    if not items:
        raise ReportError(f"{path}: the arcs check holds no delay or slew item")
    return {"name": data.get("name"), "verdict": data.get("verdict"), "path": path}, items, skipped


# OUR OWN CSV FILES

def read_csv(path, columns, text=(), optional=(), hint=""):
    """Rows of one of the build's CSV files with their numbers parsed; `optional` columns may
    be empty and then hold None."""
    rows = []
    for number, row in csv_rows(path, columns, ReportError, hint):
        parsed = {"line": number}
        for key in columns:
            value = row[key].strip()
            if key in text:
                if not value and key not in optional:
                    raise ReportError(f"{path}:{number}: {key} is empty")
                parsed[key] = value or None
            elif not value and key in optional:
                parsed[key] = None
            else:
                try:
                    parsed[key] = float(value)
                except ValueError:
                    raise ReportError(f"{path}:{number}: {key} {value!r} is not a number") from None
                if not math.isfinite(parsed[key]):
                    raise ReportError(f"{path}:{number}: {key} is {value}")
        rows.append(parsed)
    if not rows:
        raise ReportError(f"{path} holds no row")
    return rows


def three_state_items(path, corner):
    """The three-state check's judged points at one corner, as disable items."""
    items = []
    for row in read_csv(path, THREE_STATE_COLUMNS, text=("cell", "table", "quantity", "place"),
                        hint="; `serviceage check three-state` writes it"):
        where = f"{path}:{row['line']}"
        if row["quantity"] not in ("delay", "transition"):
            raise ReportError(f"{where}: quantity {row['quantity']!r} is not delay or transition")
        if row["table"] not in ("cell_rise", "cell_fall"):
            raise ReportError(f"{where}: table {row['table']!r} is not cell_rise or cell_fall")
        if row["simulated_ns"] == 0:
            raise ReportError(f"{where}: a simulated time of 0 ns has no relative error")
        error = row["error_ps"] / abs(row["simulated_ns"] * 1000) * 100
        items.append(Item(corner=corner, cell=row["cell"], kind="three_state_disable",
                          name=f"{row['cell']}/{corner}/{row['table']}/{row['quantity']}/"
                               f"{row['place']}", error_pct=error))
    return items


def read_ring(path, hand_path, aged):
    rows = read_csv(path, RING_COLUMNS, text=("corner",), optional=RING_AGED_ONLY,
                    hint="; `serviceage ring` writes it")
    corners = [row["corner"] for row in rows]
    for row in rows:
        empty = [key for key in RING_AGED_ONLY if row[key] is None]
        if row["corner"] in aged and empty:
            raise ReportError(f"{path}:{row['line']}: the aged corner {row['corner']} has no "
                              f"{', '.join(sorted(empty))}")
    repeated = sorted({name for name in corners if corners.count(name) > 1})
    missing = [name for name in aged if name not in corners]
    if repeated or missing:
        raise ReportError(f"{path}: " + "; ".join(
            ([f"repeats {', '.join(repeated)}"] if repeated else [])
            + ([f"has no row for {', '.join(missing)}"] if missing else [])))
    hand = read_csv(hand_path, HAND_COLUMNS, text=("corner",),
                    hint="; `serviceage ring` writes it")
    return rows, hand


def read_dvfs(dvfs_dir, profiles):
    """{profile: (rows, curve)} of `serviceage dvfs`, and its ring checks."""
    from serviceage.studies.dvfs import COLUMNS, CURVE_COLUMNS, HAND_COLUMNS
    found = {}
    for name in profiles:
        rows = read_csv(Path(dvfs_dir) / f"{name}.csv", COLUMNS, text=("kind", "point", "corner"),
                        optional=("point", "corner"), hint="; `serviceage dvfs` writes it")
        kinds = [row["kind"] for row in rows]
        if kinds[0] != "first" or any(kind not in ("worst", "best") for kind in kinds[1:]):
            raise ReportError(f"{Path(dvfs_dir) / f'{name}.csv'}: the kinds are {kinds}, not "
                              "first and then worst or best")
        curve = read_csv(Path(dvfs_dir) / f"{name}_curve.csv", CURVE_COLUMNS,
                         hint="; `serviceage dvfs` writes it")
        found[name] = (rows, curve)
    hand = read_csv(Path(dvfs_dir) / "hand.csv", HAND_COLUMNS, text=("profile", "point"),
                    hint="; `serviceage dvfs` writes it")
    missing = sorted(set(profiles) - {row["profile"] for row in hand})
    if missing:
        raise ReportError(f"{Path(dvfs_dir) / 'hand.csv'} has no ring check of "
                          f"{', '.join(missing)}")
    return found, hand


def read_paths(paths_dir, timed, aged):
    """Rows of the timed paths at every timed corner, and of the three ways at the aged ones."""
    paths, ways = [], []
    for corner in timed:
        for row in read_csv(Path(paths_dir) / f"{corner}.csv", PATH_COLUMNS,
                            text=("path", "input_edge", "output_edge", "verdict"),
                            hint="; `serviceage paths` writes it"):
            if row["verdict"] not in ("pass", "fail"):
                raise ReportError(f"{paths_dir}/{corner}.csv:{row['line']}: verdict "
                                  f"{row['verdict']!r} is not pass or fail")
            paths.append({**row, "corner": corner})
        if corner in aged:
            ways += [{**row, "corner": corner}
                     for row in read_csv(Path(paths_dir) / f"ways_{corner}.csv", WAYS_COLUMNS,
                                         text=("path", "input_edge"),
                                         hint="; `serviceage paths` writes it")]
    return paths, ways


# OTHER PARTS

def worst_proof(path):
    """The shift-proof row furthest from its request for each device, method and Vds."""
    from serviceage.bti.proof import read_proof
    found = {}
    counts = {}
    for row in read_proof(path):
        key = (row["device"], row["method"], row["vds_V"])
        counts[key] = counts.get(key, 0) + 1
        if key not in found or abs(row["error_mV"]) > abs(found[key]["error_mV"]):
            found[key] = row
    return [{**row, "rows": counts[key]} for key, row in sorted(found.items())]


def derate_rows(build, aged, cells, polarity):
    from serviceage.checks import derate_sense
    rows = []
    for corner in aged:
        rows += derate_sense.judge(corner, cells, Path(build) / "derate" / f"{corner.name}.csv",
                                   Path(build) / "stress", Path(build) / "vt" / "fits.json",
                                   polarity)
    return rows


def gather(build, corners, cells, three_state_corners, timed, signoff_path, reference,
           polarity, profiles=(), model=None):
    """Every part of the report, read before anything is drawn so that a missing file stops it
    first. `corners` are the Corner objects that the signoff report must cover."""
    from serviceage.checks.kit_median import entries
    build = Path(build)
    signoff, items, skipped, points, names = arcs_items(build, corners, cells,
                                                         three_state_corners, signoff_path)
    aged = [corner for corner in corners if corner.aged]
    from serviceage.studies.ring import RING_VDD
    ring_vdd = RING_VDD
    ring, hand = read_ring(build / "ring" / "ring.csv", build / "ring" / "hand.csv",
                           [corner.name for corner in aged if corner.vdd == ring_vdd])
    paths, ways = read_paths(build / "paths", timed,
                             {corner.name for corner in aged if corner.name in timed})
    dvfs, dvfs_hand = read_dvfs(build / "dvfs", profiles) if profiles else ({}, [])
    return Parts(signoff=signoff, items=items, skipped=skipped, points=points,
                 kit=entries(reference), proof=worst_proof(build / "vt" / "shift_proof.csv"),
                 derates=derate_rows(build, aged, cells, polarity), ring=ring, hand=hand,
                 paths=paths, ways=ways, corners=names, aged=aged, dvfs=dvfs,
                 dvfs_hand=dvfs_hand, model=model)


def arcs_items(build, corners, cells, three_state_corners, signoff_path):
    """signoff's arcs items and the three-state check's points of one kit's build, with
    every class present at every corner."""
    build = Path(build)
    signoff, items, skipped = signoff_items(signoff_path, cells)
    names = [corner.name for corner in corners]
    unknown = sorted({item.corner for item in items} - set(names))
    if unknown:
        raise ReportError(f"{signoff_path}: arcs items of unknown corners {', '.join(unknown)}")
    points = 0
    for corner in three_state_corners:
        found = three_state_items(build / "three_state" / f"{corner}.csv", corner)
        points += len(found)
        items += found
    for corner in names:
        empty = [kind for kind in CLASSES
                 if not any(item.corner == corner and item.kind == kind for item in items)]
        if empty:
            raise ReportError(f"no {', '.join(empty)} item at {corner} in {signoff_path} or "
                              f"{build / 'three_state'}")
    return signoff, items, skipped, points, names


def gather_kit(build, corners, cells, three_state_corners, signoff_path, reference,
               kit_library, kit_corner):
    """The part of a further kit: its arcs items and its kit comparison."""
    from serviceage.checks.kit_median import entries
    signoff, items, skipped, points, names = arcs_items(build, corners, cells,
                                                         three_state_corners, signoff_path)
    return KitPart(signoff=signoff, items=items, skipped=skipped, points=points, corners=names,
                   kit=entries(reference), kit_library=kit_library, kit_corner=kit_corner)


def add_kit(parts, other):
    """The parts with a further kit's corners and items in the histograms."""
    repeated = sorted(set(parts.corners) & set(other.corners))
    if repeated:
        raise ReportError(f"corners {', '.join(repeated)} come from two kits")
    parts.items = parts.items + other.items
    parts.points += other.points
    parts.skipped += other.skipped
    parts.corners = parts.corners + other.corners
    parts.others = parts.others + [other]
    return parts


# HISTOGRAMS

def histogram(values, bins=BINS):
    counts, edges = np.histogram(np.asarray(values, dtype=float), bins=bins)
    if int(counts.sum()) != len(values):
        raise ReportError(f"a histogram holds {int(counts.sum())} of {len(values)} values")
    return counts, edges


def by_class(items, corner):
    return {kind: [item.error_pct for item in items if item.corner == corner and item.kind == kind]
            for kind in CLASSES}


def new_figure(size):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=size)
    FigureCanvasAgg(figure)
    return figure


def arcs_figure(path, corner, errors):
    """Six panels, one a class; returns the number of values drawn."""
    figure = new_figure((13, 7))
    drawn = 0
    for axes, kind in zip(figure.subplots(2, 3).flat, CLASSES):
        counts, edges = histogram(errors[kind])
        drawn += int(counts.sum())
        axes.stairs(counts, edges, fill=True, alpha=0.7)
        axes.set(title=f"{kind} ({len(errors[kind])})", xlabel="error (%)", ylabel="items")
        axes.grid(True, alpha=0.3)
    figure.suptitle(f"Tables against ngspice at {corner}")
    figure.tight_layout()
    save(figure, path)
    return drawn


def kit_figure(path, entries, corner="tt_025C_1v80"):
    cells = sorted({cell for cell, _, _ in entries})
    columns = 4
    rows = -(-len(cells) // columns)
    figure = new_figure((13, 3.2 * rows))
    panels = list(figure.subplots(rows, columns, squeeze=False).flat)
    drawn = 0
    for axes, cell in zip(panels, cells):
        values = [error for name, _, error in entries if name == cell]
        counts, edges = histogram(values)
        drawn += int(counts.sum())
        axes.stairs(counts, edges, fill=True, alpha=0.7)
        axes.axvline(statistics.median(values), color="tab:red", linewidth=1)
        axes.set(title=f"{cell} ({len(values)})", xlabel="ours / kit - 1 (%)", ylabel="entries")
        axes.grid(True, alpha=0.3)
    for axes in panels[len(cells):]:
        axes.set_visible(False)
    figure.suptitle(f"Fresh tables at {corner} against the kit's, median in red")
    figure.tight_layout()
    save(figure, path)
    return drawn


def derate_figure(path, rows):
    figure = new_figure((6.5, 5.5))
    axes = figure.subplots()
    for table, marker in (("cell_rise", "^"), ("cell_fall", "v")):
        chosen = [row for row in rows if row.table == table]
        axes.scatter([row.first_order for row in chosen], [row.error for row in chosen],
                     marker=marker, s=18, label=table)
    top = max([abs(row.first_order) for row in rows] + [abs(row.error) for row in rows])
    axes.plot([0, top], [0, top], color="grey", linewidth=1, label="derate - 1 = first order")
    axes.set(xlabel="alpha * dVt / (VDD - Vt)", ylabel="derate - 1",
             title="Written derates against the first order")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, path)


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)


# TEXT

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def signed(value, digits=2):
    return "" if value is None else f"{value:+.{digits}f}"


def revision(root=ROOT):
    """The commit of the project, or the working tree of it when files differ."""
    try:
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"cannot read the commit of {root}: {error}") from None
    return f"working tree of {commit}" if changed else f"commit {commit}"


def arcs_section(parts, figures):
    runs = [parts.signoff] + [other.signoff for other in parts.others]
    listed = "; ".join(f"{run['path']}, {run['name']}, {run['verdict']}" for run in runs)
    lines = ["## Tables against ngspice", "",
             f"Each delay and slew item of signoff's arcs check ({listed}) is one entry. Its "
             "error is how far the table lies outside the range of signoff's ngspice runs over "
             "the sensitising states, in percent of the nearer end, and an entry inside the "
             "range counts as zero. Items of a three-state cell's TE_B are the "
             "three_state_enable. signoff does not run disable tables, so the "
             "three_state_disable entries are the points of the three-state disable check "
             "(delay and transition), each table against the check's own run. "
             f"{parts.skipped} items of signoff's arcs checks hold no table (capacitances) and "
             "are not read. Both bounds are 5 percent or 2 ps, so a short time can pass further "
             "off in percent.", "",
             "Each entry of the table below is the median unsigned error and the worst signed "
             "error in percent, with the number of entries in brackets.", ""]
    rows = []
    for corner in parts.corners:
        row = [corner]
        for errors in by_class(parts.items, corner).values():
            row.append(f"{statistics.median(map(abs, errors)):.2f} / "
                       f"{max(errors, key=abs):+.2f} ({len(errors)})")
        rows.append(row)
    total = len(parts.items)
    lines += [table(["corner", *CLASSES], rows), "",
              f"The histograms hold {total} entries: {total - parts.points} from signoff and "
              f"{parts.points} from the three-state check.", ""]
    lines += [f"![{corner}]({figure})" for corner, figure in figures]
    return lines


def kit_table(entries, library, corner, figure):
    from serviceage.checks.kit_median import LIMIT_PCT
    by_cell = {}
    for cell, kind, error in entries:
        by_cell.setdefault(cell, {}).setdefault(kind, []).append(error)
    rows = []
    for cell, kinds in sorted(by_cell.items()):
        every = [abs(error) for errors in kinds.values() for error in errors]
        rows.append([cell, len(every), f"{statistics.median(every):.2f}"]
                    + [signed(statistics.median(kinds[kind])) if kind in kinds else ""
                       for kind in CLASSES[:4]])
    pooled = statistics.median(abs(error) for _, _, error in entries)
    return [f"### {library} at {corner}", "",
            table([f"{library} cell", "entries", "median unsigned (%)",
                   *(f"{kind} (%)" for kind in CLASSES[:4])], rows), "",
            f"The pooled median is {pooled:.2f} percent over {len(entries)} entries, and no "
            f"cell's median may pass {LIMIT_PCT:g} percent.", "",
            f"![{library}]({figure})"]


def kit_section(parts, figures):
    from serviceage.checks.kit_median import LIMIT_PCT
    lines = ["## Tables against the kit", "",
             "Our fresh tables are set against each kit's counterparts entry by entry, from "
             "signoff's reference check of the kit's counterparts run. The error is ours / kit "
             f"- 1. Each cell's median unsigned error is gated at {LIMIT_PCT:g} percent by "
             "`serviceage check kit-median`, and the signed columns are the medians of each "
             "table.", ""]
    for (entries, library, corner), figure in zip(parts.kits(), figures):
        lines += kit_table(entries, library, corner, figure) + [""]
    return lines[:-1]


def proof_section(parts):
    rows = [[row["device"], row["method"], f"{row['vds_V']:g}", row["rows"],
             f"{row['error_mV']:+.4f}", f"{row['temperature_C']:g} C, {row['requested_mV']:g} mV"]
            for row in parts.proof]
    far = max(parts.proof, key=lambda row: abs(row["error_mV"]))
    return ["## Shift proof", "",
            "Each flavour is swept with and without its gate-source wrapper, and both Vt methods "
            "must see the requested shift within 1 mV. The worst row of each device, method "
            "and Vds:", "",
            table(["device", "method", "Vds (V)", "rows", "worst error (mV)", "where"], rows), "",
            f"The worst of all is {far['error_mV']:+.4f} mV."]


def derate_section(parts, figure):
    order = {corner: index for index, corner in enumerate(dict.fromkeys(
        row.corner for row in parts.derates))}
    greatest = {}
    for row in parts.derates:
        key = (row.corner, row.cell, row.table)
        if key not in greatest or row.derate > greatest[key].derate:
            greatest[key] = row
    rows = []
    for (corner, cell, kind), row in sorted(greatest.items(),
                                            key=lambda pair: (order[pair[0][0]], *pair[0][1:])):
        times = f"{row.error / row.first_order:.2f}" if row.first_order else ""
        pin, timing_type, _ = row.arc.split()
        arc = pin if timing_type == "combinational" else f"{pin} {timing_type}"
        rows.append([corner, cell, kind, arc, f"{row.derate:.4f}",
                     f"{1 + row.first_order:.4f}", times,
                     f"{row.slew_ns:g} ns, {row.load_pf * 1000:.4g} fF",
                     f"{row.fresh_ns / row.slew_ns:.3f}"])
    ratios = [row.error / row.first_order for row in parts.derates if row.first_order]
    return ["## Derates", "",
            "The greatest written derate of each cell, corner and delay table over the cell's "
            "arcs, beside the first order, 1 + alpha * dVt / (VDD - Vt) of the network that "
            "drives the edge. The first order is reported and gates nothing. The last column "
            "is the fresh delay over the slew at the derate's point.", "",
            table(["corner", "cell", "table", "arc", "derate", "first order",
                   "(derate - 1) / first order", "point", "fresh delay / slew"], rows), "",
            f"Over all {len(parts.derates)} written derates, derate minus 1 runs from "
            f"{min(ratios):.2f} to {max(ratios):.2f} times the first order.", "",
            f"![derates]({figure})"]


def idle_rows(derates, corners):
    """For each cell, workload row and output edge that both stressed input levels hold, the
    greatest derate of each level and the level that is slower. `corners` are Corner objects."""
    levels = {corner.name: corner for corner in corners if corner.aged}
    greatest = {}
    for row in derates:
        corner = levels.get(row.corner)
        if corner is not None and corner.profile:
            continue
        if corner is None:
            raise ReportError(f"a derate of {row.cell} names the corner {row.corner}, which is "
                              "not an aged corner of this report")
        key = (row.cell, corner.workload, corner.vdd, row.table, corner.stress_level)
        greatest[key] = max(greatest.get(key, row.derate), row.derate)
    found = []
    for (cell, workload, vdd, table_name, level), low in sorted(greatest.items()):
        if level != 0 or (cell, workload, vdd, table_name, 1) not in greatest:
            continue
        high = greatest[(cell, workload, vdd, table_name, 1)]
        slower = "equal" if low == high else ("inputs low" if low > high else "inputs high")
        found.append({"cell": cell, "workload": workload, "table": table_name, "in0": low,
                      "in1": high, "slower": slower})
    return found


def idle_section(parts, corners):
    rows = [[row["cell"], row["workload"], row["table"], f"{row['in0']:.4f}",
             f"{row['in1']:.4f}", row["slower"]] for row in idle_rows(parts.derates, corners)]
    if not rows:
        return ["## Idle state", "",
                "No workload row is built with both stressed input levels in this build, so "
                "the two sets are not compared here."]
    return ["## Idle state", "",
            "A design that idles with its inputs low ages as the _in0 corners, one that idles "
            "with them high as the _in1 corners. For each cell, row and output edge the "
            "greatest written derate of each set is given, with the set that is slower. The "
            "greatest runs over every arc of the cell that drives that edge.", "",
            table(["cell", "row", "output edge", "inputs low (_in0)", "inputs high (_in1)",
                   "slower"], rows)]


def recovery_note(model, dvfs):
    """Where recovery ends under the stated inputs, and how far each best point sits below the
    shift that its profile's first step built."""
    end = model.recovery_reference_s * (10 ** (1 / model.recovery_slope) - 1)
    lines = [f"With the stated recovery slope of {model.recovery_slope:g} per decade and reference "
             f"time of {model.recovery_reference_s:g} s, the share of a released shift left, "
             f"1 - {model.recovery_slope:g} log10(1 + t / {model.recovery_reference_s:g} s), "
             f"reaches zero {round(end, 6):g} s after its release, however long the shift was "
             "built."]
    for name, (rows, _) in dvfs.items():
        built = rows[0]["aggressive_end_mV"]
        for row in rows:
            if row["kind"] == "best" and row["aggressive_start_mV"] < built:
                lines.append(f"{name} step {int(row['step'])} sits "
                             f"{built - row['aggressive_start_mV']:.1f} mV below the "
                             f"{built:.1f} mV that the first step built.")
    lines.append("That is what the stated inputs give, not a claim about silicon.")
    return " ".join(lines)


def dvfs_figure(path, name, rows, curve):
    """Shifts and df/f against time on log axes: the first step from the profile's start,
    the steps after it from the first change of the supply, so that a long first step does not
    crowd the guard-band points into its last decade."""
    figure = new_figure((11, 6.5))
    grid = figure.subplots(2, 2, sharey="row")
    change = rows[1]["start_s"]
    parts = [("first step, time since the start (s)", 0.0,
              [row for row in curve if row["time_s"] <= change]),
             ("later steps, time since the first change of supply (s)", change,
              [row for row in curve if row["time_s"] > change])]
    points = [row for row in rows if row["kind"] != "first"]
    for column, (label, origin, samples) in enumerate(parts):
        shift_axes, df_axes = grid[0][column], grid[1][column]
        times = [row["time_s"] - origin for row in samples]
        for key, kind in (("aggressive_mV", "aggressive"), ("complementary_mV", "complementary")):
            shift_axes.plot(times, [row[key] for row in samples], label=kind)
        df_axes.plot(times, [row["first_order_df_over_f"] * 100 for row in samples],
                     label="equation (1)")
        if column:
            starts = [max(row["start_s"] - origin, times[0]) for row in points]
            df_axes.scatter(starts, [row["ring_df_over_f"] * 100 for row in points],
                            color="black", zorder=3, label="ring at each point, ngspice")
            for start in starts:
                for axes in (shift_axes, df_axes):
                    axes.axvline(start, color="grey", linewidth=0.6, linestyle=":")
        shift_axes.set(xscale="log", ylabel="shift (mV)" if not column else None)
        df_axes.set(xscale="log", xlabel=label, ylabel="df/f (%)" if not column else None)
        for axes in (shift_axes, df_axes):
            axes.grid(True, alpha=0.3)
            axes.legend(fontsize=8)
    figure.suptitle(f"DVFS profile {name}")
    figure.tight_layout()
    save(figure, path)


def guard_rows(derates, aged, dvfs):
    """Rows of profile, cell, edge and the greatest derate at the profile's worst and best
    guard-band corners and at the Table I corner of the same row and level, where all three
    are built. The kind of each corner is read from the profile's rows of `serviceage dvfs`."""
    greatest = {}
    for row in derates:
        key = (row.corner, row.cell, row.table)
        greatest[key] = max(greatest.get(key, row.derate), row.derate)
    by_name = {corner.name: corner for corner in aged}
    rows = []
    for profile, (steps, _) in dvfs.items():
        kinds = {step["kind"]: step["corner"] for step in steps if step["corner"] in by_name}
        if "worst" not in kinds or "best" not in kinds:
            continue
        worst = by_name[kinds["worst"]]
        table_i = [corner.name for corner in aged if not corner.profile
                   and corner.workload == worst.workload
                   and corner.stress_level == worst.stress_level
                   and corner.vdd == worst.vdd]
        if not table_i:
            continue
        names = [kinds["worst"], kinds["best"], table_i[0]]
        for cell in sorted({cell for corner, cell, _ in greatest if corner in names}):
            for edge in ("cell_rise", "cell_fall"):
                values = [greatest.get((name, cell, edge)) for name in names]
                if any(value is None for value in values):
                    continue
                rows.append([profile, cell, edge, *(f"{value:.4f}" for value in values)])
    return rows


def dvfs_section(parts, figures):
    from serviceage.studies.ring import HAND_LIMIT_PERCENT
    if not parts.dvfs:
        return []
    lines = ["## DVFS profiles", "",
             "Each profile steps the supply, and every step after the first starts a guard-band "
             "point: the worst case right after a step down, the best case right after a step "
             "up. The shifts are the model's for each class at the start and the end of the "
             "step. df/f of equation (1) of the reference on BTI under DVFS, -dVt / (VDD - Vt), "
             "and its alpha-power form, -alpha dVt / (VDD - Vt), are averaged over the ring's "
             "nfet and pfet, with the alpha-power fit's Vt and alpha at the step's supply; the "
             "ring's df/f is its ngspice period against the fresh ring of the same supply. Both "
             "first-order forms are reported beside the ring, not gated. A point that is a "
             "guard-band corner of the kit is named in the corner column.", "",
             recovery_note(parts.model, parts.dvfs), ""]
    for name, (rows, _) in parts.dvfs.items():
        table_rows = [[str(int(row["step"])), f"{row['start_s']:.10g}", f"{row['vdd_V']:g}",
                       row["kind"], row["corner"] or "",
                       f"{row['aggressive_start_mV']:.3f} / {row['aggressive_end_mV']:.3f}",
                       f"{row['complementary_start_mV']:.3f} / {row['complementary_end_mV']:.3f}",
                       signed(row["first_order_df_over_f"] * 100),
                       signed(row["alpha_df_over_f"] * 100),
                       signed(row["ring_df_over_f"] * 100)] for row in rows]
        lines += [f"### {name}", "",
                  table(["step", "start (s)", "VDD (V)", "kind", "corner", "aggressive (mV)",
                         "complementary (mV)", "equation (1) df/f (%)", "alpha form df/f (%)",
                         "ring df/f (%)"], table_rows), "", f"![{name}]({figures[name]})", ""]
    guard = guard_rows(parts.derates, parts.aged, parts.dvfs)
    if guard:
        lines += ["The guard-band corners of each profile beside the Table I corner of the same "
                  "row and input level: each cell's greatest written cell_rise and cell_fall "
                  "derate over its arcs, against the fresh corner of the corner's own supply.",
                  "", table(["profile", "cell", "output edge", "worst corner", "best corner",
                             "Table I corner of the row"], guard), ""]
    hand = [[row["profile"], str(int(row["step"])), row["point"],
             f"{row['df_over_f_reported'] * 100:+.3f}", f"{row['df_over_f_hand'] * 100:+.3f}",
             f"{row['error_pct']:+.2f}",
             "PASS" if abs(row["error_pct"]) <= HAND_LIMIT_PERCENT else "FAIL"]
            for row in parts.dvfs_hand]
    lines += [f"The ring at every guard-band point run again on the cell file of sa_inv_1 with "
              f"gate sources at the point's shifts, against gate sources at zero, within "
              f"{HAND_LIMIT_PERCENT:g} percent of df/f:", "",
              table(["profile", "step", "point", "df/f reported (%)", "df/f with gate sources (%)",
                     "error (%)", "verdict"], hand)]
    return lines


def ring_section(parts):
    rows = []
    for row in parts.ring:
        gap = ""
        if row["df_over_f"] is not None and row["alpha_dvt_over_headroom"]:
            gap = f"{-row['df_over_f'] / row['alpha_dvt_over_headroom']:.3f}"
        rows.append([row["corner"], f"{row['period_ns']:.4f}", signed(row["df_over_f"], 4),
                     signed(row["dvt_over_headroom"], 4),
                     signed(row["alpha_dvt_over_headroom"], 4), gap,
                     f"{row['sta_period_ns']:.4f}", signed(row["sta_error_pct"]),
                     signed(row["sta_df_over_f"], 4)])
    hand = [[row["corner"], f"{row['df_over_f_reported']:+.5f}", f"{row['df_over_f_hand']:+.5f}",
             f"{row['error_pct']:+.2f}"] for row in parts.hand]
    return ["## Ring oscillator", "",
            "The 11-stage ring of sa_inv_1 at 1.2 V, fresh and at each aged corner. df/f is "
            "taken against the fresh ring, and the gap is -df/f over the alpha-power estimate. "
            "The gap is reported, not gated.", "",
            table(["corner", "period (ns)", "df/f", "dVt / (VDD - Vt)",
                   "alpha * dVt / (VDD - Vt)", "gap", "STA period (ns)", "STA error (%)",
                   "STA df/f"], rows), "",
            "The ring run again on the fresh netlist with gate sources at the hand class table's "
            "shifts:", "",
            table(["corner", "df/f reported", "df/f hand", "error (%)"], hand)]


def paths_section(parts):
    rows = [[row["corner"], row["path"], f"{row['input_edge']} to {row['output_edge']}",
             f"{row['sta_ns']:.4f}", f"{row['sdf_ns']:.4f}", f"{row['ngspice_ns']:.4f}",
             f"{row['error_pct']:+.2f}", row["verdict"]] for row in parts.paths]
    ways = [[row["corner"], row["path"], row["input_edge"], f"{row['ngspice_ns']:.4f}",
             f"{row['aged_ns']:.4f} ({row['aged_error_pct']:+.2f} %)",
             f"{row['derate_ns']:.4f} ({row['derate_error_pct']:+.2f} %)",
             f"{row['flat_ns']:.4f} ({row['flat_error_pct']:+.2f} %)",
             f"{row['flat_derate']:.4f}"] for row in parts.ways]
    return ["## Timed paths", "",
            "Each path's STA arrival with the corner's own Liberty and SPEF, the arrival from "
            "the SDF that OpenSTA wrote, and the ngspice delay of the same netlists and wires. "
            "The gate is 10 percent. The disable of the three-state cell releases Z, which "
            "keeps its level, so it is not a timed path and is judged by the three-state "
            "disable check.",
            "", table(["corner", "path", "edge", "STA (ns)", "SDF (ns)", "ngspice (ns)",
                       "error (%)", "verdict"], rows), "",
            "At the aged corners each path is also timed with the fresh 1.2 V Liberty and the "
            "corner's per-cell derates, and with one flat derate on every cell (the greatest "
            "written derate of the corner). Only the aged Liberty is gated.", "",
            table(["corner", "path", "input edge", "ngspice (ns)", "aged Liberty (ns)",
                   "per-cell derates (ns)", "flat derate (ns)", "flat derate"], ways)]


def write(parts, out, folder, command, made_by):
    """The report at `out`, with its figures in `folder`."""
    out, folder = Path(out), Path(folder)
    link = lambda path: os.path.relpath(path, out.parent)

    arcs = []
    drawn = 0
    for corner in parts.corners:
        path = folder / f"arcs_{corner}.png"
        drawn += arcs_figure(path, corner, by_class(parts.items, corner))
        arcs.append((corner, link(path)))
    if drawn != len(parts.items):
        raise ReportError(f"the histograms hold {drawn} of the {len(parts.items)} items read")
    kit_figures = []
    for index, (entries, library, corner) in enumerate(parts.kits()):
        kit_path = folder / ("kit.png" if index == 0 else f"kit_{library}.png")
        if kit_figure(kit_path, entries, corner) != len(entries):
            raise ReportError(f"the kit histograms of {library} do not hold all {len(entries)} "
                              "entries")
        kit_figures.append(link(kit_path))
    derate_path = folder / "derates.png"
    derate_figure(derate_path, parts.derates)

    lines = ["# serviceage report", "",
             f"This report was generated by `{command}` ({made_by}) from the build in build/ "
             "and signoff's reports on it. Every figure in it comes from those files.", ""]
    lines += arcs_section(parts, arcs) + [""]
    lines += kit_section(parts, kit_figures) + [""]
    lines += proof_section(parts) + [""]
    lines += derate_section(parts, link(derate_path)) + [""]
    lines += idle_section(parts, parts.aged) + [""]
    lines += ring_section(parts) + [""]
    dvfs_figures = {}
    for name, (rows, curve) in parts.dvfs.items():
        path = folder / f"dvfs_{name}.png"
        dvfs_figure(path, name, rows, curve)
        dvfs_figures[name] = link(path)
    lines += dvfs_section(parts, dvfs_figures) + ([""] if parts.dvfs else [])
    lines += paths_section(parts)
    return write_atomic(out, "\n".join(lines) + "\n")

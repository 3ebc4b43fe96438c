import argparse
import os
import sys
import time
from pathlib import Path

from serviceage import config
from serviceage.config import (DEFAULT_KIT, ROOT, entries, known_kits, library_name, load_cells,
                               load_corners, read_toml, samples_folder, shown_kit_file, use_kit)
from serviceage.errors import ServiceageError
from serviceage.stages import build_lock

BUILD = Path("build")
BUILD_ROOT = BUILD              # the build of sky130, and the folder of every other kit's build
# set by `serviceage libs --aged-sample`, or read from the build's sample record by every
# other command: the cells built at the aged corners, else all
AGED_SAMPLE = None
# the aged corners that the sample builds at all, and those at which it builds every cell
AGED_CORNERS = ()
AGED_FULL = ()


def selected(names, available, kind):
    if not names:
        return list(available.values())
    unknown = [name for name in names if name not in available]
    if unknown:
        raise SystemExit(f"unknown {kind}: {', '.join(unknown)}; known: {', '.join(available)}")
    return [available[name] for name in names]


def command_sweep(args):
    from serviceage.config import check_flavours, load_devices
    from serviceage.devices.sweeps import sweep_all
    devices = load_devices()
    if args.device:
        check_flavours(devices.kit, args.device, "--device")
    names = selected(args.device, {name: name for name in devices.sizes}, "device")
    folders = sweep_all(devices, names, BUILD / "sweeps", build_dir=BUILD, jobs=args.jobs)

    # Matplotlib's font cache goes under build/, because HOME may be empty or read-only in CI
    os.environ.setdefault("MPLCONFIGDIR", str((BUILD / "matplotlib").resolve()))
    from serviceage.devices.plots import device_figures, doc_figures
    for path in device_figures(devices, folders, BUILD / "report/devices"):
        print(path)
    if args.doc_figures:
        command = f"serviceage sweep --doc-figures {args.doc_figures}"
        for path in doc_figures(devices, folders, Path(args.doc_figures), command):
            print(path)


def command_vt(args):
    from serviceage.config import load_devices, load_fits
    from serviceage.devices.fits import fit_all, fit_key, stored_fits, write_fits
    from serviceage.devices.vt import extract_table, leakage, write_table
    from serviceage.devices.vt_report import leaky, short, write_report
    devices = load_devices()
    settings = load_fits()
    sweeps = BUILD / "sweeps"
    rows = extract_table(devices, sweeps)
    table = write_table(BUILD / "vt" / "table.csv", rows)
    key = fit_key(devices, rows, sweeps, settings)
    fits = stored_fits(BUILD / "vt" / "fits.json", key)
    if fits is None:
        fits = dict(fit_all(devices, rows, sweeps, settings), inputs_sha256=key)
    fitted = write_fits(BUILD / "vt" / "fits.json", fits)
    leaks = leakage(devices, sweeps)
    print(table)
    print(fitted)

    os.environ.setdefault("MPLCONFIGDIR", str((BUILD / "matplotlib").resolve()))
    from serviceage.devices.plots import threshold_figures
    figures = threshold_figures(devices, rows, fits, sweeps, BUILD / "report" / "vt",
                                [table, fitted])
    for path in figures:
        print(path)
    print(write_report(BUILD / "report" / "vt.md", devices, rows, fits, leaks, figures,
                       "serviceage vt"))
    for row in leaky(leaks):
        print(f"{short(row['device'])} W={row['W_um']:g} um L={row['L_um']:g} um at "
              f"{row['temperature_C']:g} C, Vds {row['Vds_V']:g} V: |Id(Vgs = 0)| is "
              f"{row['ratio']:.3f} of the constant-current target")


def command_stress(args):
    from serviceage.bti.dvfs import guard_corners
    from serviceage.bti.model import load_model, load_workloads
    from serviceage.bti.stress import stress_all
    from serviceage.config import load_devices
    _, cells, _ = load_cells()
    corners = load_corners()
    workloads = load_workloads()
    model = load_model()

    # every guard-band point of the kit's DVFS profiles is stressed with the Table I corners,
    # unless a choice of corners leaves them out; a guard-band corner of the kit takes the
    # shifts of its point
    profiles = kit_profiles(workloads, corners)
    points = guard_corners(profiles, model, workloads, corners)
    check_guard_corners(corners, profiles, model, workloads)
    chosen = selected(args.corner, corners, "corner")
    if not args.corner:
        chosen += [corner for corner, _ in points.values() if corner.name not in corners]
    for path in stress_all(selected(args.cell, cells, "cell"), chosen, load_devices(), workloads,
                           model, BUILD / "stress", build_dir=BUILD, jobs=args.jobs,
                           shifts={name: shifts for name, (_, shifts) in points.items()}):
        print(path)


def kit_profiles(workloads, corners):
    """The DVFS profiles of the kit, held to its devices' rated supply; a kit without a
    dvfs.toml has none."""
    from serviceage.bti.dvfs import load_profiles
    from serviceage.config import kit_file, load_devices
    if not kit_file("dvfs.toml").is_file():
        return {}
    return load_profiles(kit_file("dvfs.toml"), workloads, corners, load_devices().rated_vdd)


def check_guard_corners(corners, profiles, model, workloads):
    """Each DVFS corner of corners.toml must be the worst or the best point of its profile,
    under the point's own name and with its supply, row and stressed level."""
    from serviceage.bti.dvfs import guard_points, point_corner, points
    chosen = {}
    for profile in profiles.values():
        for point in guard_points(points(profile, model, workloads), profile.source):
            made = point_corner(profile, point, corners)
            chosen[made.name] = made
    for corner in corners.values():
        if not corner.profile:
            continue
        made = chosen.get(corner.name)
        if made is None or (made.profile, made.point) != (corner.profile, corner.point):
            raise SystemExit(f"{shown_kit_file('corners.toml')}: corner {corner.name} is not the "
                             f"worst or best point of its profile in "
                             f"{shown_kit_file('dvfs.toml')}; those are "
                             f"{', '.join(sorted(chosen))}")
        for field in ("vdd", "temp", "axes", "workload", "stress_level"):
            if getattr(made, field) != getattr(corner, field):
                raise SystemExit(f"{shown_kit_file('corners.toml')}: corner {corner.name} has "
                                 f"{field} {getattr(corner, field)!r}, its point "
                                 f"{getattr(made, field)!r}")


def command_netlist(args):
    from serviceage.config import load_devices
    from serviceage.netlist import write_netlists
    _, cells, _ = load_cells()
    corners = load_corners()
    for path in write_netlists(selected(args.cell, cells, "cell"),
                               selected(args.corner, corners, "corner"), BUILD,
                               devices=load_devices()):
        print(path)


def sampled(corner):
    """True where `--aged-sample` builds only the sample's cells, or none."""
    return corner.aged and AGED_SAMPLE is not None and corner.name not in AGED_FULL


def skipped(corner):
    """True for an aged corner that `--aged-sample` leaves whole to the full build."""
    return corner.aged and AGED_SAMPLE is not None and corner.name not in AGED_CORNERS


def at_corner(cells, corner):
    """The cells built at a corner: all of them, the sample at an aged corner, or none at one
    that the sample leaves out."""
    if skipped(corner):
        return []
    if sampled(corner):
        return [cell for cell in cells if cell.name in AGED_SAMPLE]
    return cells


def built_corners(corners, stage):
    """The corners that this build holds libraries at; each one left out is named once."""
    kept = []
    for corner in corners:
        if skipped(corner):
            print(f"{stage}: {corner.name} is left to the full build, because this build is "
                  "CI's sample")
        else:
            kept.append(corner)
    return kept


def command_characterise(args):
    from serviceage.characterise import characterise
    from serviceage.liberty.header import read_header
    data, cells, axes = load_cells()
    corners = load_corners()
    header = read_header(data["kit_header"])
    chosen = selected(args.cell, cells, "cell")
    pairs = [(cell, corner) for corner in selected(args.corner, corners, "corner")
             for cell in at_corner(chosen, corner)]
    written = characterise(pairs, axes, header, BUILD, BUILD / "tables", build_dir=BUILD,
                           jobs=args.jobs, limit=data["max_transients_per_deck"])
    for path in written:
        print(path)


def command_liberty(args):
    from serviceage.liberty.header import read_header
    from serviceage.liberty.writer import kit_library, write_counterpart_netlist, write_library
    data, cells, _ = load_cells()
    corners = load_corners()
    header = read_header(data["kit_header"])
    chosen = selected(args.cell, cells, "cell")
    workloads = None
    for corner in built_corners(selected(args.corner, corners, "corner"), "liberty"):
        name = library_name(corner.name)
        comments = []
        if corner.aged and corner.profile:
            from serviceage.bti.dvfs import guard_corners
            from serviceage.bti.model import load_model, load_workloads
            workloads = workloads or load_workloads()
            points = guard_corners(kit_profiles(workloads, corners), load_model(), workloads,
                                   corners)
            row = points[corner.name][1]
            comments.append(
                f"Aged by the start of step {corner.point} of DVFS profile {corner.profile} "
                f"({shown_kit_file('dvfs.toml')}), on row {row.percent} percent of Table I: "
                f"{row.aggressive_v * 1000:.4f} mV on each device stressed with every input at "
                f"{corner.stress_level} and {row.complementary_v * 1000:.4f} mV on the others; "
                f"each instance's shift is in {BUILD / 'stress' / corner.name}.")
        elif corner.aged:
            from serviceage.bti.model import load_workloads
            workloads = workloads or load_workloads()
            row = workloads[corner.workload]
            comments.append(
                f"Aged by workload row {row.percent} percent of Table I (config/workloads.csv): "
                f"{row.aggressive_v * 1000:g} mV on each device stressed with every input at "
                f"{corner.stress_level} and {row.complementary_v * 1000:g} mV on the others, "
                f"five years at 1.2 V; each instance's shift is in {BUILD / 'stress' / corner.name}.")
        built = at_corner(chosen, corner)
        if sampled(corner):
            comments.append("Built by CI for a fixed sample of cells: "
                            f"{', '.join(cell.name for cell in built)}.")
        left_out = disable_left_out(corner)
        print(write_library(BUILD / "lib" / f"{name}.lib", name, corner, header, built,
                            BUILD / "tables", data["kit_lef"],
                            comments=comments + left_out_comments(left_out, built),
                            left_out=left_out))
        samples = data.get("samples", {})
        sample_cells = [cell for cell in chosen if cell.name in samples.get("cells", [])]
        if corner.name in samples.get("corners", []) and sample_cells:
            names = "_".join(cell.name for cell in sample_cells)
            print(write_library(BUILD / "samples" / f"{name}__{names}.lib", name, corner, header,
                                sample_cells, BUILD / "tables", data["kit_lef"],
                                comments=comments + left_out_comments(left_out, sample_cells)
                                + [f"A sample of the corner's library; {samples_folder()}/ "
                                   "holds a copy of it."], left_out=left_out))
    reference = corners[data["reference_corner"]]
    kit_cells = [cell for cell in chosen if cell.compared]
    # a --cell choice with no counterpart in it leaves the counterparts library as it is
    if not kit_cells:
        return
    rename = {cell.name: cell.counterpart for cell in kit_cells}
    name = f"counterparts__{reference.name}"
    print(write_library(BUILD / "lib" / f"{name}.lib", name, reference, header, kit_cells,
                        BUILD / "tables", data["kit_lef"], rename=rename,
                        comments=[f"Our tables under the names of their {kit_library()} "
                                  "counterparts, for the kit comparison."]))
    from serviceage.netlist import current_netlist
    for cell in kit_cells:
        write_counterpart_netlist(BUILD / "counterparts" / f"{cell.counterpart}.spice", cell,
                                  current_netlist(cell, reference, BUILD))


def left_out_comments(left_out, cells):
    """A comment for each cell of a library whose disable tables are left out."""
    names = {cell.name for cell in cells}
    return [f"Left out while signoff/pending lists their check as missed: {cell_name} "
            f"three_state_disable {', '.join(sorted(table for _, table in tables))} with "
            "its transition."
            for cell_name, tables in sorted(left_out.items()) if cell_name in names]


def kits_with_cells():
    """The kits whose cells are netlisted, each with its cells.toml and corners.toml."""
    return [kit for kit in known_kits() if (ROOT / "cells" / kit).is_dir()]


def listed_items(check, fields, pending=None):
    """The items of signoff/pending's rows of one of our checks, split into `fields`; a row
    whose item has another shape, or names a cell, corner or table that does not exist, is
    refused with its item, so a typo cannot keep a part in."""
    from serviceage.checks.pending import PENDING, PendingError, listed_lines
    from serviceage.files import shown
    # one list serves every kit, so a row may name the cells and corners of any of them, a
    # cell always with a corner of its own kit
    cells, corners, kit_cells = set(), set(), {}
    for kit in kits_with_cells():
        names = set(config.read_toml(ROOT / "config" / kit / "cells.toml").get("cell", {}))
        cells |= names
        for row in config.read_toml(ROOT / "config" / kit / "corners.toml").get("corner", []):
            corners.add(row.get("name"))
            kit_cells[row.get("name")] = (kit, names)
    known = {"cell": cells, "corner": corners, "table": {"cell_rise", "cell_fall"},
             "sense": {"positive_unate", "negative_unate"}}
    path = pending or PENDING
    found = []
    for item, (number, _, _) in listed_lines(check, path).items():
        where = f"{shown(path)}:{number}: row check:{check}:{item}"
        parts = item.split("/")
        if len(parts) != len(fields):
            raise PendingError(f"{where} is not {'/'.join(field.upper() for field in fields)}")
        values = dict(zip(fields, parts))
        for field, value in values.items():
            if field in known and value not in known[field]:
                raise PendingError(f"{where} names the {field} {value}, which does not exist")
        if "cell" in values and "corner" in values:
            kit, names = kit_cells[values["corner"]]
            if values["cell"] not in names:
                raise PendingError(f"{where} names the cell {values['cell']} at a corner of "
                                   f"{kit}, which has no such cell")
        found.append(values)
    return found


def disable_left_out(corner, pending=None):
    """{cell: {("three_state_disable", table)}} of the disable tables at a corner that
    signoff/pending lists as missing the three-state disable check."""
    left_out = {}
    for item in listed_items("three-state-disable", ("cell", "table", "corner"), pending):
        if item["corner"] == corner.name:
            left_out.setdefault(item["cell"], set()).add(("three_state_disable", item["table"]))
    return left_out


def derate_left_out(corner, pending=None):
    """(cell, pin, sense, table) of the derates at a corner that signoff/pending lists as
    missing the derate-sense or the derate-magnitude check, and of the disable tables that it
    lists as missing the three-state disable check, which the library leaves out."""
    left_out = set()
    for check in ("derate-sense", "derate-magnitude"):
        for item in listed_items(check, ("cell", "pin", "sense", "table", "corner"), pending):
            if item["corner"] == corner.name:
                left_out.add((item["cell"], item["pin"], item["sense"], item["table"]))
    # a disable table left out of the fresh library the Tcl is written for, or of the aged one
    _, cells, _ = load_cells()
    for listed_corner in (corner, fresh_of(corner, load_corners())):
        for cell_name, tables in disable_left_out(listed_corner, pending).items():
            for _, table in tables:
                left_out.add((cell_name, cells[cell_name].three_state, "positive_unate", table))
    return left_out


def fresh_of(corner, corners):
    """The fresh corner whose tables an aged corner is compared with."""
    for other in corners.values():
        if (not other.aged and other.vdd == corner.vdd and other.temp == corner.temp
                and other.axes == corner.axes):
            return other
    raise SystemExit(f"no fresh corner shares the supply, temperature and axes of {corner.name}")


def command_derate(args):
    from serviceage.derate import write_derates
    _, cells, _ = load_cells()
    corners = load_corners()
    chosen = selected(args.cell, cells, "cell")
    for corner in built_corners(selected(args.corner, corners, "corner"), "derate"):
        if not corner.aged:
            continue
        csv_path, tcl_path, rows, derates = write_derates(
            corner, fresh_of(corner, corners), at_corner(chosen, corner), BUILD / "tables",
            BUILD / "derate", left_out=derate_left_out(corner))
        used = sum(row["used"] for row in rows)
        print(f"{csv_path}: {used} of {len(rows)} points give a ratio")
        print(tcl_path)


def command_grid_study(args):
    from serviceage.studies.grid import grid_study
    from serviceage.liberty.header import read_header
    data, cells, axes = load_cells()
    corners = load_corners()
    header = read_header(data["kit_header"])
    for corner in selected(args.corner, corners, "corner"):
        summary = grid_study(selected(args.cell, cells, "cell"), corner, axes, header, BUILD,
                             BUILD / "tables", BUILD / "grid", build_dir=BUILD, jobs=args.jobs)
        for cell, row in summary.items():
            worst = row["worst"]
            print(f"{corner.name} {cell}: {row['misses']} of {row['points']} points between the "
                  f"grid's miss; worst {worst['arc']} {worst['sense']} {worst['table']} at slew "
                  f"{worst['slew_ns']:.4g} ns, load {worst['load_pf']:.4g} pF: "
                  f"{worst['error_ps']:+.2f} ps (allowed {worst['allowed_ps']:.2f} ps)")


def command_shift_proof(args):
    from serviceage.bti.model import load_workloads
    from serviceage.bti.proof import check_proof, expected_rows, shift_proof, worst
    from serviceage.bti.wrappers import write_wrappers
    from serviceage.config import load_devices
    devices = load_devices()
    workloads = load_workloads()
    wrappers = write_wrappers(devices, BUILD / "bti" / "wrappers.spice")
    path = BUILD / "vt" / "shift_proof.csv"
    shift_proof(devices, workloads, path, wrappers, build_dir=BUILD, jobs=args.jobs)
    rows, failures = check_proof(path, expected_rows(devices, workloads))
    for failure in failures:
        print(f"FAIL shift proof: {failure}")
    far = worst(rows)
    print(f"shift proof {path}: {len(rows)} rows, {len(failures)} past 1 mV or of the wrong sign; "
          f"worst {far['error_mV']:+.4f} mV ({far['device']} at {far['temperature_C']:g} C, "
          f"{far['method']} at {far['vds_V']:g} V, {far['requested_mV']:g} mV requested)")
    if failures:
        raise SystemExit(f"{len(failures)} shift-proof row(s) failed")


# the Table I row at whose corners the derate-magnitude check also runs the hand class
# table's shifts, with every input low and with every input high
HAND_ROW = "w98"


def chosen_cells(args, cells):
    return selected(getattr(args, "cell", None), cells, "cell")


def chosen_corners(args, corners):
    return selected(getattr(args, "corner", None), corners, "corner")


def command_check(args):
    from serviceage.checks import input_cap, kit_median, slew_axis
    failures = 0
    if args.what in ("slew-axis", "all"):
        for path in sorted((BUILD / "lib").glob(f"{library_name('*')}.lib")):
            failures += slew_axis.report(path)
    if args.what in ("input-cap", "all"):
        _, cells, _ = load_cells()
        rows = []
        # the second simulations judge the method, so the fresh corners suffice
        for corner in [corner for corner in load_corners().values() if not corner.aged]:
            library = BUILD / "lib" / f"{library_name(corner.name)}.lib"
            rows += input_cap.run(list(cells.values()), corner, library, BUILD, build_dir=BUILD)
        failures += input_cap.report(rows)
    if args.what in ("three-state", "all"):
        from serviceage.checks import three_state
        from serviceage.characterise import grid
        from serviceage.config import corner_axes
        from serviceage.liberty.header import read_header
        from serviceage.netlist import current_netlist
        data, cells, axes = load_cells()
        header = read_header(data["kit_header"])
        targets = []
        # every corner that a three-state cell is built at: its written disable tables are
        # left out wherever this check misses
        for corner in load_corners().values():
            listed_here = disable_left_out(corner)
            for cell in at_corner([cell for cell in cells.values() if cell.three_state], corner):
                slews, loads = grid(cell, corner_axes(axes, corner))
                targets.append(three_state.Target(
                    cell=cell, corner=corner,
                    library=BUILD / "lib" / f"{library_name(corner.name)}.lib",
                    characterised=BUILD / "tables" / corner.name / f"{cell.name}.json",
                    netlist=current_netlist(cell, corner, BUILD),
                    left_out=frozenset(table for _, table in listed_here.get(cell.name, ())),
                    slews=slews, loads=loads))
        if not targets:
            raise SystemExit("the three-state checks found no three-state cell to judge")
        levels, held = three_state.run(targets, header, build_dir=BUILD)
        for path in three_state.write_points(BUILD / "three_state", held):
            print(path)
        failures += three_state.report(levels, held)
    if args.what in ("enable-history", "all"):
        from serviceage.checks import enable_history
        from serviceage.liberty.header import read_header
        from serviceage.netlist import current_netlist
        data, cells, _ = load_cells()
        header = read_header(data["kit_header"])
        # every corner that a three-state cell is built at
        targets = [enable_history.Target(
                       cell=cell, corner=corner,
                       library=BUILD / "lib" / f"{library_name(corner.name)}.lib",
                       netlist=current_netlist(cell, corner, BUILD))
                   for corner in load_corners().values()
                   for cell in at_corner([cell for cell in cells.values() if cell.three_state],
                                         corner)]
        if not targets:
            raise SystemExit("the enable-history check found no three-state cell to judge")
        judged = enable_history.run(targets, header, build_dir=BUILD)
        for path in enable_history.write_points(BUILD / "enable_history", judged):
            print(path)
        failures += enable_history.report(judged)
    if args.what in ("stress-classes", "all"):
        from serviceage.checks import stress_classes
        _, cells, _ = load_cells()
        corners = built_corners(chosen_corners(args, load_corners()), "stress classes")
        built = lambda corner: [cell.name for cell in at_corner(chosen_cells(args, cells), corner)]
        chosen = {cell.name for cell in chosen_cells(args, cells)}
        failures += stress_classes.report(stress_classes.run(corners, built, BUILD / "stress",
                                                             only=chosen))
    if args.what in ("derate-sense", "all"):
        from serviceage.checks import derate_sense
        from serviceage.config import load_devices
        _, cells, _ = load_cells()
        polarity = load_devices().polarity
        rows = []
        for corner in [corner for corner in built_corners(chosen_corners(args, load_corners()),
                                                          "derate sense") if corner.aged]:
            rows += derate_sense.judge(corner, cells, BUILD / "derate" / f"{corner.name}.csv",
                                       BUILD / "stress", BUILD / "vt" / "fits.json",
                                       polarity)
        chosen = {cell.name for cell in chosen_cells(args, cells)}
        rows = [row for row in rows if row.cell in chosen]
        if not rows:
            raise SystemExit("the derate-sense check found no aged corner to judge")
        failures += derate_sense.report(rows)
    if args.what in ("derate-magnitude", "all"):
        from serviceage.bti.hand_classes import TABLE_I, hand_shifts, read_hand_classes
        from serviceage.bti.table_i import read_table_i
        from serviceage.checks import derate_magnitude
        from serviceage.config import load_devices
        from serviceage.liberty.header import read_header
        data, cells, _ = load_cells()
        corners = built_corners(chosen_corners(args, load_corners()), "derate magnitude")
        built = lambda corner: [cell.name for cell in at_corner(chosen_cells(args, cells), corner)]
        # the hand class table and Table I give the shifts of a second run at the w98 corners
        hand = {}
        table_i = read_table_i(TABLE_I)
        for corner in [corner for corner in corners
                       if corner.workload == HAND_ROW and not corner.profile]:
            classes = read_hand_classes(level=corner.stress_level)
            hand[corner.name] = {name: hand_shifts(corner, classes[name], table_i)
                                 for name in classes if name in built(corner)}
        rows = derate_magnitude.run(corners, built, cells, BUILD / "derate", BUILD / "stress",
                                    BUILD / "tables", read_header(data["kit_header"]),
                                    load_devices().polarity, BUILD / "derate" / "gate_sources",
                                    hand=hand, build_dir=BUILD)
        if not rows:
            raise SystemExit("the derate-magnitude check found no aged corner to judge")
        failures += derate_magnitude.report(rows)
    if args.what in ("kit-median", "all"):
        failures += kit_median.report(reference_table(args))
    if failures:
        raise SystemExit(f"{failures} check(s) failed")


def kit_build(kit):
    """The build folder of a kit: a kit other than sky130 builds under build/KIT, so that no
    table of two kits meets. signoff writes its runs of every kit to build/signoff."""
    return BUILD_ROOT if kit == DEFAULT_KIT else BUILD_ROOT / kit


def reference_table(args):
    """The kit comparison's table that signoff's counterparts run of the kit wrote."""
    if getattr(args, "reference", None):
        return Path(args.reference)
    data, _, _ = load_cells()
    run = "counterparts" if config.KIT == DEFAULT_KIT else f"counterparts_{config.KIT}"
    return BUILD_ROOT / "signoff" / run / "models" / f"reference.{data['reference_corner']}.csv"


def command_synth(args):
    from serviceage.studies.synth import synth_all
    corners = built_corners(chosen_corners(args, load_corners()), "synth")
    failures = synth_all(corners, BUILD / "lib", BUILD / "synth")
    if failures:
        raise SystemExit(f"{len(failures)} of {len(corners)} libraries failed the synthesis check")


def command_paths(args):
    from serviceage.liberty.header import read_header
    from serviceage.studies.paths.config import load_paths
    from serviceage.studies.paths.gate import LIMIT_PERCENT, report, run, ways
    data, cells, _ = load_cells()
    paths = selected(getattr(args, "path", None), load_paths(), "path")
    corners = []
    for corner in chosen_corners(args, load_corners()):
        if sampled(corner):
            print(f"timed paths: {corner.name} is left to the full build, because this build "
                  "holds only the [aged_sample] cells there")
        else:
            corners.append(corner)
    rows = run(corners, paths, cells, read_header(data["kit_header"]), BUILD, jobs=args.jobs)
    misses = report(rows)
    all_corners = load_corners()
    for item in ways(rows, [corner for corner in corners if corner.aged],
                     lambda corner: fresh_of(corner, all_corners), paths, BUILD):
        print(item.line())
    if misses:
        raise SystemExit(f"{misses} of {len(rows)} timed paths are more than {LIMIT_PERCENT:g} "
                         "percent from ngspice")


def command_ring(args):
    from serviceage.config import load_devices
    from serviceage.studies.ring import CELL, fresh_of_ring, report, run
    _, cells, _ = load_cells()
    corners = load_corners()
    fresh = fresh_of_ring(corners)
    aged = []
    for corner in corners.values():
        if not corner.aged or fresh_of(corner, corners).name != fresh.name:
            continue
        if at_corner([cells[CELL]], corner):
            aged.append(corner)
        else:
            print(f"ring: {corner.name} is left to the full build, because this build holds "
                  f"no {CELL} there")
    rows, check = run(fresh, aged, cells, BUILD, load_devices().polarity,
                      jobs=getattr(args, "jobs", None))
    failures = report(rows, check)
    if failures:
        raise SystemExit(f"the ring failed {failures} of {len(rows) + 1} comparisons")


def command_dvfs(args):
    from serviceage.bti.model import load_model, load_workloads
    from serviceage.config import load_devices
    from serviceage.studies.dvfs import report, run
    _, cells, _ = load_cells()
    corners = load_corners()
    workloads = load_workloads()
    profiles = kit_profiles(workloads, corners)
    if not profiles:
        print(f"dvfs: {shown_kit_file('dvfs.toml')} does not exist, so the kit steps no supply")
        return
    found, checks = run(profiles, load_model(), workloads, corners, cells, load_devices(), BUILD,
                        jobs=getattr(args, "jobs", None))
    failures = report(found, checks, BUILD / "dvfs")
    if failures:
        raise SystemExit(f"the DVFS ring check failed at {failures} of {len(checks)} points "
                         f"({BUILD / 'dvfs' / 'hand.csv'})")


def report_scope(args):
    """The cells, the corners that signoff's report of this kit's build covers, those with
    three-state points and those with timed paths, and that signoff report."""
    _, cells, _ = load_cells()
    corners = load_corners()

    # the flag must agree with the build's sample record, which the corners follow
    if args.aged_sample:
        read_sample("serviceage report --aged-sample")
        if AGED_SAMPLE is None:
            raise SystemExit(f"serviceage report --aged-sample: {BUILD / SAMPLE_RECORD} is "
                             "missing, so this build is the full one; run `serviceage report`, "
                             "or `serviceage libs --aged-sample` first")
    sample = AGED_SAMPLE is not None

    # which corners CI's build leaves to the full build, whole or in part
    kept, full = list(cells), ()
    if sample:
        kept, full = AGED_SAMPLE, AGED_FULL
        corners = {name: corner for name, corner in corners.items()
                   if not corner.aged or name in AGED_CORNERS}
    partial = lambda corner: sample and corner.aged and corner.name not in full
    three_state = [corner.name for corner in corners.values()
                   if any(cell.three_state and (cell.name in kept or not partial(corner))
                          for cell in cells.values())]
    timed = [corner.name for corner in corners.values() if not partial(corner)]
    run = "serviceage" if config.KIT == DEFAULT_KIT else f"serviceage_{config.KIT}"
    signoff = BUILD_ROOT / "signoff" / f"{run}-{'sample' if sample else 'full'}" / "report.json"
    return cells, corners, three_state, timed, signoff


def other_kit_part(kit, args):
    """The arcs items and kit comparison of a further kit's build, read under its own build
    folder and sample record."""
    global AGED_SAMPLE, AGED_CORNERS, AGED_FULL, BUILD
    from serviceage.liberty.writer import kit_library
    from serviceage.report import gather_kit
    saved = (config.KIT, BUILD, AGED_SAMPLE, AGED_CORNERS, AGED_FULL)
    try:
        use_kit(kit)
        BUILD = kit_build(kit)
        found = recorded_sample(f"serviceage report ({kit})")
        AGED_SAMPLE, AGED_CORNERS, AGED_FULL = found if found else (None, (), ())
        cells, corners, three_state, _, signoff = report_scope(args)
        data, _, _ = load_cells()
        return gather_kit(BUILD, list(corners.values()), cells, three_state, signoff,
                          reference_table(argparse.Namespace()), kit_library(),
                          data["reference_corner"])
    finally:
        use_kit(saved[0])
        BUILD, AGED_SAMPLE, AGED_CORNERS, AGED_FULL = saved[1:]


def command_report(args):
    """One report of every kit: this kit's build whole, and each further kit's arcs items in
    the histograms and its kit comparison."""
    from serviceage.bti.model import load_model, load_workloads
    from serviceage.config import load_devices
    from serviceage.liberty.writer import kit_library
    from serviceage.report import add_kit, gather, revision, write
    cells, corners, three_state, timed, signoff = report_scope(args)
    data, _, _ = load_cells()
    profiles = kit_profiles(load_workloads(), load_corners())
    parts = gather(BUILD, list(corners.values()), cells, three_state, timed, signoff,
                   reference_table(args), load_devices().polarity, profiles=list(profiles),
                   model=load_model())
    parts.kit_library, parts.kit_corner = kit_library(), data["reference_corner"]
    for kit in kits_with_cells():
        if kit != config.KIT:
            parts = add_kit(parts, other_kit_part(kit, args))

    os.environ.setdefault("MPLCONFIGDIR", str((BUILD / "matplotlib").resolve()))
    command = "serviceage report" + (" --aged-sample" if args.aged_sample else "")
    if args.doc:
        out = Path(args.doc)
        command += f" --doc {args.doc}"
        print(write(parts, out, out.with_suffix(""), command, revision()))
    else:
        print(write(parts, BUILD / "report" / "report.md", BUILD / "report", command,
                    revision()))


LIBS_STAGES = [
    ("sweep", command_sweep, {"device": None, "jobs": None, "doc_figures": None}),
    ("vt", command_vt, {}),
    ("shift-proof", command_shift_proof, {"jobs": None}),
    ("stress", command_stress, {"cell": None, "corner": None, "jobs": None}),
    ("stress-classes", command_check, {"what": "stress-classes"}),
    ("netlist", command_netlist, {"cell": None, "corner": None}),
    ("characterise", command_characterise, {"cell": None, "corner": None, "jobs": None}),
    ("liberty", command_liberty, {"cell": None, "corner": None}),
    ("derate", command_derate, {"cell": None, "corner": None}),
    ("derate-sense", command_check, {"what": "derate-sense"}),
    ("derate-magnitude", command_check, {"what": "derate-magnitude"}),
    ("slew-axis", command_check, {"what": "slew-axis"}),
    ("input-cap", command_check, {"what": "input-cap"}),
    ("three-state", command_check, {"what": "three-state"}),
    ("enable-history", command_check, {"what": "enable-history"}),
    ("synth", command_synth, {"corner": None}),
    ("paths", command_paths, {"path": None, "corner": None, "jobs": None}),
    ("ring", command_ring, {"jobs": None}),
    ("dvfs", command_dvfs, {"jobs": None}),
]


def read_sample(command):
    """The cells of [aged_sample], the aged corners that CI builds at all, and those of them
    at which it builds every cell."""
    data, cells, _ = load_cells()
    sample = data.get("aged_sample", {}).get("cells")
    if not isinstance(sample, list) or not sample or any(name not in cells for name in sample):
        raise SystemExit(f"{command}: {shown_kit_file('cells.toml')} needs [aged_sample] cells naming cells "
                         "it defines")
    aged = [name for name, corner in load_corners().items() if corner.aged]
    built = data["aged_sample"].get("corners")
    if not isinstance(built, list) or not built or any(name not in aged for name in built):
        raise SystemExit(f"{command}: [aged_sample] corners of {shown_kit_file('cells.toml')} must name "
                         f"aged corners ({', '.join(aged)})")
    full = data["aged_sample"].get("full_corners", [])
    if not isinstance(full, list) or any(name not in built for name in full):
        raise SystemExit(f"{command}: [aged_sample] full_corners of {shown_kit_file('cells.toml')} must name "
                         f"aged corners of its corners ({', '.join(built)})")
    return list(sample), tuple(built), tuple(full)


# SAMPLE RECORD

SAMPLE_RECORD = "sample.toml"             # under BUILD


def write_sample_record(cells, corners, full):
    from serviceage.files import write_atomic
    listed = lambda names: "[" + ", ".join(f'"{name}"' for name in names) + "]"
    write_atomic(BUILD / SAMPLE_RECORD, "\n".join([
        "# Written by `serviceage libs --aged-sample` from [aged_sample] of "
        f"{shown_kit_file('cells.toml')}.",
        "# Every stage run on its own builds and judges this sample; `serviceage libs` "
        "removes the file.",
        f'kit = "{config.KIT}"',
        f"cells = {listed(cells)}",
        f"corners = {listed(corners)}",
        f"full_corners = {listed(full)}",
        ""]))


def recorded_sample(command):
    """The cells, corners and full corners that the build's sample record holds, or None for a
    full build; a record that differs from [aged_sample] stops the command."""
    path = BUILD / SAMPLE_RECORD
    if not path.is_file():
        return None
    data = entries(read_toml(path), path, "the file", ["kit", "cells", "corners", "full_corners"])
    again = "run `serviceage libs --aged-sample` again, or `serviceage libs` for the full build"
    if data["kit"] != config.KIT:
        raise SystemExit(f"{command}: {path} records a sample of the kit {data['kit']!r}, not "
                         f"{config.KIT!r}; pass --kit {data['kit']}, or {again}")
    wanted = read_sample(command)
    if [data["cells"], data["corners"], data["full_corners"]] != [list(part) for part in wanted]:
        raise SystemExit(f"{command}: {path} records another sample than [aged_sample] of "
                         f"{shown_kit_file('cells.toml')}; {again}")
    return wanted


def command_libs(args):
    """The whole chain in one process, so an unchanged rerun pays the imports once. The build
    records the sample before the first stage runs, and a full build removes the record."""
    global AGED_SAMPLE, AGED_CORNERS, AGED_FULL
    if args.aged_sample:
        AGED_SAMPLE, AGED_CORNERS, AGED_FULL = read_sample("serviceage libs --aged-sample")
        write_sample_record(AGED_SAMPLE, AGED_CORNERS, AGED_FULL)
    else:
        AGED_SAMPLE, AGED_CORNERS, AGED_FULL = None, (), ()
        (BUILD / SAMPLE_RECORD).unlink(missing_ok=True)
    try:
        run_stages(LIBS_STAGES, "libs")
    finally:
        AGED_SAMPLE = None
        AGED_CORNERS = ()
        AGED_FULL = ()


# the stages of a kit's devices alone: sweeps, thresholds with their fits, and the shift proof
DEVICE_STAGES = ("sweep", "vt", "shift-proof")


def command_devices(args):
    """The device half of the chain, for a kit whose cells are not built yet."""
    run_stages([stage for stage in LIBS_STAGES if stage[0] in DEVICE_STAGES], "devices")


def run_stages(stages, command):
    """Each stage in order, with its time. The leading stages that the last run completed are
    skipped while nothing they read has changed (serviceage/stages.py)."""
    from serviceage.stages import StageRecord
    record = StageRecord(BUILD, [[name, values] for name, _, values in stages], command)
    for name, handler, values in stages:
        if record.unchanged(name):
            print(f"stage {name}: unchanged since it last ran, skipped ({record.path})",
                  flush=True)
            record.completed(name)
            continue
        record.starting()
        start = time.time()
        try:
            handler(argparse.Namespace(**values))
        except ServiceageError as error:
            raise ServiceageError(f"stage {name}: {error}") from None
        except SystemExit as stop:
            if stop.code not in (None, 0):
                raise SystemExit(f"serviceage {command}: stage {name}: {stop.code}") from None
        record.completed(name)
        print(f"stage {name}: {time.time() - start:.3f} s", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="serviceage")
    parser.add_argument("--kit", default=DEFAULT_KIT,
                        help=f"the kit whose config/KIT and cells/KIT folders are used "
                             f"(default {DEFAULT_KIT})")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, handler in [("stress", command_stress), ("netlist", command_netlist),
                          ("characterise", command_characterise), ("derate", command_derate),
                          ("liberty", command_liberty), ("grid-study", command_grid_study),
                          ("shift-proof", command_shift_proof)]:
        sub = commands.add_parser(name)
        sub.add_argument("--cell", action="append")
        sub.add_argument("--corner", action="append")
        sub.add_argument("--jobs", type=int)
        sub.set_defaults(handler=handler)
    sweep = commands.add_parser("sweep")
    sweep.add_argument("--device", action="append")
    sweep.add_argument("--jobs", type=int)
    sweep.add_argument("--doc-figures", metavar="FOLDER")
    sweep.set_defaults(handler=command_sweep)
    commands.add_parser("vt").set_defaults(handler=command_vt)
    libs = commands.add_parser("libs")
    libs.add_argument("--aged-sample", action="store_true",
                      help="build only the [aged_sample] cells of config/KIT/cells.toml at the "
                           "aged corners, as CI does")
    libs.set_defaults(handler=command_libs)
    commands.add_parser("devices").set_defaults(handler=command_devices)
    check = commands.add_parser("check")
    check.add_argument("what", choices=["slew-axis", "input-cap", "three-state", "enable-history",
                                        "stress-classes",
                                        "derate-sense", "derate-magnitude", "kit-median", "all"])
    check.add_argument("--cell", action="append",
                       help="judge only these cells (stress classes and derates)")
    check.add_argument("--corner", action="append",
                       help="judge only these corners (stress classes and derates)")
    check.add_argument("--reference",
                       help="the kit comparison's table of signoff's counterparts run "
                            "(default: build/signoff/counterparts/models/reference.CORNER.csv "
                            "of the reference corner, counterparts_KIT for a kit but sky130)")
    check.set_defaults(handler=command_check)
    synth = commands.add_parser("synth")
    synth.add_argument("--corner", action="append")
    synth.set_defaults(handler=command_synth)
    paths = commands.add_parser("paths")
    paths.add_argument("--path", action="append")
    paths.add_argument("--corner", action="append")
    paths.add_argument("--jobs", type=int)
    paths.set_defaults(handler=command_paths)
    ring = commands.add_parser("ring")
    ring.add_argument("--jobs", type=int)
    ring.set_defaults(handler=command_ring)
    dvfs = commands.add_parser("dvfs")
    dvfs.add_argument("--jobs", type=int)
    dvfs.set_defaults(handler=command_dvfs)
    report = commands.add_parser("report")
    report.add_argument("--aged-sample", action="store_true",
                        help="read CI's build, which holds only the [aged_sample] cells at "
                             "some aged corners")
    report.add_argument("--doc", metavar="FILE",
                        help="write the report to FILE and its figures beside it, for the "
                             "committed copy")
    report.add_argument("--reference",
                        help="the kit comparison's table of signoff's counterparts run "
                            "(default: build/signoff/counterparts/models/reference.CORNER.csv "
                            "of the reference corner, counterparts_KIT for a kit but sky130)")
    report.set_defaults(handler=command_report)

    args = parser.parse_args(argv)
    command = f"serviceage {args.command}"
    # build/ is read from the current folder and config/ beside the package, so the two must
    # be one project; a copy whose environment still points at the original would mix them
    here = Path.cwd().resolve()
    if here != ROOT:
        raise SystemExit(f"{command}: the current folder {here} is not the root of the project "
                         f"{ROOT}, whose config/ and cells/ this package reads; run it from "
                         f"{ROOT}, or install the copy's own package (pip install -e .)")
    jobs = getattr(args, "jobs", None)
    if jobs is not None and jobs < 1:
        raise SystemExit(f"{command}: --jobs {jobs} must be 1 or more")

    global AGED_SAMPLE, AGED_CORNERS, AGED_FULL, BUILD, BUILD_ROOT
    start = time.time()
    root, kit = BUILD, config.KIT
    BUILD_ROOT = root
    try:
        use_kit(args.kit)
        BUILD = kit_build(args.kit)
        with build_lock(BUILD, alone=args.command in ("libs", "devices")):
            if args.command != "libs":
                sample = recorded_sample(command + (" --aged-sample" if getattr(
                    args, "aged_sample", False) else ""))
                if sample is not None:
                    AGED_SAMPLE, AGED_CORNERS, AGED_FULL = sample
            args.handler(args)
    except ServiceageError as error:
        raise SystemExit(f"{command}: {' '.join(str(error).split())}") from None
    except OSError as error:
        raise SystemExit(f"{command}: {error.filename}: {error.strerror}") from None
    except KeyboardInterrupt:
        print(f"{command}: stopped by Ctrl-C", file=sys.stderr)
        raise SystemExit(130) from None
    finally:
        AGED_SAMPLE, AGED_CORNERS, AGED_FULL = None, (), ()
        BUILD = root
        config.KIT = kit
    print(f"{command}: {time.time() - start:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    main()

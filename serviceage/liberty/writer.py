import re
from pathlib import Path

from serviceage.config import current_devices, expand, power_pins, shown_kit_file
from serviceage.errors import ServiceageError
from serviceage.files import read_tables, write_atomic

TABLES = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]


class LibertyError(ServiceageError, ValueError):
    pass


def lef_sizes(lef_path, macros, source=None, owners=None):
    """SIZE of each named macro in the kit's LEF, as area in um2; owners maps a macro to the
    cell whose counterpart it is, for the message when the LEF lacks it."""
    source = source or f"kit_lef of {shown_kit_file('cells.toml')}"
    owners = owners or {}
    path = Path(expand(lef_path, source))
    if not path.is_file():
        raise LibertyError(f"LEF {path} ({source}) does not exist")
    text = path.read_text()
    areas = {}
    for macro in macros:
        match = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$",
                          text, re.MULTILINE | re.DOTALL)
        if not match and macro in owners:
            raise LibertyError(f"{shown_kit_file('cells.toml')}: [cell.{owners[macro]}] "
                               f"counterpart {macro} is no MACRO of the kit's LEF {path}")
        if not match:
            raise LibertyError(f"{lef_path}: no MACRO {macro}")
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.MULTILINE)
        if not size:
            raise LibertyError(f"{lef_path}: MACRO {macro} has no SIZE")
        areas[macro] = float(size.group(1)) * float(size.group(2))
    return areas


def number_list(values):
    return ", ".join(f"{value:.10g}" for value in values)


def template_name(slews, loads):
    return f"delay_template_{len(slews)}x{len(loads)}"


def table_lines(name, template, slews, loads, values, indent):
    pad = " " * indent
    lines = [f'{pad}{name} ("{template}") {{',
             f'{pad}    index_1 ("{number_list(slews)}");',
             f'{pad}    index_2 ("{number_list(loads)}");']
    rows = [f'"{number_list(row)}"' for row in values]
    lines.append(f"{pad}    values ({(', ' + chr(92) + chr(10) + pad + '            ').join(rows)});")
    lines.append(f"{pad}}}")
    return lines


def liberty_function(function):
    return "(" + function.replace(" ", "") + ")"


def kept_tables(timing_type, left_out):
    """The tables of an arc that are written: a table that signoff/pending lists as a miss of
    our own check is left out with its transition (cell_fall with fall_transition)."""
    gone = {edge for edge in ("rise", "fall") if (timing_type, f"cell_{edge}") in left_out}
    return [table for table in TABLES if ("rise" if "rise" in table else "fall") not in gone]


def cell_lines(cell, tables, area, name=None, note=None, left_out=(), power=None):
    """Liberty lines of one cell; `left_out` holds (timing type, delay table) pairs whose
    model misses its check and is not written."""
    name = name or cell.name
    power = power or power_pins()
    ground, supply = rails(power)
    slews, loads = tables["slews_ns"], tables["loads_pf"]
    template = template_name(slews, loads)
    lines = [f'    cell ("{name}") {{']
    if note:
        lines.append(f"        /* {note} */")
    lines += [f"        area : {area:.6g};", *pg_lines(power)]
    for pin in cell.inputs:
        caps = tables["pins"][pin]
        lines += [f'        pin ("{pin}") {{',
                  '            direction : "input";',
                  f'            capacitance : {caps["capacitance"]:.6g};',
                  f'            rise_capacitance : {caps["rise_capacitance"]:.6g};',
                  f'            fall_capacitance : {caps["fall_capacitance"]:.6g};',
                  f"            max_transition : {slews[-1]:.10g};",
                  f'            related_ground_pin : "{ground}";',
                  f'            related_power_pin : "{supply}";',
                  "        }"]
    lines += [f'        pin ("{cell.output}") {{',
              '            direction : "output";',
              f'            function : "{liberty_function(cell.function)}";']
    if cell.three_state:
        caps = tables["pins"][cell.output]
        lines += [f'            three_state : "{cell.three_state}";',
                  f'            capacitance : {caps["capacitance"]:.6g};',
                  f'            rise_capacitance : {caps["rise_capacitance"]:.6g};',
                  f'            fall_capacitance : {caps["fall_capacitance"]:.6g};']
    lines += [f"            max_capacitance : {loads[-1]:.10g};",
              f"            max_transition : {slews[-1]:.10g};",
              f'            related_ground_pin : "{ground}";',
              f'            related_power_pin : "{supply}";']
    for arc in tables["arcs"]:
        timing_type = arc.get("timing_type", "combinational")
        kept = kept_tables(timing_type, left_out)
        gone = [table for table in TABLES if table not in kept]
        if not kept:
            lines.append(f"            /* the {timing_type} arc from {arc['related_pin']} is left "
                         "out: its model misses its check (signoff/pending) */")
            continue
        lines += ["            timing () {",
                  f'                related_pin : "{arc["related_pin"]}";',
                  f'                timing_sense : "{arc["timing_sense"]}";',
                  f'                timing_type : "{timing_type}";']
        condition = split_condition(arc, tables["arcs"])
        if condition:
            lines.append(f'                sdf_cond : "{condition}";')
        # of a disable arc, cell_rise leaves 0 for Z and cell_fall leaves 1
        if gone:
            lines.append(f"                /* {' and '.join(gone)} left out: the model misses "
                         "its check (signoff/pending) */")
        for table in kept:
            lines += table_lines(table, template, slews, loads, arc[table], 16)
        lines.append("            }")
    lines += ["        }", "    }"]
    return lines


def split_condition(arc, arcs):
    """The SDF condition of one half of a pin written as two arcs of opposite sense (a mux
    select), from the side state that sensitises that half. OpenSTA's write_sdf writes both
    halves as IOPATH lines of the same pins, and read_sdf gives the last one to both unless
    each carries its COND."""
    halves = [other for other in arcs
              if other["related_pin"] == arc["related_pin"]
              and other.get("timing_type", "combinational") == "combinational"]
    if arc.get("timing_type", "combinational") != "combinational" or len(halves) < 2:
        return None
    sides = {tuple(sorted(by_edge["side"].items())) for state in arc["states"].values()
             for by_edge in state.values()}
    if len(sides) != 1:
        raise LibertyError(f"the {arc['timing_sense']} half of {arc['related_pin']} is "
                           f"sensitised by {len(sides)} side states; one SDF condition cannot "
                           "name them")
    return " && ".join(f"{pin}==1'b{level}" for pin, level in sides.pop())


def template_lines(name, slews, loads, pad):
    return [f'{pad}lu_table_template ("{name}") {{',
            f'{pad}    variable_1 : "input_net_transition";',
            f'{pad}    variable_2 : "total_output_net_capacitance";',
            f'{pad}    index_1 ("{number_list(slews)}");',
            f'{pad}    index_2 ("{number_list(loads)}");',
            f"{pad}}}"]


def unit(value):
    return str(value).strip('"')


def voltage_order(power):
    """The power pins in the order of the voltage maps: the supply rail and its well, then
    the ground rail and its well."""
    supplies = [pair for pair in power if pair[1]]
    return supplies[::-1] + [pair for pair in power if not pair[1]]


def pg_lines(power):
    """The pg_pin groups of a cell. sky130's four pins pair each rail with its well; a kit of
    two pins (sg13g2: VDD and VSS) has no separate wells."""
    names = {pin for pin, _ in power}
    if names == {"VGND", "VNB", "VPB", "VPWR"}:
        pad = "        pg_pin "
        return [pad + '("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; '
                'voltage_name : "VGND"; }',
                pad + '("VNB") { pg_type : "pwell"; physical_connection : "device_layer"; '
                'voltage_name : "VNB"; }',
                pad + '("VPB") { pg_type : "nwell"; physical_connection : "device_layer"; '
                'voltage_name : "VPB"; }',
                pad + '("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; '
                'voltage_name : "VPWR"; }']
    if len(power) != 2 or {level for _, level in power} != {0, 1}:
        raise LibertyError(f"power pins {sorted(names)} are neither sky130's four nor one "
                           "supply and one ground")
    return [f'        pg_pin ("{pin}") {{ pg_type : '
            f'"{"primary_power" if level else "primary_ground"}"; voltage_name : "{pin}"; }}'
            for pin, level in sorted(power)]


def rails(power):
    """The primary ground and power pin, which every signal pin names."""
    grounds = [pin for pin, level in power if not level]
    supplies = [pin for pin, level in power if level]
    return grounds[0], supplies[-1]


def library_lines(library_name, corner, header, templates, comments, power=None):
    """Header lines of a library; templates maps each template name to its (slews, loads)."""
    power = power or power_pins()
    pad = "    "
    last_slew = max(slews[-1] for slews, _ in templates.values())
    lines = [f"/* {comment} */" for comment in comments]
    lines += [f'library ("{library_name}") {{',
              f'{pad}technology ("cmos");',
              f'{pad}delay_model : "table_lookup";',
              f'{pad}time_unit : "{unit(header["time_unit"])}";',
              f'{pad}voltage_unit : "{unit(header["voltage_unit"])}";',
              f'{pad}current_unit : "{unit(header["current_unit"])}";',
              f'{pad}leakage_power_unit : "{unit(header["leakage_power_unit"])}";',
              f'{pad}pulling_resistance_unit : "{unit(header["pulling_resistance_unit"])}";',
              f'{pad}capacitive_load_unit (1, "pf");']
    for key in ["input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library"]:
        lines.append(f"{pad}{key} : {header[key]:g};")
    lines += [f"{pad}nom_process : 1;",
              f"{pad}nom_temperature : {corner.temp:g};",
              f"{pad}nom_voltage : {corner.vdd:g};",
              *(f'{pad}voltage_map ("{pin}", {corner.vdd if level else 0:g});'
                for pin, level in voltage_order(power)),
              f'{pad}default_operating_conditions : "{corner.name}";',
              f'{pad}operating_conditions ("{corner.name}") {{',
              f"{pad}    process : 1;",
              f"{pad}    temperature : {corner.temp:g};",
              f"{pad}    voltage : {corner.vdd:g};",
              f'{pad}    tree_type : "balanced_tree";',
              f"{pad}}}",
              f"{pad}default_max_transition : {last_slew:.10g};"]

    # ABC's Liberty reader asserts when a table's index_2 differs in length from its
    # template, so every table size has a template of its own.
    for name, (slews, loads) in templates.items():
        lines += template_lines(name, slews, loads, pad)
    return lines


KITS = {"sky130": ("the sky130 combined models", "sky130_fd_sc_hd"),
        "ihp": ("the sg13g2 PSP models", "sg13g2_stdcell")}


def kit_library():
    """The kit's standard-cell library, whose cells are our counterparts."""
    return KITS[current_devices().family][1]


def write_library(path, library_name, corner, header, cells, tables_dir, lef, rename=None,
                  comments=(), left_out=None):
    """One corner's Liberty file from the characterised tables; rename maps cell to kit name,
    and left_out each cell's (timing type, delay table) pairs that are not written."""
    models, library = KITS[current_devices().family]
    rename = rename or {}
    left_out = left_out or {}
    all_tables = {}
    for cell in cells:
        all_tables[cell.name] = read_tables(Path(tables_dir) / corner.name / f"{cell.name}.json")
    areas = lef_sizes(lef, [cell.counterpart for cell in cells],
                      owners={cell.counterpart: cell.name for cell in cells})
    first = all_tables[cells[0].name]
    for cell in cells:
        if all_tables[cell.name]["slews_ns"] != first["slews_ns"]:
            raise LibertyError(f"{cell.name} at {corner.name} has another slew axis")
    comment_lines = [f"Written by serviceage liberty from {Path(tables_dir) / corner.name}, "
                     f"characterised with ngspice on {models}."]
    comment_lines += list(comments)
    comment_lines.append(f"Each cell's area is the SIZE of its {library} counterpart in the kit's "
                         "LEF.")
    templates = {}
    for cell in cells:
        slews, loads = all_tables[cell.name]["slews_ns"], all_tables[cell.name]["loads_pf"]
        templates.setdefault(template_name(slews, loads), (slews, loads))
    lines = library_lines(library_name, corner, header, templates, comment_lines)
    for cell in cells:
        note = f"area of {cell.counterpart}"
        if cell.name in rename:
            note = f"tables of {cell.name}"
        lines += [""] + cell_lines(cell, all_tables[cell.name], areas[cell.counterpart],
                                    name=rename.get(cell.name), note=note,
                                    left_out=left_out.get(cell.name, ()))
    lines.append("}")
    return write_atomic(path, "\n".join(lines) + "\n")


def write_counterpart_netlist(path, cell, corner_netlist):
    """A kit-named subcircuit that calls our cell, with our cell's text alongside."""
    ports = cell.ports()
    body = Path(corner_netlist).read_text()
    text = (f"* {cell.counterpart} built from {cell.name}, written by serviceage liberty\n"
            f"{body.rstrip()}\n"
            f".subckt {cell.counterpart} {' '.join(ports)}\n"
            f"X0 {' '.join(ports)} {cell.name}\n"
            ".ends\n")
    return write_atomic(path, text)

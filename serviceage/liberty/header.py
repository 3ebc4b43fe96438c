import functools
import os
from dataclasses import dataclass

from liberty.parser import parse_liberty

from serviceage.config import expand, shown_kit_file
from serviceage.errors import ServiceageError

THRESHOLD_KEYS = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
]
UNIT_KEYS = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
             "pulling_resistance_unit", "capacitive_load_unit"]


class HeaderError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Header:
    values: dict

    def __getitem__(self, key):
        return self.values[key]

    @property
    def delay_in(self):
        return self.values["input_threshold_pct_rise"] / 100.0

    @property
    def delay_out(self):
        return self.values["output_threshold_pct_rise"] / 100.0

    @property
    def slew_low(self):
        return self.values["slew_lower_threshold_pct_rise"] / 100.0

    @property
    def slew_high(self):
        return self.values["slew_upper_threshold_pct_rise"] / 100.0

    @property
    def derate(self):
        return self.values["slew_derate_from_library"]


def header_text(library_text):
    """The library group up to its first cell, closed, so the 13 MB kit file is not parsed whole."""
    start = library_text.find("cell (")
    if start < 0:
        raise HeaderError("no cell group found; is this a Liberty file?")
    return library_text[:start] + "\n}\n"


def read_header(path, source=None):
    source = source or f"kit_header of {shown_kit_file('cells.toml')}"
    expanded = expand(path, source)
    if not os.path.isfile(expanded):
        raise HeaderError(f"Liberty header {expanded} ({source}) does not exist")
    return read_expanded_header(expanded)


@functools.lru_cache(maxsize=4)
def read_expanded_header(path):
    if not os.path.isfile(path):
        raise HeaderError(f"Liberty header {path} does not exist")
    with open(path) as handle:
        text = handle.read()
    try:
        library = parse_liberty(header_text(text))
    except Exception as error:
        # liberty-parser's messages run over several lines; the first names the place
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise HeaderError(f"{path}: cannot parse the library header: {first}") from None

    names = {attribute.name for attribute in library.attributes}
    values = {}
    for key in THRESHOLD_KEYS:
        if key not in names:
            raise HeaderError(f"{path}: the header has no {key}")
        try:
            values[key] = float(library[key])
        except (TypeError, ValueError) as error:
            raise HeaderError(f"{path}: {key} is not a number ({library[key]!r})") from error
    for key in UNIT_KEYS:
        if key not in names:
            raise HeaderError(f"{path}: the header has no {key}")
        values[key] = library[key]

    # The characteriser measures both edges at one threshold and one pair of slew points.
    for kind in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                 "slew_upper_threshold_pct"):
        if values[f"{kind}_rise"] != values[f"{kind}_fall"]:
            raise HeaderError(f"{path}: {kind}_rise and _fall differ, which is not supported")
    if str(values["time_unit"]).strip('"') != "1ns":
        raise HeaderError(f"{path}: time_unit is {values['time_unit']}, expected 1ns")
    load_unit = [str(part).strip('"').lower() for part in values["capacitive_load_unit"]]
    if float(load_unit[0]) != 1.0 or load_unit[1] != "pf":
        raise HeaderError(f"{path}: capacitive_load_unit is {load_unit}, expected 1 pf")
    return Header(values)

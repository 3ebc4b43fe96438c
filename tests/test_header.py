from pathlib import Path

import pytest

from serviceage.config import load_cells
from serviceage.liberty.header import HeaderError, read_header

CASES = Path(__file__).parent / "cases" / "header"


def test_kit_header_thresholds():
    data, _, _ = load_cells()
    header = read_header(data["kit_header"])
    assert header.delay_in == 0.5
    assert header.delay_out == 0.5
    assert (header.slew_low, header.slew_high) == (0.2, 0.8)
    assert header.derate == 1.0


def test_case_header_reads():
    header = read_header(CASES / "good.lib")
    assert header["slew_upper_threshold_pct_fall"] == 80.0


@pytest.mark.parametrize("name, words", [
    ("missing_derate.lib", "slew_derate_from_library"),
    ("unequal_edges.lib", "differ"),
    ("picoseconds.lib", "time_unit"),
    ("garbled.lib", "input_threshold_pct_rise"),
    ("absent.lib", "does not exist"),
])
def test_bad_headers_fail(name, words):
    with pytest.raises(HeaderError, match=words):
        read_header(CASES / name)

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


def test_missing_kit_header_names_the_config_key(monkeypatch):
    with pytest.raises(HeaderError, match=r"absent.lib \(kit_header of config/sky130/cells.toml\) "
                                          r"does not exist"):
        read_header(CASES / "absent.lib")

    import serviceage.cli as cli
    data, cells, axes = load_cells()
    monkeypatch.setattr(cli, "load_cells",
                        lambda: ({**data, "kit_header": str(CASES / "absent.lib")}, cells, axes))
    with pytest.raises(SystemExit) as stop:
        cli.main(["characterise", "--cell", "sa_inv_1"])
    message = str(stop.value.code)
    assert "\n" not in message
    assert message == (f"serviceage characterise: Liberty header {CASES / 'absent.lib'} "
                       "(kit_header of config/sky130/cells.toml) does not exist")

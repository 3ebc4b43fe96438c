"""Direct ngspice runs of the build's cells at points between the written grid's, against the
bilinear value of the written Liberty, at the arcs check's bound of 5 percent or 2 ps. Each
case is a point where a table once missed; they read the build that `make libs` or CI's
sample build writes."""
import pytest

from serviceage.config import ROOT, load_cells, load_corners
from serviceage.liberty.header import read_header
from serviceage.liberty.reader import bilinear, written_tables
from serviceage.studies.grid import BOUND_PCT, BOUND_PS, simulated_tables

BUILD = ROOT / "build"


def judged(cell_name, corner_name, table, slew_ns, load_pf, tmp_path):
    data, cells, _ = load_cells()
    corner = load_corners()[corner_name]
    library = BUILD / "lib" / f"serviceage__{corner_name}.lib"
    assert library.is_file(), f"{library} is missing; `make libs` writes it"
    looked_up = bilinear(*written_tables(library, cell_name, "combinational")[table],
                         slew_ns, load_pf)
    found = simulated_tables(cells[cell_name], corner, [slew_ns], [load_pf],
                             read_header(data["kit_header"]), BUILD, build_dir=tmp_path)
    (arc,) = found["arcs"]
    simulated = arc[table][0][0]
    error_ps = (looked_up - simulated) * 1000
    allowed_ps = max(BOUND_PS, BOUND_PCT / 100 * simulated * 1000)
    return looked_up, simulated, error_ps, allowed_ps


@pytest.mark.slow
def test_sa_inv_4_last_load_interval(tmp_path, record_property):
    # the load interval from 0.17456 to 0.5630591 pF missed here, near a third of its way,
    # before 0.31351 pF was added
    looked_up, simulated, error_ps, allowed_ps = judged(
        "sa_inv_4", "tt_025C_1v20", "rise_transition", 10.0, 0.31, tmp_path)
    record_property("sa_inv_4 rise_transition at tt_025C_1v20, 10 ns, 0.31 pF",
                    f"table {looked_up * 1000:.1f} ps, ngspice {simulated * 1000:.1f} ps, "
                    f"{error_ps:+.2f} ps of {allowed_ps:.2f} ps allowed")
    assert abs(error_ps) <= allowed_ps

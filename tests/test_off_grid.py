"""Direct ngspice runs of the build's cells at points between the written grid's, against the
bilinear value of the written Liberty, at the arcs check's bound of 5 percent or 2 ps. Each
case is a point where a table once missed; they read the build that `make libs` or CI's
sample build writes."""
import pytest

from serviceage import config
from serviceage.config import ROOT, library_name, load_cells, load_corners
from serviceage.liberty.header import read_header
from serviceage.liberty.reader import bilinear, written_tables
from serviceage.studies.grid import BOUND_PCT, BOUND_PS, simulated_tables

BUILD = ROOT / "build"


def judged(cell_name, corner_name, table, slew_ns, load_pf, tmp_path,
           timing_type="combinational", kit="sky130"):
    config.use_kit(kit)
    try:
        return judged_in_kit(cell_name, corner_name, table, slew_ns, load_pf, tmp_path,
                             timing_type)
    finally:
        config.use_kit("sky130")


def judged_in_kit(cell_name, corner_name, table, slew_ns, load_pf, tmp_path, timing_type):
    data, cells, _ = load_cells()
    corner = load_corners()[corner_name]
    build = BUILD if config.KIT == "sky130" else BUILD / config.KIT
    library = build / "lib" / f"{library_name(corner_name, data)}.lib"
    assert library.is_file(), f"{library} is missing; `make libs` writes it"
    written = written_tables(library, cell_name, timing_type)
    looked_up = bilinear(*written[table], slew_ns, load_pf)
    # the written delay and transition at the point set the run's window and step
    guess = tuple(max(bilinear(*written[name], slew_ns, load_pf) for name in names) * 1e-9
                  for names in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")))
    found = simulated_tables(cells[cell_name], corner, [slew_ns], [load_pf],
                             read_header(data["kit_header"]), build, build_dir=tmp_path,
                             guess=guess)
    (arc,) = [arc for arc in found["arcs"]
              if arc.get("timing_type", "combinational") == timing_type]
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



@pytest.mark.slow
@pytest.mark.parametrize("kit, corner, table, slew_ns, load_pf", [
    # a third of the way along each of sky130's two new load intervals, between the last slews
    ("sky130", "tt_025C_1v20", "rise_transition", 9.3333, 0.22088),
    ("sky130", "tt_025C_1v20", "rise_transition", 9.3333, 0.39669),
    # sg13g2's misses before its two loads were added, a third of the way along the intervals
    # from 0.11292 to 0.36812 pF and from 0.36812 to 1.2 pF
    ("sg13g2", "typ_1p20V_25C", "cell_rise", 4.1667, 0.19799),
    ("sg13g2", "typ_1p20V_25C", "cell_rise", 4.1667, 0.64541),
])
def test_sa_inv_4_new_load_intervals(kit, corner, table, slew_ns, load_pf, tmp_path,
                                     record_property):
    looked_up, simulated, error_ps, allowed_ps = judged("sa_inv_4", corner, table, slew_ns,
                                                        load_pf, tmp_path, kit=kit)
    record_property(f"sa_inv_4 {table} at {corner}, {slew_ns} ns, {load_pf} pF",
                    f"table {looked_up * 1000:.1f} ps, ngspice {simulated * 1000:.1f} ps, "
                    f"{error_ps:+.2f} ps of {allowed_ps:.2f} ps allowed")
    assert abs(error_ps) <= allowed_ps


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending fault:grid:sa_ebufn_1): "
                   "the disable from 1's fall_transition dips by 2.5 ps over about 0.01 ns of "
                   "slew, where the TE_B ramp ends within the held current's last tenth")
def test_sa_ebufn_1_disable_from_1_between_slews(tmp_path, record_property):
    # a third of the way along the 1.8 V slew interval from 0.10456 to 0.22865 ns, where the
    # grid study missed; the disable does not depend on the load
    looked_up, simulated, error_ps, allowed_ps = judged(
        "sa_ebufn_1", "tt_025C_1v80", "fall_transition", 0.14592333, 0.0005866533, tmp_path,
        "three_state_disable")
    record_property("sa_ebufn_1 disable fall_transition at tt_025C_1v80, 0.1459 ns",
                    f"table {looked_up * 1000:.2f} ps, ngspice {simulated * 1000:.2f} ps, "
                    f"{error_ps:+.2f} ps of {allowed_ps:.2f} ps allowed")
    assert abs(error_ps) <= allowed_ps

import os
import re
import subprocess
from pathlib import Path

import pytest

from serviceage.cli import derate_left_out
from serviceage.config import ROOT, load_corners
from serviceage.derate import read_derate_csv

LIBRARY = ROOT / "build/lib/serviceage__tt_025C_1v20.lib"
CORNER = "tt_025C_1v20_5y_w98_in0"
DERATE = ROOT / f"build/derate/{CORNER}.tcl"
STAGE = re.compile(r"^\s+([-0-9.]+)\s+([-0-9.]+)\s+([\^v])\s+(\S+)/(\S+)\s+\((\S+)\)\s*$")
TABLE = ROOT / f"build/derate/{CORNER}.csv"


def timed(edge, derate):
    for path in (LIBRARY, DERATE):
        assert path.is_file(), f"{path} is missing; `make libs` writes it"
    env = dict(os.environ, LIBERTY=str(LIBRARY), VERILOG=str(ROOT / "sta/derate_path.v"),
               DERATE=str(derate) if derate else "", EDGE=edge)
    completed = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "sta/derate_path.tcl")],
                               capture_output=True, text=True, env=env, timeout=120)
    output = completed.stdout + completed.stderr
    assert completed.returncode == 0, output
    complaints = [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)]
    assert not complaints, complaints
    stages = []
    for line in output.splitlines():
        match = STAGE.match(line)
        if match:
            stages.append((match.group(4), match.group(6), float(match.group(1))))
    assert len(stages) == 4, output
    return stages


def greatest_of(cell, choices):
    """The greatest ratio of the derate CSV over the cell's (timing type, table) choices, or 1
    where signoff/pending lists one of those arcs as missing a derate check, because the
    derate file then leaves that edge out."""
    rows = [row for row in read_derate_csv(TABLE) if row["cell"] == cell and row["used"]
            and (row["timing_type"], row["table"]) in choices]
    missed = derate_left_out(load_corners()[CORNER])
    if any((cell, row["related_pin"], row["timing_sense"], row["table"]) in missed
           for row in rows):
        return 1.0
    return max(row["derate"] for row in rows)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_each_stage_takes_the_derate_of_its_input_edge(edge, record_property):
    # The factor of each stage is mapped here by hand from the CSV, not read from the Tcl that
    # is under test. OpenSTA keeps one derate per cell and input edge (review row R10), the
    # greatest of the arcs that edge starts: an inverter's falling output follows its rising
    # input; under a rising input sa_ebufn_1 has its positive_unate A arc and both disable
    # tables, and under a falling one its A arc and both enable tables.
    fresh, aged = timed(edge, None), timed(edge, DERATE)
    other = "fall" if edge == "rise" else "rise"
    inverter = {"rise": ("combinational", "cell_fall"), "fall": ("combinational", "cell_rise")}
    ebufn = {"rise": {("combinational", "cell_rise"), ("three_state_disable", "cell_rise"),
                      ("three_state_disable", "cell_fall")},
             "fall": {("combinational", "cell_fall"), ("three_state_enable", "cell_rise"),
                      ("three_state_enable", "cell_fall")}}
    expected = [greatest_of("sa_inv_1", {inverter[edge]}),
                greatest_of("sa_inv_1", {inverter[other]}),
                greatest_of("sa_ebufn_1", ebufn[edge]),
                greatest_of("sa_ebufn_1", ebufn["fall"])]
    for (instance, cell, before), (_, _, after), factor in zip(fresh, aged, expected):
        assert after == pytest.approx(before * factor, rel=2e-5, abs=2e-6), (instance, cell)
        record_property(f"{instance} {cell} with `in` {edge}:",
                        f"{before * 1000:.3f} ps x {factor:.6f} = {after * 1000:.3f} ps")

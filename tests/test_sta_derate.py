import os
import re
import subprocess
from pathlib import Path

import pytest

from serviceage.config import ROOT

LIBRARY = ROOT / "build/lib/serviceage__tt_025C_1v20.lib"
DERATE = ROOT / "build/derate/tt_025C_1v20_5y_w98_in0.tcl"
STAGE = re.compile(r"^\s+([-0-9.]+)\s+([-0-9.]+)\s+([\^v])\s+(\S+)/(\S+)\s+\((\S+)\)\s*$")
DERATE_LINE = re.compile(r"^set_timing_derate -late -cell_delay -(rise|fall) ([0-9.]+) "
                         r"\[get_lib_cells \S+/(\S+)\]$")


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


def derates():
    found = {}
    for line in DERATE.read_text().splitlines():
        match = DERATE_LINE.match(line)
        if match:
            found[(match.group(3), match.group(1))] = float(match.group(2))
    return found


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_each_stage_takes_the_derate_of_its_input_edge(edge, record_property):
    # OpenSTA picks a derate by the input edge (review row R10): u1 sees `in`'s edge, u2 the
    # other one, u3's A arc the edge of u2's input again, and the enable arc TE_B falling.
    fresh, aged, factors = timed(edge, None), timed(edge, DERATE), derates()
    other = "fall" if edge == "rise" else "rise"
    inputs = {"u1": edge, "u2": other, "u3": edge}
    for index, ((instance, cell, before), (_, _, after)) in enumerate(zip(fresh, aged)):
        input_edge = "fall" if index == 3 else inputs[instance]
        factor = factors[(cell, input_edge)]
        assert after == pytest.approx(before * factor, rel=2e-5, abs=2e-6), (instance, cell)
        record_property(f"{instance} {cell}, input {input_edge}:",
                        f"{before * 1000:.3f} ps x {factor:.6f} = {after * 1000:.3f} ps")

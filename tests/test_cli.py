import pytest

import serviceage.cli as cli
from serviceage.config import ConfigError


def recording_stages(monkeypatch, failing=None):
    ran = []

    def stage(name):
        def handler(args):
            ran.append(name)
            if name == failing:
                raise ConfigError("config/cells.toml:3:1: a planted error")
        return handler

    stages = [(name, stage(name), values) for name, _, values in cli.LIBS_STAGES]
    monkeypatch.setattr(cli, "LIBS_STAGES", stages)
    return ran


def test_libs_runs_every_stage_in_order_and_times_each(monkeypatch, capsys):
    ran = recording_stages(monkeypatch)
    cli.main(["libs"])
    assert cli.AGED_SAMPLE is None
    names = [name for name, _, _ in cli.LIBS_STAGES]
    assert ran == names == ["sweep", "vt", "shift-proof", "stress", "netlist", "characterise",
                            "liberty", "derate", "derate-sense", "derate-magnitude", "slew-axis",
                            "input-cap", "three-state"]
    printed = [line.split(":")[0] for line in capsys.readouterr().out.splitlines()]
    assert printed == [f"stage {name}" for name in names]


def test_libs_stops_at_a_failing_stage_and_names_it(monkeypatch):
    ran = recording_stages(monkeypatch, failing="characterise")
    with pytest.raises(SystemExit) as stop:
        cli.main(["libs"])
    assert ran[-1] == "characterise" and "liberty" not in ran
    assert str(stop.value.code) == ("serviceage libs: stage characterise: "
                                    "config/cells.toml:3:1: a planted error")


def test_aged_sample_is_read_from_the_cells_file_and_cleared(monkeypatch):
    seen = []
    stages = [("characterise", lambda args: seen.append(cli.AGED_SAMPLE), {})]
    monkeypatch.setattr(cli, "LIBS_STAGES", stages)
    cli.main(["libs", "--aged-sample"])
    assert seen == [["sa_inv_1", "sa_inv_4", "sa_nand2_1", "sa_nor3_1", "sa_ebufn_1"]]
    assert cli.AGED_SAMPLE is None

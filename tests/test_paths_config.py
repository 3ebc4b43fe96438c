import pytest

from serviceage.config import ROOT, ConfigError, expand
from serviceage.studies.paths.config import load_paths

PATHS = ROOT / "config" / "sky130" / "paths.toml"


def paths_file(tmp_path, tech_lef):
    text = PATHS.read_text()
    line = next(line for line in text.splitlines() if line.startswith("tech_lef = "))
    path = tmp_path / "paths.toml"
    path.write_text(text.replace(line, f'tech_lef = "{tech_lef}"'))
    return path


def test_the_kit_s_tech_lef_is_found():
    assert {path.tech_lef for path in load_paths().values()} == {
        "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"}


def test_a_missing_tech_lef_names_the_key_and_the_file(tmp_path):
    absent = tmp_path / "absent.tlef"
    path = paths_file(tmp_path, absent)
    with pytest.raises(ConfigError) as error:
        load_paths(path)
    assert str(error.value) == f"{path}: tech_lef {absent} does not exist"


def test_a_tech_lef_folder_is_refused(tmp_path):
    path = paths_file(tmp_path, tmp_path)
    with pytest.raises(ConfigError, match=f"tech_lef {tmp_path} is not a file"):
        load_paths(path)


def test_a_tech_lef_under_an_unset_variable_names_the_key(tmp_path, monkeypatch):
    monkeypatch.delenv("NOKIT_ROOT", raising=False)
    path = paths_file(tmp_path, "$NOKIT_ROOT/nom.tlef")
    with pytest.raises(ConfigError, match=rf"NOKIT_ROOT is not set, so \$NOKIT_ROOT/nom.tlef "
                                          rf"\(tech_lef of {path}\) cannot be found"):
        load_paths(path)


def test_a_tech_lef_that_exists_is_taken(tmp_path):
    lef = tmp_path / "nom.tlef"
    lef.write_text(open(expand(load_paths()["chain"].tech_lef)).read())
    assert load_paths(paths_file(tmp_path, lef))["chain"].tech_lef == str(lef)

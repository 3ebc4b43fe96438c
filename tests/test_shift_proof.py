import pytest

from serviceage.bti.model import load_workloads
from serviceage.bti.proof import (COLUMNS, ProofError, check_proof, proof_deck, proof_rows,
                                  requested_shifts, worst, write_proof)
from serviceage.bti.wrappers import wrapper_text, write_wrappers
from serviceage.config import load_devices
from serviceage.spice.runner import run_decks


def row(error_mv, requested_mv=35.3, device="sky130_fd_pr__nfet_01v8", method="max_gm"):
    return {"device": device, "W_um": 1.0, "L_um": 0.15, "temperature_C": 25.0,
            "workload": "w98", "class": "aggressive", "requested_mV": requested_mv,
            "method": method, "vds_V": 0.05, "fresh_vt_V": 0.7, "shifted_vt_V": 0.7353,
            "measured_mV": requested_mv + error_mv, "error_mV": error_mv}


def judged(tmp_path, rows, expected=None):
    path = write_proof(tmp_path / "proof.csv", rows)
    return check_proof(path, expected)[1]


# WRAPPERS

def test_wrapper_signs():
    text = wrapper_text(load_devices())
    nfet = text[text.index(".subckt sa_bti_nfet_01v8 "):]
    pfet = text[text.index(".subckt sa_bti_pfet_01v8_hvt "):]
    assert nfet.splitlines()[1] == "Vbti g gi dc {dvt}"
    assert pfet.splitlines()[1] == "Vbti g gi dc {-dvt}"
    assert "sky130_fd_pr__pfet_01v8_hvt w={w} l={l}" in pfet.splitlines()[2]
    assert text.count(".subckt") == 5


# CHECK

@pytest.mark.parametrize("error_mv, fails", [(1.001, True), (0.999, False), (-1.001, True)])
def test_bound_of_one_millivolt(tmp_path, error_mv, fails):
    assert bool(judged(tmp_path, [row(error_mv)])) == fails


def test_wrong_sign_fails(tmp_path):
    # a 0.4 mV request measured as -0.4 mV is within 1 mV but of the wrong sign
    failures = judged(tmp_path, [row(-0.8, requested_mv=0.4)])
    assert failures and "wrong sign" in failures[0]


def test_flipped_shift_fails(tmp_path):
    assert judged(tmp_path, [row(-70.6)])


def test_missing_row_fails(tmp_path):
    expected = [("sky130_fd_pr__nfet_01v8", 25.0, 35.3, "max_gm"),
                ("sky130_fd_pr__nfet_01v8", 25.0, 35.3, "constant_current")]
    failures = judged(tmp_path, [row(0.0)], expected)
    assert failures == ["no row for ('sky130_fd_pr__nfet_01v8', 25.0, 35.3, 'constant_current')"]


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ProofError, match="does not exist"):
        check_proof(tmp_path / "absent.csv")
    path = tmp_path / "garbled.csv"
    path.write_text(",".join(COLUMNS) + "\n" + ",".join(["x"] * len(COLUMNS)) + "\n")
    with pytest.raises(ProofError, match="line 2"):
        check_proof(path)
    path.write_text("device,error_mV\nnfet,0.1\n")
    with pytest.raises(ProofError, match="columns"):
        check_proof(path)
    path.write_text(",".join(COLUMNS) + "\n")
    with pytest.raises(ProofError, match="no row"):
        check_proof(path)


def test_bound_cannot_be_loosened(tmp_path):
    path = write_proof(tmp_path / "proof.csv", [row(0.0)])
    with pytest.raises(ProofError, match="looser"):
        check_proof(path, bound_mv=2.0)


def test_worst_in_both_orders():
    small, large = row(0.01), row(-0.5)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


# ONE DECK

@pytest.mark.slow
def test_one_proof_deck(tmp_path):
    devices = load_devices()
    shifts = requested_shifts(load_workloads())
    wrappers = write_wrappers(devices, tmp_path / "wrappers.spice")
    deck = proof_deck(devices, "sky130_fd_pr__pfet_01v8_hvt", 110.0, shifts, wrappers)
    values = run_decks([deck], build_dir=tmp_path / "build", jobs=1)[0]
    rows = proof_rows(devices, "sky130_fd_pr__pfet_01v8_hvt", 110.0, shifts, deck, values)
    assert len(rows) == 3 * len(shifts)
    assert max(abs(item["error_mV"]) for item in rows) < 0.1
    aggressive = [item for item in rows if item["requested_mV"] == pytest.approx(35.3)]
    # the pfet's constant-current Vt magnitude rises by the requested shift
    assert all(item["shifted_vt_V"] > item["fresh_vt_V"] for item in aggressive)

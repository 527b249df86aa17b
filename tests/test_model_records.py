# ============================================================================
# test_model_records.py       long model records from stored parameters
# ============================================================================
import dataclasses
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import flash4_model as model  # noqa: E402
import model_records as records  # noqa: E402


def stored(tmp_path, **values):
    parameters = model.Parameters(signal_gain=0.8, reference_gain=0.8, **values)
    (tmp_path / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters)))
    return tmp_path


def test_stored_offsets_come_back_by_cell(tmp_path):
    loaded = records.load(stored(tmp_path, offsets={12: 0.004}))
    assert loaded.transitions()[12] == pytest.approx(0.2 + 0.005)


def test_ideal_linearity_and_spectrum(tmp_path):
    loaded = records.load(stored(tmp_path))
    dnl, inl = records.linearity(loaded)
    assert abs(dnl).max() < 0.01 and abs(inl).max() < 0.01
    enob, sfdr = records.spectrum(loaded)
    assert 3.85 < enob < 4.05
    assert sfdr > 25


def test_moved_transition_shows_in_the_linearity(tmp_path):
    dnl, inl = records.linearity(records.load(stored(tmp_path, offsets={4: 0.8 * 0.01})))
    # transition 4 moves up by 0.2 LSB
    assert dnl[2] == pytest.approx(0.2, abs=0.01)
    assert dnl[3] == pytest.approx(-0.2, abs=0.01)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(ValueError):
        records.load(tmp_path)

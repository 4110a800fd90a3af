import numpy as np
import pytest

from twiga import size_det


def test_follower_law_meets_square_law_for_small_tones():
    nut = 1.35 * size_det.thermal_voltage(27.0)
    amplitude = 1e-3
    exact = size_det.follower_shift(amplitude, 1.35, 27.0)
    assert exact == pytest.approx(amplitude ** 2 / (4 * nut), rel=1e-3)


def test_follower_law_falls_below_square_law_for_large_tones():
    exact = size_det.follower_shift(0.09, 1.35, -20.0)
    square = size_det.follower_shift_square(0.09, 1.35, -20.0)
    assert 0.4 * square < exact < 0.8 * square


def test_steps_scale_with_the_follower_share():
    design = dict(size_det.DESIGN)
    full = size_det.steps(design)["ss_hot"]["step_min"]
    design["follower_share"] = 2 * size_det.DESIGN["follower_share"]
    assert size_det.steps(design)["ss_hot"]["step_min"] == pytest.approx(2 * full)


def test_stages_stay_linear_at_the_top_code():
    stage = size_det.gain_stage()
    assert stage["range1"] >= stage["top_input"]
    assert stage["range2"] >= stage["top_input"]
    assert stage["degeneration1"] > 0 and stage["degeneration2"] > 0


def test_too_much_gain_is_refused(monkeypatch):
    design = dict(size_det.DESIGN, step_target=3 * size_det.DESIGN["step_target"])
    monkeypatch.setattr(size_det, "DESIGN", design)
    with pytest.raises(ValueError):
        size_det.params()


def test_rows_carry_the_coupled_input():
    rows = {name: value for name, value, _ in size_det.params()}
    assert float(rows["det_cc"]) == pytest.approx(np.sqrt(600e-15 / size_det.CMIM_AREA), rel=1e-2)
    assert "det_lpr_l" not in rows and "det_lpc" not in rows


def test_replica_low_pass_stops_the_tone():
    assert size_det.replica_tone() < 0.1
    rows = {name: value for name, value, _ in size_det.params()}
    assert float(rows["det_cfr"]) == pytest.approx(np.sqrt(12e-15 / size_det.CMIM_AREA), rel=1e-2)

import numpy as np
import pytest

from gelvane import measure
from model import step
from model.plant import Plant, nominal_tables

BAND = 100


def plan_around(tables, scale, codes=(60, 61, 62)):
    """Open runs whose frequencies are the model's times scale."""
    plant = Plant(tables)
    return {"band": BAND, "codes": list(codes), "hz": [scale * plant.frequency_hz(BAND, c, 0) for c in codes]}


def test_anchor_scales_the_band_onto_the_open_runs():
    tables = nominal_tables()
    plan = plan_around(tables, 1.004)
    target = plan["hz"][1]
    moved, scale, slope_ratio = step.anchored(tables, plan, target)
    assert scale == pytest.approx(1.004)
    assert slope_ratio == pytest.approx(1.0)
    assert Plant(moved).frequency_hz(BAND, 61, 0) == pytest.approx(target)
    # other bands stay as fitted
    assert moved.band_hz[BAND + 1] == tables.band_hz[BAND + 1]


def test_anchor_refuses_a_single_open_run():
    tables = nominal_tables()
    with pytest.raises(ValueError):
        step.anchored(tables, plan_around(tables, 1.0, codes=(61,)), 600e6)


@pytest.mark.parametrize("start_ps", [42.0, -42.0])
def test_model_pulls_in_from_either_side(start_ps):
    tables = nominal_tables()
    # open runs that put code 61 on 600 MHz, the target at N = 12
    plan = plan_around(tables, 600e6 / Plant(tables).frequency_hz(BAND, 61, 0))
    word = 61 * 8
    tables, _, _ = step.anchored(tables, plan, 600e6)
    errors = step.step_response(tables, 12, BAND, word, 4, 6, start_ps * 1e-12, 40)
    assert errors[0] == pytest.approx(start_ps * 1e-12, abs=0.01e-12)
    # the window of 6 d2 cycles moves the phase by about the unit's step over half the N cycles a decision
    assert measure.pull_in_rate(errors) > 0.5e-12
    assert np.all(np.abs(errors[-10:]) < abs(start_ps) * 0.5e-12)

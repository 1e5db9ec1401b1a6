"""The model's valid output range: its edges against the overdrive run, and the sweeps kept inside it."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from fit import FitError, branch_ratio  # noqa: E402
from measure import VALID_PAST_OTHER_RAIL_V, check_valid_range  # noqa: E402

# Fitted at tt by `signoff sim signoff/stoic_bias.toml model --corner tt`, and the pin currents of
# `signoff sim benches/datasheet.toml overdrive --corner tt` in uA (into the pin), both at tt.
TT = dict(reference_current=1.99691183e-05,
          sink=(2.48001498, 1.00080968, -1.50303925e-05, 0.0940688676, 0.908950603),
          source=(2.48002296, 1.0003974, 1.81856435e-06, 0.104088538, 1.07514517))
HIGH = 5.0
OVERDRIVE = {"own_rail_sink_0v_ua": -3.3794e-16, "own_rail_source_0v_ua": 0.0010109,
             "own_rail_sink_0p1v_ua": -35.242, "own_rail_source_0p1v_ua": 30.501,
             "other_rail_sink_ua": 19.985, "other_rail_source_ua": -19.977}


def pin_current_ua(bank, u):
    """The model's current into the pin at u volts from the output's own rail, at the fitted corner."""
    mid, ratio, slope, knee, sharpness = TT[bank]
    current = 1e6 * TT["reference_current"] * float(branch_ratio(u, mid, ratio, slope, knee, sharpness))
    return current if bank == "sink" else -current


@pytest.mark.parametrize("bank", ["sink", "source"])
def test_model_at_the_own_rail_edge(bank):
    # both read no current with the pin on its own rail
    assert pin_current_ua(bank, 0.0) == pytest.approx(OVERDRIVE[f"own_rail_{bank}_0v_ua"], abs=0.01)


@pytest.mark.parametrize("bank", ["sink", "source"])
def test_model_at_the_other_rail_edge(bank):
    u = HIGH + VALID_PAST_OTHER_RAIL_V
    assert pin_current_ua(bank, u) == pytest.approx(OVERDRIVE[f"other_rail_{bank}_ua"], rel=5e-4)


@pytest.mark.parametrize("bank", ["sink", "source"])
def test_model_is_not_valid_past_its_own_rail(bank):
    # 0.1 V past the rail the transistors conduct backwards well beyond the output current,
    # while the model's reversal stops at the output current
    model = pin_current_ua(bank, -0.1)
    transistors = OVERDRIVE[f"own_rail_{bank}_0p1v_ua"]
    assert np.sign(model) == np.sign(transistors)
    assert abs(model) < 0.7 * abs(transistors)


def test_valid_range_passes_a_sweep_inside():
    high = np.full(5, 5.0)
    check_valid_range(np.array([0.0, 1.0, 2.5, 5.0, 5.3]), high)
    check_valid_range(np.array([-0.0005, 5.3004]), high[:2])


@pytest.mark.parametrize("u", [[-0.01, 1.0], [1.0, 5.31], [float("nan"), 1.0], []])
def test_valid_range_refuses_a_sweep_outside(u):
    with pytest.raises(FitError):
        check_valid_range(np.array(u), np.full(len(u), 5.0))

"""The model's fit, its error measure, and the Verilog-A source against the fit's own equations."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
from fit import (FitError, branch_ratio, compliance, fit_branch, fit_polynomial, fit_turn_on,  # noqa: E402
                 model_card, read_table, turn_on, worst_error)


# wrdata tables

def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def test_table_reads_scale_and_vectors(tmp_path):
    path = write(tmp_path / "t.txt", [[0.0, 1.0, 0.0, -2.0], [0.5, 3.0, 0.5, -4.0]])
    scale, (first, second) = read_table(path, 2)
    assert list(scale) == [0.0, 0.5]
    assert list(first) == [1.0, 3.0]
    assert list(second) == [-2.0, -4.0]


@pytest.mark.parametrize("text", [
    "",                                   # empty
    "0.0 1.0 0.0\n",                      # a column short
    "0.0 1.0 0.0 x\n",                    # not a number
    "0.0 nan 0.0 1.0\n",                  # not finite
    "0.0 1.0 0.1 1.0\n",                  # scales disagree
])
def test_table_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(FitError):
        read_table(path, 2)


def test_table_refuses_missing_file(tmp_path):
    with pytest.raises(FitError):
        read_table(tmp_path / "absent.txt", 1)


# fits on signals with a known answer

def test_polynomial_recovers_known_coefficients():
    delta = np.linspace(-0.2, 0.3, 21)
    value = 20e-6 * (1 + 0.011 * delta - 0.0034 * delta ** 2)
    slope, curve = fit_polynomial(delta, value, 20e-6, 2)
    assert slope == pytest.approx(0.011, rel=1e-6)
    assert curve == pytest.approx(-0.0034, rel=1e-6)


def test_polynomial_passes_through_the_nominal_value():
    # a constant 1% above the nominal cannot be absorbed, so the fit must not report zero terms
    delta = np.linspace(-0.2, 0.2, 11)
    (slope,) = fit_polynomial(delta, np.full(11, 1.01), 1.0, 1)
    assert slope == pytest.approx(0.0, abs=1e-12)
    (slope,) = fit_polynomial(delta, 1 + 0.02 * delta, 1.0, 1)
    assert slope == pytest.approx(0.02, rel=1e-9)


def test_polynomial_refuses_too_few_points():
    with pytest.raises(FitError):
        fit_polynomial([0.0, 0.1], [1.0, 1.1], 1.0, 2)
    with pytest.raises(FitError):
        fit_polynomial([0.0, 0.1, 0.2], [1.0, 1.1, 1.2], 0.0, 1)


def test_branch_fit_recovers_known_shape():
    u = np.arange(-0.1, 5.2, 0.02)
    truth = dict(ratio=1.0008, slope=-3e-5, knee=0.094, sharpness=0.91)
    ratio = branch_ratio(u, 2.5, *truth.values())
    found = fit_branch(u, ratio, 2.5, 0.5, 4.7)
    assert found["ratio"] == pytest.approx(truth["ratio"], rel=1e-6)
    assert found["slope"] == pytest.approx(truth["slope"], rel=1e-3)
    assert found["knee"] == pytest.approx(truth["knee"], rel=1e-3)
    assert found["sharpness"] == pytest.approx(truth["sharpness"], rel=1e-3)


def test_branch_fit_keeps_the_slope_sign():
    u = np.arange(0.0, 5.0, 0.02)
    for slope in (4e-4, -4e-4):
        found = fit_branch(u, branch_ratio(u, 2.5, 1.0, slope, 0.1, 1.0), 2.5, 0.5, 4.7)
        assert found["slope"] == pytest.approx(slope, rel=1e-4)


def test_branch_fit_refuses_a_short_sweep():
    u = np.linspace(0.6, 1.0, 20)
    with pytest.raises(FitError):
        fit_branch(u, np.ones_like(u), 0.8, 0.5, 1.0)


def test_turn_on_recovers_threshold_and_width():
    v = np.arange(0.6, 1.62, 0.02)
    threshold, width = fit_turn_on(v, turn_on(v, 1.09, 0.054))
    assert threshold == pytest.approx(1.09, abs=1e-4)
    assert width == pytest.approx(0.054, rel=1e-3)


def test_turn_on_refuses_a_sweep_without_the_step():
    v = np.arange(1.4, 1.62, 0.02)
    with pytest.raises(FitError):
        fit_turn_on(v, np.ones_like(v))


def test_compliance_shape():
    assert compliance(0.0, 0.1, 1.0) == pytest.approx(0.0, abs=1e-9)
    assert compliance(0.002, 0.1, 1.0) == pytest.approx(0.02, rel=1e-3)
    assert compliance(1.0, 0.1, 1.0) == pytest.approx(1.0, abs=1e-8)
    assert compliance(-0.05, 0.1, 1.0) == pytest.approx(-compliance(0.05, 0.1, 1.0))


# the figure of the row

def test_worst_error_known_answer():
    error, index = worst_error([20.0, 20.2, 19.9], [20.0, 20.0, 20.0])
    assert error == pytest.approx(1.0)
    assert index == 1


@pytest.mark.parametrize("model, transistor, expected, where", [
    ([21.0, 20.1], [20.0, 20.0], 5.0, 0),
    ([20.1, 21.0], [20.0, 20.0], 5.0, 1),
    ([-21.0, -20.1], [-20.0, -20.0], 5.0, 0),
    ([19.0, 20.0], [20.0, 19.0], 5.2631578947, 1),
])
def test_worst_error_picks_the_worst_in_either_order(model, transistor, expected, where):
    error, index = worst_error(model, transistor)
    assert error == pytest.approx(expected)
    assert index == where


def test_worst_error_is_relative_to_the_transistors():
    # a model 2 uA over a 10 uA output is 20%, not 16.7%
    error, _ = worst_error([12.0], [10.0])
    assert error == pytest.approx(20.0)


@pytest.mark.parametrize("model, transistor", [
    ([], []),
    ([1.0, 2.0], [1.0]),
    ([1.0], [0.0]),
    ([float("nan")], [1.0]),
])
def test_worst_error_refuses_bad_input(model, transistor):
    with pytest.raises(FitError):
        worst_error(model, transistor)


# the bench itself

def test_fit_refuses_a_folder_without_block_results(tmp_path):
    with pytest.raises(FitError):
        bench.fit_corner(tmp_path, 1.8, 5.0, 27.0)


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(FitError):
        bench.main()


# Verilog-A against the fit's equations

PARAMETERS = dict(
    core_nominal=1.8, high_nominal=5.0, temp_nominal=27.0,
    reference_current=20e-6, reference_core_slope=0.011, reference_core_curve=-0.003,
    reference_tc1=0.0025, reference_tc2=-1e-6, reference_tc3=-5e-9,
    core_on=1.09, core_on_width=0.054, high_on=1.22, high_on_width=0.058,
    sink_ratio=1.0008, sink_mid=2.48, sink_slope=2e-4, sink_knee=0.094, sink_sharpness=0.91,
    sink_high_slope=3.6e-4, sink_high_curve=1.4e-4, sink_core_slope=-2e-5, sink_tc1=-2e-6, sink_tc2=1e-8,
    source_ratio=0.9996, source_mid=2.48, source_slope=-3e-4, source_knee=0.104, source_sharpness=1.07,
    source_high_slope=1.8e-4, source_high_curve=1.2e-4, source_core_slope=-9e-6, source_tc1=3e-8,
    source_tc2=5e-9, core_quiescent=50e-6, high_quiescent=92e-6,
)


def expected_currents(core, high, temp, out):
    p = PARAMETERS
    d_core, d_high, d_temp = core - p["core_nominal"], high - p["high_nominal"], temp - p["temp_nominal"]
    iref = (p["reference_current"] * (1 + p["reference_core_slope"] * d_core + p["reference_core_curve"] * d_core ** 2)
            * (1 + p["reference_tc1"] * d_temp + p["reference_tc2"] * d_temp ** 2 + p["reference_tc3"] * d_temp ** 3)
            * turn_on(core, p["core_on"], p["core_on_width"]))
    on = turn_on(high, p["high_on"], p["high_on_width"])
    result = {}
    for bank, u in (("sink", out), ("source", high - out)):
        scale = (iref * (1 + p[f"{bank}_high_slope"] * d_high + p[f"{bank}_high_curve"] * d_high ** 2)
                 * (1 + p[f"{bank}_core_slope"] * d_core)
                 * (1 + p[f"{bank}_tc1"] * d_temp + p[f"{bank}_tc2"] * d_temp ** 2) * on)
        result[bank] = scale * branch_ratio(u, p[f"{bank}_mid"], p[f"{bank}_ratio"], p[f"{bank}_slope"],
                                            p[f"{bank}_knee"], p[f"{bank}_sharpness"])
    return result


def test_verilog_a_follows_the_fit_equations(tmp_path):
    osdi = tmp_path / "stoic_bias.osdi"
    compiled = subprocess.run(["openvaf", str(ROOT / "model" / "stoic_bias.va"), "-o", str(osdi)],
                              capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    deck = "\n".join([
        "* model source against its equations",
        ".option reltol=1e-6 abstol=1e-15",
        ".temp 85",
        model_card("fitted", PARAMETERS),
        "VCORE VDD 0 1.7",
        "VHIGH VDDH 0 5.3",
        "VSWEEP SWEEP 0 0",
        *[f"VK{k} SINK{k} SWEEP 0" for k in range(1, 5)],
        *[f"VR{k} SRC{k} SWEEP 0" for k in range(1, 5)],
        "NDUT VDD VDDH 0 SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 fitted",
        ".control",
        "dc VSWEEP 0 5.3 0.05",
        "wrdata currents.txt i(vk1) i(vr4)",
        ".endc",
        ".end",
    ])
    (tmp_path / "check.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    out, (sink, source) = read_table(tmp_path / "currents.txt", 2)
    expected = expected_currents(1.7, 5.3, 85.0, out)

    # A meter reads current from its + node through itself. The sink draws current out of its
    # node, so its meter reads negative, and the source pushes it in.
    inside = (out > 0.3) & (out < 5.0)
    assert np.allclose(-sink[inside], expected["sink"][inside], rtol=1e-6)
    assert np.allclose(source[inside], expected["source"][inside], rtol=1e-6)
    assert np.allclose(-sink, expected["sink"], rtol=1e-5, atol=1e-12)

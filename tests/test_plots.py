"""Datasheet plots: inputs are read exactly, and a missing or garbled one writes no plot at all."""

import csv
import math
import sys
from pathlib import Path

import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CURVE = """ v-sweep           sink_voltage      sink_current
 1.0000000000e+00  9.8001500424e-01  1.9984995762e-05
 9.9500000000e-01  9.7501500440e-01  1.9984995597e-05
"""


def write_curve(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = " ".join(columns) + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows)
    path.write_text(text)


def synthetic(folder):
    """A complete make datasheet result with simple curves."""
    figures = []
    for design in ("compliance", "plain_compliance"):
        figures += [(design, "tt", "", "high_supply_v", 5.0),
                    (design, "tt", "", "sink_mid_ua", 20.0),
                    (design, "tt", "", "sink_compliance_1pct_v", 0.26),
                    (design, "tt", "", "source_mid_ua", 20.0),
                    (design, "tt", "", "source_compliance_1pct_v", 0.24)]
    for bank in ("sink", "source"):
        figures += [("loop_wave", "tt", "", f"{bank}_unity_mhz", 3.0), ("loop_wave", "tt", "", f"{bank}_pm_deg", 80.0)]
    for corner in plots.CORNERS:
        figures.append(("prog_code", corner, "", "iref_ua", 20.0))
        for output in ("psink1", "psrc1"):
            figures += [("prog_code", corner, "", f"{output}_ua_k{code}", 5.0 * code * 1.001) for code in range(16)]
    rows = []
    for corner in plots.MISMATCH_CORNERS:
        for bank in ("sink", "source"):
            for number in range(1, 5):
                for sample in range(1, plots.SAMPLES + 1):
                    value = 0.3 * math.sin(sample * number)
                    figures.append(("mismatch", corner, str(sample), f"{bank}{number}_dev_pct", value))
                rows.append(dict(bench="mismatch", corner=corner, row=f"mismatch_{bank}{number}",
                                 where=f"{corner}, sigma of 30 samples", value=0.2 + 0.01 * number, unit="%",
                                 netlist="schematic"))
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "figures.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "sample", "figure", "value"])
        writer.writerows(figures)
    with (folder / "rows.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["bench", "corner", "row", "where", "value", "unit", "netlist"])
        writer.writeheader()
        writer.writerows(rows)

    curves = folder / "curves/tt"
    for bank in ("sink", "source"):
        rail = [(v / 100, v / 100, 20e-6 * min(1.0, v / 30)) for v in range(-20, 100)]
        domain = [(v / 20, v / 20, 20e-6 * (1 + 1e-6 * v)) for v in range(20, 104)]
        for prefix in ("", "plain_compliance_"):
            write_curve(curves / f"{prefix}compliance_{bank}_rail.txt",
                        ["v-sweep", f"{bank}_voltage", f"{bank}_current"], rail)
            write_curve(curves / f"{prefix}compliance_{bank}_domain.txt",
                        ["v-sweep", f"{bank}_voltage", f"{bank}_current"], domain)
        write_curve(curves / f"loop_wave_{bank}.txt", ["frequency", "gain_db", "phase_deg"],
                    [(10 ** (1 + k / 20), 48 - k, -k) for k in range(180)])
    for prefix in ("", "plain_supply_rejection_"):
        for supply in ("high", "core"):
            write_curve(curves / f"{prefix}supply_rejection_{supply}.txt", ["frequency", f"sink_{supply}", f"source_{supply}"],
                        [(1e3 * 10 ** (k / 10), 0.01 * 10 ** (k / 10), 0.02 * 10 ** (k / 10)) for k in range(41)])
    names = ["time", "core", "high", "iref"] + [f"sink{n}" for n in range(1, 5)] + [f"source{n}" for n in range(1, 5)]
    write_curve(curves / "startup_wave.txt", names,
                [(k * 1e-7, 1.8, 5.0) + (20e-6 * min(1.0, k / 130),) * 9 for k in range(500)])

    # model sweeps in the (scale, value) pairs that model/sweeps.py leaves
    for corner in plots.CORNERS:
        for sweep, start in (("temp", -40.0), ("high", 4.5), ("core", 1.62)):
            path = folder / "sweeps" / corner / f"sweep_{sweep}.txt"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("".join(f"{start + k} {-20e-6 * (1 + 1e-3 * k)} {start + k} {20e-6 * (1 + 1e-3 * k)}\n"
                                    for k in range(12)))


def arguments(data, out):
    return ["--data", str(data), "--sweeps", str(data / "sweeps"), "--out", str(out)]


def test_curve_columns(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text(CURVE)
    curve = plots.read_curve(path, ["sink_voltage", "sink_current"], minimum_rows=2)
    assert curve == {"sink_voltage": [0.98001500424, 0.9750150044], "sink_current": [1.9984995762e-05, 1.9984995597e-05]}


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (CURVE.replace("sink_current", "sink_currant"), "no column sink_current"),
    (CURVE.replace("1.9984995597e-05", "nan"), "line 3"),
    (CURVE.replace("1.9984995597e-05", "1.99849955x7e-05"), "line 3"),
    (CURVE.replace(" 1.9984995597e-05", ""), "2 fields"),
    (CURVE.split("\n", 2)[0] + "\n" + CURVE.split("\n", 2)[1] + "\n", "fewer than 2"),
])
def test_garbled_curve_fails(tmp_path, text, message):
    path = tmp_path / "curve.txt"
    path.write_text(text)
    with pytest.raises(plots.InputError, match=message):
        plots.read_curve(path, ["sink_voltage", "sink_current"], minimum_rows=2)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(plots.InputError, match="missing"):
        plots.read_curve(tmp_path / "curve.txt", ["sink_voltage"])


def test_largest_in_both_orders():
    assert plots.largest({"sink1": 0.25, "sink2": 0.33}) == (0.33, "sink2")
    assert plots.largest({"sink1": 0.33, "sink2": 0.25}) == (0.33, "sink1")
    assert plots.largest({"sink1": -0.5, "sink2": -0.1}) == (-0.1, "sink2")


def test_change_in_ppm():
    voltage, change = plots.change_ppm([0.5, 1.0, 2.0, 4.8], [19e-6, 20.0002e-6, 19.9999e-6, 10e-6], 20e-6, 0.7, 4.5)
    assert voltage == [1.0, 2.0]
    assert change == pytest.approx([10.0, -5.0])


def test_sweeps_are_joined_in_order():
    rail = {"v": [1.0, 0.5, 0.0], "i": [3.0, 2.0, 1.0]}
    domain = {"v": [1.0, 2.0], "i": [3.0, 4.0]}
    assert plots.joined_sweep(rail, domain, "v", "i") == ([0.0, 0.5, 1.0, 1.0, 2.0], [1.0, 2.0, 3.0, 3.0, 4.0])


def test_plots_are_written(tmp_path):
    synthetic(tmp_path / "data")
    assert plots.main(arguments(tmp_path / "data", tmp_path / "doc")) == 0
    written = sorted(path.name for path in (tmp_path / "doc").iterdir())
    assert written == sorted(f"{name}.png" for name in plots.PLOTS)
    for name in written:
        path = tmp_path / "doc" / name
        assert path.stat().st_size < plots.LARGEST_PNG
        assert Image.open(path).info["Software"] == "doc/plots.py"


@pytest.mark.parametrize("damage", ["curve", "sample", "figure", "duplicate", "row", "sweep"])
def test_bad_input_writes_nothing(tmp_path, damage):
    data = tmp_path / "data"
    synthetic(data)
    if damage == "curve":
        (data / "curves/tt/loop_wave_source.txt").unlink()
    elif damage == "sweep":
        (data / "sweeps/fs_hot/sweep_core.txt").write_text("1.62 -2e-05 1.62\n")
    else:
        name = "rows.csv" if damage == "row" else "figures.csv"
        lines = (data / name).read_text().splitlines()
        if damage == "sample":
            lines = [line for line in lines if line != next(line for line in lines if ",7,sink3_dev_pct," in line)]
        elif damage == "figure":
            lines = [line for line in lines if "source_pm_deg" not in line]
        elif damage == "duplicate":
            lines.append(next(line for line in lines if "sink_mid_ua" in line).replace(",20.0", ",21.0"))
        else:
            lines = [line for line in lines if "mismatch_source2" not in line or "ss_cold" not in line]
        (data / name).write_text("\n".join(lines) + "\n")
    assert plots.main(arguments(data, tmp_path / "doc")) == 1
    assert not (tmp_path / "doc").exists()


def test_plots_without_rows_need_no_rows_file(tmp_path):
    data = tmp_path / "data"
    synthetic(data)
    (data / "rows.csv").unlink()
    arguments_only = arguments(data, tmp_path / "doc") + ["--only", "supply_rejection", "loop_gain"]
    assert plots.main(arguments_only) == 0
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == ["loop_gain.png", "supply_rejection.png"]
    # the mismatch plot reads signoff's rows, so it fails without them
    assert plots.main(arguments(data, tmp_path / "other") + ["--only", "mismatch"]) == 1


def test_missing_rejection_curve_writes_nothing(tmp_path):
    data = tmp_path / "data"
    synthetic(data)
    (data / "curves/tt/plain_supply_rejection_supply_rejection_core.txt").unlink()
    assert plots.main(arguments(data, tmp_path / "doc")) == 1
    assert not (tmp_path / "doc").exists()

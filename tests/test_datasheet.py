"""Datasheet collection: figures are read from run logs, void runs fail, and extremes name their corners."""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import datasheet  # noqa: E402

RUN_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 51
sink_pm_deg = 8.1955000000e+01
unity_hz_sink       =  3.174300e+06
iref_end            =  1.996912e-05 from=  4.000000e-05 to=  5.000000e-05
sink_compliance_1pct_v=  2.585638e-01
"""


def test_figures_are_read():
    figures = datasheet.read_figures(RUN_LOG, ["sink_pm_deg", "sink_compliance_1pct_v"])
    assert figures == {"sink_pm_deg": 81.955, "unity_hz_sink": 3.1743e6, "iref_end": 1.996912e-05,
                       "sink_compliance_1pct_v": 0.2585638}


@pytest.mark.parametrize("text, message", [
    ("sink_pm_deg = 8.2e+01\n", "missing source_pm_deg"),
    ("sink_pm_deg = 8.2e+01\nsource_pm_deg = -nan\n", "source_pm_deg"),
    ("sink_pm_deg = 8.2e+01\nsource_pm_deg = none\n", "not a number"),
    ("sink_pm_deg = 8.2e+01\nsource_pm_deg = 7.9e+01\nsink_pm_deg = 8.0e+01\n", "twice"),
])
def test_garbled_or_missing_figures_fail(text, message):
    with pytest.raises(ValueError, match=message):
        datasheet.read_figures(text, ["sink_pm_deg", "source_pm_deg"])


def lines(values, figure="sink_pm_deg", bench="loop_wave"):
    return [dict(bench=bench, corner=corner, sample="", figure=figure, value=str(value))
            for corner, value in values.items()]


def test_extremes_name_their_corners():
    for values, least, greatest in [
        ({"tt": 80.0, "ss_cold": 60.0, "ff_hot": 90.0}, (60.0, "ss_cold"), (90.0, "ff_hot")),
        ({"tt": 80.0, "ss_cold": 90.0, "ff_hot": 60.0}, (60.0, "ff_hot"), (90.0, "ss_cold")),
        ({"tt": -0.5, "ss_cold": 0.25, "ff_hot": -1.0}, (-1.0, "ff_hot"), (0.25, "ss_cold")),
    ]:
        [line] = datasheet.summarise(lines(values))
        assert (line["least"], line["least_corner"]) == least
        assert (line["greatest"], line["greatest_corner"]) == greatest
        assert line["typical"] == values["tt"]


def test_samples_stay_out_of_the_summary():
    figures = lines({"tt": 1.0, "ss_cold": 2.0})
    figures.append(dict(bench="loop_wave", corner="tt", sample="3", figure="sink_pm_deg", value="100"))
    [line] = datasheet.summarise(figures)
    assert line["greatest"] == 2.0


def test_summary_needs_typical_and_one_value_a_corner():
    with pytest.raises(ValueError, match="no value at tt"):
        datasheet.summarise(lines({"ss_cold": 1.0, "ff_hot": 2.0}))
    with pytest.raises(ValueError, match="two values"):
        datasheet.summarise(lines({"tt": 1.0}) + lines({"tt": 2.0}))


def make_run(runs, job, exit_code=0, run_log=None, curves=(), samples=0):
    out = runs / job["tag"]
    runs.mkdir(parents=True, exist_ok=True)
    (runs / f"{job['tag']}.log").write_text(f"signoff sim ...\nexit {exit_code}\n")
    folders = [out / "spec" / job["bench"] / job["corner"]] if not samples else [
        out / "spec" / job["bench"] / f"{job['corner']}_sample_{number}" for number in range(1, samples + 1)]
    for folder in folders:
        folder.mkdir(parents=True)
        if run_log is not None:
            (folder / "run.log").write_text(run_log)
        for curve in curves:
            (folder / curve).write_text(" frequency gain_db phase_deg\n 10 48 -0.1\n")
    return out


LOOP_LOG = "".join(f"{name} = 1.0\n" for name in datasheet.BENCHES["loop_wave"][0])
LOOP_JOB = dict(bench="loop_wave", corner="tt", samples=0, tag="loop_wave.tt")


def test_finished_run_is_collected(tmp_path):
    make_run(tmp_path, LOOP_JOB, run_log=LOOP_LOG, curves=datasheet.BENCHES["loop_wave"][1])
    figures, rows = datasheet.collect(LOOP_JOB, tmp_path, tmp_path / "curves")
    assert len(figures) == len(datasheet.BENCHES["loop_wave"][0])
    assert (tmp_path / "curves/tt/loop_wave_sink.txt").exists()
    assert rows == []


def test_failed_run_is_void(tmp_path):
    make_run(tmp_path, LOOP_JOB, exit_code=1, run_log=LOOP_LOG, curves=datasheet.BENCHES["loop_wave"][1])
    with pytest.raises(ValueError, match="exited 1"):
        datasheet.collect(LOOP_JOB, tmp_path, tmp_path / "curves")


def test_missing_curve_or_log_is_void(tmp_path):
    make_run(tmp_path / "a", LOOP_JOB, run_log=LOOP_LOG, curves=["loop_wave_sink.txt"])
    with pytest.raises(ValueError, match="loop_wave_source.txt"):
        datasheet.collect(LOOP_JOB, tmp_path / "a", tmp_path / "curves")
    (tmp_path / "b").mkdir()
    with pytest.raises(ValueError, match="no log"):
        datasheet.collect(LOOP_JOB, tmp_path / "b", tmp_path / "curves")


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest change of any in-range output's current | at most 2 | 17.531 | % | tt | 17.531 | 17.531 | {first} |
| time until every in-range output stays within 0.1% | at most 2 | 0.76116 | us | tt | 0.76116 | 0.76116 | {second} |
"""
CROSSTALK_LOG = "".join(f"{name} = 1.0\n" for name in datasheet.BENCHES["crosstalk"][0])
CROSSTALK_JOB = dict(bench="crosstalk", corner="tt", samples=0, tag="crosstalk.tt")


def test_missed_row_is_collected(tmp_path):
    # signoff sim exits 1 for a binding row past its limit, and the figures still stand
    out = make_run(tmp_path, CROSSTALK_JOB, exit_code=1, run_log=CROSSTALK_LOG)
    (out / "spec/table.md").write_text(TABLE.format(first="missed on the schematic",
                                                    second="met on the schematic"))
    figures, _ = datasheet.collect(CROSSTALK_JOB, tmp_path, tmp_path / "curves")
    assert len(figures) == len(datasheet.BENCHES["crosstalk"][0])


@pytest.mark.parametrize("first, second, exit_code", [
    ("not measured", "not measured", 1),                   # void run
    ("missed on the schematic", "not measured", 1),        # one row unmeasured
    ("met on the schematic", "met on the schematic", 1),   # exit 1 with nothing missed
    ("missed on the schematic", "met on the schematic", 2),
    (None, None, 1),                                       # no table
])
def test_exit_without_a_missed_row_is_void(tmp_path, first, second, exit_code):
    out = make_run(tmp_path, CROSSTALK_JOB, exit_code=exit_code, run_log=CROSSTALK_LOG)
    if first is not None:
        (out / "spec/table.md").write_text(TABLE.format(first=first, second=second))
    with pytest.raises(ValueError, match=f"exited {exit_code}"):
        datasheet.collect(CROSSTALK_JOB, tmp_path, tmp_path / "curves")


def test_missing_sample_is_void(tmp_path):
    job = dict(bench="mismatch", corner="tt", samples=3, tag="mismatch.tt")
    log = "".join(f"{name} = 0.1\n" for name in datasheet.MISMATCH[3])
    make_run(tmp_path / "whole", job, run_log=log, samples=3)
    figures, _ = datasheet.collect(job, tmp_path / "whole", tmp_path / "curves")
    assert sorted({line["sample"] for line in figures}) == [1, 2, 3]

    out = make_run(tmp_path / "short", job, run_log=log, samples=3)
    for path in (out / "spec/mismatch/tt_sample_2").iterdir():
        path.unlink()
    (out / "spec/mismatch/tt_sample_2").rmdir()
    with pytest.raises(ValueError, match="2 of the 3 samples"):
        datasheet.collect(job, tmp_path / "short", tmp_path / "curves")


def test_jobs_of_named_benches_alone():
    corners = ["tt", "ss_cold", "ff_hot"]
    tags = [job["tag"] for job in datasheet.jobs(corners, ["supply_rejection"])]
    assert tags == ["supply_rejection.tt", "supply_rejection.ss_cold", "supply_rejection.ff_hot",
                    "plain_supply_rejection.tt"]
    plain = [job for job in datasheet.jobs(corners, ["supply_rejection"]) if "label" in job]
    assert plain[0]["config"] == "benches/datasheet_plain.toml"
    whole = [job["tag"] for job in datasheet.jobs(corners)]
    assert "mismatch.ss_cold" in whole and "plain_compliance.tt" in whole and "overdrive.ff_hot" in whole
    with pytest.raises(SystemExit):
        list(datasheet.jobs(corners, ["supply_rejection", "no_such_bench"]))


def test_crosstalk_and_capacitance_jobs():
    corners = ["tt", "ss_cold", "ff_hot"]
    tags = [job["tag"] for job in datasheet.jobs(corners, ["crosstalk", "output_capacitance"])]
    assert tags == ["crosstalk.tt", "crosstalk.ss_cold", "crosstalk.ff_hot", "output_capacitance.tt",
                    "plain_crosstalk.tt", "plain_crosstalk.ss_cold", "plain_output_capacitance.tt"]
    # the plain crosstalk runs at a corner that the limits must give
    with pytest.raises(SystemExit, match="ss_cold"):
        list(datasheet.jobs(["tt", "ff_hot"], ["crosstalk"]))


def configured_benches(config):
    """Bench names of a configuration and of every file that it includes, each defined once."""
    names = []
    while config:
        table = tomllib.loads((ROOT / config).read_text())
        names += [bench["name"] for bench in table.get("bench", [])]
        config = table.get("include")
    return names


def test_every_bench_is_in_the_datasheet_configurations():
    for config, benches in (("benches/datasheet.toml", [*datasheet.BENCHES, datasheet.MISMATCH[0]]),
                            ("benches/datasheet_plain.toml", [bench for _, bench, _, _ in datasheet.PLAIN])):
        names = configured_benches(config)
        assert len(names) == len(set(names)), config
        for bench in benches:
            assert bench in names, (config, bench)

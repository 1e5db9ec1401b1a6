"""Crossings table: verdicts are copied from signoff's lines, and a run without them is void."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

MET = """signoff sim benches/crossings.toml ratio --corner ss_cold_high
ratio ss_cold_high: sink_error_pct=0.12279, source_error_pct=0.053963, iref_ua=14.58, sink_x_offset_mv=0.49027
row sink_ratio, met on the schematic: 0.1227906 % (at least -0.5, at most 0.5) at ss_cold_high
row source_ratio, met on the schematic: 0.0539632 % (at least -0.5, at most 0.5) at ss_cold_high
exit 0
"""

MISSED = """signoff sim benches/crossings.toml ratio --corner ss_cold_high
ratio ss_cold_high: sink_error_pct=0.61, source_error_pct=-0.053963, iref_ua=14.58
row sink_ratio, missed on the schematic: 0.61 % (at least -0.5, at most 0.5) at ss_cold_high
row source_ratio, met on the schematic: -0.053963 % (at least -0.5, at most 0.5) at ss_cold_high
exit 1
"""

CRASHED = """signoff sim benches/crossings.toml ratio --corner ss_cold_high
Traceback (most recent call last):
exit 1
"""


def ratio_job():
    return next(job for job in crossings.jobs(["ss_cold_high"]) if job["bench"] == "ratio")


def document_for(tmp_path, text):
    job = ratio_job()
    if text is not None:
        (tmp_path / f"{job['tag']}.log").write_text(text)
    document = tmp_path / "crossings.rst"
    clean = crossings.write_document([job], "test run", runs=tmp_path, document=document)
    return clean, document.read_text()


def test_rows_and_figures_are_read():
    rows, extra = crossings.read_run(ratio_job(), MET)
    assert [(row["name"], row["verdict"], row["value"], row["unit"]) for row in rows] == [
        ("sink_ratio", "met on the schematic", "0.1227906", "%"),
        ("source_ratio", "met on the schematic", "0.0539632", "%")]
    assert extra["iref_ua"] == "14.58"
    assert extra["source_x_offset_mv"] == "missing"


def test_met_run_is_clean(tmp_path):
    clean, text = document_for(tmp_path, MET)
    assert clean
    assert "All 2 rows were met" in text


def test_miss_is_listed(tmp_path):
    clean, text = document_for(tmp_path, MISSED)
    assert not clean
    assert "sink_ratio was missed on the schematic at ss_cold_high" in text
    assert "source_ratio was" not in text


def test_crash_and_missing_log_are_void(tmp_path):
    for number, text in enumerate((CRASHED, None)):
        folder = tmp_path / str(number)
        folder.mkdir()
        clean, document = document_for(folder, text)
        assert not clean
        assert "run void" in document

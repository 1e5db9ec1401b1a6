"""Least, typical and greatest values picked for the datasheet tables."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import characteristics as tables  # noqa: E402


def test_spread_known_answer():
    least, typical, greatest = tables.spread([("ss_cold", 14.5), ("tt", 20.0), ("ff_hot", 29.0)])
    assert least == (14.5, "ss_cold")
    assert typical == 20.0
    assert greatest == (29.0, "ff_hot")


@pytest.mark.parametrize("pairs", [
    [("tt", 1.0), ("ss_cold", -2.0), ("ff_hot", 3.0)],
    [("ff_hot", 3.0), ("ss_cold", -2.0), ("tt", 1.0)],
])
def test_spread_in_either_order(pairs):
    least, typical, greatest = tables.spread(pairs)
    assert least == (-2.0, "ss_cold")
    assert greatest == (3.0, "ff_hot")
    assert typical == 1.0


def test_largest_of_takes_each_corner_apart():
    values = tables.Values({"a": [("tt", 0.3), ("ss_cold", 0.2)], "b": [("tt", 0.1), ("ss_cold", 0.5)]}, "test")
    assert dict(tables.largest_of(values, ["a", "b"])) == {"tt": 0.3, "ss_cold": 0.5}


def test_rows_read_corner_from_where(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nstartup,tt ramp_us=10,0.0,us,schematic\n'
                    'mismatch_sink1,"ss_cold, sigma of 30 samples",0.34,%,schematic\n')
    values = tables.signoff_rows(path)
    assert values.get("startup") == [("tt", 0.0)]
    assert values.get("mismatch_sink1") == [("ss_cold", 0.34)]


@pytest.mark.parametrize("text", [
    "row,where,value\nx,nowhere,1.0\n",     # unknown corner
    "row,where,value\nx,tt,abc\n",          # not a number
    "row,where,value\nx,tt,nan\n",          # not finite
    "row,value\nx,1.0\n",                   # a column missing
    "row,where,value\n",                    # no lines
])
def test_rows_refuse_garbled_input(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(tables.InputError):
        tables.signoff_rows(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(tables.InputError):
        tables.signoff_rows(tmp_path / "absent.csv")
    with pytest.raises(tables.InputError):
        tables.Values({}, "test").get("anything")
    with pytest.raises(tables.InputError):
        tables.spread([])


# which view each figure comes from

TOP = """* top
.subckt stoic_bias VDD VSS SINK SRC
xbeta VDD VSS G beta_reference
xmaster G VSS master_array
xsink1 SINK G VSS sink_branch
xsink2 SINK G VSS sink_branch
xsrc1 SRC G VSS source_branch W=2
.ends stoic_bias
.subckt other A
xone A beta_reference
.ends other
"""


def project(tmp_path, config, included=None):
    (tmp_path / "top.spice").write_text(TOP)
    (tmp_path / "c.toml").write_text(config)
    if included is not None:
        (tmp_path / "base.toml").write_text(included)
    return tmp_path / "c.toml", tmp_path / "top.spice"


CELLS = '[library]\ncells = ["beta_reference", "master_array", "sink_branch", "source_branch"]\n'


def test_top_blocks_in_order_of_use(tmp_path):
    _, top = project(tmp_path, CELLS)
    assert tables.top_blocks(top) == ["beta_reference", "master_array", "sink_branch", "source_branch"]


def test_view_names_extracted_and_schematic_blocks_per_bank(tmp_path):
    config, top = project(tmp_path, CELLS + '[[cell]]\nname = "master_array"\nlayout = "a.gds"\n'
                                           '[[cell]]\nname = "sink_branch"\nlayout = "s.gds"\n')
    assert tables.view("sink", config, top) == \
        "transistors; extracted: master_array, sink_branch; schematic: beta_reference"
    assert tables.view("source", config, top) == \
        "transistors; extracted: master_array; schematic: beta_reference, source_branch"
    assert tables.view(None, config, top) == \
        "transistors; extracted: master_array, sink_branch; schematic: beta_reference, source_branch"


def test_view_follows_a_drawn_source_branch(tmp_path):
    # the same bench labels its source rows extracted once the source branch has a layout
    config, top = project(tmp_path, CELLS + '[[cell]]\nname = "source_branch"\nlayout = "s.gds"\n'
                                           '[[cell]]\nname = "master_array"\nlayout = "m.gds"\n')
    assert tables.view("source", config, top) == \
        "transistors; extracted: master_array, source_branch; schematic: beta_reference"


def test_view_reads_included_configuration_and_library_layout(tmp_path):
    (tmp_path / "base.toml").write_text(CELLS + 'layout = "build/{cell}.gds"\n')
    config, top = project(tmp_path, f'include = "{tmp_path / "base.toml"}"\n')
    assert tables.view(None, config, top) == "transistors, every block extracted"


def test_listed_top_is_all_schematic(tmp_path):
    config, top = project(tmp_path, CELLS.replace('"source_branch"]', '"source_branch", "stoic_bias"]')
                          + '[[cell]]\nname = "master_array"\nlayout = "a.gds"\n')
    assert tables.view("sink", config, top) == "transistors, schematic (every block)"
    config, top = project(tmp_path, CELLS)
    assert tables.view("sink", config, top) == "transistors, schematic (every block)"


def test_project_views():
    # every block of the top appears once in the product's label, the drawn ones as extracted
    label = tables.view()
    listed, drawn = tables.configured_cells(tables.PRODUCT_CONFIG)
    for block in tables.top_blocks(tables.PRODUCT_TOP):
        assert label.count(block) == 1
        side = label.split("schematic:")[0] if block in drawn else label.split("schematic:")[-1]
        assert block in side
    assert tables.view(None, tables.PLAIN_CONFIG, tables.PLAIN_TOP) == "transistors, schematic (every block)"


@pytest.mark.parametrize("config, message", [
    ('[library]\ncells = ["beta_reference"]\n', "does not list"),
    ('[library\n', "c.toml"),
    (CELLS + '[[cell]]\nlayout = "a.gds"\n', "no name"),
])
def test_view_refuses_what_it_cannot_place(tmp_path, config, message):
    path, top = project(tmp_path, config)
    with pytest.raises(tables.InputError, match=message):
        tables.view(None, path, top)


def test_view_refuses_missing_netlist_and_unknown_bank(tmp_path):
    config, top = project(tmp_path, CELLS)
    with pytest.raises(tables.InputError):
        tables.view(None, config, tmp_path / "absent.spice")
    (tmp_path / "empty.spice").write_text(".subckt stoic_bias A\n.ends\n")
    with pytest.raises(tables.InputError):
        tables.top_blocks(tmp_path / "empty.spice")
    with pytest.raises(tables.InputError):
        tables.view("both", config, top)


# pages

def rejection_values(skip=None):
    pairs = {}
    for design, scale in (("supply_rejection", 1.0), ("plain_supply_rejection", 2.0)):
        for bank in ("sink", "source"):
            for supply in ("high", "core"):
                for point, value in (("1khz", 0.01), ("10mhz", 5.0)):
                    for unit in ("ua_per_v", "db"):
                        key = f"{design}.{bank}_{supply}_{point}_{unit}"
                        if key != skip:
                            pairs[key] = [("tt", scale * value if unit == "ua_per_v" else -60.0 * scale)]
    return tables.Values(pairs, "test")


def test_rejection_page_puts_the_designs_side_by_side():
    page = tables.supply_rejection(rejection_values())
    assert "   * - Sink 1, ripple on VDDH, 1 kHz\n     - 0.01\n     - -60\n     - 0.02\n     - -120" in page
    assert "   * - Source 1, ripple on VDD, 10 MHz\n     - 5\n     - -60\n     - 10\n     - -120" in page
    assert "Plain cascode: transistors, schematic (every block)" in page


def test_rejection_page_fails_on_a_missing_figure():
    with pytest.raises(tables.InputError):
        tables.supply_rejection(rejection_values(skip="plain_supply_rejection.source_core_10mhz_db"))
    values = rejection_values()
    values.pairs["supply_rejection.sink_high_1khz_db"] = [("ff_hot", -60.0)]
    with pytest.raises(tables.InputError, match="no value at tt"):
        tables.supply_rejection(values)

"""Least, typical and greatest values picked for the datasheet tables."""

import re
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
    # whole names only, since sink_mirror is also the end of prog_sink_mirror
    for block in tables.top_blocks(tables.PRODUCT_TOP):
        assert len(re.findall(rf"\b{block}\b", label)) == 1
        side = label.split("schematic:")[0] if block in drawn else label.split("schematic:")[-1]
        assert re.search(rf"\b{block}\b", side)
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

def limits_of(**bounds):
    """Rows as a configuration gives them, an upper bound on each named figure."""
    return {figure.replace("__", "."): [dict(name=figure.split("__")[1], figure=figure.replace("__", "."), max=most,
                                             unit="u", **({"corners": ["tt"]} if tt_only else {}))]
            for figure, (most, tt_only) in bounds.items()}


REJECTION_LIMITS = limits_of(**{f"supply_rejection__{bank}_high_{point}_ua_per_v": (0.5, True)
                                for bank in ("sink", "source") for point in ("100khz", "1mhz")})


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
            for point, value in (("10khz", 0.02), ("100khz", 0.2), ("1mhz", 0.4)):
                key = f"{design}.{bank}_high_{point}_ua_per_v"
                if key != skip:
                    # a corner past the limit, which the tt-only rows must not judge
                    pairs[key] = [("tt", scale * value), ("ss_cold", 9.0)]
    return tables.Values(pairs, "test")


def test_rejection_page_puts_the_designs_side_by_side():
    page = tables.supply_rejection(rejection_values(), REJECTION_LIMITS)
    assert "   * - Sink 1, ripple on VDDH, 1 kHz\n     -\n     - 0.01\n     - -60\n     - 0.02\n     - -120\n     -\n" in page
    assert "   * - Source 1, ripple on VDD, 10 MHz\n     -\n     - 5\n     - -60\n     - 10\n     - -120\n" in page
    assert "Plain cascode: transistors, schematic (every block)" in page


def test_rejection_page_judges_each_bank_at_tt():
    page = tables.supply_rejection(rejection_values(), REJECTION_LIMITS)
    assert ("   * - Largest of four sinks, ripple on VDDH, 10 kHz\n     -\n     - 0.02\n     -\n     - 0.04\n"
            "     -\n     -\n") in page
    assert ("   * - Largest of four sources, ripple on VDDH, 1 MHz\n     - at most 0.5 u\n     - 0.4\n     -\n"
            "     - 0.8\n     -\n     - met\n") in page
    values = rejection_values()
    values.pairs["supply_rejection.sink_high_1mhz_ua_per_v"] = [("tt", 0.6)]
    page = tables.supply_rejection(values, REJECTION_LIMITS)
    assert "   * - Largest of four sinks, ripple on VDDH, 1 MHz\n     - at most 0.5 u\n     - 0.6\n" in page
    assert page.count("not met") == 1


def test_rejection_page_fails_on_a_missing_figure():
    with pytest.raises(tables.InputError):
        tables.supply_rejection(rejection_values(skip="plain_supply_rejection.source_core_10mhz_db"), REJECTION_LIMITS)
    with pytest.raises(tables.InputError, match="sink_high_10khz"):
        tables.supply_rejection(rejection_values(skip="plain_supply_rejection.sink_high_10khz_ua_per_v"),
                                REJECTION_LIMITS)
    values = rejection_values()
    values.pairs["supply_rejection.sink_high_1khz_db"] = [("ff_hot", -60.0)]
    with pytest.raises(tables.InputError, match="no value at tt"):
        tables.supply_rejection(values, REJECTION_LIMITS)
    # a judged figure with no row, or with two
    limits = dict(REJECTION_LIMITS)
    del limits["supply_rejection.source_high_1mhz_ua_per_v"]
    with pytest.raises(tables.InputError, match="0 rows judge"):
        tables.supply_rejection(rejection_values(), limits)
    limits["supply_rejection.source_high_1mhz_ua_per_v"] = REJECTION_LIMITS["supply_rejection.sink_high_1mhz_ua_per_v"] * 2
    with pytest.raises(tables.InputError, match="2 rows judge"):
        tables.supply_rejection(rejection_values(), limits)


CROSSTALK_FIGURES = ("crosstalk_peak_pct", "sink_peak_pct", "source_peak_pct", "overload_settle_us",
                     "release_settle_us", "crosstalk_settle_us")
CROSSTALK_LIMITS = limits_of(crosstalk__crosstalk_peak_pct=(2.0, False), crosstalk__crosstalk_settle_us=(2.0, False))


def crosstalk_values(skip=None):
    pairs = {}
    for offset, figure in enumerate(CROSSTALK_FIGURES):
        product = [(corner, 1.0 + offset + 0.1 * index) for index, corner in enumerate(tables.CORNERS)]
        plain = [("tt", 10.0 + offset), ("ss_cold", 20.0 + offset)]
        for key, values in ((f"crosstalk.{figure}", product), (f"plain_crosstalk.{figure}", plain)):
            if key != skip:
                pairs[key] = values
    return tables.Values(pairs, "test")


def test_crosstalk_page_known_answer():
    page = tables.crosstalk(crosstalk_values(), CROSSTALK_LIMITS)
    # the peak reads 1.0 to 1.4 over the corners and meets 2; the settling reads 6.0 to 6.4 and does not
    assert ("   * - Largest change of an in-range output (%)\n     - at most 2 u\n     - 1\n     - 1.1\n     - 1.2\n"
            "     - 1.3\n     - 1.4\n     - 10\n     - 20\n     - met\n") in page
    assert ("   * - Settling to 0.1%, the later of the two edges (us)\n     - at most 2 u\n     - 6\n     - 6.1\n"
            "     - 6.2\n     - 6.3\n     - 6.4\n     - 15\n     - 25\n     - not met\n") in page
    assert "   * - Largest change of sources 2 to 4 (%)\n     -\n     - 3\n" in page
    assert "     - Plain, schematic, ss_cold\n" in page
    assert "Plain cascode: transistors, schematic (every block)" in page


def test_crosstalk_page_fails_on_a_missing_corner_or_figure():
    with pytest.raises(tables.InputError, match="plain_crosstalk.release_settle_us"):
        tables.crosstalk(crosstalk_values(skip="plain_crosstalk.release_settle_us"), CROSSTALK_LIMITS)
    values = crosstalk_values()
    values.pairs["crosstalk.sink_peak_pct"] = values.pairs["crosstalk.sink_peak_pct"][:-1]
    with pytest.raises(tables.InputError, match="no value at fs_hot"):
        tables.crosstalk(values, CROSSTALK_LIMITS)
    values = crosstalk_values()
    values.pairs["plain_crosstalk.sink_peak_pct"] = [("tt", 10.0)]
    with pytest.raises(tables.InputError, match="no value at ss_cold"):
        tables.crosstalk(values, CROSSTALK_LIMITS)


CAPACITANCE_LIMITS = limits_of(output_capacitance__sink_cap_1mhz_ff=(25.0, True),
                               output_capacitance__source_cap_1mhz_ff=(25.0, True))


def capacitance_values(skip=None):
    pairs = {}
    for design, scale in (("output_capacitance", 1.0), ("plain_output_capacitance", 2.0)):
        for bank, base in (("sink", 20.0), ("source", 13.0)):
            for number in ("1", "2", "3", "4", ""):
                for point, step in (("100khz", 0.0), ("1mhz", 4.0)):
                    key = f"{design}.{bank}{number}_cap_{point}_ff"
                    if key != skip:
                        pairs[key] = [("tt", scale * (base + step + (0.04 if number == "1" else 0.0)))]
        pairs[f"{design}.cal_cap_ff"] = [("tt", 10.01)]
    pairs = {key: value for key, value in pairs.items() if key != skip}
    return tables.Values(pairs, "test")


def test_capacitance_page_known_answer():
    page = tables.output_capacitance(capacitance_values(), CAPACITANCE_LIMITS)
    assert "   * - Sink 1\n     -\n     - 20.0\n     - 24.0\n     - 40.1\n     - 48.1\n     -\n" in page
    assert "   * - Source 3\n     -\n     - 13.0\n     - 17.0\n     - 26.0\n     - 34.0\n     -\n" in page
    assert ("   * - Largest sink\n     - at most 25 u at 1 MHz\n     - 20.0\n     - 24.0\n     - 40.0\n     - 48.0\n"
            "     - met\n") in page
    assert "gave 10.01 fF at 1 MHz" in page
    values = capacitance_values()
    values.pairs["output_capacitance.source_cap_1mhz_ff"] = [("tt", 53.6)]
    page = tables.output_capacitance(values, CAPACITANCE_LIMITS)
    assert "   * - Largest source\n     - at most 25 u at 1 MHz\n     - 13.0\n     - 53.6\n" in page
    assert page.count("not met") == 1


@pytest.mark.parametrize("skip", ["plain_output_capacitance.source4_cap_1mhz_ff", "output_capacitance.sink_cap_100khz_ff",
                                  "output_capacitance.cal_cap_ff"])
def test_capacitance_page_fails_on_a_missing_figure(skip):
    with pytest.raises(tables.InputError, match=skip.split(".")[1]):
        tables.output_capacitance(capacitance_values(skip=skip), CAPACITANCE_LIMITS)


def test_limits_of_the_project_configuration():
    # every judged figure of the new pages has exactly one row, an upper bound
    limits = tables.configured_limits()
    for figure in ("crosstalk.crosstalk_peak_pct", "crosstalk.crosstalk_settle_us",
                   "output_capacitance.sink_cap_1mhz_ff", "output_capacitance.source_cap_1mhz_ff",
                   "supply_rejection.sink_high_100khz_ua_per_v", "supply_rejection.source_high_1mhz_ua_per_v"):
        assert str(tables.limit_of(figure, limits)).startswith("at most")
    assert tables.limit_of("crosstalk.crosstalk_peak_pct", limits).corners is None
    assert tables.limit_of("output_capacitance.sink_cap_1mhz_ff", limits).corners == ["tt"]


def test_limits_read_included_configurations(tmp_path):
    (tmp_path / "base.toml").write_text('[[spec]]\nname = "a"\nfigure = "b.c"\nmax = 1.5\nunit = "us"\n')
    (tmp_path / "top.toml").write_text(f'include = "{tmp_path / "base.toml"}"\n'
                                       '[[spec]]\nname = "d"\nfigure = "b.e"\nmin = 1.0\nunit = "us"\n')
    limits = tables.configured_limits(tmp_path / "top.toml")
    assert str(tables.limit_of("b.c", limits)) == "at most 1.5 us"
    with pytest.raises(tables.InputError, match="upper bound"):
        tables.limit_of("b.e", limits)
    (tmp_path / "bad.toml").write_text('[[spec]]\nname = "a"\nmax = 1.0\n')
    with pytest.raises(tables.InputError, match="no figure"):
        tables.configured_limits(tmp_path / "bad.toml")
    with pytest.raises(tables.InputError):
        tables.configured_limits(tmp_path / "absent.toml")


def test_verdict_needs_every_corner_of_its_row():
    bound = tables.Limit(dict(name="x", max=2.0, unit="%"))
    assert bound.verdict([(corner, 1.0) for corner in tables.CORNERS]) == "met"
    assert bound.verdict([(corner, 2.5 if corner == "ss_cold" else 1.0) for corner in tables.CORNERS]) == "not met"
    with pytest.raises(tables.InputError, match="no value at fs_hot"):
        bound.verdict([(corner, 1.0) for corner in tables.CORNERS[:-1]])
    assert tables.Limit(dict(name="y", max=2.0, corners=["tt"])).verdict([("tt", 1.0)]) == "met"


def test_short_views():
    assert tables.short_view("transistors, schematic (every block)") == "schematic"
    assert tables.short_view(tables.view()) == "drawn cells extracted"
    with pytest.raises(tables.InputError):
        tables.short_view("model")

"""Tests of the datasheet's results table and transistor figures"""

import pytest

from scripts import datasheet

CASES = "tests/cases/datasheet"


@pytest.fixture(scope="module")
def config():
    return datasheet.read_config(f"{CASES}/tiny.toml")


def row_of(config, name):
    return next(row for row in config.rows if row.name == name)


def figures(name, values="values.csv"):
    return datasheet.read_values(f"{CASES}/{values}")[name]


def test_rows_of_the_included_file_come_first(config):
    assert [row.name for row in config.rows] == [
        "supply_current", "phase_margin", "untrimmed_error", "trimmed_inaccuracy", "mismatch_trimmed_hot",
        "startup_slow_high_supply"]
    assert list(config.corners) == ["tt", "slow_cold", "fast_hot"]


@pytest.mark.parametrize("name, worst", [
    ("supply_current", "9.9 uA"),
    ("phase_margin", "68 deg"),
    ("untrimmed_error", "+4.5 C"),
    ("startup_slow_high_supply", "36.4 us"),
])
def test_worst_of_several_values_in_either_order(config, name, worst):
    row = row_of(config, name)
    values = figures(name)
    corner = row.corners[0] if row.corners else "tt"
    assert datasheet.summarize(row, values)[0][corner] == worst
    assert datasheet.summarize(row, list(reversed(values)))[0][corner] == worst


def test_statistic_row_gives_its_range(config):
    texts, met = datasheet.summarize(row_of(config, "mismatch_trimmed_hot"), figures("mismatch_trimmed_hot"))
    assert texts == {"tt": "-1.53 to +1.13 C"}
    assert met


@pytest.mark.parametrize("name", ["supply_current", "phase_margin", "untrimmed_error", "trimmed_inaccuracy",
                                  "mismatch_trimmed_hot", "startup_slow_high_supply"])
def test_met_and_not_met(config, name):
    row = row_of(config, name)
    assert datasheet.summarize(row, figures(name))[1] is True
    assert datasheet.summarize(row, figures(name, "values_missed.csv"))[1] is False


def test_low_side_of_a_min_max_row_is_its_worst(config):
    row = row_of(config, "untrimmed_error")
    texts, met = datasheet.summarize(row, figures("untrimmed_error", "values_missed.csv"))
    assert texts["tt"] == "-5.2 C"
    assert not met


def test_a_miss_smaller_than_the_last_digit_shows_one_digit_more(config):
    texts, _ = datasheet.summarize(row_of(config, "trimmed_inaccuracy"),
                                   figures("trimmed_inaccuracy", "values_missed.csv"))
    assert texts == {"tt": "1.68 C", "slow_cold": "2.005 C", "fast_hot": "1.76 C"}


def test_table_lines(config):
    values = datasheet.read_values(f"{CASES}/values.csv")
    lines = datasheet.results_table(config.rows, values, list(config.corners)).splitlines()
    assert lines[0] == "| Row | Limit | tt | slow_cold | fast_hot | Status | Source |"
    assert lines[4] == ("| Untrimmed decoded error (transistors) (`untrimmed_error`) | +-5 C | +4.5 C | -0.547 C "
                        "| +1.22 C | met | transistors, schematic |")
    assert lines[7] == ("| `startup_slow_high_supply` | 50 us max |  | 36.4 us |  | met "
                        "| transistors, extracted fe_core |")


@pytest.mark.parametrize("name, source", [
    ("supply_current", "transistors, extracted fe_core"),
    ("phase_margin", "transistors, extracted fe_core"),
    ("untrimmed_error", "transistors, schematic"),
    ("trimmed_inaccuracy", "model"),
])
def test_source_follows_the_deck_and_its_includes(config, name, source):
    assert datasheet.source_of(row_of(config, name)) == source


@pytest.mark.parametrize("name, message", [
    ("mystery_count", "bench mystery has no source"),
    ("unlisted_count", "bench nowhere is not listed"),
])
def test_unknown_bench_fails(name, message):
    config = datasheet.read_config(f"{CASES}/unknown_bench.toml")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.source_of(row_of(config, name))


def test_results_replace_only_what_lies_between_the_markers():
    with open(f"{CASES}/datasheet.md") as handle:
        text = handle.read()
    replaced = datasheet.replace_results(text, "New table.")
    assert "Old table." not in replaced
    assert replaced.replace("\n\nNew table.\n", "\n\nOld table.\n") == text


@pytest.mark.parametrize("case", ["datasheet_no_end.md", "datasheet_twice.md"])
def test_missing_or_doubled_marker_fails(case):
    with open(f"{CASES}/{case}") as handle:
        text = handle.read()
    with pytest.raises(datasheet.DatasheetError, match="marker"):
        datasheet.replace_results(text, "New table.")


@pytest.mark.parametrize("case, message", [
    ("values_garbled_number.csv", r"values_garbled_number.csv:4: value '8.1uA' is not a number"),
    ("values_garbled_where.csv", r"values_garbled_where.csv:8: cannot read where"),
    ("values_garbled_fields.csv", r"values_garbled_fields.csv:13: 4 fields"),
])
def test_garbled_values_line_fails(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(f"{CASES}/{case}")


def test_missing_figure_at_a_corner_fails(config):
    with pytest.raises(datasheet.DatasheetError, match="no figure at fast_hot"):
        datasheet.summarize(row_of(config, "phase_margin"), figures("phase_margin", "values_missing.csv"))


def test_figure_that_no_row_names_fails(config):
    values = datasheet.read_values(f"{CASES}/values.csv")
    with pytest.raises(datasheet.DatasheetError, match="startup_slow_high_supply"):
        datasheet.check_unused(values, config.rows[:-1], "values.csv")


def test_mismatch_samples_and_their_spread():
    samples = datasheet.mismatch_samples(f"{CASES}/mismatch", "tt", 2)
    assert list(samples["mu_room"]) == [0.44902, 0.4525]
    assert list(samples["trim_hot_c"]) == [-0.1915, 0.4085]
    mean, three_sigma = datasheet.spread(samples["trim_hot_c"])
    assert mean == pytest.approx(0.1085)
    assert three_sigma == pytest.approx(3 * 0.6 / 2 ** 0.5)


def test_mismatch_sample_count_must_match():
    with pytest.raises(datasheet.DatasheetError, match="not 1 to 3"):
        datasheet.mismatch_samples(f"{CASES}/mismatch", "tt", 3)


def test_garbled_post_log_fails():
    with pytest.raises(datasheet.DatasheetError, match="cannot read 'trim_hot_c = -0.19 C'"):
        datasheet.mismatch_samples(f"{CASES}/garbled_post", "tt", 1)

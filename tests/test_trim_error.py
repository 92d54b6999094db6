"""Tests of the trimmed front-end error"""

import pytest

from scripts import trim_error

CASES = "tests/cases/trim_error"


def run(capsys, log, header=f"{CASES}/gain_1024.svh"):
    assert trim_error.main(["--log", log, "--header", header]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_gain_follows_the_logic_coefficients():
    text = "localparam int CONVERSION_SHIFT = 17;\nlocalparam int CONVERSION_GAIN = 83788;\n"
    assert trim_error.conversion_gain(text) == pytest.approx(83788 / 64 / 2)


def test_known_errors_from_a_log(capsys):
    figures = run(capsys, f"{CASES}/sample.log")
    assert figures["conversion_gain_c"] == pytest.approx(16.0)
    assert figures["trim_cold_c"] == pytest.approx(16 * (0.375 - 0.443478) + 47, abs=1e-4)
    assert figures["trim_hot_c"] == pytest.approx(16 * (0.564516 - 0.443478) - 83, abs=1e-4)


def test_ideal_line_leaves_no_error():
    gain = 650.0
    mus = {"mu_room": 0.44, "mu_cold": 0.44 - 47 / gain, "mu_hot": 0.44 + 83 / gain}
    errors = trim_error.trimmed_errors(mus, gain)
    assert errors["trim_cold_c"] == pytest.approx(0.0, abs=1e-9)
    assert errors["trim_hot_c"] == pytest.approx(0.0, abs=1e-9)


def test_cold_and_hot_are_not_swapped():
    gain = 650.0
    mus = {"mu_room": 0.44, "mu_cold": 0.44 - 47 / gain + 0.001, "mu_hot": 0.44 + 83 / gain - 0.002}
    errors = trim_error.trimmed_errors(mus, gain)
    assert errors["trim_cold_c"] == pytest.approx(0.65)
    assert errors["trim_hot_c"] == pytest.approx(-1.3)


def test_missing_temperature_fails():
    with pytest.raises(trim_error.TrimError):
        trim_error.main(["--log", f"{CASES}/no_hot.log", "--header", f"{CASES}/gain_1024.svh"])


def test_garbled_value_fails():
    with pytest.raises(trim_error.TrimError):
        trim_error.main(["--log", f"{CASES}/garbled.log", "--header", f"{CASES}/gain_1024.svh"])


def test_missing_log_fails():
    with pytest.raises(trim_error.TrimError):
        trim_error.main(["--log", f"{CASES}/absent.log", "--header", f"{CASES}/gain_1024.svh"])


def test_header_without_gain_fails(tmp_path):
    header = tmp_path / "empty.svh"
    header.write_text("localparam int CONVERSION_SHIFT = 16;\n")
    with pytest.raises(trim_error.TrimError):
        trim_error.main(["--log", f"{CASES}/sample.log", "--header", str(header)])

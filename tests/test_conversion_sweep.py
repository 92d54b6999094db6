"""Tests of the conversion sweep's log reading"""

import pytest

from scripts import conversion_sweep


def test_reads_the_one_figure():
    log = "iptat_na = 512\nmu_front = 0.43051\nvbe_v = 0.59\n"
    assert conversion_sweep.read_mu(log, "case") == pytest.approx(0.43051)


def test_missing_figure_fails():
    with pytest.raises(conversion_sweep.SweepError):
        conversion_sweep.read_mu("iptat_na = 512\n", "case")


def test_repeated_figure_fails():
    with pytest.raises(conversion_sweep.SweepError):
        conversion_sweep.read_mu("mu_front = 0.4\nmu_front = 0.5\n", "case")


def test_garbled_figure_fails():
    with pytest.raises(conversion_sweep.SweepError):
        conversion_sweep.read_mu("mu_front = 0.4x\n", "case")


def test_mu_out_of_range_fails():
    with pytest.raises(conversion_sweep.SweepError):
        conversion_sweep.read_mu("mu_front = 1.5\n", "case")


def test_csv_has_header_and_rows(tmp_path):
    path = tmp_path / "sweep.csv"
    conversion_sweep.write_csv(path, [(-20.0, 0.37), (110.0, 0.57)], "tt")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert lines == ["die_temperature_c,mu", "-20.00,0.370000", "110.00,0.570000"]

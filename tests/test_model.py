"""Model arithmetic and readers"""

import math
from types import SimpleNamespace
from pathlib import Path

import numpy
import pytest

from model import blocks, decimator, kit, mismatch, modulator, noise, sensor
from model.agreement import delta
from model.equations import FrontEnd, ideal_delta_vbe, ratio_of_currents
from model.netlist import NetlistError, device_groups, read_subcircuits, spice_number
from model.perturb import Perturbation

CASES = Path(__file__).parent / "cases" / "model"
COEFFICIENTS = modulator.Coefficients(2.4e-12, 0.5, 1.0)


def cells():
    return read_subcircuits((CASES / "cells.spice").read_text())


# Numbers and netlists

def test_spice_numbers():
    assert spice_number("1.25u") == pytest.approx(1.25e-6)
    assert spice_number("3meg") == pytest.approx(3e6)
    assert spice_number("52e-6") == pytest.approx(52e-6)
    with pytest.raises(NetlistError):
        spice_number("wide")


def test_groups_follow_connections():
    groups = {(group.kind, group.representative.name, group.count) for group in device_groups(cells()["fe_core"])}
    assert ("npn", "XQ1-1", 2) in groups
    assert ("npn", "XQ8-1", 1) in groups
    assert ("mos", "XN1A", 2) in groups
    assert ("mos", "XN2A", 1) in groups
    assert ("resistor", "XRP1", 2) in groups
    assert ("resistor", "XRC1", 3) in groups


def test_continued_line_keeps_its_length():
    pmos = [group for group in device_groups(cells()["fe_core"]) if group.model == "sg13_hv_pmos"]
    assert pmos[0].length == pytest.approx(14e-6)


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError):
        read_subcircuits(".subckt broken a b\nXR1 a b vss rppd w=1u l=2u\n")


def test_perturbation_touches_one_unit_of_each_group():
    statistics = kit.Statistics(0.007, 0.005, 0.0045, 0.004, 3e-9, 3e-9, 0.1, 0.087, 0.0024, (1e-6, 52e-6))
    perturbation = Perturbation(cells(), ["fe_core"], statistics)
    text = perturbation.cell_text("fe_core")
    assert text.count("bvt_") == 3
    assert text.count("bres_") == 2
    assert text.count("barea_") == 3
    assert "XN1B n1d vgn q1 vss" in text
    assert perturbation.points[-1].parameter == "none"


def test_kit_sigmas_scale_with_area():
    statistics = kit.Statistics(0.007, 0.005, 0.0045, 0.004, 0.0, 0.0, 0.1, 0.087)
    group = device_groups(cells()["fe_core"])
    pmos = next(item for item in group if item.model == "sg13_hv_pmos")
    assert statistics.mos_vt_sigma(pmos) == pytest.approx(0.0045 / math.sqrt(1.25 * 14))
    assert statistics.mos_beta_sigma(pmos) == pytest.approx(0.004 / math.sqrt(1.25 * 14))


def test_kit_parameter_missing_fails():
    with pytest.raises(kit.KitError):
        kit.read_param(".param other = 1", "sg13g2_hv_nmos_delvto_mm", "library")


def test_cmim_capacitance():
    assert kit.cmim_capacitance(40e-6, 40e-6, (1.5e-15, 40e-18)) == pytest.approx(2.4064e-12)


# Equations

def test_ideal_delta_vbe():
    assert ideal_delta_vbe(27.0) == pytest.approx(0.0258650 * math.log(8), rel=1e-4)


def test_mu_of_currents():
    assert ratio_of_currents(1.0, 3.0) == pytest.approx(0.25)
    assert ratio_of_currents(3.0, 1.0) == pytest.approx(0.75)


def front_end(units=68):
    temperatures = numpy.array([-20.0, 27.0, 110.0])
    delta_vbe = ideal_delta_vbe(temperatures)
    vbe = numpy.array([0.66, 0.59, 0.46])
    return FrontEnd(temperatures, delta_vbe, vbe, delta_vbe / 100e3, vbe / 900e3, 8, units)


def test_ctat_units_scale_ctat_current():
    model = front_end()
    assert model.ctat_current(27.0, 34) == pytest.approx(2 * model.ctat_current(27.0))
    assert model.ptat_current(27.0) == pytest.approx(ideal_delta_vbe(27.0) / 100e3)


# Modulator and noise

def test_modulator_decodes_its_input():
    mu = numpy.array([0.3712, 0.4411, 0.5690])
    decoded = modulator.decoded_mu(mu, COEFFICIENTS)
    assert numpy.all(numpy.abs(decoded - mu) < 2e-3)


def test_modulator_more_ptat_gives_more_ones():
    low, high = modulator.decoded_mu(numpy.array([0.40, 0.55]), COEFFICIENTS)
    assert high - low == pytest.approx(0.15, abs=4e-3)


def test_noise_transfer_ratio():
    assert COEFFICIENTS.noise_transfer_ratio == pytest.approx(2.0)


def test_coefficients_from_netlist():
    found = sensor.modulator_coefficients(cells(), "xc1 sum v1 cap_cmim w=40u l=40u\n", (1.5e-15, 40e-18))
    assert found.first_capacitance == pytest.approx(2.4064e-12)
    assert found.feedforward == pytest.approx(2.0)
    assert found.second_gain == pytest.approx(kit.cmim_capacitance(12.9e-6, 12.9e-6, (1.5e-15, 40e-18))
                                              / kit.cmim_capacitance(18.25e-6, 18.25e-6, (1.5e-15, 40e-18)))


def test_coefficients_need_c1():
    with pytest.raises(NetlistError):
        sensor.modulator_coefficients(cells(), "xc2 sum v1 cap_cmim w=40u l=40u\n", (1.5e-15, 40e-18))


def test_conversion_response():
    assert noise.conversion_response(numpy.array([0.0]))[0] == pytest.approx(1.0)
    assert noise.conversion_response(numpy.array([1 / 256e-6]))[0] == pytest.approx(0.0, abs=1e-12)


def test_white_noise_through_the_conversion():
    weights = numpy.array([decimator.report_weight(n) for n in range(512)]) / 2 ** 16
    density = 1e-4
    expected = math.sqrt(density ** 2 / (2 * 1e-6) * numpy.sum(weights ** 2))
    frequency = numpy.geomspace(0.1, 1e8, 50)
    assert noise.integrate(frequency, numpy.full(50, density)) == pytest.approx(expected, rel=0.02)


def test_noise_rejects_bad_spectra():
    with pytest.raises(ValueError):
        noise.integrate(numpy.array([10.0, 1.0]), numpy.array([1.0, 1.0]))
    with pytest.raises(ValueError):
        noise.integrate(numpy.array([1.0, 10.0]), numpy.array([1.0, numpy.nan]))


def test_noise_split_into_flicker_and_white():
    vectors = {"frequency": numpy.array([1.0]), "onoise_spectrum": numpy.array([5.0]),
               "onoise_n.x1.nr1": numpy.array([5.0]), "onoise_n.x1.nr1_body 1/f noise": numpy.array([3.0]),
               "onoise_n.x1.nr1_body thermal noise": numpy.array([4.0])}
    split = noise.split_contributions(vectors)
    assert split["onoise_n.x1.nr1_body 1/f noise"] == ("n.x1.nr1", "flicker")
    assert split["onoise_n.x1.nr1_body thermal noise"] == ("n.x1.nr1", "white")


# Mismatch and trim

def test_mu_shift_sign():
    assert mismatch.mu_shift(0.5, 0.01, 0.0) == pytest.approx(0.0025)
    assert mismatch.mu_shift(0.5, 0.0, 0.01) == pytest.approx(-0.0025)


def test_trim_removes_the_offset_at_27():
    temperatures = numpy.array([-20.0, 27.0, 110.0])
    readings = numpy.array([[-19.0, 28.0, 112.0]])
    assert mismatch.trimmed(readings, temperatures)[0] == pytest.approx([0.0, 0.0, 1.0])


def test_trim_needs_27():
    with pytest.raises(ValueError):
        mismatch.trimmed(numpy.zeros((1, 2)), numpy.array([-20.0, 110.0]))


def test_envelope_takes_mean_and_spread():
    errors = numpy.array([[1.0, -2.0], [3.0, -4.0]])
    assert mismatch.three_sigma_envelope(errors) == pytest.approx([2.0 + 3.0, 3.0 + 3.0])


def test_group_contribution_grows_with_root_of_units():
    one = mismatch.Sensitivity("N1, N2", 1, numpy.array([0.001, 0.0, 0.002]), numpy.zeros(3))
    four = mismatch.Sensitivity("N1, N2", 4, one.ptat, one.ctat)
    mu = numpy.full(3, 0.5)
    assert mismatch.group_contribution(four, mu, 600.0, 1) == pytest.approx(2 * mismatch.group_contribution(one, mu, 600.0, 1))
    assert mismatch.group_contribution(one, mu, 600.0, 1)[2] == pytest.approx(3 * 600 * 0.25 * 0.002)


def test_draws_repeat_with_the_seed():
    devices = [mismatch.Sensitivity("Q1", 4, numpy.array([0.01, 0.0]), numpy.array([0.0, 0.01]))]
    up, down = (numpy.zeros(2), numpy.zeros(2)), (numpy.zeros(2), numpy.zeros(2))
    first = mismatch.draw(devices, up, down, draws=100)
    second = mismatch.draw(devices, up, down, draws=100)
    assert numpy.array_equal(first[0], second[0])
    assert numpy.std(first[0][:, 0]) == pytest.approx(0.02, rel=0.2)


# Readers

def test_sweep_with_missing_columns_fails():
    with pytest.raises(blocks.SimulationError):
        blocks.read_segment(CASES / "garbled_sweep.txt", blocks.OUTPUT_COLUMNS, [27.0], 2)


def write_segment(path, temperatures, steps):
    """Rows as wrdata writes a temperature sweep inside the mismatch steps: value = 1000 step + temperature."""
    rows = []
    for step in range(steps):
        for temperature in temperatures:
            value = 1000 * step + temperature
            rows.append(" ".join(f"{temperature} {value + column}" for column in range(len(blocks.OUTPUT_COLUMNS))))
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("temperatures", [[27.0, 45.0, 63.0], [27.0, 9.0, -9.0]])
def test_segment_rows_run_through_the_temperatures(tmp_path, temperatures):
    columns = blocks.read_segment(write_segment(tmp_path / "segment.txt", temperatures, 3),
                                  blocks.OUTPUT_COLUMNS, temperatures, 3)
    assert list(columns[temperatures[2]]["iptat"]) == [temperatures[2], 1000 + temperatures[2], 2000 + temperatures[2]]
    assert list(columns[temperatures[1]]["ictat"]) == [temperatures[1] + 1, 1001 + temperatures[1], 2001 + temperatures[1]]


def test_segment_with_a_missing_row_fails(tmp_path):
    path = write_segment(tmp_path / "segment.txt", [27.0, 45.0], 3)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_segment(path, blocks.OUTPUT_COLUMNS, [27.0, 45.0], 3)


def test_raw_with_missing_values_fails():
    with pytest.raises(blocks.SimulationError):
        blocks.read_ascii_raw(CASES / "stopped.raw")


def test_missing_raw_fails():
    with pytest.raises(OSError):
        blocks.read_ascii_raw(CASES / "absent.raw")


# Agreement

def test_delta_is_model_minus_transistors():
    assert delta(1747, 1740) == pytest.approx(7 / 64)
    assert delta(1740, 1747) == pytest.approx(-7 / 64)


# Refit

def synthetic_model(curvature):
    """A sensor whose VBE bends by curvature volts at both ends, with no mismatch."""
    temperatures = numpy.array([-20.0, 27.0, 110.0])
    delta_vbe = ideal_delta_vbe(temperatures)
    vbe = 0.59 - 1.5e-3 * (temperatures - 27) + curvature * ((temperatures - 27) / 70) ** 2
    front = FrontEnd(temperatures, delta_vbe, vbe, delta_vbe / 100e3, vbe / 850e3, 8, 68)
    zero = (numpy.zeros(3), numpy.zeros(3))
    return sensor.Model("tt", front, temperatures, [], zero, zero, COEFFICIENTS, {}, {})


@pytest.mark.parametrize("curvature", [-0.004, 0.004])
def test_refit_finds_the_count_with_the_least_error(curvature):
    model = synthetic_model(curvature)
    best = sensor.refit(model)
    errors = {count: sensor.refit(model, count)["worst_c"] for count in range(56, 81)}
    assert best["worst_c"] == pytest.approx(min(errors.values()))
    assert best["ctat_units"] == min(errors, key=errors.get)


def test_refit_of_the_circuit_count_reads_27_at_27():
    model = synthetic_model(0.0)
    best = sensor.refit(model, 68)
    assert best["gain"] * model.nominal_mu(68)[1] - best["offset"] == pytest.approx(27.0)


def test_model_header_round_trip(tmp_path):
    import json
    from scripts import fit_conversion

    results = tmp_path / "model_results.json"
    results.write_text(json.dumps(synthetic_model(0.002).to_json()))
    header = tmp_path / "conversion.svh"
    assert fit_conversion.main(["--model", str(results), str(header)]) == 0
    best = sensor.refit(synthetic_model(0.002), 68)
    assert "Generated by scripts/fit_conversion.py from the model" in header.read_text()
    assert decimator.read_conversion(header).gain == round(best["gain"] * 64)


def test_model_header_needs_results(tmp_path):
    from scripts import fit_conversion

    assert fit_conversion.main(["--model", str(tmp_path / "absent.json"), str(tmp_path / "out.svh")]) == 1
    assert not (tmp_path / "out.svh").exists()


def test_global_spread_drawn_at_typical_hbt_only():
    for library, drawn in (("hbt_typ", True), ("hbt_typ_stat", True), ("hbt_wcs", False), ("hbt_bcs", False)):
        model = SimpleNamespace(statistics={"hbt_library": library})
        assert sensor.global_spread_drawn(model) is drawn

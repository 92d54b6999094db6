"""Front-end sweep planning and state checks"""

import numpy
import pytest

from model import blocks


# Temperature grid

@pytest.mark.parametrize("start, end", [(-20.0, 110.0), (110.0, -20.0), (27.0, -20.0), (-20.0, 27.0)])
def test_grid_ends_exactly_and_keeps_its_steps(start, end):
    temperatures, between = blocks.temperature_grid(start, end)
    print(f"grid {start:g} to {end:g}: {len(temperatures)} temperatures, every {between} kept")
    assert temperatures[0] == start and temperatures[-1] == pytest.approx(end, abs=1e-12)
    steps = numpy.abs(numpy.diff(temperatures))
    assert steps.max() <= blocks.CONTINUATION_STEP_C + 1e-9
    kept = temperatures[::between]
    assert kept[-1] == temperatures[-1]
    assert numpy.abs(numpy.diff(kept)).max() <= blocks.TEMPERATURE_STEP_C + 1e-9


def test_grid_halves_its_step_at_each_refinement():
    first, kept_first = blocks.temperature_grid(-20.0, 110.0, 1)
    second, kept_second = blocks.temperature_grid(-20.0, 110.0, 2)
    assert len(second) - 1 == 2 * (len(first) - 1)
    assert second[::kept_second] == pytest.approx(first[::kept_first])


# Running state

def columns(iptat, d2, vref):
    return {"iptat": numpy.array(iptat), "d2": numpy.array(d2), "vref": numpy.array(vref)}


def test_running_state_passes():
    blocks.check_running(columns([5.1e-7, 5.2e-7], [1.221, 1.2235], [1.223, 1.223]), "tt")


@pytest.mark.parametrize("d2", [[0.74, 1.222], [1.222, 0.74]])
def test_high_current_state_fails_at_any_step(d2):
    with pytest.raises(blocks.SimulationError, match="running state"):
        blocks.check_running(columns([2.2e-6, 5.1e-7], d2, [1.24, 1.223]), "tt")


@pytest.mark.parametrize("iptat", [[1e-12, 5.1e-7], [5.1e-7, 1e-12]])
def test_zero_current_state_fails_at_any_step(iptat):
    with pytest.raises(blocks.SimulationError, match="not running"):
        blocks.check_running(columns(iptat, [1.222, 1.222], [1.223, 1.223]), "tt")


def test_offset_just_inside_and_outside_the_limit():
    blocks.check_running(columns([5e-7], [1.2329], [1.223]), "tt")
    with pytest.raises(blocks.SimulationError):
        blocks.check_running(columns([5e-7], [1.2131], [1.2232]), "tt")


# Noise run's operating point

def test_noise_offset_is_read_from_the_log():
    assert blocks.noise_offset("op\nd2_offset_v = -1.3e-03\nnoise\n", "noise_27") == pytest.approx(-1.3e-3)


@pytest.mark.parametrize("log", ["d2_offset_v = -5.0e-01\n", "d2_offset_v = nan\n", "no offset here\n",
                                 "d2_offset_v = \n"])
def test_noise_offset_out_of_state_garbled_or_missing_fails(log):
    with pytest.raises(blocks.SimulationError):
        blocks.noise_offset(log, "noise_93")


# Merged segments

def parts_of(start, ends):
    parts = []
    for end in ends:
        temperatures, between = blocks.temperature_grid(start, end)
        parts.append({round(value, 6): (end, round(value, 6)) for value in temperatures[::between]})
    return parts


@pytest.mark.parametrize("ends", [(27.0, 110.0), (110.0, 27.0)])
def test_nearer_segment_is_kept_where_segments_overlap(ends):
    merged = blocks.merge_segments(-20.0, list(ends), parts_of(-20.0, ends))
    temperatures = [temperature for _, temperature in merged]
    assert temperatures == sorted(temperatures)
    assert temperatures[0] == -20.0 and 27.0 in temperatures and temperatures[-1] == 110.0
    assert all(end == 27.0 for end, temperature in merged if temperature <= 27.0)
    assert all(end == 110.0 for end, temperature in merged if temperature > 27.0)
    assert numpy.diff(temperatures).min() > 3.0


def test_segments_on_both_sides_of_the_corner_are_joined():
    merged = blocks.merge_segments(27.0, [-20.0, 110.0], parts_of(27.0, [-20.0, 110.0]))
    temperatures = [temperature for _, temperature in merged]
    assert temperatures[0] == -20.0 and temperatures[-1] == 110.0
    assert temperatures.count(27.0) == 1

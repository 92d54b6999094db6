"""Transition charge and the effective bitstream mean"""

import numpy
import pytest

from model import modulator
from model.transitions import TransitionError, measure

PERIOD = 1e-6
STEP = 1e-9
PTAT, CTAT = 0.5e-6, 0.6e-6
COEFFICIENTS = modulator.Coefficients(2.4e-12, 0.5, 1.0)


def record(rise_delay=0.0, fall_delay=0.0, ptat_scale=1.0, count=120, phase=0.01):
    """Bits of a mu of 0.45 with edges at phase, and the summing-node current that late switching gives."""
    bits, _ = modulator.simulate([0.45], COEFFICIENTS, count=count)
    bits = bits[0].astype(bool)
    time = numpy.arange(0, count * PERIOD, STEP)
    index = numpy.floor(time / PERIOD - phase).astype(int).clip(0, count - 1)
    level = bits[index]
    previous = bits[(index - 1).clip(0)]
    since = time - (index + phase) * PERIOD
    current = numpy.where(level, -CTAT, PTAT * ptat_scale)
    late_rise = level & ~previous & (since < rise_delay)
    late_fall = ~level & previous & (since < fall_delay)
    current = numpy.where(late_rise, PTAT * ptat_scale, current)
    current = numpy.where(late_fall, -CTAT, current)
    voltage = numpy.where(level, 3.3, 0.0)
    return time, current, numpy.full_like(time, PTAT), numpy.full_like(time, CTAT), voltage


def test_late_rising_edge_adds_charge_on_the_side_of_bit_0():
    found = measure(*record(rise_delay=2e-9), 1.65, 10, 110)
    assert found.pair_charge == pytest.approx(2e-9 / PERIOD, rel=0.05)
    assert found.ptat_error == pytest.approx(0, abs=1e-4)
    assert found.ctat_error == pytest.approx(0, abs=1e-4)
    assert found.edge_phase == pytest.approx(0.01, abs=2e-3)


def test_late_falling_edge_takes_charge_away():
    found = measure(*record(fall_delay=3e-9), 1.65, 10, 110)
    assert found.pair_charge == pytest.approx(-3e-9 / PERIOD, rel=0.05)


def test_bit_charge_against_the_mean_current():
    found = measure(*record(ptat_scale=1.002), 1.65, 10, 110)
    assert found.ptat_error == pytest.approx(0.002, rel=0.05)
    assert found.ctat_error == pytest.approx(0, abs=1e-4)
    assert found.pair_charge == pytest.approx(0, abs=2e-5)


def test_unequal_lengths_fail():
    time, current, ptat, ctat, bits = record()
    with pytest.raises(TransitionError):
        measure(time, current[:-1], ptat, ctat, bits, 1.65, 10, 110)


def test_a_bit_that_never_changes_fails():
    time, current, ptat, ctat, bits = record()
    with pytest.raises(TransitionError):
        measure(time, current, ptat, ctat, numpy.zeros_like(bits), 1.65, 10, 110)


def test_bit_edges_past_the_window_start_fail():
    with pytest.raises(TransitionError):
        measure(*record(phase=0.4), 1.65, 10, 110)


def test_a_short_record_fails():
    with pytest.raises(TransitionError):
        measure(*record(count=60), 1.65, 10, 110)


def test_rising_density_of_sparse_bits():
    # Every 1 stands alone at a small mu, and every 0 at a large one
    assert modulator.rising_density(0.1, COEFFICIENTS) == pytest.approx(0.1, abs=0.002)
    assert modulator.rising_density(0.85, COEFFICIENTS) == pytest.approx(0.15, abs=0.002)
    for mu in (0.3, 0.45, 0.6):
        assert 0 < modulator.rising_density(mu, COEFFICIENTS) <= min(mu, 1 - mu) + 1e-3


def test_effective_mu_adds_pair_charge_at_each_rising_edge():
    assert modulator.effective_mu(0.1, COEFFICIENTS) == pytest.approx(0.1)
    charged = modulator.Coefficients(2.4e-12, 0.5, 1.0, pair_charge=0.002)
    assert modulator.effective_mu(0.1, charged) == pytest.approx(0.1 + 0.002 * 0.1, abs=5e-6)
    assert modulator.effective_mu(0.85, charged) == pytest.approx(0.85 + 0.002 * 0.15, abs=5e-6)

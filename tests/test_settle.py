"""Start-up count"""
import pytest

from cabhold import settle

LSB = 1.5625e-3


def test_known_count():
    samples = [0.0, 0.3, 0.69, 0.7005, 0.6998, 0.7, 0.7, 0.7]
    assert settle.cycles_to_valid(samples, LSB) == 4


def test_late_excursion_counts():
    samples = [0.7, 0.7, 0.6, 0.7, 0.7, 0.7]
    assert settle.cycles_to_valid(samples, LSB) == 4


def test_valid_at_first_edge():
    assert settle.cycles_to_valid([0.7, 0.7, 0.7, 0.7], LSB) == 1


def test_never_settled_fails():
    with pytest.raises(settle.SettleError):
        settle.cycles_to_valid([0.0, 0.2, 0.4, 0.6, 0.7], LSB)


def test_too_few_fails():
    with pytest.raises(settle.SettleError):
        settle.cycles_to_valid([0.7, 0.7], LSB)

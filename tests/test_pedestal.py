"""Trim arithmetic"""
import pytest

from cabhold import pedestal


def test_step_from_two_codes():
    assert pedestal.unit_step(-1.0, 2.2) == pytest.approx(0.4)


def test_code_cancels_pedestal_with_sign():
    assert pedestal.trim_code(2.0, 0.4) == -5
    assert pedestal.trim_code(-2.0, 0.4) == 5


def test_code_clamped():
    assert pedestal.trim_code(9.0, 0.4) == -15
    assert pedestal.trim_code(-9.0, 0.4) == 15


def test_reversed_or_dead_step_fails():
    with pytest.raises(pedestal.TrimError):
        pedestal.trim_code(1.0, -0.4)
    with pytest.raises(pedestal.TrimError):
        pedestal.trim_code(1.0, 0.0)


def test_pins():
    assert pedestal.trim_pins(5) == {"trim4": 0, "trim3": 0, "trim2": 1, "trim1": 0, "trim0": 1}
    assert pedestal.trim_pins(-12) == {"trim4": 1, "trim3": 1, "trim2": 1, "trim1": 0, "trim0": 0}
    with pytest.raises(pedestal.TrimError):
        pedestal.trim_pins(16)

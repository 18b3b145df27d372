"""Spectrum figures"""
import numpy as np
import pytest

from cabhold import spectrum

LENGTH = 128
SIGNAL_BIN = 31


def tone(bin_number, amplitude, phase=0.3):
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * np.pi * bin_number * n / LENGTH + phase)


def record(hd2_dbc, hd3_dbc, amplitude=0.8):
    samples = tone(SIGNAL_BIN, amplitude)
    samples += tone(2 * SIGNAL_BIN, amplitude * 10 ** (hd2_dbc / 20), 1.1)
    samples += tone(3 * SIGNAL_BIN, amplitude * 10 ** (hd3_dbc / 20), 2.0)
    return samples + 0.6


def test_known_harmonics():
    result = spectrum.figures(record(-80.0, -70.0), SIGNAL_BIN)
    assert result["hd2_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert result["hd3_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.01)
    assert result["spur_bin"] == 35
    assert result["amplitude_v"] == pytest.approx(0.8, rel=1e-6)


@pytest.mark.parametrize("hd2, hd3, expected, spur", [(-66.0, -75.0, 66.0, 62), (-75.0, -66.0, 66.0, 35)])
def test_worst_spur_either_order(hd2, hd3, expected, spur):
    result = spectrum.figures(record(hd2, hd3), SIGNAL_BIN)
    assert result["sfdr_db"] == pytest.approx(expected, abs=0.01)
    assert result["spur_bin"] == spur


def test_wrong_signal_bin_fails():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.figures(record(-80.0, -80.0), 30)


def test_short_or_odd_record_fails():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.figures(record(-80.0, -80.0)[:127], SIGNAL_BIN)


def test_nan_fails():
    samples = record(-80.0, -80.0)
    samples[5] = np.nan
    with pytest.raises(spectrum.MeasurementError):
        spectrum.figures(samples, SIGNAL_BIN)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "samples.txt"
    samples = np.concatenate([np.zeros(4), record(-80.0, -70.0)])
    path.write_text("".join(f"{index} {value:.12e}\n" for index, value in enumerate(samples)))
    assert spectrum.main([str(path), "--bin", "31", "--skip", "4", "--count", "128"]) == 0
    printed = capsys.readouterr().out
    assert "sfdr_db = 70.00" in printed


def test_missing_file_fails(tmp_path):
    assert spectrum.main([str(tmp_path / "none.txt"), "--bin", "31"]) == 1


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("0 0.1\n1 x0.2\n")
    assert spectrum.main([str(path), "--bin", "31"]) == 1


def test_too_few_samples_fails(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("".join(f"{value}\n" for value in record(-80.0, -80.0)[:100]))
    assert spectrum.main([str(path), "--bin", "31", "--count", "128"]) == 1


def test_sndr_of_a_known_spur():
    samples = tone(SIGNAL_BIN, 0.8) + tone(40, 0.8e-3) + 0.6
    assert spectrum.sndr(samples, SIGNAL_BIN) == pytest.approx(60.0, abs=0.01)


def test_sndr_counts_noise_and_distortion_together():
    samples = record(-66.0, -66.0)
    assert spectrum.sndr(samples, SIGNAL_BIN) == pytest.approx(66.0 - 10 * np.log10(2), abs=0.01)


def test_sndr_of_the_wrong_bin_or_a_nan_fails():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sndr(record(-66.0, -66.0), 30)
    samples = record(-66.0, -66.0)
    samples[3] = np.nan
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sndr(samples, SIGNAL_BIN)


def test_record_drops_settling_and_keeps_the_count():
    samples = np.arange(140.0)
    kept = spectrum.record(samples, 4, 128)
    assert len(kept) == 128 and kept[0] == 4.0 and kept[-1] == 131.0


def test_record_fails_when_short():
    with pytest.raises(spectrum.MeasurementError, match="126 samples after settling, 128 needed"):
        spectrum.record(np.arange(130.0), 4, 128)

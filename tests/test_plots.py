# Datasheet plot readers

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "plots")
sys.path.insert(0, os.path.join(ROOT, "doc", "plots"))

import pedestal  # noqa: E402
import trim_transfer  # noqa: E402


def test_pedestal_reads_each_sample():
    print("reading tests/cases/plots/trim")
    samples = pedestal.read_run(os.path.join(CASES, "trim"))
    assert sorted(samples) == ["ff_hot", "ss_cold", "tt"]
    seed, values = samples["tt"][0]
    assert seed == 1
    assert values == {"code": -1.0, "pretrim_mv": 0.52, "residual_mv": 0.11}


def test_pedestal_fails_on_a_missing_corner(tmp_path):
    shutil.copytree(os.path.join(CASES, "trim"), tmp_path / "trim")
    shutil.rmtree(tmp_path / "trim" / "ff_hot_sample_1")
    with pytest.raises(pedestal.RunError, match="ff_hot"):
        pedestal.read_run(tmp_path / "trim")


def test_pedestal_fails_on_a_garbled_value(tmp_path):
    shutil.copytree(os.path.join(CASES, "trim"), tmp_path / "trim")
    log = tmp_path / "trim" / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("residual_mv = 0.11000", "residual_mv = nan mV"))
    with pytest.raises(pedestal.RunError, match="residual_mv"):
        pedestal.read_run(tmp_path / "trim")


def test_transfer_reads_signed_codes():
    print("reading tests/cases/plots/transfer")
    pedestals = trim_transfer.read_run(os.path.join(CASES, "transfer"))
    assert len(pedestals) == 31
    assert pedestals[0] == pytest.approx(0.1 - 0.4 * 15)
    assert pedestals[-1] == pytest.approx(0.1 + 0.4 * 15)


def test_transfer_fails_on_a_missing_code(tmp_path):
    text = open(os.path.join(CASES, "transfer", "command.log")).read()
    (tmp_path / "command.log").write_text(text.replace("pedestal_code_m7 ", "pedestal_code_x7 "))
    with pytest.raises(trim_transfer.RunError, match="-7"):
        trim_transfer.read_run(tmp_path)

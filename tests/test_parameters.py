import math

import numpy as np
import pytest

from lapseflash import agreement, parameters, spectrum
from lapseflash.record import RecordError


# TIME CONSTANTS

@pytest.mark.parametrize("tau", [0.5e-9, 1e-9])
def test_time_constant_of_a_first_order_response(tau):
    frequency = np.logspace(6, 11, 51)
    magnitude = 12.0 / np.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)
    assert parameters.time_constant(frequency, magnitude) == pytest.approx(tau, rel=0.01)


def test_flat_response_has_no_time_constant():
    with pytest.raises(RecordError):
        parameters.time_constant(np.logspace(6, 11, 51), np.ones(51))


# TRIP POINTS

def test_trip_points_and_gains_of_known_lines():
    vin = np.linspace(0.40, 0.80, 401)
    trips = np.array([0.45, 0.6237, 0.75])
    gains = np.array([10.0, 20.0, 12.5])
    differences = np.clip(gains * (vin[:, None] - trips), -0.6, 0.6)
    found, slopes = parameters.trip_points(vin, differences)
    assert found == pytest.approx(trips, abs=1e-9)
    assert slopes == pytest.approx(gains, rel=1e-6)


@pytest.mark.parametrize("shape", ["falling", "twice", "never"])
def test_comparator_without_one_rising_crossing_fails(shape):
    vin = np.linspace(0.40, 0.80, 401)
    wave = {"falling": 0.6 - vin, "twice": np.sin(40 * vin), "never": vin}[shape]
    with pytest.raises(RecordError):
        parameters.trip_points(vin, wave[:, None])


def test_values_at_three_taps_spread_over_fifteen():
    spread = parameters.spread([1.0, 4.0, 10.0])
    assert spread[1] == 1.0 and spread[7] == 4.0 and spread[13] == 10.0
    assert spread[0] == 1.0 and spread[14] == 10.0
    assert spread[4] == pytest.approx(2.5)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(RecordError):
        parameters.read_table(tmp_path / "absent.dat", 3)
    path = tmp_path / "sweep.dat"
    path.write_text("\n".join("1 2" for _ in range(20)) + "\n")
    with pytest.raises(RecordError):
        parameters.read_table(path, 3)
    path.write_text("\n".join("1 2 nan" for _ in range(20)) + "\n")
    with pytest.raises(RecordError):
        parameters.read_table(path, 3)


def test_single_value_printed_twice_fails():
    assert parameters.single({"range1_tap1": [0.4]}, "range1_tap1") == 0.4
    with pytest.raises(RecordError):
        parameters.single({"range1_tap1": [0.4, 0.41]}, "range1_tap1")
    with pytest.raises(RecordError):
        parameters.single({}, "range1_tap1")


# BENCH DECKS

def test_agreement_ramp_is_the_ramp_bench_at_eight_samples_per_lsb(monkeypatch, tmp_path):
    for name in ("benches/ramp.sp", "build/encoder.sp", "circuits/lapseflash.sp"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        source = agreement.ROOT / name
        (tmp_path / name).write_text(source.read_text() if name.startswith("benches") else "* stand-in\n")
    monkeypatch.setattr(agreement, "ROOT", tmp_path)
    monkeypatch.setattr(agreement, "STDCELLS", "stdcells.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "stdcells.spice").write_text("* stand-in\n")
    deck = agreement.ramp_deck(1)
    assert ".param per_lsb = 8" in deck and ".param samples = 124" in deck
    assert ".param per_lsb = 4" not in deck and ".include blocks.inc" not in deck
    assert deck.startswith(".param narrow=1\n")


def test_agreement_ramp_refuses_a_ramp_deck_it_cannot_change(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/ramp.sp").write_text("title\n.param samples = 99\n.end\n")
    monkeypatch.setattr(agreement, "ROOT", tmp_path)
    with pytest.raises(RecordError):
        agreement.ramp_deck(0)


def test_sndr_refuses_a_record_of_the_wrong_length():
    with pytest.raises(RecordError):
        spectrum.sndr_db(np.zeros(spectrum.SAMPLES - 1))

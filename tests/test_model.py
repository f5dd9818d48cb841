import json

import numpy as np
import pytest

from lapseflash import measure, model, spectrum, transfer

IDEAL = model.Ladder(1000.0, 0.0, 0.0, reference_ohm=0.0)
REAL = model.Ladder(1000.0, 100.0, 100.0)


def ideal_converter(narrow, offsets=None):
    return model.Converter(IDEAL, narrow, np.zeros(15) if offsets is None else offsets)


def ramp_transitions(converter, narrow, per_lsb=64):
    """Transitions of a slow ramp through the converter, read as the ramp bench reads them."""
    low, high = transfer.span(narrow)
    step = transfer.lsb(narrow)
    vin = np.arange(low - 0.5 * step, high + 0.5 * step, step / per_lsb) + step / (2 * per_lsb)
    codes = converter.convert(vin, vin, vin)
    return measure.ramp_figures(vin, codes, narrow)["transitions"]


def parameter_set(ladder=REAL, spacing=1.0):
    """Parameters of both ranges as the block simulations write them, from a known ladder."""
    entries = {}
    for key, narrow in (("wide", 0), ("narrow", 1)):
        taps = ladder.taps(narrow)
        taps = taps[7] + spacing * (taps - taps[7])
        current = ladder.current(narrow)
        entries[key] = {
            "narrow": narrow,
            "taps_v": taps.tolist(),
            "vrefp_pin_v": model.VREFP - ladder.reference_ohm * current,
            "vrefn_pin_v": model.VREFN + ladder.reference_ohm * current,
            "offsets_v": [0.0] * 15,
            "preamp_gain": [10.0] * 15,
            "preamp_tau_s": [1e-9] * 15,
            "column_tau_s": 0.6e-9,
            "noise_v": [0.3e-3] * 15,
        }
    return entries


# LADDER

@pytest.mark.parametrize("narrow", [0, 1])
def test_ideal_parameters_give_the_ideal_transfer_function(narrow):
    points = ramp_transitions(ideal_converter(narrow), narrow)
    assert np.max(np.abs(points - transfer.ideal_transitions(narrow))) <= transfer.lsb(narrow) / 128 + 1e-12


def test_fit_recovers_the_resistances_of_a_ladder():
    ladder = model.Ladder(1010.0, 90.0, 110.0)
    current = ladder.current(0)
    fitted = model.Ladder.fit(ladder.taps(0), model.VREFP - 50 * current, model.VREFN + 50 * current)
    assert fitted.unit_ohm == pytest.approx(1010.0)
    assert fitted.switch_top_ohm == pytest.approx(90.0)
    assert fitted.switch_bottom_ohm == pytest.approx(110.0)


def test_narrow_range_follows_eight_units_in_each_segment():
    ladder = model.Ladder(1000.0, 100.0, 100.0)
    current = 0.9 / (100 + 32 * 1000.0)
    assert ladder.taps(1)[0] == pytest.approx(0.15 + current * (50 + 9 * 1000.0))


# THRESHOLDS

@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_one_threshold_shift_moves_exactly_one_transition(shift):
    narrow = 1
    offsets = np.zeros(15)
    offsets[4] = shift * transfer.lsb(narrow)
    moved = ramp_transitions(ideal_converter(narrow, offsets), narrow)
    errors = (moved - transfer.ideal_transitions(narrow)) / transfer.lsb(narrow)
    assert errors[4] == pytest.approx(shift, abs=1 / 64)
    assert np.max(np.abs(np.delete(errors, 4))) <= 1 / 64


def test_encoder_removes_a_single_bubble():
    thermometer = np.array([1, 1, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0], dtype=bool)
    assert model.encode(thermometer) == 4
    assert model.encode(np.ones(15, bool)) == 15
    assert model.encode(np.zeros(15, bool)) == 0


def test_column_pole_delays_a_ramp_by_its_time_constant():
    time = np.linspace(0, 20e-9, 2001)
    out = model.lowpass(time, 1e6 * time, 1e-9)
    assert out[-1] == pytest.approx(1e6 * (time[-1] - 1e-9), rel=1e-6)


# PARAMETER FILE

def write(tmp_path, parameters):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    return path


def test_parameter_file_of_a_real_ladder_loads(tmp_path):
    ladder = model.Ladder(1005.0, 80.0, 70.0)
    converter = model.load(write(tmp_path, parameter_set(ladder)), 1)
    assert converter.ladder.unit_ohm == pytest.approx(1005.0)
    assert converter.thresholds() == pytest.approx(ladder.taps(1))


def test_factor_of_two_in_lsb_fails(tmp_path):
    with pytest.raises(model.ModelError, match="spaced"):
        model.load(write(tmp_path, parameter_set(spacing=2.0)), 1)


def test_swapped_range_fails(tmp_path):
    parameters = parameter_set()
    parameters["wide"], parameters["narrow"] = parameters["narrow"], parameters["wide"]
    with pytest.raises(model.ModelError):
        model.load(write(tmp_path, parameters), 1)
    parameters["wide"]["narrow"], parameters["narrow"]["narrow"] = 0, 1
    with pytest.raises(model.ModelError, match="spaced"):
        model.load(write(tmp_path, parameters), 1)


def test_garbled_and_missing_parameter_files_fail(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"wide": {"narrow": 0, "taps_v": [0.2, ')
    with pytest.raises(model.ModelError):
        model.load(path, 0)
    parameters = parameter_set()
    parameters["narrow"]["noise_v"] = parameters["narrow"]["noise_v"][:14]
    with pytest.raises(model.ModelError, match="15 values"):
        model.load(write(tmp_path, parameters), 1)
    parameters = parameter_set()
    parameters["narrow"]["offsets_v"][3] = "nan"
    with pytest.raises(model.ModelError, match="finite"):
        model.load(write(tmp_path, parameters), 1)
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.load(tmp_path / "absent.json", 1)


# SPECTRUM

def test_ideal_converter_gives_the_sndr_of_a_four_bit_quantiser():
    for narrow in (0, 1):
        assert spectrum.sndr_db(spectrum.sine_codes(ideal_converter(narrow), narrow)) == pytest.approx(25.6, abs=0.3)


def test_noise_lowers_the_sndr():
    converter = ideal_converter(1)
    converter.noise_v = np.full(15, 0.3 * transfer.lsb(1))
    noisy = spectrum.sndr_db(spectrum.sine_codes(converter, 1, np.random.default_rng(1)))
    assert noisy < 24.5


def test_ladder_error_reads_a_shifted_narrow_tap(tmp_path):
    parameters = parameter_set()
    assert model.ladder_error_lsb(write(tmp_path, parameters), 1) == pytest.approx(0, abs=1e-9)
    parameters["narrow"]["taps_v"][7] -= 0.3 * transfer.lsb(1)
    assert model.ladder_error_lsb(write(tmp_path, parameters), 1) == pytest.approx(0.3)

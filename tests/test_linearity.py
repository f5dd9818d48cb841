import numpy as np
import pytest

from lapseflash import linearity, offsets, transfer
from lapseflash.record import RecordError

TAPS = transfer.ideal_transitions(1)
SEED = 7


def synthetic_trips(mean, sigma, copies=linearity.COPIES):
    """Offsets at the ideal taps whose fitted mean and sigma are exactly mean and sigma.

    Every tap's copies are spread about its mean in one pattern of zero sum, so the quadratic
    mean is met exactly and the squared residuals average the same at every tap. The pattern's
    mean square is set so that the pooled variance, after its correction for the three
    parameters of the mean, is sigma squared.
    """
    total = len(TAPS) * copies
    pattern = np.linspace(-1, 1, copies)
    pattern *= np.sqrt((total - 3) / total / np.mean(pattern ** 2))
    return mean + sigma * pattern[np.newaxis, :] * np.ones((len(TAPS), 1))


def direct_percentiles(taps, mean, sigma, seed):
    """The same statistic written out converter by converter."""
    normal = np.random.default_rng(seed).standard_normal((200, len(taps)))
    worst_dnl, worst_inl = [], []
    for row in normal:
        transitions = taps + mean + sigma * row
        step = (transitions[14] - transitions[0]) / 14
        dnl = [(transitions[code] - transitions[code - 1]) / step - 1 for code in range(1, 15)]
        inl = [(transitions[k] - transitions[0] - k * step) / step for k in range(15)]
        worst_dnl.append(max(abs(value) for value in dnl))
        worst_inl.append(max(abs(value) for value in inl))
    # 198th of 200 sorted, so that 99% of the converters lie at or below it
    return sorted(worst_dnl)[197], sorted(worst_inl)[197]


def curved_mean():
    centred = (TAPS - TAPS.mean()) / (np.ptp(TAPS) / 2)
    return 0.4e-3 + 0.3e-3 * centred + 0.2e-3 * centred ** 2


# KNOWN ANSWERS

@pytest.mark.parametrize("sigma", [3.0e-3, 3.6e-3, 4.0e-3])
def test_fit_of_placed_copies_is_exact(sigma):
    mean = curved_mean()
    means, sigmas = linearity.fit(synthetic_trips(mean[:, np.newaxis], sigma), TAPS)
    assert np.allclose(means, mean, atol=1e-12)
    assert np.allclose(sigmas, sigma, atol=1e-12)


def test_variance_linear_in_common_mode_is_fitted_exactly():
    variance = np.linspace(3.0e-3, 4.0e-3, len(TAPS)) ** 2
    variance = np.polyval(np.polyfit(TAPS, variance, 1), TAPS)
    trips = synthetic_trips(0.0, np.sqrt(variance)[:, np.newaxis])
    _, sigmas = linearity.fit(trips, TAPS)
    assert np.allclose(sigmas, np.sqrt(variance), rtol=1e-9)


@pytest.mark.parametrize("sigma", [3.0e-3, 3.6e-3, 4.0e-3])
def test_percentiles_match_a_direct_computation(sigma):
    mean = curved_mean()
    found = linearity.figures(TAPS, synthetic_trips(mean[:, np.newaxis], sigma), 1, SEED)
    dnl, inl = direct_percentiles(TAPS, mean, sigma, SEED)
    assert found["dnl_p99_lsb"] == pytest.approx(dnl, rel=1e-9)
    assert found["inl_p99_lsb"] == pytest.approx(inl, rel=1e-9)


def test_copies_in_reverse_order_give_the_same_figures():
    trips = synthetic_trips(curved_mean()[:, np.newaxis], 3.6e-3)
    trips[:, 0] += 0.5e-3
    trips[:, 1] -= 0.5e-3
    forward = linearity.figures(TAPS, trips, 1, SEED)
    reverse = linearity.figures(TAPS, trips[:, ::-1], 1, SEED)
    assert reverse["dnl_p99_lsb"] == pytest.approx(forward["dnl_p99_lsb"], rel=1e-12)
    assert reverse["inl_p99_lsb"] == pytest.approx(forward["inl_p99_lsb"], rel=1e-12)


def test_seed_sets_the_draws():
    trips = synthetic_trips(0.0, 3.6e-3)
    first = linearity.figures(TAPS, trips, 1, SEED)
    assert linearity.figures(TAPS, trips, 1, SEED)["inl_p99_lsb"] == first["inl_p99_lsb"]
    assert linearity.figures(TAPS, trips, 1, SEED + 1)["inl_p99_lsb"] != first["inl_p99_lsb"]


def test_shifted_transition_gives_known_dnl_and_inl():
    step = transfer.lsb(1)
    transitions = TAPS.copy()
    transitions[7] += 0.5 * step
    dnl, inl = linearity.dnl_inl(transitions)
    assert dnl[0, 6] == pytest.approx(0.5)
    assert dnl[0, 7] == pytest.approx(-0.5)
    assert inl[0, 7] == pytest.approx(0.5)
    assert np.max(np.abs(np.delete(inl[0], 7))) == pytest.approx(0, abs=1e-12)


# Case DR3 of the design review gives 0.62 LSB at an offset sigma of 4.0 mV, and 0.578 LSB is
# expected at 3.85 mV, both medians over seeds. One seed of 200 draws spreads by about 0.04 LSB,
# and the median of 21 seeds by about 0.01.
@pytest.mark.parametrize("sigma, expected, tolerance", [(3.85e-3, 0.578, 0.025), (4.0e-3, 0.62, 0.035)])
def test_inl_percentile_near_the_design_review(sigma, expected, tolerance):
    trips = synthetic_trips(0.0, sigma)
    found = [linearity.figures(TAPS, trips, 1, seed)["inl_p99_lsb"] for seed in range(1, 22)]
    assert np.median(found) == pytest.approx(expected, abs=tolerance)


# INPUTS THAT MUST FAIL

def test_taps_of_twice_the_lsb_fail():
    with pytest.raises(RecordError):
        linearity.figures(transfer.ideal_transitions(0), synthetic_trips(0.0, 3.6e-3), 1, SEED)
    with pytest.raises(RecordError):
        linearity.figures(TAPS, synthetic_trips(0.0, 3.6e-3), 0, SEED)


@pytest.mark.parametrize("damage", ["nan", "short", "one_copy", "flat", "falling_taps", "missing_tap"])
def test_garbled_input_fails(damage):
    taps, trips = TAPS.copy(), synthetic_trips(0.0, 3.6e-3)
    if damage == "nan":
        trips[4, 2] = np.nan
    elif damage == "short":
        trips = trips[:14]
    elif damage == "one_copy":
        trips = trips[:, :1]
    elif damage == "flat":
        trips = trips.ravel()
    elif damage == "falling_taps":
        taps[5], taps[6] = taps[6], taps[5]
    elif damage == "missing_tap":
        taps = taps[:14]
    with pytest.raises(RecordError):
        linearity.figures(taps, trips, 1, SEED)


def printed_search(trips, late=0.0):
    """Fake ngspice run of the search deck: each converter's deck prints its own trip points."""
    def run(folder, name, body, header, netlist):
        copy = int(name.rsplit("_", 1)[1]) - 1
        lines = []
        for index in range(trips.shape[0]):
            lines += [f"trip_1_{index + 1} = {trips[index, copy]:.9e}", f"late_1_{index + 1} = {late:.9e}"]
        return "\n".join(lines) + "\n"
    return run


def sample_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt sample 2\n.option seed=2 method=gear klu\n")
    return path


@pytest.mark.parametrize("damage", ["edge", "late", "missing", "twice", "nan"])
def test_search_that_did_not_converge_fails(monkeypatch, tmp_path, damage):
    trips = synthetic_trips(0.0, 3.6e-3, copies=2)
    if damage == "edge":
        trips[8, 1] = offsets.search_range()
    elif damage == "nan":
        trips[2, 0] = np.nan
    run = printed_search(trips, late=offsets.LATE_LIMIT * 2 if damage == "late" else 0.0)
    if damage == "missing":
        fake = lambda *arguments: run(*arguments).replace("trip_1_15 =", "trip_1_15 :")
    elif damage == "twice":
        fake = lambda *arguments: run(*arguments) + "trip_1_4 = 1.0e-3\n"
    else:
        fake = run
    monkeypatch.setattr(offsets.spice, "run", fake)
    with pytest.raises(RecordError):
        offsets.trip_points(tmp_path, sample_header(tmp_path), "netlist", 1.2, TAPS, 2)


def test_converged_search_is_shaped_by_common_mode_and_copy(monkeypatch, tmp_path):
    trips = synthetic_trips(0.0, 3.6e-3, copies=2)
    trips[3, 1] = 1.5e-3
    monkeypatch.setattr(offsets.spice, "run", printed_search(trips))
    found = offsets.trip_points(tmp_path, sample_header(tmp_path), "netlist", 1.2, TAPS, 2)
    assert np.allclose(found, trips, rtol=1e-8, atol=0)


def test_every_converter_draws_its_own_mismatch(tmp_path):
    header = sample_header(tmp_path)
    assert offsets.converter_header(tmp_path, header, 1) == header
    assert "seed=2002 " in offsets.converter_header(tmp_path, header, 3).read_text()
    header.write_text(".option method=gear\n")
    with pytest.raises(RecordError):
        offsets.converter_header(tmp_path, header, 2)


def test_command_without_its_files_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert linearity.main() != 0
    assert "no such file" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert linearity.main() != 0


# SEARCH DECK

def test_short_group_carries_the_missing_comparators_pins():
    body = offsets.deck(TAPS[:10], 2)
    assert body.count(" comparator\n") == 20
    assert body.count(" bias\n") == 2
    assert "cload_vbn1 vbn1 0 2.25e-13" in body
    assert "cload_vsw2 vsw2 0 9.75e-14" in body
    assert "cload" not in offsets.deck(TAPS, 4)


def test_every_comparator_is_an_instance_of_its_own():
    body = offsets.deck(TAPS, 4)
    instances = [line for line in body.splitlines() if line.startswith("xcmp")]
    assert len(instances) == 60 and len(set(line.split()[0] for line in instances)) == 60
    assert not any(" m=" in line for line in body.splitlines() if line.startswith("x"))

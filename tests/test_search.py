import pytest

from model.search import SearchError, ideal_count, pick, target


def bands(*frequencies):
    return lambda band: ideal_count(frequencies[band], 32)


def test_targets():
    assert target(32) == 64 and target(24) == 48
    assert ideal_count(1e9, 32) == 64
    assert ideal_count(0.99e9, 32) == 63
    assert ideal_count(2e9, 24) == 128


def test_nearer_neighbour_above():
    # 938.7 and 1041.1 MHz at vmid: 60 and 66 counts, so the upper band is nearer
    counts = [30, 38, 46, 60, 66, 74, 82, 90]
    assert pick(lambda band: counts[band], 32) == (4, True)


def test_nearer_band_below():
    counts = [30, 38, 46, 62, 69, 74, 82, 90]
    assert pick(lambda band: counts[band], 32) == (3, True)


def test_tie_goes_low():
    counts = [30, 38, 46, 61, 67, 74, 82, 90]
    assert pick(lambda band: counts[band], 32) == (3, True)


def test_every_band_too_fast():
    counts = [80, 88, 96, 104, 112, 120, 128, 136]
    visited = []

    def count(band):
        visited.append(band)
        return counts[band]

    assert pick(count, 32) == (0, False)
    assert visited == [4, 2, 1, 0]


def test_every_band_too_slow():
    counts = [10, 12, 14, 16, 18, 20, 22, 24]
    assert pick(lambda band: counts[band], 24) == (7, False)


def test_reach_at_n24():
    counts = [30, 36, 42, 48 + 6, 60, 66, 72, 78]
    assert pick(lambda band: counts[band], 24) == (2, True)
    counts[2], counts[3] = 41, 56
    assert pick(lambda band: counts[band], 24) == (2, False)


def test_four_trials_at_most():
    visited = []

    def count(band):
        visited.append(band)
        return 8 * band + 30

    pick(count, 32)
    assert len(visited) == 4


@pytest.mark.parametrize("value", [-1, 3.5, None, True])
def test_garbled_count_fails(value):
    with pytest.raises(SearchError):
        pick(lambda band: value, 32)


@pytest.mark.parametrize("n", [16, 0, "32"])
def test_wrong_ratio_fails(n):
    with pytest.raises(SearchError):
        target(n)


@pytest.mark.parametrize("frequency", [0, -1e9, float("nan"), float("inf")])
def test_no_frequency_fails(frequency):
    with pytest.raises(SearchError):
        ideal_count(frequency, 32)


def test_typical_set_picks_its_lock_bands():
    from pathlib import Path

    from model.parameters import Parameters

    p = Parameters.load(Path(__file__).resolve().parent / "cases" / "model_typical.json")
    for n in (24, 32):
        band, ok = pick(lambda b: ideal_count(p.oscillator.at(b, p.vmid_v), n), n)
        assert ok and band == p.oscillator.lock[n].band

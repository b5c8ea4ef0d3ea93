"""The slice bench's count of wrong decisions."""
import pytest

from flashadc import slicebench

CASES = slicebench.copies()


def expected():
    return [slicebench.EXPECTED[code] for _, _, code in CASES]


def test_every_case_once():
    assert len(CASES) == 12 and len(set(CASES)) == 12


def test_right_decisions_count_nothing():
    assert slicebench.wrong_decisions(expected(), CASES) == []


def test_a_threshold_out_of_range_counts_once():
    reads = expected()
    index = CASES.index((15, "fall", 0))
    reads[index] = 0
    assert slicebench.wrong_decisions(reads, CASES) == [(15, "fall", 0, 0)]


def test_trim_sense_inverted_counts_every_case():
    reads = [1 - read for read in expected()]
    assert len(slicebench.wrong_decisions(reads, CASES)) == 12


@pytest.mark.parametrize("reads", [[], [1] * 11, [1] * 13])
def test_missing_or_extra_decisions_fail(reads):
    with pytest.raises(ValueError):
        slicebench.wrong_decisions(reads, CASES)


@pytest.mark.parametrize("value", [0.5, 2, None, "1"])
def test_garbled_decision_fails(value):
    reads = expected()
    reads[0] = value
    with pytest.raises(ValueError):
        slicebench.wrong_decisions(reads, CASES)

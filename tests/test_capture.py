import numpy as np
import pytest

from lethe import capture

# {ph2, ph1, ph0} for fine states 0 to 5, ph2 lagging ph0 by a third of a period
PHASES = [(0, 1, 1), (0, 0, 1), (1, 0, 1), (1, 0, 0), (1, 1, 0), (0, 1, 0)]


def johnson(state):
    return [(1 if index < state else 0) if state <= 8 else (1 if index >= state - 8 else 0)
            for index in range(8)]


def gray_bits(count):
    count %= capture.GRAY_STATES
    gray = count ^ (count >> 1)
    return [(gray >> index) & 1 for index in range(5)]


def copy_bits(periods, stale=False):
    """A copy of the prescaler; stale leaves the gray count one wrap behind, as just after a wrap."""
    periods %= capture.COARSE_STATES
    return johnson(periods % 16) + gray_bits(periods // 16 - (1 if stale else 0))


def sample(fine, rising, falling, late, stale=False):
    ph2, ph1, ph0 = PHASES[fine]
    return [ph0, ph1, ph2] + copy_bits(rising, stale) + copy_bits(falling, stale) + gray_bits(late)


def ideal_sample(sixths):
    """Sample of a strobe at a count of sixths, as the copies hold it.

    The rising copy holds the count two periods after the last rise before the strobe, the falling
    copy one period after, or two past the falling edge, and the late copy six. A copy that closes
    in Johnson state 0 still holds the gray count of the wrap before.
    """
    periods, fine = divmod(sixths, 6)
    rising = periods + 2
    falling = periods + (1 if fine < 3 else 2)
    bits = sample(fine, rising, falling, (periods + 6) // 16)
    for low, held in ((capture.RISING_LOW, rising), (capture.FALLING_LOW, falling)):
        if held % 16 == 0:
            bits[low + 8:low + 13] = gray_bits(held // 16 - 1)
    return bits


# field decoders

def test_johnson_sequence_is_unit_distance_and_complete():
    patterns = [sum(bit << index for index, bit in enumerate(johnson(state))) for state in range(16)]
    assert [capture.johnson_state(pattern) for pattern in patterns] == list(range(16))
    wrapped = patterns + patterns[:1]
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(wrapped, wrapped[1:]))


def test_gray_decode():
    for count in range(32):
        assert capture.gray_to_binary(count ^ (count >> 1)) == count
    with pytest.raises(ValueError):
        capture.gray_to_binary(32)


def test_fine_states_in_ring_order():
    for fine in range(6):
        assert capture.fine_state(sample(fine, 0, 0, 0)) == fine


def test_ph1_and_ph2_swapped_runs_the_fine_states_backwards():
    swapped = []
    for fine in range(6):
        bits = sample(fine, 0, 0, 0)
        bits[1], bits[2] = bits[2], bits[1]
        swapped.append(capture.fine_state(bits))
    assert swapped == [2, 1, 0, 5, 4, 3]


# combined count

def test_count_for_every_fine_state_and_copy():
    assert capture.decode(sample(0, 99, 41, 2)) == 6 * 40
    assert capture.decode(sample(1, 42, 99, 2)) == 6 * 40 + 1
    assert capture.decode(sample(2, 42, 99, 2)) == 6 * 40 + 2
    assert capture.decode(sample(3, 42, 99, 2)) == 6 * 40 + 3
    assert capture.decode(sample(4, 42, 99, 2)) == 6 * 40 + 4
    assert capture.decode(sample(5, 99, 42, 2)) == 6 * 40 + 5


def test_rising_copy_ignored_near_a_rising_edge():
    # a strobe in the seam before a rising edge resyncs one period late on that edge
    assert capture.decode(sample(5, 43, 42, 2)) == capture.decode(sample(5, 7, 42, 2))
    assert capture.decode(sample(0, 41, 41, 2)) == capture.decode(sample(0, 300, 41, 2))


def test_falling_copy_ignored_near_a_falling_edge():
    for fine in (1, 2, 3, 4):
        assert capture.decode(sample(fine, 42, 42, 2)) == capture.decode(sample(fine, 42, 200, 2))


def _state(bits, low):
    return capture.johnson_state(sum(bit << index for index, bit in enumerate(bits[low:low + 8])))


@pytest.mark.parametrize("fine, difference", [(1, 1), (4, 0)])
def test_copies_differ_by_the_falling_edge_the_strobe_has_passed(fine, difference):
    bits = ideal_sample(6 * 40 + fine)
    assert capture.decode(bits) == 6 * 40 + fine
    assert (_state(bits, capture.RISING_LOW) - _state(bits, capture.FALLING_LOW)) % 16 == difference


def test_late_copy_replaces_a_stale_gray_count_just_after_a_wrap():
    # rising copy in state 0 and 1 with the gray count of the wrap before, late copy right
    assert capture.decode(sample(2, 16 * 5, 0, 5, stale=True)) == 6 * (16 * 5 - 2) + 2
    assert capture.decode(sample(2, 16 * 5 + 1, 0, 5, stale=True)) == 6 * (16 * 5 - 1) + 2
    # falling copy in state 0 and 1
    assert capture.decode(sample(0, 0, 16 * 9, 9, stale=True)) == 6 * (16 * 9 - 1)
    assert capture.decode(sample(5, 0, 16 * 9 + 1, 9, stale=True)) == 6 * (16 * 9 - 1) + 5


def test_stale_gray_without_the_late_copy_reads_a_wrap_low():
    good = capture.decode(sample(3, 16 * 5, 0, 5, stale=True))
    bad = capture.decode(sample(3, 16 * 5, 0, 4, stale=True))
    assert (good - bad) % capture.COUNT_MODULUS == 6 * 16


def test_late_copy_ignored_away_from_a_wrap():
    # in state 15 the late copy has passed the next wrap, in state 2 the copy has settled
    assert capture.decode(sample(1, 16 * 5 + 15, 0, 6)) == 6 * (16 * 5 + 13) + 1
    assert capture.decode(sample(1, 16 * 5 + 2, 0, 9)) == 6 * (16 * 5) + 1
    assert capture.decode(sample(0, 0, 16 * 5 + 15, 6)) == 6 * (16 * 5 + 14)


def test_sweep_over_wraps_rises_one_sixth_at_a_time():
    start = 6 * (16 * 31 - 3)
    counts = [capture.decode(ideal_sample(sixths)) for sixths in range(start, start + 6 * 40)]
    steps = np.diff(counts) % capture.COUNT_MODULUS
    assert np.all(steps == 1)
    assert counts[0] == start % capture.COUNT_MODULUS


def test_johnson_wrap_carries_into_gray():
    before = capture.decode(sample(2, 16 * 5 + 15, 0, 6))
    after = capture.decode(sample(2, 16 * 6 + 2, 0, 6))
    assert after - before == 6 * 3


def test_gray_step_is_worth_sixteen_periods():
    low = capture.decode(sample(3, 16 * 9 + 4, 0, 9))
    high = capture.decode(sample(3, 16 * 10 + 4, 0, 10))
    assert high - low == 6 * 16


def test_count_wraps_at_the_counter_length():
    assert capture.decode(sample(1, 2, 0, 0)) == 1
    assert capture.decode(sample(1, 1, 0, 0)) == capture.COUNT_MODULUS - 6 + 1


def test_decode_word_matches_bit_list():
    bits = sample(4, 123, 321, 7)
    word = sum(bit << index for index, bit in enumerate(bits))
    assert capture.decode_word(word) == capture.decode(bits)


# garbled samples

@pytest.mark.parametrize("fine_code", [0b000, 0b111])
def test_invalid_fine_pattern_raises(fine_code):
    bits = sample(0, 10, 10, 0)
    bits[0:3] = [(fine_code >> index) & 1 for index in range(3)]
    with pytest.raises(ValueError, match="fine phase"):
        capture.decode(bits)


@pytest.mark.parametrize("low", [capture.RISING_LOW, capture.FALLING_LOW])
def test_non_johnson_pattern_raises_in_either_copy(low):
    bits = sample(2, 10, 10, 0)
    bits[low:low + 8] = [1, 0, 1, 0, 0, 0, 0, 0]
    with pytest.raises(ValueError, match="Johnson"):
        capture.decode(bits)


@pytest.mark.parametrize("width", [0, 29, 33, 35])
def test_wrong_width_raises(width):
    with pytest.raises(ValueError, match="bits"):
        capture.decode([0] * width)


def test_non_binary_values_raise():
    bits = sample(1, 3, 3, 0)
    bits[7] = 2
    with pytest.raises(ValueError):
        capture.decode(bits)
    bits[7] = 0.5
    with pytest.raises(ValueError):
        capture.decode(bits)
    with pytest.raises(ValueError):
        capture.decode("0" * capture.WIDTH)
    with pytest.raises(ValueError):
        capture.decode(None)


def test_word_out_of_range_raises():
    with pytest.raises(ValueError):
        capture.decode_word(1 << capture.WIDTH)
    with pytest.raises(ValueError):
        capture.decode_word(-1)
    with pytest.raises(ValueError):
        capture.decode_word(3.0)


# sweep steps

def test_count_steps_accepts_zero_and_one_and_flags_the_rest():
    n = 6
    counts = [100, 100 + 6 * n, 101 + 12 * n, 101 + 18 * n, 108 + 24 * n, 107 + 30 * n]
    assert list(capture.count_steps(counts, n)) == [0, 1, 0, 7, -1]


def test_count_steps_across_the_wrap():
    n = 6
    first = capture.COUNT_MODULUS - 10
    second = (first + 6 * n + 1) % capture.COUNT_MODULUS
    assert list(capture.count_steps([first, second], n)) == [1]


def test_count_steps_with_the_gray_count_held():
    # the count falls by a whole Johnson cycle at each wrap, which the short modulus hides
    counts = [90, 90 + 31 - 96, 25 + 30, 55 + 36]
    assert list(capture.count_steps(counts, 5, 96)) == [1, 0, 6]
    assert list(capture.count_steps(counts, 5))[0] == 1 - 96


def test_count_steps_needs_two_valid_counts():
    with pytest.raises(ValueError):
        capture.count_steps([5], 6)
    with pytest.raises(ValueError):
        capture.count_steps([5, capture.COUNT_MODULUS], 6)
    with pytest.raises(ValueError):
        capture.count_steps([5.0, 6.0], 6)
    with pytest.raises(ValueError):
        capture.count_steps([5, 6], 6, 100)


def test_fine_widths_join_the_state_cut_by_the_ends():
    steps = np.zeros(200, dtype=int)
    steps[[10, 40, 75, 110, 140, 170]] = 1
    widths = capture.fine_widths(steps, 5e-12)
    assert np.allclose(widths * 1e12, [150, 175, 175, 150, 150, 200])


def test_fine_widths_need_six_steps():
    steps = np.zeros(200, dtype=int)
    steps[[10, 40, 75, 110, 140]] = 1
    with pytest.raises(ValueError):
        capture.fine_widths(steps, 5e-12)
    steps[[150, 170]] = 1
    with pytest.raises(ValueError):
        capture.fine_widths(steps, 5e-12)
    steps[170] = 2
    with pytest.raises(ValueError):
        capture.fine_widths(steps, 5e-12)


# true count and errors against it

def test_true_counts_in_sixths_of_each_period():
    rises = [1e-9, 2e-9, 3e-9, 4e-9, 5.2e-9]
    strobes = [1.05e-9, 2.2e-9, 3.55e-9, 3.99e-9, 4.9e-9]
    assert list(capture.true_counts(strobes, rises)) == [0, 7, 15, 17, 22]


def test_true_counts_need_a_rise_on_both_sides():
    rises = [1e-9, 2e-9, 3e-9]
    with pytest.raises(ValueError):
        capture.true_counts([0.5e-9], rises)
    with pytest.raises(ValueError):
        capture.true_counts([3.5e-9], rises)
    with pytest.raises(ValueError):
        capture.true_counts([2.5e-9, 1.5e-9], rises)
    with pytest.raises(ValueError):
        capture.true_counts([1.5e-9], [1e-9, float("nan")])


def test_count_errors_removes_the_offset_and_allows_one_sixth():
    truth = np.array([0, 99, 198, 297, 396, 495])
    assert capture.count_errors(truth + 40, truth).size == 0
    assert capture.count_errors(truth + 40 + np.array([0, 1, 0, -1, 0, 0]), truth).size == 0
    # strobes on a fine boundary scatter by one either way about the offset
    assert capture.count_errors(truth + np.array([5, 5, 7, 5, 6, 6]), truth).size == 0
    assert capture.count_errors(truth + np.array([7, 6, 5, 6, 7, 5]), truth).size == 0


@pytest.mark.parametrize("where", [0, 5])
def test_count_errors_flags_a_period_or_a_wrap_in_either_place(where):
    truth = np.array([0, 99, 198, 297, 396, 495])
    for error in (6, -6, 96):
        decoded = truth + 40
        decoded[where] += error
        assert list(capture.count_errors(decoded, truth)) == [where]


def test_count_errors_across_the_counter_wrap():
    truth = np.array([3000, 3050, 3070, 20])
    decoded = (truth + 60) % capture.COUNT_MODULUS
    assert capture.count_errors(decoded, truth).size == 0


def test_count_errors_refuses_mismatched_input():
    with pytest.raises(ValueError):
        capture.count_errors([1, 2, 3], [1, 2])
    with pytest.raises(ValueError):
        capture.count_errors([1.5, 2.0], [1, 2])


def test_read_levels():
    assert list(capture.read_levels([0.01, 1.79, 0.3, 1.5], 1.8)) == [0, 1, 0, 1]
    with pytest.raises(ValueError):
        capture.read_levels([0.9], 1.8)
    with pytest.raises(ValueError):
        capture.read_levels([float("nan")], 1.8)

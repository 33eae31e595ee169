import numpy as np
import pytest

from lethe import capture

# {ph2, ph1, ph0} for fine states 0 to 5, ph2 lagging ph0 by a third of a period
PHASES = [(0, 1, 1), (0, 0, 1), (1, 0, 1), (1, 0, 0), (1, 1, 0), (0, 1, 0)]


def johnson(state):
    return [(1 if index < state else 0) if state <= 8 else (1 if index >= state - 8 else 0)
            for index in range(8)]


def gray_bits(count):
    gray = count ^ (count >> 1)
    return [(gray >> index) & 1 for index in range(5)]


def copy_bits(periods):
    periods %= capture.COARSE_STATES
    return johnson(periods % 16) + gray_bits(periods // 16)


def sample(fine, rising, falling):
    ph2, ph1, ph0 = PHASES[fine]
    return [ph0, ph1, ph2] + copy_bits(rising) + copy_bits(falling)


def ideal_sample(sixths):
    """Sample of a strobe at a count of sixths, as the two copies read it."""
    periods, fine = divmod(sixths, 6)
    rising = periods + 1
    falling = periods + (1 if fine < 3 else 2)
    return sample(fine, rising, falling)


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
        assert capture.fine_state(sample(fine, 0, 0)) == fine


def test_ph1_and_ph2_swapped_runs_the_fine_states_backwards():
    swapped = []
    for fine in range(6):
        bits = sample(fine, 0, 0)
        bits[1], bits[2] = bits[2], bits[1]
        swapped.append(capture.fine_state(bits))
    assert swapped == [2, 1, 0, 5, 4, 3]


# combined count

def test_count_for_every_fine_state_and_copy():
    assert capture.decode(sample(0, 41, 41)) == 6 * 40
    assert capture.decode(sample(1, 41, 99)) == 6 * 40 + 1
    assert capture.decode(sample(2, 41, 99)) == 6 * 40 + 2
    assert capture.decode(sample(3, 41, 99)) == 6 * 40 + 3
    assert capture.decode(sample(4, 41, 99)) == 6 * 40 + 4
    assert capture.decode(sample(5, 99, 42)) == 6 * 40 + 5


def test_rising_copy_ignored_near_a_rising_edge():
    # a strobe in the seam before a rising edge resyncs one period late on that edge
    assert capture.decode(sample(5, 42, 42)) == capture.decode(sample(5, 7, 42))
    assert capture.decode(sample(0, 42, 42)) == capture.decode(sample(0, 300, 42))


def test_falling_copy_ignored_near_a_falling_edge():
    for fine in (1, 2, 3, 4):
        assert capture.decode(sample(fine, 41, 41)) == capture.decode(sample(fine, 41, 200))


def test_wrong_copy_would_be_one_period_off():
    # the falling copy of a strobe in fine state 4 reads one period more than the rising copy
    bits = ideal_sample(6 * 40 + 4)
    assert capture.decode(bits) == 6 * 40 + 4
    assert capture.coarse_count(bits, 16) - capture.coarse_count(bits, 3) == 1


def test_sweep_over_wraps_rises_one_sixth_at_a_time():
    start = 6 * (16 * 31 - 3)
    counts = [capture.decode(ideal_sample(sixths)) for sixths in range(start, start + 6 * 40)]
    steps = np.diff(counts) % capture.COUNT_MODULUS
    assert np.all(steps == 1)


def test_johnson_wrap_carries_into_gray():
    before = capture.decode(sample(2, 16 * 5 + 15, 0))
    after = capture.decode(sample(2, 16 * 6, 0))
    assert after - before == 6


def test_gray_step_is_worth_sixteen_periods():
    low = capture.decode(sample(3, 16 * 9 + 4, 0))
    high = capture.decode(sample(3, 16 * 10 + 4, 0))
    assert high - low == 6 * 16


def test_count_wraps_at_the_counter_length():
    assert capture.decode(sample(0, 0, 0)) == capture.COUNT_MODULUS - 6
    assert capture.decode(sample(5, 0, 1)) == capture.COUNT_MODULUS - 1


def test_decode_word_matches_bit_list():
    bits = sample(4, 123, 321)
    word = sum(bit << index for index, bit in enumerate(bits))
    assert capture.decode_word(word) == capture.decode(bits)


# garbled samples

@pytest.mark.parametrize("fine_code", [0b000, 0b111])
def test_invalid_fine_pattern_raises(fine_code):
    bits = sample(0, 10, 10)
    bits[0:3] = [(fine_code >> index) & 1 for index in range(3)]
    with pytest.raises(ValueError, match="fine phase"):
        capture.decode(bits)


@pytest.mark.parametrize("low", [3, 16])
def test_non_johnson_pattern_raises_in_either_copy(low):
    bits = sample(2, 10, 10)
    bits[low:low + 8] = [1, 0, 1, 0, 0, 0, 0, 0]
    with pytest.raises(ValueError, match="Johnson"):
        capture.decode(bits)


@pytest.mark.parametrize("width", [0, 28, 30])
def test_wrong_width_raises(width):
    with pytest.raises(ValueError, match="bits"):
        capture.decode([0] * width)


def test_non_binary_values_raise():
    bits = sample(1, 3, 3)
    bits[7] = 2
    with pytest.raises(ValueError):
        capture.decode(bits)
    bits[7] = 0.5
    with pytest.raises(ValueError):
        capture.decode(bits)
    with pytest.raises(ValueError):
        capture.decode("0" * 29)
    with pytest.raises(ValueError):
        capture.decode(None)


def test_word_out_of_range_raises():
    with pytest.raises(ValueError):
        capture.decode_word(1 << 29)
    with pytest.raises(ValueError):
        capture.decode_word(-1)
    with pytest.raises(ValueError):
        capture.decode_word(3.0)


# sweep steps and logic levels

def test_count_steps_accepts_zero_and_one_and_flags_the_rest():
    n = 6
    counts = [100, 100 + 6 * n, 101 + 12 * n, 101 + 18 * n, 108 + 24 * n, 107 + 30 * n]
    steps = capture.count_steps(counts, n)
    assert list(steps) == [0, 1, 0, 7, -1]


def test_count_steps_across_the_wrap():
    n = 6
    first = capture.COUNT_MODULUS - 10
    second = (first + 6 * n + 1) % capture.COUNT_MODULUS
    assert list(capture.count_steps([first, second], n)) == [1]


def test_count_steps_needs_two_valid_counts():
    with pytest.raises(ValueError):
        capture.count_steps([5], 6)
    with pytest.raises(ValueError):
        capture.count_steps([5, capture.COUNT_MODULUS], 6)


def test_read_levels():
    assert list(capture.read_levels([0.01, 1.79, 0.3, 1.5], 1.8)) == [0, 1, 0, 1]
    with pytest.raises(ValueError):
        capture.read_levels([0.9], 1.8)
    with pytest.raises(ValueError):
        capture.read_levels([float("nan")], 1.8)

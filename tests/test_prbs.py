import numpy as np
import pytest

from gialt.prbs import prbs7, prbs31


def bits(text):
    return np.array([int(bit) for bit in text], dtype=np.uint8)


def test_prbs7_first_bits_from_all_ones():
    assert np.array_equal(prbs7(28), bits("0000001" "0000011" "0000101" "0001111"))


def test_prbs7_period_is_127():
    sequence = prbs7(3 * 127)
    assert sequence.dtype == np.uint8
    assert np.array_equal(sequence[:127], sequence[127:254])
    assert np.array_equal(sequence[:127], sequence[254:])
    for start in (0, 40, 200):
        assert np.count_nonzero(sequence[start:start + 127]) == 64

    # the register holds the last seven bits sent, so the period ends on the seed
    assert np.array_equal(sequence[120:127], np.ones(7))


def test_prbs7_follows_its_recurrence():
    sequence = prbs7(1000)
    assert np.array_equal(sequence[7:], sequence[1:-6] ^ sequence[:-7])


def test_prbs7_seed_holds_the_bits_sent_before():
    # after the first seven default bits (0000001) the register is 1
    assert np.array_equal(prbs7(100, seed=1), prbs7(107)[7:])


def test_prbs31_first_bits_from_all_ones():
    expected = bits("0" * 28 + "111" + "0" * 25 + "111111" + "0")
    assert np.array_equal(prbs31(63), expected)


def test_prbs31_follows_its_recurrence():
    sequence = prbs31(20000)
    assert np.array_equal(sequence[31:], sequence[3:-28] ^ sequence[:-31])
    assert abs(np.count_nonzero(sequence) - 10000) < 300


def test_prbs31_seed_holds_the_bits_sent_before():
    sequence = prbs31(162)
    seed = sum(int(sequence[99 - k]) << k for k in range(31))
    assert np.array_equal(prbs31(62, seed=seed), sequence[100:])


@pytest.mark.parametrize("generator, seed", [(prbs7, 0), (prbs31, 0), (prbs7, 0x80), (prbs31, 1 << 31), (prbs7, -1)])
def test_bad_seed_is_refused(generator, seed):
    with pytest.raises(ValueError):
        generator(10, seed=seed)


def test_negative_count_is_refused():
    with pytest.raises(ValueError):
        prbs7(-1)

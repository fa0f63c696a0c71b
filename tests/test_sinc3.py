# ---------------------------------------------------------------------------
# test_sinc3.py    Reference sinc3 decimator
# ---------------------------------------------------------------------------

import pytest

from vensig.sinc3 import code, saturate, sinc3

# Sums of the first 128 and 126 taps of the 382-tap kernel, m(m+1)/2 summed
HEAD_128 = 128 * 129 * 130 // 6
HEAD_126 = 126 * 127 * 128 // 6
KERNEL = 128 ** 3


# ---------------------------------------------------------------------------
# Full scale and zero
# ---------------------------------------------------------------------------

def test_positive_full_scale_saturates():
    assert sinc3([1] * 400) == [32767]


def test_negative_full_scale_reads_minimum():
    assert sinc3([-1] * 400) == [-32768]


def test_zero_reads_zero():
    assert sinc3([0] * 400) == [0]


def test_no_word_before_the_third():
    assert sinc3([1] * 383) == []
    assert len(sinc3([1] * 384)) == 1
    assert len(sinc3([1] * 1024)) == 6


# ---------------------------------------------------------------------------
# Step and alignment
# ---------------------------------------------------------------------------

def test_step_from_negative_to_positive_full_scale():
    words = sinc3([-1] * 384 + [1] * 512)
    assert words == [
        -32768,
        (2 * HEAD_128 - KERNEL) >> 6,
        ((KERNEL - HEAD_126) - HEAD_126) >> 6,
        32767,
        32767,
    ]
    assert words[1] == -21588
    assert words[2] == 22100


def test_word_ends_on_code_128k_minus_1():
    assert sinc3([0] * 256 + [1] * 128) == [HEAD_128 >> 6]
    assert sinc3([0] * 257 + [1] * 127) == [(HEAD_128 - 128 * 129 // 2) >> 6]


def test_shift_rounds_towards_minus_infinity():
    words = sinc3([0] * 383 + [-1])
    assert words == [-1]


# ---------------------------------------------------------------------------
# Word length
# ---------------------------------------------------------------------------

def wrapped(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def test_22_bit_wrap_would_be_caught_at_positive_full_scale():
    # 22-bit registers hold 2^21 as -2^21, so +FS would read -32768
    assert wrapped(KERNEL, 22) >> 6 == -32768
    assert wrapped(KERNEL, 23) == KERNEL
    assert sinc3([1] * 400)[0] != -32768


# ---------------------------------------------------------------------------
# Code and saturation
# ---------------------------------------------------------------------------

def test_code_levels_and_bubble():
    assert [code(1, 1), code(0, 1), code(0, 0), code(1, 0)] == [1, 0, -1, 0]


def test_saturation_at_both_ends():
    assert saturate(40000) == 32767
    assert saturate(-40000) == -32768
    assert saturate(32767) == 32767
    assert saturate(-32768) == -32768
    assert saturate(-5) == -5


def test_code_outside_three_levels_raises():
    with pytest.raises(ValueError, match="code 2"):
        sinc3([1, 0, 2])

import pytest

from gemq import sar

BRANCH = {"": ([f"vh{bit}" for bit in range(5)], "cmp_cell")}
PAIR = {branch: ([f"vh{branch}{bit}" for bit in range(5)], f"cmp_{branch}_cell") for branch in "ab"}


def levels(label, high_bits, vdd=1.2):
    return {f"cmp_{label}{bit}": (vdd if bit in high_bits else 0.0) for bit in range(5)}


def test_code_keeps_the_bits_whose_trial_left_cmp_low():
    # cmp high at the trials of bits 4 and 1: the search keeps 01101
    assert sar.codes(levels("", {4, 1}), BRANCH, 1.2) == {"": 0b01101}


def test_every_trial_high_gives_zero_and_every_trial_low_gives_full_scale():
    assert sar.codes(levels("", set(range(5))), BRANCH, 1.2) == {"": 0}
    assert sar.codes(levels("", set()), BRANCH, 1.2) == {"": 31}


def test_threshold_is_half_the_supply():
    found = sar.codes({**levels("", set()), "cmp_4": 0.61}, BRANCH, 1.2)
    assert found[""] == 15
    found = sar.codes({**levels("", set()), "cmp_4": 0.59}, BRANCH, 1.2)
    assert found[""] == 31


def test_branches_are_read_apart():
    found = sar.codes({**levels("a", {4}), **levels("b", {0, 2})}, PAIR, 1.2)
    assert found == {"a": 0b01111, "b": 0b11010}
    found = sar.codes({**levels("a", {0, 2}), **levels("b", {4})}, PAIR, 1.2)
    assert found == {"a": 0b11010, "b": 0b01111}


def test_missing_level_fails():
    partial = levels("", {4})
    del partial["cmp_2"]
    with pytest.raises(ValueError, match="cmp_2"):
        sar.codes(partial, BRANCH, 1.2)


def test_search_sets_each_bit_after_the_one_above_is_decided():
    lines = sar.search_lines(BRANCH, 1.2)
    assert lines.count("op") == 5
    # bit 4 is decided first on the reset code, then bit 3 is set, and so on down to bit 0
    order = [line for line in lines if line.startswith("alter") and line.endswith("= 1.2")]
    assert order == [f"alter @vh{bit}[dc] = 1.2" for bit in (3, 2, 1, 0)]
    assert lines.index("let cmp_4 = v(cmp_cell)") < lines.index("alter @vh3[dc] = 1.2") < lines.index("let cmp_3 = v(cmp_cell)")
    assert "if cmp_4 > 0.6" in lines and "alter @vh4[dc] = 0" in lines


def test_pair_decides_both_branches_at_each_trial():
    lines = sar.search_lines(PAIR, 1.14)
    first_op, second_op = [index for index, line in enumerate(lines) if line == "op"][:2]
    between = lines[first_op:second_op]
    assert "let cmp_a4 = v(cmp_a_cell)" in between and "let cmp_b4 = v(cmp_b_cell)" in between
    assert "if cmp_a4 > 0.57" in between


def test_wrong_source_count_fails():
    with pytest.raises(ValueError, match="4 code sources"):
        sar.search_lines({"": (["v4", "v3", "v2", "v1"], "cmp")}, 1.2)
    with pytest.raises(ValueError):
        sar.search_lines({}, 1.2)

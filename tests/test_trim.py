import pytest

from ventankpll.trim import Trim, binary_search


def codes(least):
    return binary_search(lambda code: code >= least)


@pytest.mark.parametrize("least", range(16))
def test_lands_on_the_least_tripping_code(least):
    code, _ = codes(least)
    assert code == least


def test_order_of_trials_as_the_logic_makes_them():
    # the cosim start-up at tt drove 7, 3, 1, 0 and chose 1
    assert codes(1) == (1, [(7, True), (3, True), (1, True), (0, False)])
    assert [code for code, _ in codes(4)[1]] == [7, 3, 5, 4]


def test_fifteen_is_tried_last_and_fails_the_trim():
    code, tried = codes(16)
    assert code is None
    assert [code for code, _ in tried] == [7, 11, 13, 14, 15]


def test_top_code_alone_trips():
    code, tried = codes(15)
    assert code == 15
    assert tried[-1] == (15, True)


def test_at_most_five_trials():
    assert max(len(codes(least)[1]) for least in range(17)) <= 5


def test_log_line_names_every_trial():
    trim = Trim(code=1, corner="tt", steps=[dict(code=7, amplitude=1.4, trips=True),
                                           dict(code=0, amplitude=0.95, trips=False)])
    assert trim.lines() == ["amp trim: lands on code 1 after 7 (1.400 V, trips), 0 (0.950 V, low)"]

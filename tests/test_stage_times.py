"""The closing summary of each test session (tests/conftest.py): the stages and tests of most
time come first, and only the n greatest are shown."""
from .conftest import most


def test_most_puts_the_greatest_first_in_either_order():
    a = {"small": 1.0, "large": 900.0, "middle": 50.0}
    b = dict(reversed(list(a.items())))
    for times in (a, b):
        assert most(times, 3) == [("large", 900.0), ("middle", 50.0), ("small", 1.0)]
        assert most(times, 1) == [("large", 900.0)]

import pytest

from measure.flip import flip_point


def counted(decide):
    calls = []

    def wrapped(x):
        calls.append(x)
        return decide(x)
    return wrapped, calls


@pytest.mark.parametrize("point", [-0.273e-3, 7.9e-3, -19.5e-3])
def test_rising_flip(point):
    decide, calls = counted(lambda x: x > point)
    assert flip_point(decide, -0.02, 0.02, 1e-4) == pytest.approx(point, abs=1e-4)
    assert len(calls) == 9


@pytest.mark.parametrize("point", [17.4e-12, -8.1e-12])
def test_falling_flip(point):
    found = flip_point(lambda t: t < point, -40e-12, 40e-12, 0.25e-12, above=False)
    assert found == pytest.approx(point, abs=0.25e-12)


def test_wrong_orientation_fails():
    with pytest.raises(ValueError, match="no flip"):
        flip_point(lambda x: x < 0.3, 0, 1, 1e-3, above=True)


@pytest.mark.parametrize("point", [-0.5, 1.5])
def test_flip_outside_fails(point):
    with pytest.raises(ValueError, match="no flip"):
        flip_point(lambda x: x > point, 0, 1, 1e-3)


def test_bad_bracket_fails():
    with pytest.raises(ValueError, match="above low"):
        flip_point(lambda x: x > 0, 1, 0, 1e-3)
    with pytest.raises(ValueError, match="resolution"):
        flip_point(lambda x: x > 0, 0, 1, 0)

"""The trim search on a synthetic comparator with hysteresis and memory."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import pytest  # noqa: E402

from okalinksense.trim import TrimError, bits_of, search  # noqa: E402

TARGET = 60.0


class Comparator:
    """Assert threshold base + lsb x code mVppd (code up, threshold up; polarity -1
    turns it round), 3 dB hysteresis, and a state that persists between steps unless
    a PD pulse clears it."""

    def __init__(self, base, lsb=2.5, hysteresis_db=3.0, polarity=1, sd_inverted=False):
        self.base, self.lsb, self.hyst = base, lsb, 10 ** (hysteresis_db / 20)
        self.polarity, self.sd_inverted = polarity, sd_inverted
        self.state = False
        self.code = 0

    def upper(self, code):
        k = code if self.polarity > 0 else 31 - code
        return self.base + self.lsb * k

    def power_down(self):
        self.state = False

    def apply(self, amplitude):
        up = self.upper(self.code)
        if amplitude > up:
            self.state = True
        elif amplitude < up / self.hyst:
            self.state = False

    def sd(self):
        return self.state != self.sd_inverted

    def step(self, code):
        """The production step: PD pulse, no signal (SD must be low), then 60 mVppd."""
        self.code = code
        self.power_down()
        self.apply(0.0)
        low = not self.sd()
        self.apply(TARGET)
        return low, self.sd()

    def step_without_reset(self, code):
        """Trim with the stimulus left on: the code changes, nothing clears the state."""
        self.code = code
        self.apply(TARGET)
        return True, self.sd()


def expected(comp):
    """The largest code whose threshold lies below the target."""
    return max(c for c in range(32) if comp.upper(c) < TARGET)


@pytest.mark.parametrize("base", [6.25, 21.2, 15.0, 9.9, 30.1, 3.0])
def test_lands_exactly(base):
    comp = Comparator(base)
    code, log = search(comp.step)
    assert code == expected(comp)
    assert comp.upper(code) < TARGET <= comp.upper(code + 1)
    # MSB first, starting with each bit set; five steps and the two of the bracket.
    assert [c for c, _ in log[:2]] == [16, 24 if log[0][1] else 8]
    assert len(log) == 7 and log[-2:] == [(code, True), (code + 1, False)]


def test_known_code_21():
    comp = Comparator(6.25)          # threshold 58.75 at 21, 61.25 at 22
    assert search(comp.step)[0] == 21


def test_without_reset_lands_wrong():
    # Once SD asserted (code 16), hysteresis holds it at codes whose threshold is above
    # 60 but whose lower trip is below 60: the search keeps every later bit.
    comp = Comparator(6.25)
    assert expected(comp) == 21
    with pytest.raises(TrimError, match="code 31"):
        search(comp.step_without_reset)
    # With 0.6 dB of hysteresis it lands on 23, two codes too high, and its bracket
    # (also without the reset) passes: only the reset shows the right code.
    assert search(Comparator(6.25, hysteresis_db=0.6).step_without_reset)[0] == 23
    # With the reset it lands.
    assert search(Comparator(6.25, hysteresis_db=0.6).step)[0] == 21


def test_swapped_code_polarity_fails():
    with pytest.raises(TrimError, match="code 31"):
        search(Comparator(6.25, polarity=-1).step)


def test_swapped_sd_polarity_fails():
    with pytest.raises(TrimError, match="high after the PD release"):
        search(Comparator(6.25, sd_inverted=True).step)


def test_end_of_range_fails():
    with pytest.raises(TrimError, match="code 0"):
        search(Comparator(60.0).step)          # 60 + 2.5 c: never below the target
    with pytest.raises(TrimError, match="code 31"):
        search(Comparator(-40.0).step)         # below the target at every code


def test_missing_result_fails():
    comp = Comparator(6.25)

    def step(code):
        return None if code == 20 else comp.step(code)

    with pytest.raises(TrimError, match="no result"):
        search(step)
    with pytest.raises(TrimError, match="no result"):
        search(lambda code: (True, 1))         # not a bool: a garbled reading


def test_simulation_error_propagates():
    class Failed(Exception):
        pass

    def step(code):
        raise Failed("ngspice gave no raw file")

    with pytest.raises(Failed):
        search(step)


def test_bracket_fails_on_unrepeatable_reading():
    # Scripted readings: the search ends on 21 (16 yes, 24 no, 20 yes, 22 no, 21 yes),
    # then the bracket reads 21 as not asserting.
    answers = iter([True, False, True, False, True, False])
    with pytest.raises(TrimError, match="does not assert at the found code 21"):
        search(lambda code: (True, next(answers)))
    answers = iter([True, False, True, False, True, True, True])
    with pytest.raises(TrimError, match="asserts at code 22"):
        search(lambda code: (True, next(answers)))


def test_bits_of():
    assert bits_of(21) == [1, 0, 1, 0, 1]
    assert bits_of(1) == [0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        bits_of(32)

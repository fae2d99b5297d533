# ---------------------------------------------------------------------------
# test_search.py: trim search on synthetic resonators
# ---------------------------------------------------------------------------

import numpy as np
import pytest

import search
from measure import MeasureError
from search import Search, Sweep

TARGET = 7.5e9


class Resonator:
    """Second-order bandpass whose centre falls and whose peak rises with the Q code."""

    def __init__(self, base=5.8e9, step=1.017, pull=0.008):
        self.base = base
        self.step = step
        self.pull = pull
        self.calls = 0

    def fc(self, fcode, qcode):
        return self.base * self.step ** fcode * (1 - self.pull * qcode)

    def peak_db(self, fcode, qcode):
        return 3.0 + 1.2 * qcode + 0.02 * fcode

    def quality(self, qcode):
        return 3.0 + 1.2 * qcode

    def response(self, freq, fcode, qcode):
        x = np.asarray(freq) / self.fc(fcode, qcode)
        return 10 ** (self.peak_db(fcode, qcode) / 20) / (1 + 1j * self.quality(qcode) * (x - 1 / x))

    def ac(self, fcode, qcode, start, stop, points):
        assert 0 <= fcode < 32 and 0 <= qcode < 16
        self.calls += 1
        freq = np.linspace(start, stop, points)
        return Sweep(freq, self.response(freq, fcode, qcode))


def nearest_fcode(device, qcode, target=TARGET):
    return min(range(32), key=lambda fcode: abs(device.fc(fcode, qcode) - target))


def test_q_search_lands_on_peak_nearest_15_db():
    device = Resonator()

    # the expected codes, by brute force over every code pair
    centred = {qcode: nearest_fcode(device, qcode) for qcode in range(16)}
    misses = {qcode: abs(device.peak_db(centred[qcode], qcode) - 15.0) for qcode in range(16)}
    best_q = min(misses, key=misses.get)
    runner_up = sorted(misses.values())[1]
    assert runner_up - misses[best_q] > 0.3

    # S21 read at the target with the frequency code left where q 8 put it
    # rises and then falls, and never reaches 15 dB
    fixed = [20 * np.log10(abs(device.response(TARGET, centred[8], qcode))) for qcode in range(16)]
    assert max(fixed) < 14.5
    top = int(np.argmax(fixed))
    assert 0 < top < 15 and fixed[15] < fixed[top] - 1.0

    trimmed = Search(device, TARGET).run()
    assert (trimmed.fcode, trimmed.qcode) == (centred[best_q], best_q)
    assert trimmed.s21_db == pytest.approx(device.peak_db(centred[best_q], best_q), abs=0.02)
    assert trimmed.fc == pytest.approx(device.fc(centred[best_q], best_q), rel=1e-4)
    assert abs(trimmed.s21_db - 15.0) < 0.6
    assert trimmed.runs == device.calls
    assert trimmed.rounds <= search.MAX_ROUNDS


def test_search_is_deterministic_and_counted():
    first, second = Resonator(), Resonator()
    a = Search(first, TARGET).run()
    b = Search(second, TARGET).run()
    assert (a.fcode, a.qcode, a.runs, a.trace) == (b.fcode, b.qcode, b.runs, b.trace)
    assert a.runs == first.calls < 40


@pytest.mark.parametrize("target", [6.5e9, 7.5e9, 8.5e9, 7.77e9])
def test_frequency_code_is_the_nearer_neighbour(target):
    device = Resonator(pull=0.0)
    trimmed = Search(device, target).run()
    assert trimmed.fcode == nearest_fcode(device, trimmed.qcode, target)
    assert abs(trimmed.fc / target - 1) < 0.5 * (device.step - 1) + 1e-3


def test_frequency_search_stops_at_the_code_range():
    device = Resonator(pull=0.0)
    low = Search(device, device.fc(0, 8) * 0.99)
    assert low.binary_frequency(8) == 0
    assert low.recentre_frequency(20, 8) == 0
    high = Search(device, device.fc(31, 8) * 1.01)
    assert high.binary_frequency(8) == 31
    assert high.recentre_frequency(3, 8) == 31


def test_recentring_matches_binary_search_from_any_start():
    device = Resonator()
    reference = Search(device, TARGET)
    expected = reference.binary_frequency(11)
    for start in (0, 7, expected, 24, 31):
        assert Search(device, TARGET).recentre_frequency(start, 11) == expected


def test_wrong_sweep_from_the_device_fails():
    class Short(Resonator):
        def ac(self, fcode, qcode, start, stop, points):
            sweep = super().ac(fcode, qcode, start, stop, points)
            return Sweep(sweep.freq[:-1], sweep.s21[:-1])

    with pytest.raises(MeasureError, match="points"):
        Search(Short(), TARGET).run()


# ---------------------------------------------------------------- bandwidth bound

BOUND = 1.4e9


class LowQResonator(Resonator):
    """Resonator that reaches 15 dB at a code whose bandwidth is about 2.2 GHz."""

    def peak_db(self, fcode, qcode):
        return 9.0 + 1.2 * qcode + 0.02 * fcode

    def quality(self, qcode):
        return 4.5 * 1.3 ** (qcode - 6)


def bandwidth(device, fcode, qcode):
    """Exact -3 dB bandwidth of the second-order bandpass."""
    return device.fc(fcode, qcode) / device.quality(qcode)


def test_bound_lifts_q_to_the_lowest_narrow_code():
    unbounded = Search(LowQResonator(), TARGET).run()
    assert unbounded.qcode == 5
    assert bandwidth(LowQResonator(), unbounded.fcode, 5) > 2.0e9

    # code 6 is 1.67 GHz wide and code 7 1.28 GHz
    device = LowQResonator()
    centred = {qcode: nearest_fcode(device, qcode) for qcode in range(16)}
    assert bandwidth(device, centred[6], 6) > 1.6e9
    assert bandwidth(device, centred[7], 7) < 1.3e9

    trace = []
    bounded = Search(device, TARGET, bandwidth_bound=BOUND, trace=trace).run()
    assert (bounded.fcode, bounded.qcode) == (centred[7], 7)
    assert bounded.s21_db == pytest.approx(device.peak_db(centred[7], 7), abs=0.02)
    assert bounded.runs == device.calls
    assert any(line.startswith("width  f") and line.endswith("wide") for line in trace)


def test_bound_that_does_not_bind_changes_nothing():
    free = Search(Resonator(), TARGET).run()
    device = Resonator()
    trace = []
    bounded = Search(device, TARGET, bandwidth_bound=BOUND, trace=trace).run()
    assert (bounded.fcode, bounded.qcode, bounded.s21_db) == (free.fcode, free.qcode, free.s21_db)
    assert bandwidth(device, bounded.fcode, bounded.qcode) < 0.6e9

    widths = [line for line in trace if line.startswith("width")]
    assert widths and all(line.endswith("narrow") for line in widths)
    assert bounded.runs == free.runs + len(widths)


def test_bound_reads_two_tones_about_the_swept_peak():
    class Recording(Resonator):
        def __init__(self):
            super().__init__()
            self.sweeps = []

        def ac(self, fcode, qcode, start, stop, points):
            self.sweeps.append((fcode, qcode, start, stop, points))
            return super().ac(fcode, qcode, start, stop, points)

    device = Recording()
    Search(device, TARGET, bandwidth_bound=BOUND).run()
    balance = (TARGET * search.TONE_LOW, TARGET * search.TONE_HIGH)
    pairs = [(fcode, qcode, start, stop) for fcode, qcode, start, stop, points in device.sweeps
             if points == 3 and (start, stop) != balance]
    assert pairs
    for fcode, qcode, start, stop in pairs:
        assert stop - start == pytest.approx(BOUND)
        assert (start + stop) / 2 == pytest.approx(device.fc(fcode, qcode), rel=2e-3)


class DbParabola:
    """S21 with a parabolic top in dB, a set number of dB down at target -/+ 0.7 GHz."""

    def __init__(self, drop_db, peak_db=15.0):
        self.curvature = drop_db / 0.7e9 ** 2
        self.peak_db = peak_db

    def ac(self, fcode, qcode, start, stop, points):
        freq = np.linspace(start, stop, points)
        level = self.peak_db - self.curvature * (freq - TARGET) ** 2
        return Sweep(freq, 10 ** (level / 20))


@pytest.mark.parametrize("drop_db, wide", [(3.0, True), (3.02, False), (1.5, True), (6.0, False)])
def test_bound_threshold_is_half_power(drop_db, wide):
    assert Search(DbParabola(drop_db), TARGET, bandwidth_bound=BOUND).too_wide(16, 8) is wide
    assert Search(DbParabola(drop_db), TARGET).too_wide(16, 8) is False


class OffsetResonator(Resonator):
    """Fixed bandpass of Q 4 (2 GHz wide) centred off the target."""

    def __init__(self, centre):
        super().__init__()
        self.centre = centre

    def fc(self, fcode, qcode):
        return self.centre

    def quality(self, qcode):
        return 4.0


@pytest.mark.parametrize("centre", [TARGET, TARGET * 1.06, TARGET / 1.06])
def test_bound_reads_the_width_wherever_the_peak_lies(centre):
    # 2 GHz wide, so wide about any peak, also one 6% off the target
    assert Search(OffsetResonator(centre), TARGET, bandwidth_bound=BOUND).too_wide(16, 8) is True


class Lopsided(DbParabola):
    """Parabolic top in dB with its own fall on each side of the target."""

    def __init__(self, below_db, above_db):
        super().__init__(1.0)
        self.below = below_db / 0.7e9 ** 2
        self.above = above_db / 0.7e9 ** 2

    def ac(self, fcode, qcode, start, stop, points):
        freq = np.linspace(start, stop, points)
        offset = freq - TARGET
        level = self.peak_db - np.where(offset < 0, self.below, self.above) * offset ** 2
        return Sweep(freq, 10 ** (level / 20))


@pytest.mark.parametrize("below_db, above_db, wide", [
    (2.0, 4.0, False),
    (4.0, 2.0, False),
    (2.5, 2.9, True),
])
def test_bound_needs_both_tones_within_3_db(below_db, above_db, wide):
    assert Search(Lopsided(below_db, above_db), TARGET, bandwidth_bound=BOUND).too_wide(16, 8) is wide


def test_bound_that_no_code_meets_fails():
    class Broad(Resonator):
        def quality(self, qcode):
            return 2.0

    with pytest.raises(MeasureError, match="every Q code"):
        Search(Broad(), TARGET, bandwidth_bound=BOUND).run()


@pytest.mark.parametrize("bound", [0.0, -1.4e9, 2 * TARGET])
def test_bound_outside_the_band_is_refused(bound):
    with pytest.raises(ValueError, match="bound"):
        Search(Resonator(), TARGET, bandwidth_bound=bound)


# ---------------------------------------------------------------- reach at the top Q code

class ShortResonator(Resonator):
    """Its peak stays below 15 dB at every Q code and falls as fcode rises."""

    def peak_db(self, fcode, qcode):
        return 3.0 + 0.6 * qcode - 0.3 * fcode

    def quality(self, qcode):
        return 3.0 + 0.6 * qcode


def test_short_part_takes_the_code_across_the_target_within_one_percent():
    device = ShortResonator(pull=0.0)
    # fc of code 20 lies 0.75% above the target and fc of code 19 0.94% below
    target = device.fc(20, 15) / 1.0075
    assert abs(device.fc(19, 15) / target - 1) < search.REACH_SPAN
    trimmed = Search(device, target).run()
    assert (trimmed.fcode, trimmed.qcode) == (19, 15)
    assert trimmed.s21_db == pytest.approx(device.peak_db(19, 15), abs=0.02)
    assert any(line.startswith("reach  f 19 q 15") for line in trimmed.trace)


def test_short_part_keeps_its_code_when_the_other_is_too_far():
    device = ShortResonator(pull=0.0)
    # fc of code 19 lies 1.3% below this target, outside the span
    target = device.fc(20, 15) / 1.004
    trimmed = Search(device, target).run()
    assert abs(device.fc(19, 15) / target - 1) > search.REACH_SPAN
    assert (trimmed.fcode, trimmed.qcode) == (20, 15)
    assert not any(line.startswith("reach") for line in trimmed.trace)


def test_short_part_keeps_its_code_when_the_other_is_lower():
    device = ShortResonator(pull=0.0)
    # the nearer code 19 lies below the target, the other one is 20 with less S21
    target = device.fc(19, 15) * 1.004
    trimmed = Search(device, target).run()
    assert (trimmed.fcode, trimmed.qcode) == (19, 15)
    assert not any(line.startswith("reach") for line in trimmed.trace)

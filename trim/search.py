# ---------------------------------------------------------------------------
# search.py: frequency and Q code search of the trim
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

import measure

F_CODES        = 32
Q_CODES        = 16
Q_START        = 8
S21_TARGET_DB  = 15.0
TONE_LOW       = 0.97
TONE_HIGH      = 1.03
SWEEP_SPAN     = 0.2
SWEEP_POINTS   = 81
MAX_ROUNDS     = 3
REACH_SPAN     = 0.01


@dataclass
class Sweep:
    freq: np.ndarray
    s21: np.ndarray
    s11: np.ndarray = None


@dataclass
class Trimmed:
    target: float
    fcode: int
    qcode: int
    fc: float
    s21_db: float
    rounds: int
    runs: int
    trace: list = field(default_factory=list)


class Search:
    """Trim of one target on a device that answers ac(fcode, qcode, start, stop, points).

    The frequency code is found on balanced tones at target x 0.97 and
    x 1.03, then the neighbour whose swept fc lies nearer the target is
    kept. The Q code is found on the peak S21, re-centring the frequency
    code at every Q step, because Q moves the peak.

    A part that stays below the S21 level at the top Q code may take the
    frequency code on the other side of the target instead, when that
    code's fc lies within 1% of the target and its peak is higher.

    With a bandwidth bound, every Q code read is also checked on two tones
    at its swept peak plus and minus half the bound. When both lie within
    3 dB of the peak, the bandwidth exceeds the bound, and that code and
    every lower one are barred, because bandwidth falls as Q rises.
    """

    def __init__(self, device, target, s21_target_db=S21_TARGET_DB, bandwidth_bound=None,
                 f_codes=F_CODES, q_codes=Q_CODES, q_start=Q_START, max_rounds=MAX_ROUNDS,
                 trace=None):
        if bandwidth_bound is not None and not 0 < bandwidth_bound < 2 * target:
            raise ValueError(f"bandwidth bound {bandwidth_bound!r} Hz does not fit the "
                             f"target {target:.6g} Hz")
        self.device = device
        self.target = float(target)
        self.s21_target_db = s21_target_db
        self.bandwidth_bound = bandwidth_bound
        self.f_codes = f_codes
        self.q_codes = q_codes
        self.q_start = q_start
        self.max_rounds = max_rounds
        self.runs = 0
        self.trace = [] if trace is None else trace
        self._tones = {}
        self._sweeps = {}
        self._widths = {}

    # ------------------------------------------------------------ readings

    def _ac(self, fcode, qcode, start, stop, points):
        self.runs += 1
        sweep = self.device.ac(fcode, qcode, start, stop, points)
        expected = np.linspace(start, stop, points)
        if len(sweep.freq) != points or not np.allclose(sweep.freq, expected, rtol=1e-6):
            raise measure.MeasureError(
                f"ac at codes {fcode}/{qcode} returned {len(sweep.freq)} points, "
                f"not the {points} asked for from {start:.6g} to {stop:.6g} Hz")
        return sweep

    def below(self, fcode, qcode):
        """True when the low tone is the stronger, so fc lies below the target."""
        key = (fcode, qcode)
        if key not in self._tones:
            sweep = self._ac(fcode, qcode, self.target * TONE_LOW, self.target * TONE_HIGH, 3)
            low, _, high = measure.to_db(sweep.s21)
            self._tones[key] = (low, high)
            self.trace.append(f"tones  f {fcode:2d} q {qcode:2d}  {low:8.3f} {high:8.3f} dB")
        low, high = self._tones[key]
        return low > high

    def swept(self, fcode, qcode):
        """Peak frequency and peak S21 in dB at one code pair."""
        key = (fcode, qcode)
        if key not in self._sweeps:
            sweep = self._ac(fcode, qcode, self.target * (1 - SWEEP_SPAN),
                             self.target * (1 + SWEEP_SPAN), SWEEP_POINTS)
            self._sweeps[key] = measure.peak(sweep.freq, sweep.s21)
            fc, level = self._sweeps[key]
            self.trace.append(f"sweep  f {fcode:2d} q {qcode:2d}  fc {fc / 1e9:8.4f} GHz  {level:7.3f} dB")
        return self._sweeps[key]

    def too_wide(self, fcode, qcode):
        """True when both bound tones lie within 3 dB of the peak at one code pair."""
        if self.bandwidth_bound is None:
            return False
        key = (fcode, qcode)
        if key not in self._widths:
            # Tones about the swept peak, not the target, because a peak 1% off
            # the target moved the swept bandwidth 0.1 GHz past the bound.
            # ngspice returns a single point for "ac lin 2", so they take three.
            centre, top = self.swept(fcode, qcode)
            half = self.bandwidth_bound / 2
            sweep = self._ac(fcode, qcode, centre - half, centre + half, 3)
            low, _, high = measure.to_db(sweep.s21)
            wide = bool(min(low, high) > top - measure.HALF_POWER_DB)
            self._widths[key] = wide
            self.trace.append(f"width  f {fcode:2d} q {qcode:2d}  {low - top:8.3f} "
                              f"{high - top:8.3f} dB from the peak, {'wide' if wide else 'narrow'}")
        return self._widths[key]

    # ------------------------------------------------------------ frequency code

    def _nearer(self, fcode, qcode):
        """Of fcode and fcode + 1, the one whose fc lies nearer the target."""
        candidates = [code for code in (fcode, fcode + 1) if code < self.f_codes]
        errors = [abs(self.swept(code, qcode)[0] - self.target) for code in candidates]
        return candidates[int(np.argmin(errors))]

    def binary_frequency(self, qcode):
        """Largest code with fc below the target, by successive approximation."""
        code = 0
        bit = 1 << (self.f_codes.bit_length() - 2)
        while bit:
            trial = code | bit
            if trial < self.f_codes and self.below(trial, qcode):
                code = trial
            bit >>= 1
        return self._nearer(code, qcode)

    def recentre_frequency(self, fcode, qcode):
        """The same boundary, bracketed outward from fcode and then bisected."""
        top = self.f_codes - 1
        if self.below(fcode, qcode):
            low, step = fcode, 1
            high = None
            while high is None:
                probe = min(low + step, top)
                if not self.below(probe, qcode):
                    high = probe
                elif probe == top:
                    return self._nearer(top, qcode)
                else:
                    low, step = probe, step * 2
        else:
            high, step = fcode, 1
            low = None
            while low is None:
                probe = max(high - step, 0)
                if self.below(probe, qcode):
                    low = probe
                elif probe == 0:
                    return self._nearer(0, qcode)
                else:
                    high, step = probe, step * 2

        while high - low > 1:
            middle = (low + high) // 2
            if self.below(middle, qcode):
                low = middle
            else:
                high = middle
        return self._nearer(low, qcode)

    # ------------------------------------------------------------ Q code

    def q_search(self, fcode):
        """Allowed Q code whose re-centred peak S21 lies nearest the target level."""
        centred = {}
        wide = {}

        def level(qcode):
            nonlocal fcode
            if qcode not in centred:
                fcode = self.recentre_frequency(fcode, qcode)
                centred[qcode] = fcode
                wide[qcode] = self.too_wide(fcode, qcode)
            return self.swept(centred[qcode], qcode)[1]

        def barred(qcode):
            level(qcode)
            return any(wide[q] for q in wide if q >= qcode)

        code = 0
        bit = 1 << (self.q_codes.bit_length() - 2)
        while bit:
            trial = code | bit
            if trial < self.q_codes and level(trial) < self.s21_target_db:
                code = trial
            bit >>= 1

        candidates = [q for q in (code, code + 1) if q < self.q_codes and not barred(q)]
        if candidates:
            misses = [abs(level(q) - self.s21_target_db) for q in candidates]
            best = candidates[int(np.argmin(misses))]
            return best, centred[best]

        # every allowed code lies above the level crossing, so the lowest is nearest
        low, high = code + 1, self.q_codes - 1
        if barred(high):
            raise measure.MeasureError(
                f"the bandwidth exceeds {self.bandwidth_bound / 1e9:.4g} GHz at every Q code "
                f"up to {high}")
        while high - low > 1:
            middle = (low + high) // 2
            if barred(middle):
                low = middle
            else:
                high = middle
        self.trace.append(f"bound  q {code} and below too wide, lowest allowed q {high}")
        return high, centred[high]

    # ------------------------------------------------------------ trim

    def run(self):
        qcode = self.q_start
        self.trace.append(f"target {self.target / 1e9:.4g} GHz, binary search at q {qcode}")
        fcode = self.binary_frequency(qcode)

        rounds = 0
        for rounds in range(1, self.max_rounds + 1):
            fcode_new = self.recentre_frequency(fcode, qcode)
            qcode_new, fcode_new = self.q_search(fcode_new)
            self.trace.append(f"round {rounds}: f {fcode_new} q {qcode_new}")
            changed = (fcode_new, qcode_new) != (fcode, qcode)
            fcode, qcode = fcode_new, qcode_new
            if not changed:
                break

        fcode = self.reach(fcode, qcode)
        fc, level = self.swept(fcode, qcode)
        return Trimmed(self.target, fcode, qcode, fc, level, rounds, self.runs, self.trace)

    def reach(self, fcode, qcode):
        """The code across the target, where the top Q code falls short of the level."""
        fc, level = self.swept(fcode, qcode)
        if qcode != self.q_codes - 1 or level >= self.s21_target_db:
            return fcode
        other = fcode - 1 if fc > self.target else fcode + 1
        if not 0 <= other < self.f_codes:
            return fcode
        other_fc, other_level = self.swept(other, qcode)
        if abs(other_fc / self.target - 1) > REACH_SPAN or other_level <= level:
            return fcode
        if self.too_wide(other, qcode):
            return fcode
        self.trace.append(f"reach  f {other} q {qcode} for {other_level - level:.3f} dB more")
        return other

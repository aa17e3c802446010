from dataclasses import dataclass

import numpy as np

from .skew import RecordRefused, estimate_skew

CODE_A = 32
CODE_MIN = 0
CODE_MAX = 63
PROBE_CODES = 8
DAMPING = 0.6
MAX_MOVES = 16
MIN_PROBE_CHANGE = 1e-12  # s, the estimator's segment spread limit
MAX_SIGN_CHANGES = 2

CONVERGED = "converged"
RAIL = "rail"
OSCILLATION = "oscillation"
NO_GAIN = "no_gain"
NO_CONVERGENCE = "no_convergence"
REFUSED = "refused"


@dataclass(frozen=True)
class TrimResult:
    code_b: int
    status: str
    history: tuple  # (code_b, skew in s) after every move, start first
    probe: tuple  # (code_b, skew in s) of the gain probe
    gain: float  # s per code, NaN when never measured

    @property
    def moves(self):
        return len(self.history) - 1


class TrimFailure(RuntimeError):
    """The procedure ended without a trim code. result holds what it saw."""

    def __init__(self, result, message):
        super().__init__(f"{result.status}: {message}")
        self.result = result


def _nearest_whole(value):
    return int(np.sign(value) * np.floor(abs(value) + 0.5))


def trim(measure, start_code=CODE_A, estimate=estimate_skew, max_moves=MAX_MOVES):
    """Set channel B's trim code so that the skew between the channels vanishes.

    Channel A stays at CODE_A. measure(code_b) must return an interleaved
    record taken with channel B at code_b, and estimate(record) its skew as
    an object with a `skew` in seconds (positive when B samples late). The
    loop gain is a secant between the start code and a probe 8 codes away.
    Each move is 0.6 of -skew/gain, rounded to a whole code, and the loop
    stops when the move rounds to zero.

    Returns a TrimResult with status "converged". Every other ending raises
    TrimFailure: B at a rail and still pushed outwards, the move changing
    sign twice, a probe that moves the skew by less than 1 ps, more than
    max_moves moves, or a record the estimator refused.
    """
    history = []
    probe = ()
    gain = float("nan")

    def result(status, code):
        return TrimResult(code, status, tuple(history), probe, gain)

    def skew_at(code):
        try:
            value = float(estimate(measure(code)).skew)
        except RecordRefused as refusal:
            raise TrimFailure(result(REFUSED, code),
                              f"record at code {code} refused: {refusal}") from refusal
        if not np.isfinite(value):
            raise TrimFailure(result(REFUSED, code), f"skew at code {code} is {value}")
        return value

    if not CODE_MIN <= start_code <= CODE_MAX:
        raise ValueError(f"start code {start_code} is outside {CODE_MIN} to {CODE_MAX}")

    # GAIN PROBE
    code = int(start_code)
    skew = skew_at(code)
    history.append((code, skew))
    probe_code = code + PROBE_CODES if code + PROBE_CODES <= CODE_MAX else code - PROBE_CODES
    probe_skew = skew_at(probe_code)
    probe = (probe_code, probe_skew)
    if abs(probe_skew - skew) < MIN_PROBE_CHANGE:
        raise TrimFailure(result(NO_GAIN, code),
                          f"{PROBE_CODES} codes moved the skew by "
                          f"{(probe_skew - skew) * 1e12:.2f} ps")
    gain = (probe_skew - skew) / (probe_code - code)

    # LOOP
    last_move = 0
    sign_changes = 0
    while True:
        move = _nearest_whole(-DAMPING * skew / gain)
        if move == 0:
            return result(CONVERGED, code)

        if last_move and np.sign(move) != np.sign(last_move):
            sign_changes += 1
            if sign_changes >= MAX_SIGN_CHANGES:
                raise TrimFailure(result(OSCILLATION, code),
                                  f"the move changed sign twice, at code {code}")
        last_move = move

        target = min(max(code + move, CODE_MIN), CODE_MAX)
        if target == code:
            raise TrimFailure(result(RAIL, code),
                              f"code {code} is a rail and the skew of "
                              f"{skew * 1e12:.1f} ps asks for {move:+d} more")
        if len(history) - 1 >= max_moves:
            raise TrimFailure(result(NO_CONVERGENCE, code),
                              f"still moving after {max_moves} moves")

        code = target
        skew = skew_at(code)
        history.append((code, skew))

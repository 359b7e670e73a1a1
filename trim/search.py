"""Offset and trim searches on latch decisions"""

import math

# Signed order of the 15 distinct settings, from the most negative offset upward.
# Code 0 appears once, because both wells are grounded whatever the sign.
SETTINGS = [(1, code) for code in range(7, 0, -1)] + [(0, 0)] + [(0, code) for code in range(1, 8)]


class SearchError(RuntimeError):
    pass


def half_point(point):
    """Setting index whose tap's half-way node is half-way point 'point' (1 to 14).

    Point j lies between settings j-1 and j. Its node sits half a segment below the tap
    farther from zero: that of setting j-1 on the sign-1 side, of setting j on the other.
    """
    if not 1 <= point < len(SETTINGS):
        raise SearchError(f"no half-way point {point}")
    return point - 1 if point <= len(SETTINGS) // 2 else point


def bracket(probes, decisions, low, high, resolution=0.25):
    """Narrow (low, high] with decisions at the probes.

    True means the probe is above the offset and False below it. None, a latch that
    could not decide, puts the offset at the probe.
    """
    for probe, above in zip(probes, decisions):
        if above is None:
            low = max(low, probe - resolution / 2)
            high = min(high, probe + resolution / 2)
        elif above and probe < high:
            high = probe
        elif not above and probe > low:
            low = probe
    # A latch close to balance can resolve either way, so accept a crossing of up to
    # two resolution steps and centre the bracket on it.
    if low >= high:
        if low - high > 2 * resolution + 1e-9:
            raise SearchError(f"decisions are not monotonic between {high:.3f} and {low:.3f} mV")
        middle = (low + high) / 2
        low, high = middle - resolution / 2, middle + resolution / 2
    return low, high


def probes_between(low, high, parts):
    step = (high - low) / parts
    return [low + step * k for k in range(1, parts)]


def find_offsets(evaluate, count, span_mv=64.0, coarse_mv=8.0, resolution_mv=0.25, parts=4,
                 start=None, max_rounds=12):
    """Offsets (mV) of count amplifiers that share one differential input.

    evaluate(probes) returns, for each amplifier, one decision a probe. The first round
    is a grid over +-span_mv, or the edges and inner points of the windows in start.
    Each later round splits every open bracket into parts, until every bracket is at
    most resolution_mv wide. An offset outside its start window is still found,
    in more rounds.
    """
    limit = span_mv + coarse_mv
    grid_points = int(round(2 * span_mv / coarse_mv))
    grid = [-span_mv + coarse_mv * k for k in range(grid_points + 1)]
    brackets = [(-limit, limit)] * count
    gridded = [start is None] * count
    if start is None:
        probes = grid
    else:
        if len(start) != count:
            raise SearchError("one start window an amplifier is needed")
        probes = sorted({p for low, high in start for p in [low, high] + probes_between(low, high, parts)})
    for _ in range(max_rounds):
        decisions = evaluate(probes)
        if len(decisions) != count or any(len(row) != len(probes) for row in decisions):
            raise SearchError("evaluation returned the wrong number of decisions")
        brackets = [bracket(probes, row, *window, resolution_mv) for row, window in zip(decisions, brackets)]
        probes = set()
        for i, (low, high) in enumerate(brackets):
            # an offset beyond its start window gets the coarse grid next
            if high >= limit or low <= -limit:
                if gridded[i]:
                    raise SearchError(f"offset outside +-{span_mv:g} mV")
                gridded[i] = True
                probes.update(grid)
            elif high - low > resolution_mv + 1e-9:
                probes.update(probes_between(low, high, parts))
        if not probes:
            return [(low + high) / 2 for low, high in brackets]
        probes = sorted(probes)
    raise SearchError("offset search did not converge")


def trim_scan(decide, count, first=0):
    """Chosen setting index of each amplifier.

    decide(indices) returns the decision of every amplifier at zero differential with
    amplifier i at SETTINGS[indices[i]]. Every amplifier starts at the most negative
    setting, where its output reads 1 (True), and steps upward until its output reads 0.
    It keeps that setting. One that reads 0 at the start keeps the start, and one that
    never flips is an error.

    A scan may start at SETTINGS[first] instead. The offset rises with every step, so
    where all amplifiers read 1 at first they read 1 at every lower setting too, and
    the scan ends as one from the most negative setting would. Where any amplifier
    reads 0 at first, the scan starts again from the most negative setting.
    """
    if not 0 <= first < len(SETTINGS):
        raise SearchError(f"no setting index {first} to start the scan")
    indices = [first] * count
    done = [False] * count
    while not all(done):
        decisions = decide(list(indices))
        if len(decisions) != count:
            raise SearchError("scan returned the wrong number of decisions")
        if first > 0 and indices == [first] * count and not all(d is True for d in decisions):
            return trim_scan(decide, count)
        for i, above in enumerate(decisions):
            # an undecided latch sits on its offset, which counts as the flip
            if done[i] or not above:
                done[i] = True
            elif indices[i] == len(SETTINGS) - 1:
                raise SearchError(f"amplifier {i} does not flip within the trim range")
            else:
                indices[i] += 1
    return indices


def scan_start(offsets_mv, step_mv, margin_mv):
    """Setting index below which every amplifier should read 1 with margin to spare.

    offsets_mv are the untrimmed offsets, at SETTINGS index 7, and step_mv a trim step
    no larger than the real one, so the guess errs towards the most negative setting.
    """
    if step_mv <= 0 or margin_mv < 0:
        raise SearchError(f"scan start needs a positive step and margin, not {step_mv} and {margin_mv}")
    zero = SETTINGS.index((0, 0))
    steps_down = math.ceil((max(offsets_mv) + margin_mv) / step_mv)
    return min(max(zero - steps_down, 0), len(SETTINGS) - 1)


def vote(decisions):
    """Majority of an odd number of decisions of one latch at one point.

    An undecided latch (None) votes for neither side, so a point without a strict
    majority for one side is taken as balanced and returns None.
    """
    if len(decisions) % 2 == 0:
        raise SearchError(f"an odd number of decisions is needed, not {len(decisions)}")
    above = sum(1 for d in decisions if d is True)
    below = sum(1 for d in decisions if d is False)
    if above + below + sum(1 for d in decisions if d is None) != len(decisions):
        raise SearchError(f"decisions must be True, False or None: {decisions}")
    if 2 * above > len(decisions):
        return True
    if 2 * below > len(decisions):
        return False
    return None


def voted(evaluate, votes):
    """evaluate(probes) with each probe decided votes times in a row, reduced by majority.

    A latch near balance decides by its own noise, so a single decision can stop the
    scan one setting early or late on silicon.
    """
    if votes < 1 or votes % 2 == 0:
        raise SearchError(f"votes must be odd and positive, not {votes}")
    if votes == 1:
        return evaluate

    def run(probes):
        repeated = [p for p in probes for _ in range(votes)]
        rows = evaluate(repeated)
        if any(len(row) != len(repeated) for row in rows):
            raise SearchError("evaluation returned the wrong number of decisions")
        return [[vote(row[k * votes:(k + 1) * votes]) for k in range(len(probes))] for row in rows]
    return run


def nearer_settings(flipped, offsets_flipped, offsets_before):
    """Setting index of each amplifier whose offset lies nearer zero.

    flipped holds the scan's index, at which the output first read 0. offsets_before
    holds the offset one setting lower, or None where the scan stopped at its start.
    A tie keeps the flipping setting.
    """
    if not len(flipped) == len(offsets_flipped) == len(offsets_before):
        raise SearchError("one offset a setting and amplifier is needed")
    chosen = []
    for index, at_flip, before in zip(flipped, offsets_flipped, offsets_before):
        if before is None:
            if index != 0:
                raise SearchError(f"no offset below setting {index}")
            chosen.append(index)
        elif index == 0:
            raise SearchError("an offset below the first setting")
        else:
            chosen.append(index - 1 if abs(before) < abs(at_flip) else index)
    return chosen


def signed_steps(offsets):
    """Offset differences between adjacent settings in signed order."""
    return [b - a for a, b in zip(offsets, offsets[1:])]


def range_figures(offsets_by_setting):
    """Shift at each end, the largest step and the smallest signed step, from offsets keyed by (sign, code).

    The smallest signed step is negative where the offset falls from one setting to the
    next in signed order, which breaks the scan and the choice of the nearer setting.
    """
    missing = [s for s in SETTINGS if s not in offsets_by_setting]
    if missing:
        raise SearchError(f"no offset at settings {missing}")
    zero = offsets_by_setting[(0, 0)]
    ordered = [offsets_by_setting[s] for s in SETTINGS]
    steps = signed_steps(ordered)
    return {"shift_positive_mv": offsets_by_setting[(0, 7)] - zero,
            "shift_negative_mv": offsets_by_setting[(1, 7)] - zero,
            "step_max_mv": max(abs(s) for s in steps),
            "step_min_mv": min(steps)}

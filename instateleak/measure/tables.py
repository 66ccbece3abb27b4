# ------------------------------------------------------------------
# tables.py: NLDM table lookup and the refinement rule
# ------------------------------------------------------------------
import bisect

REFINE_PERCENT = 2.5
REFINE_SECONDS = 1e-12
MOST_POINTS    = 12
BOUND_PERCENT  = 5.0              # accuracy over points the fit never saw
BOUND_SECONDS  = 2e-12


def interval(index, value):
    """Lower corner of the interval that holds value; the end intervals also serve outside the range."""
    if len(index) < 2:
        raise ValueError("a table axis needs two points")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise ValueError(f"table axis {index} is not increasing")
    position = bisect.bisect_right(index, value) - 1
    return min(max(position, 0), len(index) - 2)


def bilinear(first, second, values, x, y):
    """values[i][j] at first[i], second[j], interpolated as STA does, and extrapolated from the end intervals."""
    if len(values) != len(first) or any(len(row) != len(second) for row in values):
        raise ValueError("table values do not match its indices")
    i, j = interval(first, x), interval(second, y)
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def linear(index, values, x):
    if len(values) != len(index):
        raise ValueError("table values do not match its index")
    i = interval(index, x)
    u = (x - index[i]) / (index[i + 1] - index[i])
    return (1 - u) * values[i] + u * values[i + 1]


def misses(measured, interpolated, percent=REFINE_PERCENT, floor=REFINE_SECONDS):
    """A midpoint that differs from the interpolation by more than the larger of the share and the floor."""
    allowed = max(percent / 100.0 * abs(measured), floor)
    return abs(measured - interpolated) > allowed * (1 + 1e-9)


def midpoints(index):
    return [(earlier + later) / 2 for earlier, later in zip(index, index[1:])]


def split(earlier, later):
    """The new breakpoint of an interval: its geometric middle, which keeps a geometric grid even."""
    if earlier > 0:
        return (earlier * later) ** 0.5
    return (earlier + later) / 2


def refined(index, failing, most=MOST_POINTS):
    """The index with a breakpoint in each failing interval (worst first), up to `most` points."""
    room = most - len(index)
    added = [split(index[number], index[number + 1]) for number in dict.fromkeys(failing)][:max(room, 0)]
    return sorted(list(index) + added)

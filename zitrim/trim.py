import math
from dataclasses import dataclass, field

from .errors import StepError

BAND = (0.82, 1.22)
SHORTLIST = 5
SLOW = "ss_0p30V_25C"

# Runs of one candidate: centring on the stage scales, then moving the devices of one arc, then
# centring again. ln(ratio) falls about one for one with ln of the P to N scale, which sets the first step.
CENTRE_RUNS = 3
DEVICE_RUNS = 2
RECENTRE_RUNS = 3
FIRST_SLOPE = -1.0

# A centre within this of ln 1 needs no further run
CENTRED = 0.005


# READINGS

@dataclass(frozen=True)
class Extreme:
    value: float
    arc: str
    corner: str


@dataclass(frozen=True)
class Reading:
    """Rise and fall delays of every arc at every corner of one bench run, by corner and arc."""
    delays: dict

    def ratios(self):
        for corner, arcs in self.delays.items():
            for arc, edges in arcs.items():
                for edge in ("rise", "fall"):
                    value = edges.get(edge) if isinstance(edges, dict) else None
                    number = isinstance(value, (int, float)) and not isinstance(value, bool)
                    if not (number and math.isfinite(value) and value > 0):
                        raise StepError(f"arc {arc} at {corner} has the {edge} delay {value!r}, not a positive delay")
                yield Extreme(edges["rise"] / edges["fall"], arc, corner)

    def least(self):
        return least(list(self.ratios()))

    def greatest(self):
        return greatest(list(self.ratios()))

    def offset(self):
        """ln of the geometric centre of the least and greatest ratio; zero where they straddle 1 evenly."""
        return (math.log(self.least().value) + math.log(self.greatest().value)) / 2

    def span(self):
        return math.log(self.greatest().value) - math.log(self.least().value)

    def worst(self):
        """How far the ratio furthest from 1 lies from it, in ln."""
        return max(-math.log(self.least().value), math.log(self.greatest().value))

    def inside(self, band=BAND):
        return inside(self.least().value, self.greatest().value, band)

    def slowest(self, corner):
        """The slowest edge of any arc at the corner, in s."""
        return max(max(edges.values()) for edges in self.delays[corner].values())


def least(extremes):
    """The least ratio; the first listed among equals."""
    if not extremes:
        raise StepError("there is no ratio to pick from")
    return min(extremes, key=lambda extreme: extreme.value)


def greatest(extremes):
    """The greatest ratio; the first listed among equals."""
    if not extremes:
        raise StepError("there is no ratio to pick from")
    return max(extremes, key=lambda extreme: extreme.value)


def inside(low, high, band=BAND):
    return band[0] <= low and high <= band[1]


# STEPS

def secant(first, second):
    """The next scale from two (ln scale, offset) points, where the offset would be zero."""
    (x0, g0), (x1, g1) = first, second
    if g1 == g0:
        raise StepError("two runs at different scales read the same offset, so the secant has no slope")
    return x1 - g1 * (x1 - x0) / (g1 - g0)


def first_step(x, g, slope=FIRST_SLOPE):
    return x - g / slope


def arc_scale(own, others):
    """The factor by which one arc's ratios should move to narrow the range of the whole cell.

    own and others are (least, greatest) ratio pairs. Any factor between others' least over own
    least and others' greatest over own greatest leaves the range to the other arcs, and the one
    nearest 1 moves the devices least. Where no factor does, own is centred on the others.
    """
    (a, b), (c, d) = own, others
    low, high = c / a, d / b
    if low <= high:
        return min(max(1.0, low), high)
    return math.sqrt(c * d / (a * b))


# ONE CANDIDATE

@dataclass
class Run:
    scale: float
    devices: dict
    widths: dict
    reading: Reading


@dataclass
class Trim:
    """What a candidate's trim tried and the run it keeps."""
    label: str
    runs: list = field(default_factory=list)
    pin: str = None

    @property
    def start(self):
        return self.runs[0]

    @property
    def best(self):
        """The run whose ratio furthest from 1 lies nearest it; the earliest among equals."""
        return min(self.runs, key=lambda run: run.reading.worst())


def trim(label, realise, singles, arc_pins):
    """Trims one candidate as a generator: it yields widths to measure and is sent their Reading.

    realise(scale, devices) gives the widths at ln P to N scale `scale` and the factors `devices` on
    single-arc devices, or None where nothing can move further. singles maps each input pin to the
    devices that only its arcs use, each with the sign of the change that widening it makes to ln ratio,
    and arc_pins maps each bench arc to its input pin. Returns the Trim.
    """
    record = Trim(label)
    tried = []

    def measure(scale, devices):
        widths = realise(scale, devices)
        if widths is None or widths in tried:
            return None
        tried.append(widths)
        reading = yield widths
        run = Run(scale, dict(devices), widths, reading)
        record.runs.append(run)
        return run

    def centre(points, devices, count):
        """Runs toward a zero offset from the (ln scale, offset) points already read at these devices."""
        scale = 0.0
        for _ in range(count):
            if points:
                try:
                    scale = secant(points[-2], points[-1]) if len(points) > 1 else first_step(*points[-1])
                except StepError:
                    return
            run = yield from measure(scale, devices)
            if run is None:
                return
            points.append((scale, run.reading.offset()))
            if abs(points[-1][1]) <= CENTRED:
                return

    # CENTRE
    yield from centre([], {}, CENTRE_RUNS)
    if not record.runs:
        raise StepError(f"{label}: the trim could not realise its starting widths")
    best = record.best
    if best.reading.span() <= math.log(BAND[1] / BAND[0]):
        return record

    # DEVICES OF ONE ARC
    choice = single_arc_move(best.reading, singles, arc_pins)
    if choice is None:
        return record
    pin, devices, target = choice
    record.pin = pin
    base = pin_centre(best.reading, pin, arc_pins)
    device_points = []
    step = target
    for _ in range(DEVICE_RUNS):
        # A width moves ln ratio by sign per ln width, and the sign is 1 or -1, so it is its own inverse
        factors = {name: math.exp(step * sign) for name, sign in devices}
        run = yield from measure(best.scale, factors)
        if run is None:
            break
        device_points.append((step, pin_centre(run.reading, pin, arc_pins) - base - target))
        try:
            step = secant(device_points[-2], device_points[-1]) if len(device_points) > 1 else \
                step - device_points[-1][1]
        except StepError:
            break
    moved = [run for run in record.runs if run.devices]
    if not moved:
        return record

    # CENTRE AGAIN
    kept = min(moved, key=lambda run: abs(pin_centre(run.reading, pin, arc_pins) - base - target))
    yield from centre([(kept.scale, kept.reading.offset())], kept.devices, RECENTRE_RUNS)
    return record


def pin_centre(reading, pin, arc_pins):
    values = [extreme.value for extreme in reading.ratios() if arc_pins[extreme.arc] == pin]
    return (math.log(min(values)) + math.log(max(values))) / 2


def single_arc_move(reading, singles, arc_pins):
    """The pin whose own devices narrow the range most, those devices, and the ln shift to aim for.

    Returns None where no pin holds an end of the range with devices of its own, or none narrows it.
    """
    extremes = list(reading.ratios())
    span = reading.span()
    found = None
    for pin, devices in sorted(singles.items()):
        own = [extreme.value for extreme in extremes if arc_pins[extreme.arc] == pin]
        others = [extreme.value for extreme in extremes if arc_pins[extreme.arc] != pin]
        if not devices or not own or not others:
            continue
        factor = arc_scale((min(own), max(own)), (min(others), max(others)))
        after = math.log(max(max(own) * factor, max(others))) - math.log(min(min(own) * factor, min(others)))
        if after < span - 1e-9 and (found is None or after < found[0]):
            found = (after, pin, devices, math.log(factor))
    if found is None:
        return None
    return found[1:]


# MANY CANDIDATES

def run_all(trims, measure):
    """Runs generators from trim() side by side; measure takes [(key, widths)] and returns Readings in order.

    Returns the Trim of each generator, by key.
    """
    active, done = {}, {}
    for key, generator in trims.items():
        active[key] = (generator, next_or_done(generator, None, done, key, first=True))
    active = {key: item for key, item in active.items() if key not in done}
    while active:
        keys = list(active)
        readings = list(measure([(key, active[key][1]) for key in keys]))
        if len(readings) != len(keys):
            raise StepError(f"the bench returned {len(readings)} readings for {len(keys)} requests")
        following = {}
        for key, reading in zip(keys, readings):
            generator = active[key][0]
            widths = next_or_done(generator, reading, done, key)
            if key not in done:
                following[key] = (generator, widths)
        active = following
    return done


def next_or_done(generator, value, done, key, first=False):
    try:
        return next(generator) if first else generator.send(value)
    except StopIteration as stop:
        done[key] = stop.value
        return None


# CHOICE

@dataclass(frozen=True)
class Trimmed:
    """A shortlisted candidate after its trim, with the width it folds to and whether its predicted
    spread still lies below the filter."""
    candidate: object
    trim: Trim
    fits: bool
    width: int
    spread: bool = True


def eligible(trimmed):
    """The trimmed candidates that fold to the kit neighbour's width and keep their predicted spread.

    Where no candidate keeps its spread, those that fold are eligible, and the cell is a listed miss.
    """
    found = fitting(trimmed)
    return [entry for entry in found if entry.spread] or found


def fitting(trimmed):
    """The trimmed candidates that still fold to the kit neighbour's width."""
    found = [entry for entry in trimmed if entry.fits]
    if not found:
        raise StepError("no trimmed candidate folds to the kit neighbour's width")
    return found


def fastest(entries):
    return min(entries, key=lambda entry: entry.trim.best.reading.slowest(SLOW))


def nearest(entries):
    """The candidate whose ratio furthest from 1 lies nearest it."""
    return min(entries, key=lambda entry: entry.trim.best.reading.worst())


def choose(trimmed):
    """The trimmed candidate to keep: inside the band at least ss delay, else the one nearest the window.

    A candidate whose trimmed widths no longer fold to the kit neighbour's width is dropped, and so
    is one whose predicted spread has risen past the filter while another's has not.
    """
    found = eligible(trimmed)
    inside_band = [entry for entry in found if entry.trim.best.reading.inside()]
    return fastest(inside_band) if inside_band else nearest(found)


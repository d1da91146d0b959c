import math
from dataclasses import dataclass

from . import models, spread
from . import size as sizing
from .cells import transistors
from .errors import StepError
from .sampling import solve

TERMS = spread.TERMS
TYPICAL = "tt_0p30V_25C"

# The study's drivers and loads are the kit's sg13g2_inv_1, whose sizes in 10 nm steps the terms need
KIT_INVERTER = {"nmos": 74, "pmos": 112}
KIT_LENGTH = 13
LOADS = 4


# EDGES

@dataclass(frozen=True)
class StageEdge:
    """One stage on the chain of an edge, with the levels before and after the edge."""
    index: int
    before: dict
    after: dict


def traced(cell, state, values, output):
    """The stages from the input to the output that the change of the inputs to values sets off."""
    after, causes = sizing.unit_steps(cell, values, state)
    if after[output] == state[output]:
        return after, ()
    drivers = {stage.output: index for index, stage in enumerate(cell.stages)}
    chain = [drivers[output]]
    while causes.get(chain[-1]) is not None:
        chain.append(causes[chain[-1]])
    return after, tuple(reversed(chain))


def edge_stages(cell, arc, edge):
    """The stages on the chain along which the arc's output takes the edge, input first."""
    nets = [stage.output for stage in cell.stages]
    rises = edge == "rise"
    if cell.flipflop:
        clock, active = sizing.single_pin(cell, cell.flipflop.clocked_on, "clock")
        data, _ = sizing.single_pin(cell, cell.flipflop.next_state, "next state")
        clear, cleared = sizing.single_pin(cell, cell.flipflop.clear, "clear")
        state = cell.settle({clock: 1 - active, data: 0, clear: cleared}, dict.fromkeys(nets))
        state = cell.settle({clock: 1 - active, data: 0, clear: 1 - cleared}, {net: state[net] for net in nets})
        for value in (1, 0):
            state = cell.settle({clock: 1 - active, data: value, clear: 1 - cleared},
                                {net: state[net] for net in nets})
            after, chain = traced(cell, state, {clock: active, data: value, clear: 1 - cleared}, arc.output)
            if chain and after[arc.output] == int(rises):
                return [StageEdge(index, state, after) for index in chain]
            state = after
        raise StepError(f"{cell.name}: {arc.output} does not {edge} on the edge of {clock}")
    side = dict(arc.side)
    for start in (0, 1):
        state = cell.evaluate({**side, arc.pin: start})
        after, chain = traced(cell, state, {**side, arc.pin: 1 - start}, arc.output)
        if chain and after[arc.output] == int(rises):
            return [StageEdge(index, state, after) for index in chain]
    raise StepError(f"{cell.name}: {arc.label()} never makes {arc.output} {edge}")


# SIZES OF A NETLIST

def value_of(field, where):
    """A size such as 740.00n or 1.12u, in 10 nm steps."""
    scale = {"u": 1e-6, "n": 1e-9}
    text = field.lower()
    try:
        value = float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
    except (ValueError, IndexError):
        raise StepError(f"{where}: '{field}' is no size") from None
    steps = value / 1e-8
    if not (math.isfinite(steps) and steps > 0) or abs(steps - round(steps)) > 1e-6:
        raise StepError(f"{where}: '{field}' is not a whole number of 10 nm steps")
    return round(steps)


def netlist_sizes(cell, lines, where, by_gate=False):
    """Widths and lengths in steps of the cell's devices in a netlist.

    A device is found by its name, or by_gate as the one device of its type on its gate, which maps a
    kit neighbour of one stage onto the description. Every device of a type must share one length.
    """
    found = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 6:
            continue
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(fields[5])
        if kind is None:
            continue
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in values or "l" not in values:
            raise StepError(f"{where}: {fields[0]} has no w or l")
        if values.get("m", "1") not in ("1", "1.0"):
            raise StepError(f"{where}: {fields[0]} has m={values['m']}, and the prediction reads one device "
                            "for each name")
        found[fields[0][1:]] = (kind, fields[2], value_of(values["w"], where), value_of(values["l"], where))
    widths, lengths = {}, {}
    for device in cell.devices:
        entry = None if by_gate else found.get(device.name)
        if entry is None:
            matches = [value for value in found.values() if value[0] == device.type and value[1] == device.gate]
            if len(matches) != 1:
                raise StepError(f"{where}: no single {device.type} device on {device.gate} stands for "
                                f"{device.name}")
            entry = matches[0]
        kind, gate, width, length = entry
        if (kind, gate) != (device.type, device.gate):
            raise StepError(f"{where}: {device.name} is a {kind} device on {gate}, not a {device.type} "
                            f"device on {device.gate}")
        if lengths.setdefault(kind, length) != length:
            raise StepError(f"{where}: the {kind} devices do not share one length")
        widths[device.name] = width
    return widths, lengths


# TERMS

def on_paths(network, levels, kind):
    gates = {device.name: device.gate for device in transistors(network)}
    on = 1 if kind == "nmos" else 0
    return [path for path in sizing.paths(network) if all(levels[gates[name]] == on for name in path)]


def switching(model, network, levels, kind, widths, length):
    """ln(I) of the paths that conduct after the edge, and whether each is one device alone."""
    found = on_paths(network, levels, kind)
    if not found:
        raise StepError(f"no {kind} path conducts after the edge")
    parts = [sizing.path_current(model, path, widths, length) for path in found]
    joined = parts[0] if len(parts) == 1 else models.parallel_of(model, parts)
    return joined, all(len(path) == 1 for path in found)


def opposing(model, network, before, after, kind, widths, length):
    """ln(I) of the devices of the other network that turn off with the edge, or None."""
    on = 1 if kind == "nmos" else 0
    leaving = [device for device in transistors(network)
               if before[device.gate] == on and after[device.gate] != on]
    if not leaving:
        return None
    parts = [sizing.device_current(model, widths[device.name], length) for device in leaving]
    return parts[0] if len(parts) == 1 else models.parallel_of(model, parts)


def driver_current(fits, kind):
    model = fits[TYPICAL][kind]
    return math.exp(sizing.device_current(model, KIT_INVERTER[kind], KIT_LENGTH).mean)


def kit_load(length=KIT_LENGTH):
    return LOADS * sum(sizing.microns(width) for width in KIT_INVERTER.values()) * sizing.microns(length)


@dataclass(frozen=True)
class StagePart:
    """One stage of an edge: its model delay, the sigma of ln(I) of its conducting paths and of the
    devices that turn off against it, and the ramp into it, in the units of the model's delays."""
    delay: float
    own: float
    lone: bool
    fight: float
    ramp: float


def stage_parts(cell, fits, widths, lengths, arc, edge):
    model = fits[TYPICAL]
    steps = edge_stages(cell, arc, edge)
    loads = sizing.stage_loads(cell, widths, lengths, kit_load())
    parts = []
    for position, step in enumerate(steps):
        stage = cell.stages[step.index]
        rises = step.after[stage.output] == 1
        kind, other = ("pmos", "nmos") if rises else ("nmos", "pmos")
        networks = {"nmos": stage.pull_down, "pmos": stage.pull_up}
        own, lone = switching(model[kind], networks[kind], step.after, kind, widths, lengths[kind])
        fight = opposing(model[other], networks[other], step.before, step.after, other, widths, lengths[other])
        delay = loads[stage.output] / math.exp(own.mean)
        if position == 0:
            # The input rises where this stage's output falls, and the kit's P device drives a rise
            ramp = sizing.gate_area(cell, widths, lengths, arc.pin) / driver_current(fits, "nmos" if rises else "pmos")
        else:
            ramp = parts[-1].delay
        parts.append(StagePart(delay, own.sigma, lone, 0.0 if fight is None else fight.sigma, ramp))
    return parts


def terms_of(parts):
    """The squared terms of an edge from its stages.

    A stage weighs in by the square of its share of the edge, each stage taking its delay and half the
    ramp into it. Its conducting paths count as lone or stack, divided by the square of one plus its
    ramp over its delay, since a stage that is still waiting for its input moves with the input and
    not with its own current. The same spread times the square of the ramp's share comes back as the
    ramped term, which a stage far slower than its input keeps. The devices that turn off fight the
    edge while the input ramps, and a stage behind another takes the spread of the one before it
    through the ramp that it receives.
    """
    effective = [part.delay + part.ramp / 2 for part in parts]
    total = sum(effective)
    terms = dict.fromkeys(TERMS, 0.0)
    for index, (part, length) in enumerate(zip(parts, effective)):
        share = (length / total) ** 2
        slowing = part.ramp / part.delay
        terms["lone" if part.lone else "stack"] += share * part.own ** 2 / (1 + slowing) ** 2
        terms["ramped"] += share * part.own ** 2 * (slowing / (1 + slowing)) ** 2
        terms["opposing"] += share * part.fight ** 2 * slowing / (1 + slowing) ** 2
        if index:
            terms["behind"] += share * parts[index - 1].own ** 2
    return terms


def edge_terms(cell, fits, widths, lengths, arc, edge):
    """The squared terms of one edge's sigma of ln(delay), from both networks and the input ramp."""
    return terms_of(stage_parts(cell, fits, widths, lengths, arc, edge))


# FIT

@dataclass(frozen=True)
class Fit:
    """Coefficients of the squared terms and how the fitted points agree with their Monte Carlo."""
    coefficients: dict
    points: int
    worst_error: float
    rms_error: float

    def predict(self, terms):
        value = sum(self.coefficients[name] * terms[name] for name in TERMS)
        if not value > 0:
            raise StepError("the spread prediction gives no positive variance")
        return math.sqrt(value)


def least_squares(rows, targets, names):
    """Weighted least squares without intercept, each row weighed by its target's square."""
    size = len(names)
    normal = [[0.0] * size for _ in range(size)]
    moment = [0.0] * size
    for row, target in zip(rows, targets):
        weight = 1.0 / target ** 2
        values = [row[name] for name in names]
        for i in range(size):
            moment[i] += weight * values[i] * target
            for j in range(size):
                normal[i][j] += weight * values[i] * values[j]
    return dict(zip(names, solve(normal, moment)))


def fit(rows, sigmas):
    """Non-negative coefficients of the terms for the measured sigma of ln(delay) of each edge.

    Every subset of the terms is fitted on the squared sigma, and the subset of least relative error
    whose coefficients are all positive is kept.
    """
    if len(rows) != len(sigmas):
        raise StepError(f"{len(rows)} edges of terms cannot be fitted to {len(sigmas)} spreads")
    if len(rows) < len(TERMS) + 3:
        raise StepError(f"the spread fit needs at least {len(TERMS) + 3} edges, not {len(rows)}")
    if not all(math.isfinite(value) and value > 0 for value in sigmas):
        raise StepError("every measured spread of the fit must be a positive number")
    targets = [value ** 2 for value in sigmas]
    best = None
    for mask in range(1, 2 ** len(TERMS)):
        names = [name for bit, name in enumerate(TERMS) if mask >> bit & 1]
        if any(all(row[name] == 0 for row in rows) for name in names):
            continue
        try:
            found = least_squares(rows, targets, names)
        except StepError:
            continue
        if any(value <= 0 for value in found.values()):
            continue
        coefficients = {name: found.get(name, 0.0) for name in TERMS}
        candidate = Fit(coefficients, len(rows), 0.0, 0.0)
        # A subset that leaves some edge with no term predicts no spread there
        if any(sum(coefficients[name] * row[name] for name in TERMS) <= 0 for row in rows):
            continue
        errors = [candidate.predict(row) / sigma - 1 for row, sigma in zip(rows, sigmas)]
        score = math.sqrt(sum(error ** 2 for error in errors) / len(errors))
        if best is None or score < best.rms_error:
            best = Fit(coefficients, len(rows), max(errors, key=abs), score)
    if best is None:
        raise StepError("no subset of the spread terms fits with positive coefficients")
    return best

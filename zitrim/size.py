import itertools
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from . import bench, corners, kit, models, prediction, spread, template, trim, units
from .cells import Parallel, Series, Transistor, cdl_text, conduction, load_cells, transistors
from .errors import StepError
from .files import read_toml, record_text, write_whole
from .record import SIZE_COMMAND
from .row import cell_pairs, cell_width, row_of

COMMAND = SIZE_COMMAND
METHOD = "Algorithm 1 with the balance of Equation 3"
KINDS = ("nmos", "pmos")
LENGTH_CHOICES = (13, 20, 30, 40, 50)
REFERENCE_CELL = "zt_inv_1"
FANOUT = 4
TYPICAL_CORNER = "tt_0p30V_25C"
SLOW_CORNER = "ss_0p30V_25C"

# The tests hold the predicted ratio of zt_nand2_1, zt_nor2_1 and zt_clkbuf_2 to 10% of a nominal
# ngspice run, so a size is chosen with that much room inside the specification's window where one exists.
PREDICTION_TOLERANCE = 1.10

# A parallel branch that is itself a stack may need this many times the width of a lone device.
LARGEST_MATCH = 64


# LIMITS

@dataclass(frozen=True)
class Limits:
    n_height: int
    p_height: int
    n_width_min: int
    p_width_min: int
    lengths: tuple

    def height(self, kind):
        return self.n_height if kind == "nmos" else self.p_height

    def least(self, kind):
        return self.n_width_min if kind == "nmos" else self.p_width_min


def library_limits(template_data, rules):
    diffusion = template_data["diffusion"]
    length_min = units.steps_above(max(kit.rule(rules, "nmos_minL"), kit.rule(rules, "pmos_minL")))
    # Our PCells draw no dogbone, so a diffusion must hold a contact with its Activ enclosure.
    active = max(kit.rule(rules, "Act_a"), kit.rule(rules, "Cnt_a") + 2 * kit.rule(rules, "Cnt_c"))
    limits = Limits(
        n_height=units.steps_below(diffusion["n_height_max"]),
        p_height=units.steps_below(diffusion["p_height_max"]),
        n_width_min=units.steps_above(max(kit.rule(rules, "nmos_minW"), active)),
        p_width_min=units.steps_above(max(kit.rule(rules, "pmos_minW"), active)),
        lengths=tuple(length for length in LENGTH_CHOICES if length >= length_min),
    )
    if limits.n_width_min > limits.n_height or limits.p_width_min > limits.p_height:
        raise StepError("the template's heights are below the kit's least device width")
    return limits


def ratio_window(limits_path, cell_name):
    """The least and greatest rise to fall ratio that the specification holds the cell to."""
    data = read_toml(limits_path, "the limits file")
    bounds, rows = {}, {}
    for number, row in enumerate(data.get("spec", []), 1):
        figure = row.get("figure") if isinstance(row, dict) else None
        for end, key in (("ratio_min", "min"), ("ratio_max", "max")):
            if figure == f"ratio_{cell_name}.{end}" and key in row:
                if key in bounds:
                    raise StepError(f"{limits_path} gives the field {figure} {key} twice, in spec rows "
                                    f"{rows[key]} and {number}")
                bounds[key], rows[key] = row[key], number
    if set(bounds) != {"min", "max"}:
        raise StepError(f"{limits_path} gives no rise to fall window for {cell_name}")
    low, high = bounds["min"], bounds["max"]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in (low, high)) or not 0 < low < high:
        raise StepError(f"{limits_path} gives {cell_name} a rise to fall window of {low!r} to {high!r}")
    return float(low), float(high)


def read_fits(folder):
    """The fitted models of every library corner, by corner and device."""
    return {corner: models.read(models.path_for(corner, folder), corner) for corner in corners.library()}


# NETWORK CURRENTS

def microns(steps):
    return units.step_microns(steps)


def device_current(model, width, length):
    return model.single(microns(width), microns(length))


def network_current(model, network, widths, length):
    """ln(I) of a network with every device on."""
    if isinstance(network, Transistor):
        return device_current(model, widths[network.name], length)
    if isinstance(network, Parallel):
        return models.parallel_of(model, [network_current(model, branch, widths, length)
                                          for branch in network.branches])
    # A term of several devices takes the DIBL weight of its widest device
    parts = [network_current(model, term, widths, length) for term in network.terms]
    weights = [1.0] + [model.lower_weight(microns(max(widths[device.name] for device in transistors(term))),
                                          microns(length))
                       for term in network.terms[1:]]
    return models.series_of(model, parts, weights)


def paths(network):
    """Every conducting chain from the stage output to the rail, its devices listed from the output."""
    if isinstance(network, Transistor):
        return [(network.name,)]
    if isinstance(network, Parallel):
        return [path for branch in network.branches for path in paths(branch)]
    return [sum(chain, ()) for chain in itertools.product(*(paths(term) for term in network.terms))]


def path_current(model, path, widths, length):
    return models.series(model, [microns(widths[name]) for name in path], microns(length))


def weakest(currents):
    """The (path, current) of least current; the first listed among equals."""
    return min(currents, key=lambda item: item[1])


def strongest(currents):
    """The (path, current) of greatest current; the first listed among equals."""
    return max(currents, key=lambda item: item[1])


def worst_n_path(model, network, widths, length):
    return weakest([(path, path_current(model, path, widths, length).current) for path in paths(network)])


def best_p_path(model, network, widths, length):
    return strongest([(path, path_current(model, path, widths, length).current) for path in paths(network)])


# ALGORITHM 1

def upper_width(model, lower, length):
    """Width of the device next to the output, in steps, for a stack whose other devices are lower wide."""
    return max(1, round(lower * models.upper_to_lower(model, microns(lower), microns(length))))


def shape(model, network, size, length):
    """Widths in steps of every device of a network sized from size by Algorithm 1.

    A lone device takes size. In a stack, the devices away from the output take size and the one next
    to it the fitted upper to lower ratio of it. Branches in parallel carry equal current: a device
    takes size and a stack takes the width at which it carries what a device of that size does.
    """
    if isinstance(network, Transistor):
        return {network.name: size}
    widths = {}
    if isinstance(network, Series):
        upper = upper_width(model, size, length)
        for index, term in enumerate(network.terms):
            widths.update(shape(model, term, upper if index == 0 else size, length))
        return widths
    target = device_current(model, size, length).current
    for branch in network.branches:
        if isinstance(branch, Transistor):
            widths[branch.name] = size
        else:
            widths.update(shape(model, branch, matched_size(model, branch, target, size, length), length))
    return widths


def matched_size(model, branch, target, size, length):
    """Least size at which the branch, every device on, carries at least the target mean current."""

    def carries(trial):
        return network_current(model, branch, shape(model, branch, trial, length), length).current >= target

    low, high = size, size
    while not carries(high):
        low, high = high, high * 2
        if high > LARGEST_MATCH * size:
            raise StepError(f"a parallel branch does not carry the current of a {microns(size):g} um device "
                            f"at {LARGEST_MATCH} times its width")
    if low == high:
        return high
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if carries(middle) else (middle, high)
    return high


def unit_bounds(model, network, length, least, largest):
    """The least and the largest size whose widths all lie between least and largest, or None."""

    def widest(size):
        return max(shape(model, network, size, length).values())

    def narrowest(size):
        return min(shape(model, network, size, length).values())

    # A network with no lone device may reach the least width from a smaller size, but never below
    # the narrowest device that the model was fitted on.
    floor = units.steps_above(model.mean.widths[0])
    low_size = least
    while narrowest(low_size) < least:
        low_size += 1
        if low_size > largest:
            return None
    while low_size - 1 >= floor:
        try:
            if narrowest(low_size - 1) < least:
                break
        except StepError:
            # A stack next to the output falls below the fitted widths first
            break
        low_size -= 1
    if widest(low_size) > largest:
        return None
    low, high = low_size, largest
    while high - low > 0:
        middle = (low + high + 1) // 2
        if widest(middle) <= largest:
            low = middle
        else:
            high = middle - 1
    return low_size, low


# EQUATION 3

@dataclass(frozen=True)
class Currents:
    """Worst N and best P path currents of a stage at one corner, mean and nominal."""
    n_path: tuple
    p_path: tuple
    n_mean: float
    p_mean: float
    n_nominal: float
    p_nominal: float

    @property
    def ratio(self):
        return self.n_mean / self.p_mean

    @property
    def nominal_ratio(self):
        return self.n_nominal / self.p_nominal


def swing_factor(model, path, widths, length, vdd):
    """Mean current over the output's swing from the rail to VDD/2, over the current at |Vds| = VDD.

    The fitted DIBL coefficient gives the fall of a lone device's current as its |Vds| falls to VDD/2.
    In a stack the node below the device next to the output follows the output down, so a stack is
    taken to keep its current over that half of the swing.
    """
    if len(path) > 1:
        return 1.0
    width, gate = microns(widths[path[0]]), microns(length)
    coefficient = model.dibl_at(width, gate)
    if not coefficient > 0:
        raise StepError(f"the {model.device} model of {model.corner} gives a DIBL coefficient of {coefficient:g} "
                        f"at W {width:g} um and L {gate:g} um, where the swing needs a positive one")
    drop = coefficient * vdd / 2
    return -math.expm1(-drop) / drop


def stage_currents(fits, stage, widths, lengths):
    """Currents of the worst-timing N path and the best-timing P path of a stage at every corner.

    The rise time follows the P path and the fall time the N path, so their ratio is I_N / I_P. Paths
    are ranked on the current at |Vds| = VDD, and both currents are then taken over the output's swing.
    """
    found = {}
    for corner, fitted in fits.items():
        vdd = corners.library()[corner].vdd
        n_model, p_model = fitted["nmos"], fitted["pmos"]
        n_path, n_mean = worst_n_path(n_model, stage.pull_down, widths, lengths["nmos"])
        p_path, p_mean = best_p_path(p_model, stage.pull_up, widths, lengths["pmos"])
        n_swing = swing_factor(n_model, n_path, widths, lengths["nmos"], vdd)
        p_swing = swing_factor(p_model, p_path, widths, lengths["pmos"], vdd)
        n_nominal = math.exp(path_current(n_model, n_path, widths, lengths["nmos"]).mean)
        p_nominal = math.exp(path_current(p_model, p_path, widths, lengths["pmos"]).mean)
        found[corner] = Currents(n_path, p_path, n_mean * n_swing, p_mean * p_swing,
                                 n_nominal * n_swing, p_nominal * p_swing)
    return found


def balance(currents):
    """Sum over the corners of ln(I_N / I_P) with the spread term; zero where the corners are centred."""
    return sum(math.log(entry.ratio) for entry in currents.values())


@dataclass(frozen=True)
class StageSize:
    widths: dict
    units: dict
    limited: str
    currents: dict
    centred: bool
    bounds: dict = None


def size_stage(fits, stage, lengths, limits, drive):
    """Both networks of a stage by Algorithm 1, their units set by Equation 3 at both corners.

    The network that cannot keep up stays at its largest size, no device wider than drive fold heights,
    and the other is bisected on the 10 nm grid to where ln r_tt + ln r_ss changes sign.
    """
    # The stack ratio and the parallel matching come from the typical fit, so both corners see one geometry
    shaping = fits[TYPICAL_CORNER]
    networks = {"nmos": stage.pull_down, "pmos": stage.pull_up}
    bounds = {}
    for kind in KINDS:
        found = unit_bounds(shaping[kind], networks[kind], lengths[kind], limits.least(kind),
                            drive * limits.height(kind))
        if found is None:
            raise StepError(f"stage {stage.output}: the {kind} network cannot be drawn between "
                            f"{microns(limits.least(kind)):g} and {microns(drive * limits.height(kind)):g} um")
        bounds[kind] = found

    def evaluate(sizes):
        widths = {}
        for kind in KINDS:
            widths.update(shape(shaping[kind], networks[kind], sizes[kind], lengths[kind]))
        return widths, stage_currents(fits, stage, widths, lengths)

    largest = {kind: bounds[kind][1] for kind in KINDS}
    _, currents = evaluate(largest)
    # A slow rise keeps the pmos at its largest and narrows the nmos
    limited = "pmos" if balance(currents) >= 0 else "nmos"
    free = "nmos" if limited == "pmos" else "pmos"

    def value(size):
        widths, found = evaluate({limited: largest[limited], free: size})
        return balance(found), widths, found

    low, high = bounds[free]
    results = {}

    def signed(size):
        if size not in results:
            results[size] = value(size)
        # Positive where the free network is too strong
        return results[size][0] if free == "nmos" else -results[size][0]

    if signed(low) > 0:
        chosen, centred = low, False
    else:
        while high - low > 1:
            middle = (low + high) // 2
            if signed(middle) > 0:
                high = middle
            else:
                low = middle
        chosen = min((low, high), key=lambda size: (abs(signed(size)), size))
        centred = True
    _, widths, currents = results[chosen]
    return StageSize(widths, {limited: largest[limited], free: chosen}, limited, currents, centred, bounds)


# WHOLE ARCS

def gate_area(cell, widths, lengths, net):
    """Gate area in um2 on a net, which sets the load of the stage that drives it."""
    return sum(microns(widths[device.name]) * microns(lengths[device.type])
               for device in cell.devices if device.gate == net)


def stage_loads(cell, widths, lengths, external):
    return {stage.output: gate_area(cell, widths, lengths, stage.output)
            + (external if stage.output in cell.outputs else 0.0) for stage in cell.stages}


def chains(cell):
    """Every chain of stages from an input pin to an output pin, as (input, output, stage indices)."""
    feeds = {index: [other for other in range(len(cell.stages))
                     if any(device.gate == stage.output for device in cell.devices if device.stage == other)]
             for index, stage in enumerate(cell.stages)}
    found = []

    def walk(pin, trail):
        stage = cell.stages[trail[-1]]
        if stage.output in cell.outputs:
            found.append((pin, stage.output, tuple(trail)))
        for following in feeds[trail[-1]]:
            if following not in trail:
                walk(pin, trail + [following])

    for pin in cell.inputs:
        for index in range(len(cell.stages)):
            if any(device.gate == pin for device in cell.devices if device.stage == index):
                walk(pin, [index])
    if not found:
        raise StepError(f"{cell.name}: no chain of stages leads from an input to an output")
    return found


def single_pin(cell, text, what):
    """The pin of a flip-flop expression of one pin, and the level at which it is active."""
    found = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", text)
    if not found or found.group(2) not in cell.inputs:
        raise StepError(f"{cell.name}: the sizing reads a {what} of one input pin, not '{text}'")
    return found.group(2), 0 if found.group(1) else 1


def unit_steps(cell, values, state):
    """The stages switched in unit steps after the inputs change, each with the stage that set it off.

    A stage switches one step after the last of its gates to move. The cause of a stage is the stage
    whose output moved in the step before, or None where an input pin moved.
    """
    levels = {**state, **values}
    moved = {pin for pin in cell.inputs if state.get(pin) != values[pin]}
    causes = {}
    for _ in range(4 * len(cell.stages)):
        switching = []
        for index, stage in enumerate(cell.stages):
            down = conduction(stage.pull_down, levels, "nmos")
            up = conduction(stage.pull_up, levels, "pmos")
            level = {(1, 0): 0, (0, 1): 1}.get((down, up))
            if level is not None and level != levels[stage.output]:
                switching.append((index, level))
        if not switching:
            return levels, causes
        drivers = {stage.output: index for index, stage in enumerate(cell.stages)}
        for index, level in switching:
            gates = [device.gate for device in cell.devices if device.stage == index and device.gate in moved]
            causes[index] = drivers.get(gates[0]) if gates else None
        for index, level in switching:
            levels[cell.stages[index].output] = level
        moved = {cell.stages[index].output for index, _ in switching}
    raise StepError(f"{cell.name} does not settle in {4 * len(cell.stages)} unit steps after {values}")


def clock_chains(cell):
    """Every output of a flip-flop as (clock, output, chain it rises along, chain it falls along).

    The flip-flop is cleared and then takes a 1 and a 0 on its data pin, so that every output both
    rises and falls on the active clock edge. Each chain is traced back from the output through the
    unit steps that the edge sets off.
    """
    clock, active = single_pin(cell, cell.flipflop.clocked_on, "clock")
    data, _ = single_pin(cell, cell.flipflop.next_state, "next state")
    clear, cleared = single_pin(cell, cell.flipflop.clear, "clear")
    idle = 1 - active
    released = 1 - cleared
    nets = [stage.output for stage in cell.stages]

    def settled(values, levels):
        return cell.settle(values, {net: levels[net] for net in nets})

    state = settled({clock: idle, data: 0, clear: cleared}, dict.fromkeys(nets))
    state = settled({clock: idle, data: 0, clear: released}, state)

    found = {output: {} for output in cell.outputs}
    drivers = {stage.output: index for index, stage in enumerate(cell.stages)}
    for value in (1, 0):
        state = settled({clock: idle, data: value, clear: released}, state)
        after, causes = unit_steps(cell, {clock: active, data: value, clear: released}, state)
        for output in cell.outputs:
            if after[output] == state[output]:
                continue
            chain = [drivers[output]]
            while causes[chain[0]] is not None:
                chain.insert(0, causes[chain[0]])
            found[output]["rise" if after[output] else "fall"] = tuple(chain)
        state = after
    arcs = []
    for output in cell.outputs:
        if set(found[output]) != {"rise", "fall"}:
            raise StepError(f"{cell.name}: {output} does not both rise and fall after the edges of {clock}")
        arcs.append((clock, output, found[output]["rise"], found[output]["fall"]))
    return arcs


def edge_chains(cell):
    """Every arc as (input, output, chain its output rises along, chain it falls along).

    A flip-flop's outputs move on one edge of its clock alone, along chains traced at switch level.
    Its data and clear pins start no delay arc of the balance.
    """
    if cell.flipflop:
        return clock_chains(cell)
    return [(pin, output, chain, chain) for pin, output, chain in chains(cell)]


def chain_delays(chain, sized, loads, corner, nominal=False):
    """Rise and fall delay of the chain's output, in um2 of gate per A; every stage inverts."""
    rise = fall = 0.0
    edge = "rise"
    for index in reversed(chain):
        stage_size = sized[index]
        entry = stage_size.currents[corner]
        n_current = entry.n_nominal if nominal else entry.n_mean
        p_current = entry.p_nominal if nominal else entry.p_mean
        load = loads[stage_size.output]
        if edge == "rise":
            rise += load / p_current
            fall += load / n_current
        else:
            rise += load / n_current
            fall += load / p_current
        edge = "fall" if edge == "rise" else "rise"
    return rise, fall


@dataclass(frozen=True)
class SizedStage:
    output: str
    drive: int
    size: StageSize

    @property
    def currents(self):
        return self.size.currents


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    rise_stages: tuple
    fall_stages: tuple
    ratio: dict
    nominal_ratio: dict
    slow_delay: float


def arcs_of(cell, sized, widths, lengths, external):
    loads = stage_loads(cell, widths, lengths, external)
    found = []
    for pin, output, rising, lowering in edge_chains(cell):

        def delays(corner, nominal=False):
            return (chain_delays(rising, sized, loads, corner, nominal)[0],
                    chain_delays(lowering, sized, loads, corner, nominal)[1])

        ratio, nominal_ratio = {}, {}
        for corner in sized[0].currents:
            rise, fall = delays(corner)
            ratio[corner] = rise / fall
            rise, fall = delays(corner, nominal=True)
            nominal_ratio[corner] = rise / fall
        found.append(Arc(pin, output, tuple(cell.stages[index].output for index in rising),
                         tuple(cell.stages[index].output for index in lowering), ratio, nominal_ratio,
                         max(delays(SLOW_CORNER))))
    return found


def worst_arc(arcs):
    """The arc whose ratio lies furthest from 1 at either corner; the first listed among equals."""
    return max(arcs, key=lambda arc: max(abs(math.log(value)) for value in arc.ratio.values()))


# CELL

@dataclass(frozen=True)
class Candidate:
    lengths: dict
    stages: tuple
    widths: dict
    arcs: tuple
    width: int
    fits: bool

    @property
    def score(self):
        return max(abs(math.log(value)) for value in worst_arc(self.arcs).ratio.values())

    @property
    def slow_delay(self):
        return max(arc.slow_delay for arc in self.arcs)

    def ratios(self):
        """Every predicted ratio, balanced and nominal, of every arc and every stage at every corner."""
        for arc in self.arcs:
            yield from arc.ratio.values()
            yield from arc.nominal_ratio.values()
        for sized in self.stages:
            for entry in sized.currents.values():
                yield entry.ratio
                yield entry.nominal_ratio

    def inside(self, window, margin=1.0):
        """Every predicted ratio inside the window narrowed by margin at both ends.

        Stages count as well as whole arcs, because opposite skews of two stages cancel in the arc only
        as far as the estimated loads weigh them right.
        """
        low, high = window
        return all(low * margin <= value <= high / margin for value in self.ratios())

    def label(self):
        return f"L {microns(self.lengths['nmos']):g} um (N) and {microns(self.lengths['pmos']):g} um (P)"


def device_records(cell, widths, lengths):
    return {device.name: {"type": device.type, "w": microns(widths[device.name]),
                          "l": microns(lengths[device.type]), "fingers": 1}
            for device in cell.devices}


def folded_width(cell, widths, lengths, limits, row):
    pairs = cell_pairs(cell, device_records(cell, widths, lengths), row)
    return cell_width(pairs, limits.p_height, limits.n_height, row)


def size_at(cell, fits, lengths, limits, row, goal, external):
    sized = []
    widths = {}
    for stage in cell.stages:
        found = size_stage(fits, stage, lengths, limits, stage.drive)
        sized.append(SizedStage(stage.output, stage.drive, found))
        widths.update(found.widths)
    load = external(widths, lengths) if callable(external) else external
    arcs = arcs_of(cell, sized, widths, lengths, load)
    width = folded_width(cell, widths, lengths, limits, row)
    return Candidate(lengths, tuple(sized), widths, tuple(arcs), width, width <= goal)


def rank(candidate, window):
    """Sort key of a fitting candidate: inside the narrowed window first, then inside the whole window,
    each by least predicted ss delay, then the rest by how well they are centred."""
    group = next((index for index, margin in enumerate((PREDICTION_TOLERANCE, 1.0))
                  if candidate.inside(window, margin)), 2)
    lengths = (candidate.lengths["nmos"], candidate.lengths["pmos"])
    if group < 2:
        return (group, candidate.slow_delay, candidate.score, *lengths)
    return (group, candidate.score, candidate.slow_delay, *lengths)


def shortlist(candidates, window, count=trim.SHORTLIST):
    """The fitting candidates to trim, at most count of them, best ranked first.

    The window is narrowed by the tolerance to which the tests hold the prediction to ngspice.
    """
    fitting = [candidate for candidate in candidates if candidate.fits]
    if not fitting:
        raise StepError("no pair of gate lengths fits the kit neighbour's width")
    return sorted(fitting, key=lambda candidate: rank(candidate, window))[:count]


def choose(candidates, window):
    """Algorithm 1's choice before any trim, the first candidate of the shortlist."""
    return shortlist(candidates, window, 1)[0]


def size_cell(cell, fits, limits, row, goal, window, external):
    candidates = []
    for n_length, p_length in itertools.product(limits.lengths, repeat=2):
        lengths = {"nmos": n_length, "pmos": p_length}
        try:
            candidates.append(size_at(cell, fits, lengths, limits, row, goal, external))
        except StepError as error:
            raise StepError(f"{cell.name} at L {microns(n_length):g} um (N) and {microns(p_length):g} um (P): "
                            f"{error}") from None
    return choose(candidates, window), candidates


def reference_load(cell):
    """Gate area of FANOUT inputs of the reference cell, as a function of its own sizes."""

    def load(widths, lengths):
        return FANOUT * gate_area(cell, widths, lengths, cell.inputs[0])

    return load


# TRIM

def trimmed_units(units, bounds, scale):
    """Units of a stage whose P to N strength moves by scale.

    The network that must gain grows first, up to its largest unit, and the other then shrinks by
    what is left, down to its least. Both stay on the 10 nm grid.
    """
    (n_low, n_high), (p_low, p_high) = bounds["nmos"], bounds["pmos"]
    n, p = units["nmos"], units["pmos"]
    if scale >= 1:
        p_new = min(p_high, max(p, round(p * scale)))
        n_new = max(n_low, min(n_high, round(n * p_new / (p * scale))))
    else:
        n_new = min(n_high, max(n, round(n / scale)))
        p_new = max(p_low, min(p_high, round(p * scale * n_new / n)))
    return {"nmos": n_new, "pmos": p_new}


def stage_signs(cell):
    """1 for a stage whose rise is the output's rise on every chain, -1 where it is the fall, else 0.

    A stage of a loop, such as a flip-flop's latches, lies at both parities and is left alone.
    """
    parities = {index: set() for index in range(len(cell.stages))}
    for _, _, rising, lowering in edge_chains(cell):
        for chain in (rising, lowering):
            for position, index in enumerate(chain):
                parities[index].add((len(chain) - 1 - position) % 2)
    return {index: {frozenset({0}): 1, frozenset({1}): -1}.get(frozenset(found), 0)
            for index, found in parities.items()}


def used_devices(stage, levels, kind):
    """Devices on every chain of the network that conducts at these levels."""
    network = stage.pull_down if kind == "nmos" else stage.pull_up
    gates = {device.name: device.gate for device in transistors(network)}
    on = 1 if kind == "nmos" else 0
    return {name for path in paths(network) if all(levels[gates[name]] == on for name in path) for name in path}


def single_arc_devices(cell, arcs):
    """For each input pin, the devices that only its arcs switch through, each with its sign.

    The sign is the change of ln ratio when the device widens: -1 where it speeds the output's rise.
    """
    if cell.flipflop:
        return {}
    signs = stage_signs(cell)
    stage_of = {device.name: device.stage for device in cell.devices}
    users = {device.name: set() for device in cell.devices}
    for arc in arcs:
        side = dict(arc.side)
        low, high = cell.evaluate({**side, arc.pin: 0}), cell.evaluate({**side, arc.pin: 1})
        for before, after in ((low, high), (high, low)):
            for stage in cell.stages:
                if before[stage.output] != after[stage.output]:
                    kind = "pmos" if after[stage.output] else "nmos"
                    for name in used_devices(stage, after, kind):
                        users[name].add(arc.pin)
    found = {}
    for device in cell.devices:
        sign = signs[stage_of[device.name]]
        if len(users[device.name]) == 1 and sign:
            pin = next(iter(users[device.name]))
            found.setdefault(pin, []).append((device.name, sign if device.type == "nmos" else -sign))
    return found


def realiser(cell, candidate, fits, limits):
    """The widths of a candidate at a ln P to N scale and factors on single devices, on the 10 nm grid."""
    shaping = fits[TYPICAL_CORNER]
    signs = stage_signs(cell)
    kinds = {device.name: device.type for device in cell.devices}
    drives = {device.name: cell.stages[device.stage].drive for device in cell.devices}

    def realise(scale, devices):
        widths = {}
        for index, (stage, sized) in enumerate(zip(cell.stages, candidate.stages)):
            found = trimmed_units(sized.size.units, sized.size.bounds, math.exp(signs[index] * scale))
            networks = {"nmos": stage.pull_down, "pmos": stage.pull_up}
            for kind in KINDS:
                widths.update(shape(shaping[kind], networks[kind], found[kind], candidate.lengths[kind]))
        for name, factor in devices.items():
            kind = kinds[name]
            widths[name] = max(limits.least(kind), min(drives[name] * limits.height(kind),
                                                       round(widths[name] * factor)))
        return widths

    return realise


# RECORD

def rounded(value, digits=4):
    return round(value, digits) + 0.0


def arc_record(arc):
    return {"input": arc.pin, "output": arc.output, "rise_stages": list(arc.rise_stages),
            "fall_stages": list(arc.fall_stages),
            "ratio": {corner: rounded(value) for corner, value in arc.ratio.items()},
            "nominal_ratio": {corner: rounded(value) for corner, value in arc.nominal_ratio.items()}}


def stage_record(cell, index, sized):
    size = sized.size
    return {
        "output": sized.output,
        "devices": [device.name for device in cell.devices if device.stage == index],
        "drive": sized.drive,
        "limited": size.limited,
        "centred": size.centred,
        "unit_um": {kind: microns(value) for kind, value in sorted(size.units.items())},
        "worst_n_path": {corner: list(entry.n_path) for corner, entry in size.currents.items()},
        "best_p_path": {corner: list(entry.p_path) for corner, entry in size.currents.items()},
        "ratio": {corner: rounded(entry.ratio) for corner, entry in size.currents.items()},
        "nominal_ratio": {corner: rounded(entry.nominal_ratio) for corner, entry in size.currents.items()},
    }


def cell_ratio(arcs, field):
    """The ratio furthest from 1 over the arcs, at each corner."""
    corners_found = getattr(arcs[0], field)
    return {corner: rounded(max((getattr(arc, field)[corner] for arc in arcs),
                                key=lambda value: abs(math.log(value))))
            for corner in corners_found}


def extreme_record(extreme, labels):
    return {"ratio": rounded(extreme.value), "arc": labels[extreme.arc]}


def range_record(reading, labels):
    """The measured least and greatest ratio at each corner, each with its arc and side state."""
    found = {}
    for corner in reading.delays:
        extremes = [extreme for extreme in reading.ratios() if extreme.corner == corner]
        found[corner] = {"least": extreme_record(trim.least(extremes), labels),
                         "greatest": extreme_record(trim.greatest(extremes), labels)}
    return found


def shortlist_record(entry, kept):
    record = entry.trim
    return {"l_n": microns(entry.candidate.lengths["nmos"]), "l_p": microns(entry.candidate.lengths["pmos"]),
            "before": [rounded(record.start.reading.least().value), rounded(record.start.reading.greatest().value)],
            "after": [rounded(record.best.reading.least().value), rounded(record.best.reading.greatest().value)],
            "runs": len(record.runs), "moved": sorted(record.best.devices),
            "slowest_ss_ns": rounded(record.best.reading.slowest(SLOW_CORNER) * 1e9, 1),
            "width": units.microns(entry.width), "fits": entry.fits, "spread": entry.spread,
            "inside_band": record.best.reading.inside(), "kept": entry is kept}


def sizing_document(cell, trimmed, goal, row, window):
    kept = trimmed.kept
    chosen = kept.candidate
    labels = {arc.name: arc.label() for arc in bench.bench_arcs(cell)}
    best = kept.trim.best
    return {
        "cell": cell.name,
        "method": METHOD,
        "neighbour": cell.neighbour,
        "lengths": {kind: microns(value) for kind, value in chosen.lengths.items()},
        "devices": device_records(cell, best.widths, chosen.lengths),
        "algorithm1_um": {name: microns(value) for name, value in chosen.widths.items()},
        "stages": [stage_record(cell, index, sized) for index, sized in enumerate(chosen.stages)],
        "arcs": [arc_record(arc) for arc in chosen.arcs],
        "window": list(window),
        "in_window": chosen.inside(window),
        "inside_margin": chosen.inside(window, PREDICTION_TOLERANCE),
        "ratio": cell_ratio(chosen.arcs, "ratio"),
        "nominal_ratio": cell_ratio(chosen.arcs, "nominal_ratio"),
        "band": list(trim.BAND),
        "measured_before": range_record(kept.trim.start.reading, labels),
        "measured": range_record(best.reading, labels),
        "measured_in_window": best.reading.inside(window),
        "inside_band": best.reading.inside(),
        "trim": {"scale": rounded(best.scale), "devices": {name: rounded(value) for name, value in best.devices.items()},
                 "runs": len(kept.trim.runs), "pin": kept.trim.pin if best.devices else None,
                 "moved": sorted(best.devices)},
        "width": units.microns(kept.width),
        "area_um2": rounded(units.microns(kept.width) * units.microns(row.height), 4),
        "neighbour_width": units.microns(goal),
        "neighbour_area_um2": rounded(units.microns(goal) * units.microns(row.height), 4),
        "shortlist": [shortlist_record(entry, kept) for entry in trimmed.trimmed],
        "candidates": [
            {"l_n": microns(candidate.lengths["nmos"]), "l_p": microns(candidate.lengths["pmos"]),
             "score": rounded(candidate.score), "fits": candidate.fits, "in_window": candidate.inside(window),
             "width": units.microns(candidate.width)}
            for candidate in trimmed.candidates
        ],
    }


# REPORT

def summary(cell, document):
    lines = [f"{cell.name}", f"  {'device':<8}{'type':<6}{'w (um)':>8}{'l (um)':>8}"]
    for name, record in document["devices"].items():
        lines.append(f"  {name:<8}{record['type']:<6}{record['w']:>8.2f}{record['l']:>8.2f}")
    ratios = "  ".join(f"{corner} {value:.3f} (nominal {document['nominal_ratio'][corner]:.3f})"
                       for corner, value in document["ratio"].items())
    lines.append(f"  predicted ratio {ratios}")
    measured = "  ".join(f"{corner} {span_text(document['measured'][corner])}" for corner in document["measured"])
    lines.append(f"  measured after the trim {measured}")
    lines.append(f"  folded {document['width']:g} um against {document['neighbour']} at "
                 f"{document['neighbour_width']:g} um")
    return "\n".join(lines)


def span_text(entry):
    return f"{entry['least']['ratio']:.3f} to {entry['greatest']['ratio']:.3f}"


def overall(entries):
    """The least and greatest ratio over the corners of a range record."""
    return (min(entry["least"]["ratio"] for entry in entries.values()),
            max(entry["greatest"]["ratio"] for entry in entries.values()))


def flipflop_text(document, cell_stages):
    """What the trim reached on a flip-flop, whose outputs alone move."""
    uneven = [f"{arc['output']} rises through {len(arc['rise_stages'])} stages and falls through "
              f"{len(arc['fall_stages'])}" for arc in document["arcs"]
              if len(arc["rise_stages"]) != len(arc["fall_stages"])]
    outputs = [stage for stage in document["stages"] if stage["output"] in cell_stages]
    devices = ", ".join(f"{name} {document['devices'][name]['w']:g} um" for stage in outputs
                        for name in stage["devices"])
    low, high = overall(document["measured"])
    lead = f"In {document['cell']} " + " and ".join(uneven) + ". " if uneven else ""
    return (f"{lead}The latches of {document['cell']} feed back, so the trim moves only its output stages. "
            f"They end at {devices}, and the range over both corners reaches {low:.3f} to {high:.3f}.")


def report_text(documents, outputs=None):
    corner_names = list(corners.library())
    low_band, high_band = trim.BAND
    lines = [
        f"<!-- Generated by {COMMAND} (make library) from zitrim/size.py -->",
        "",
        "# Cell sizes",
        "",
        "We size every cell of cells/ by Algorithm 1 of \"Sub-Threshold Standard Cell Sizing Methodology and "
        "Library Comparison\" (Section 2.5) on the networks of its description, from the fitted models in "
        "models/, and then trim a shortlist of the sizes on a nominal ngspice ratio bench. The figures below "
        "come from `zitrim size` in `make library` on the committed models and template.",
        "",
        "## Method",
        "",
        "- Devices in parallel carry equal current. A lone device takes the unit width, and a stack beside it "
        "takes the least width at which it carries as much with every device on.",
        "- In a stack the devices away from the output take the unit width and the one next to it the fitted "
        "upper to lower ratio of it, which gives the most stack current.",
        "- Equation 3 balances the mean current of the worst N path against that of the best P path, the spread "
        "term included. A lone device's current is averaged over the output's swing from the rail to VDD/2 "
        "through its DIBL coefficient, while a stack keeps its current there. The network that cannot keep up "
        "stays at its largest, and the other is set on the 10 nm grid where ln r_tt + ln r_ss is nearest zero.",
        "- No device is wider than its stage's drive times the template's largest diffusion height, and the cell, "
        "folded at those heights, must be no wider than its kit neighbour.",
        "- Every pair of gate lengths from 0.13 to 0.5 um is sized. The shortlist holds up to "
        f"{trim.SHORTLIST} pairs that fit. Those whose predicted ratios, of every stage and whole arc, lie inside "
        f"the specification's window narrowed by {round((PREDICTION_TOLERANCE - 1) * 100)}% come first, then "
        "those inside the whole window, then the rest, each group by least predicted ss delay.",
        "- A stage drives the gate area on its output, and the last stage four zt_inv_1 inputs as on the ratio "
        "bench. Drain and wire capacitance are left out of the loads.",
        f"- Before the shortlist, every candidate must be predicted at or below {spread.MARGIN:g} times the kit "
        "neighbour's sigma of ln(delay) on every edge of every arc and state, as Spread below gives it. Where "
        "no candidate that fits passes, the shortlist is drawn from them all and the cell is a listed miss.",
        "",
        "## Trim",
        "",
        "The ratio bench drives each input of the CDL through two zt_inv_1 and loads each output with four. It "
        "runs every arc in every side state that lets the input move the output, with rise and fall in the same "
        "state, and a flip-flop's clock arcs with the data at 1 and then at 0. One ngspice process runs a cell "
        "at one corner. zt_inv_1 is trimmed first, since it drives and loads every other bench.",
        "",
        "- One ln scale moves the P to N strength of every stage. It makes a stage's P stronger where the stage "
        "rises with the output on every chain, and its N stronger where the stage falls with it. A stage that "
        "does both, such as a latch of the flip-flop, stays as Algorithm 1 left it. The network that must gain "
        "grows first, up to its largest unit, and the other then shrinks.",
        f"- Secant steps on that scale centre the log of the least and greatest ratio, over every arc, state and "
        f"corner, on 1. The first step takes ln ratio to fall one for one with the scale. A candidate runs at "
        f"most {trim.CENTRE_RUNS} times, and stops early once the centre lies within {trim.CENTRED} of ln 1 or "
        f"the 10 nm grid gives no new widths.",
        f"- Where the centred range is wider than the guard band of {low_band} to {high_band}, the devices that "
        "only one input's arcs switch through move that input's ratios toward the others, in up to "
        f"{trim.DEVICE_RUNS} runs, and the scale is centred again in up to {trim.RECENTRE_RUNS}. The band "
        "leaves room for the extraction, which moves a ratio by about 1%.",
        "- Each trimmed candidate is folded again and its spread predicted again. One that no longer fits its "
        "kit neighbour's width is dropped. `make spread` measures under mismatch those whose predicted spread "
        "still lies below the filter, or all of them where none does, and records the one to keep with the "
        "hash of its CDL. Balance comes first, since the ratio window is the specification's. It takes, in "
        "turn, a candidate inside the band with no edge above the kit's, inside the window with none above, "
        "inside the band, and inside the window, each by least slowest ss edge, and otherwise the one nearest "
        "the window. The step keeps the recorded candidate and fails where its CDL no longer has the "
        "recorded hash.",
        "",
        "The balanced ratio is the rise to fall delay ratio of the mean currents, which Equation 3 centres. "
        "The nominal ratio leaves the spread term out and is what a nominal ngspice run should read. For a "
        "cell of several stages both are those of the whole arc furthest from 1. A flip-flop's arcs run from "
        "its clock along the stages that switch, in unit steps, after the active edge, so an output may rise "
        "and fall through different numbers of stages.",
        "",
        "## Results",
        "",
        "The predicted ratios are Algorithm 1's for the kept pair of lengths before its trim. The measured ones "
        "are the ratio bench's least and greatest over every arc and state, before and after the trim.",
        "",
        "| Cell | L N / P (um) | "
        + " | ".join(f"Predicted {name}" for name in corner_names) + " | "
        + " | ".join(f"Before {name}" for name in corner_names) + " | "
        + " | ".join(f"After {name}" for name in corner_names)
        + " | Runs | Area (um2) | Neighbour area (um2) |",
        "|---|---|" + "---|" * (3 * len(corner_names)) + "---|---|---|",
    ]
    for document in documents:
        lengths = f"{document['lengths']['nmos']:g} / {document['lengths']['pmos']:g}"
        predicted = " | ".join(f"{document['nominal_ratio'][name]:.3f}" for name in corner_names)
        before = " | ".join(span_text(document["measured_before"][name]) for name in corner_names)
        after = " | ".join(span_text(document["measured"][name]) for name in corner_names)
        lines.append(f"| {document['cell']} | {lengths} | {predicted} | {before} | {after} | "
                     f"{document['trim']['runs']} | {document['area_um2']:.2f} | "
                     f"{document['neighbour_area_um2']:.2f} |")

    inside_band = [document["cell"] for document in documents if document["inside_band"]]
    inside_window = [document["cell"] for document in documents if document["measured_in_window"]]
    outside_band = [document["cell"] for document in documents if not document["inside_band"]]
    outside_window = [document["cell"] for document in documents if not document["measured_in_window"]]
    lines += ["", f"After the trim {len(inside_band)} of {len(documents)} cells lie inside the guard band and "
              f"{len(inside_window)} inside the specification's window, on the CDL at both corners."]
    if outside_band:
        lines.append("These cells have no shortlisted candidate inside the band: " + ", ".join(outside_band) + ".")
    if outside_window:
        lines.append("These cells miss the window on the CDL: " + ", ".join(outside_window) + ".")
    for document in documents:
        if outputs and document["cell"] in outputs:
            lines += ["", flipflop_text(document, outputs[document["cell"]])]

    outside = [document["cell"] for document in documents if not document["in_window"]]
    narrow = [document["cell"] for document in documents if document["in_window"] and not document["inside_margin"]]
    uncentred = [f"{document['cell']} ({', '.join(stage['output'] for stage in document['stages'] if not stage['centred'])})"
                 for document in documents if not all(stage["centred"] for stage in document["stages"])]
    lines.append("")
    if outside:
        lines.append("Before the trim these cells have a predicted ratio outside the specification's window: "
                     + ", ".join(outside) + ".")
    else:
        lines.append("Before the trim every predicted ratio lies inside the specification's window at both corners.")
    if narrow:
        lines.append("These cells have a predicted ratio inside the window but within the prediction's "
                     "tolerance of its edge: " + ", ".join(narrow) + ".")
    if uncentred:
        lines.append("In these cells Algorithm 1 leaves a stage at the least width of its stronger network, whose "
                     "balance therefore leans away from zero: " + ", ".join(uncentred) + ".")

    lines += ["", "## Ends of the range", "",
              "The arc and side state of the least and greatest ratio after the trim, at each corner.", "",
              "| Cell | Corner | Least | Arc | Greatest | Arc |", "|---|---|---|---|---|---|"]
    for document in documents:
        for corner in corner_names:
            entry = document["measured"][corner]
            lines.append(f"| {document['cell']} | {corner} | {entry['least']['ratio']:.3f} | "
                         f"{entry['least']['arc']} | {entry['greatest']['ratio']:.3f} | {entry['greatest']['arc']} |")

    lines += ["", "## Shortlist", "",
              "Every trimmed candidate with its range over both corners before and after its trim, the devices "
              "moved for one input, its slowest ss edge on the bench and its folded width.", "",
              "| Cell | L N / P (um) | Before | After | Runs | Moved | Slowest ss edge (ns) | Width (um) | "
              "Fits | Spread | In band | Kept |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for document in documents:
        for entry in document["shortlist"]:
            moved = " ".join(entry["moved"]) or "none"
            lines.append(f"| {document['cell']} | {entry['l_n']:g} / {entry['l_p']:g} | "
                         f"{entry['before'][0]:.3f} to {entry['before'][1]:.3f} | "
                         f"{entry['after'][0]:.3f} to {entry['after'][1]:.3f} | {entry['runs']} | {moved} | "
                         f"{entry['slowest_ss_ns']:.1f} | {entry['width']:g} | {yes(entry['fits'])} | "
                         f"{yes(entry['spread'])} | {yes(entry['inside_band'])} | {yes(entry['kept'])} |")

    lines += spread_lines(documents)

    lines += ["", "## Devices", "", "| Cell | Stage | Drive | Algorithm 1 N (um) | Trimmed N (um) | "
              "Algorithm 1 P (um) | Trimmed P (um) |", "|---|---|---|---|---|---|---|"]
    for document in documents:
        for stage in document["stages"]:
            cells = []
            for kind in KINDS:
                names = [name for name in stage["devices"] if document["devices"][name]["type"] == kind]
                cells.append(" ".join(f"{name} {document['algorithm1_um'][name]:g}" for name in names))
                cells.append(" ".join(f"{name} {document['devices'][name]['w']:g}" for name in names))
            lines.append(f"| {document['cell']} | {stage['output']} | {stage['drive']} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def yes(flag):
    return "yes" if flag else "no"


def spread_document(cell, fits, record, kept, filtered):
    """Predicted sigma of ln(delay) of every edge of the kept sizes, beside the kit's figure and the Monte
    Carlo that make spread ran on the same CDL."""
    arcs = bench.bench_arcs(cell)
    limits = record.kit_limits(cell, arcs)
    predicted = predicted_spreads(cell, fits, kept.trim.best.widths, kept.candidate.lengths, spread_fit(record), arcs)
    digest = spread.netlist_hash(candidate_cdl(cell, kept.trim.best.widths, kept.candidate.lengths))
    measured = {(entry.arc, entry.edge): entry.spread for entry in record.figures
                if entry.cell == cell.name and entry.hash == digest and entry.column == "alone"}
    edges = []
    for arc in arcs:
        for edge in spread.EDGES:
            found = measured.get((arc.name, edge))
            edges.append({"arc": arc.label(), "edge": edge, "predicted": rounded(predicted[(arc.name, edge)]),
                          "kit": rounded(limits[(arc.name, edge)]),
                          "monte_carlo": None if found is None else rounded(found.sigma_log),
                          "error": None if found is None else rounded(found.sigma_log_error),
                          "samples": None if found is None else found.samples})
    return {"filtered": filtered, "holds": kept.spread, "edges": edges,
            "fit": {"coefficients": {name: rounded(value, 6) for name, value in record.coefficients.items()},
                    "points": record.fit_points, "rms_error": rounded(record.fit_rms_error),
                    "worst_error": rounded(record.fit_worst_error)}}


def spread_lines(documents):
    fit = documents[0]["spread"]["fit"]
    lines = ["", "## Spread", "",
             "The sigma of ln(delay) of each edge is predicted from both networks and the input's ramp, with "
             "coefficients fitted on Monte Carlo of the calibrating sizes and the kit neighbours, as doc/spread.md "
             f"describes. The fit takes {fit['points']} edges, with an rms relative error of "
             f"{fit['rms_error']:.1%} and a worst of {fit['worst_error']:+.1%}. Below, the kept sizes of each "
             "cell are predicted on every edge, beside the kit neighbour's Monte Carlo and the Monte Carlo of "
             "the same CDL that `make spread` ran on the slowest side state of each arc. The fit and every Monte Carlo "
             "figure come from the run of `make spread` that doc/spread.md names.", ""]
    missed = [document["cell"] for document in documents if not document["spread"]["filtered"]]
    risen = [document["cell"] for document in documents
             if document["spread"]["filtered"] and not document["spread"]["holds"]]
    if missed:
        lines += ["No candidate that fits is predicted below the filter for these cells, which are listed misses: "
                  + ", ".join(missed) + ".", ""]
    if risen:
        lines += ["The kept sizes of these cells are predicted above the filter after their trim, since every "
                  "trimmed candidate rose past it: " + ", ".join(risen) + ".", ""]
    lines += ["| Cell | Arc | Edge | Predicted | Monte Carlo | Prediction error | Kit |", "|---|---|---|---|---|---|---|"]
    for document in documents:
        for edge in document["spread"]["edges"]:
            if edge["monte_carlo"] is None:
                measured, error = "not run", ""
            else:
                measured = f"{edge['monte_carlo']:.3f} ± {edge['error']:.3f} ({edge['samples']})"
                error = f"{edge['predicted'] / edge['monte_carlo'] - 1:+.1%}"
            lines.append(f"| {document['cell']} | {edge['arc']} | {edge['edge']} | {edge['predicted']:.3f} | "
                         f"{measured} | {error} | {edge['kit']:.3f} |")
    return lines


# STEP

def arguments(parser):
    parser.add_argument("--cells", nargs="+", metavar="CELL", help="size only these cells")
    parser.add_argument("--cell-folder", default="cells", help="folder of the cell descriptions")
    parser.add_argument("--template", help="template to read instead of <build>/template.toml")
    parser.add_argument("--models", default=str(models.FOLDER), help="folder of the fitted models")
    parser.add_argument("--limits", default=str(corners.LIMITS), help="limits file with the ratio window")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs of the trim at a time")
    parser.add_argument("--spread", default=str(spread.RECORD),
                        help="record of the spread study with the fit, the kit's figures and each choice")


@dataclass(frozen=True)
class Setting:
    """What every cell is sized against: models, limits, row, kit neighbours and the sized reference.

    The reference's sizes drive and load every bench. They are Algorithm 1's until its trim replaces them,
    and the trim may keep other gate lengths than Algorithm 1 chose.
    """
    fits: dict
    limits: Limits
    row: object
    lef_text: str
    limits_path: Path
    reference: object
    reference_choice: Candidate
    external: float
    reference_sizes: tuple = None
    record: object = None

    def goal(self, cell):
        return units.database_units(kit.neighbour_width(self.lef_text, cell.neighbour), f"{cell.neighbour} width")

    def window(self, cell):
        return ratio_window(self.limits_path, cell.name)

    def size(self, cell):
        """The chosen candidate of a cell and every candidate tried."""
        if cell.name == self.reference.name:
            load = reference_load(cell)
        else:
            load = self.external
        return size_cell(cell, self.fits, self.limits, self.row, self.goal(cell), self.window(cell), load)

    def bench_reference(self):
        widths, lengths = self.reference_sizes or (self.reference_choice.widths, self.reference_choice.lengths)
        return bench.Reference(self.reference, widths, lengths)

    def phase(self, corner_name):
        """Length of each half of a bench's source period at a corner."""
        found = self.bench_reference()
        currents = stage_currents(self.fits, self.reference.stages[0], found.widths, found.lengths)
        typical, here = currents[TYPICAL_CORNER], currents[corner_name]
        slowdown = max(typical.n_nominal / here.n_nominal, typical.p_nominal / here.p_nominal)
        return bench.TYPICAL_PHASE * max(1.0, slowdown)

    def trimmed_reference(self, widths, lengths):
        return replace(self, reference_sizes=(dict(widths), dict(lengths)),
                       external=reference_load(self.reference)(widths, lengths))

    def benches(self, cell, widths, lengths):
        return [bench.ratio_bench(cell, widths, lengths, corner, self.bench_reference(), self.phase(corner))
                for corner in corners.library()]

    def spread_check(self, cell):
        """Whether sizes of the cell are predicted below the filter on every edge."""
        if self.record is None:
            raise StepError("the sizing has no spread record to filter its candidates")
        arcs = bench.bench_arcs(cell)
        limits = self.record.kit_limits(cell, arcs)
        fitted = spread_fit(self.record)

        def holds(widths, lengths):
            return spread_holds(predicted_spreads(cell, self.fits, widths, lengths, fitted, arcs), limits)

        return holds


def setting(template_path, models_folder, limits_path, reference):
    """The setting of a sizing run, with the reference cell sized first, since it loads every other arc."""
    template_data = template.load(template_path)
    limits = library_limits(template_data, kit.read_rules())
    row = row_of(template_data)
    lef_text = kit.stdcell_lef().read_text()
    fits = read_fits(models_folder)
    partial = Setting(fits, limits, row, lef_text, Path(limits_path), reference, None, 0.0)
    choice, _ = partial.size(reference)
    external = reference_load(reference)(choice.widths, choice.lengths)
    return Setting(fits, limits, row, lef_text, Path(limits_path), reference, choice, external)


@dataclass(frozen=True)
class CellTrim:
    cell: object
    candidates: list
    trimmed: list
    kept: object
    filtered: bool = True


def trim_cells(cells, found, folder, jobs, chooser=None):
    """Sizes each cell, trims its shortlist on the ratio bench at every corner and keeps one.

    The shortlist holds only candidates predicted below the spread filter, or every candidate where
    none is. chooser(cell, trimmed) picks the one to keep, by default trim.choose.
    """
    sized, trims, checks, filtered = {}, {}, {}, {}
    for cell in cells:
        _, candidates = found.size(cell)
        checks[cell.name] = found.spread_check(cell)
        holding = [entry for entry in candidates if entry.fits and checks[cell.name](entry.widths, entry.lengths)]
        filtered[cell.name] = bool(holding)
        chosen = shortlist(holding or candidates, found.window(cell))
        arcs = bench.bench_arcs(cell)
        singles = single_arc_devices(cell, arcs)
        pins = {arc.name: arc.pin for arc in arcs}
        sized[cell.name] = (cell, candidates, chosen)
        for index, candidate in enumerate(chosen):
            trims[(cell.name, index)] = trim.trim(f"{cell.name} at {candidate.label()}",
                                                  realiser(cell, candidate, found.fits, found.limits),
                                                  singles, pins)
    rounds = iter(range(1, 1000))

    def measure(requests):
        where = Path(folder) / f"run{next(rounds)}"
        benches, spans = [], []
        for (name, index), widths in requests:
            cell, _, chosen = sized[name]
            made = found.benches(cell, widths, chosen[index].lengths)
            spans.append((len(benches), len(made)))
            benches += made
        delays = bench.measured_delays(where, benches, workers=jobs)
        return [trim.Reading({entry.corner: delays[first + offset]
                              for offset, entry in enumerate(benches[first:first + count])})
                for first, count in spans]

    done = trim.run_all(trims, measure)
    found_trims = {}
    for name, (cell, candidates, chosen) in sized.items():
        trimmed = []
        for index, candidate in enumerate(chosen):
            record = done[(name, index)]
            width = folded_width(cell, record.best.widths, candidate.lengths, found.limits, found.row)
            trimmed.append(trim.Trimmed(candidate, record, width <= found.goal(cell), width,
                                        checks[name](record.best.widths, candidate.lengths)))
        try:
            kept = chooser(cell, trimmed) if chooser else trim.choose(trimmed)
        except StepError as error:
            raise StepError(f"{name}: {error}") from None
        found_trims[name] = CellTrim(cell, candidates, trimmed, kept, filtered[name])
    return found_trims


def library_trims(cells, reference, found, folder, jobs, chooser=None):
    """Trims the reference first, since it drives and loads every other bench, then the other cells.

    Returns the setting with the trimmed reference and the trim of every cell.
    """
    trims = trim_cells([reference], found, Path(folder) / "reference", jobs, chooser)
    kept = trims[reference.name].kept
    found = found.trimmed_reference(kept.trim.best.widths, kept.candidate.lengths)
    others = [cell for cell in cells if cell.name != reference.name]
    trims.update(trim_cells(others, found, Path(folder) / "cells", jobs, chooser))
    return found, trims


def candidate_cdl(cell, widths, lengths):
    """The CDL that the step writes for a cell at these sizes, unfolded."""
    sizes = {name: (record["w"], record["l"], record["fingers"])
             for name, record in device_records(cell, widths, lengths).items()}
    return cdl_text(cell, sizes, COMMAND)


def recorded(record):
    """A chooser that keeps each cell's choice of the spread record, and fails where its CDL would no
    longer be the one that the study measured."""

    def choose(cell, trimmed):
        choice = record.choice(cell.name)
        lengths = f"L {microns(choice.lengths['nmos']):g} um (N) and {microns(choice.lengths['pmos']):g} um (P)"
        found = [entry for entry in trimmed if entry.candidate.lengths == choice.lengths]
        if not found:
            raise StepError(f"the recorded choice at {lengths} is not on the trimmed shortlist; "
                            f"make spread chooses again")
        entry = found[0]
        if not entry.fits:
            raise StepError(f"the recorded choice at {lengths} no longer folds to the kit neighbour's width")
        digest = spread.netlist_hash(candidate_cdl(cell, entry.trim.best.widths, entry.candidate.lengths))
        if digest != choice.hash:
            raise StepError(f"the CDL of the recorded choice at {lengths} has the hash {digest[:12]}, not "
                            f"{choice.hash[:12]} as recorded, so its spread was measured on other sizes; "
                            f"make spread measures it again")
        return entry

    return choose


# SPREAD

def spread_fit(record):
    return prediction.Fit(dict(record.coefficients), record.fit_points, record.fit_worst_error, record.fit_rms_error)


def predicted_spreads(cell, fits, widths, lengths, fitted, arcs):
    """Predicted sigma of ln(delay) of every arc and edge, by arc name and edge."""
    return {(arc.name, edge): fitted.predict(prediction.edge_terms(cell, fits, widths, lengths, arc, edge))
            for arc in arcs for edge in spread.EDGES}


def spread_holds(predicted, limits, margin=spread.MARGIN):
    """Every edge predicted at or below margin times the kit neighbour's figure."""
    if not limits:
        raise StepError("no kit figure bounds the predicted spread")
    missing = sorted(set(limits) - set(predicted))
    if missing:
        raise StepError(f"no spread is predicted for {', '.join(f'{arc} {edge}' for arc, edge in missing)}")
    return all(predicted[key] <= margin * limit for key, limit in limits.items())


def run(args):
    build = Path(args.build)
    cells = load_cells(args.cell_folder, args.cells)
    reference = next((cell for cell in cells if cell.name == REFERENCE_CELL), None) \
        or load_cells(args.cell_folder, [REFERENCE_CELL])[0]
    found = setting(args.template or build / "template.toml", args.models, args.limits, reference)
    for cell in cells:
        found.window(cell)

    # Nothing of an earlier run stays behind when this one fails
    report = build / "doc" / "sizing.md"
    targets = [build / "sizing" / f"{cell.name}.json" for cell in cells]
    targets += [build / "cdl" / f"{cell.name}.cdl" for cell in cells]
    for target in targets + ([] if args.cells else [report]):
        target.unlink(missing_ok=True)

    record = spread.read_record(args.spread)
    found = replace(found, record=record)
    found, trims = library_trims(cells, reference, found, build / "trim", args.jobs, recorded(record))

    documents = {}
    for cell in cells:
        documents[cell.name] = sizing_document(cell, trims[cell.name], found.goal(cell), found.row,
                                               found.window(cell))
        documents[cell.name]["spread"] = spread_document(cell, found.fits, record, trims[cell.name].kept,
                                                         trims[cell.name].filtered)

    for cell in cells:
        document = documents[cell.name]
        write_whole(build / "sizing" / f"{cell.name}.json", record_text(COMMAND, document))
        kept = trims[cell.name].kept
        write_whole(build / "cdl" / f"{cell.name}.cdl",
                    candidate_cdl(cell, kept.trim.best.widths, kept.candidate.lengths))
        print(summary(cell, document))
    if not args.cells:
        outputs = {cell.name: set(cell.outputs) for cell in cells if cell.flipflop}
        write_whole(report, report_text(list(documents.values()), outputs))
        print(f"zitrim size: wrote {report}")

import math
from dataclasses import dataclass
from pathlib import Path

from . import characterise, corners, units
from .cells import instance, spice_text
from .errors import StepError
from .spice import Job, deck_text, point_lines, read_points, run_jobs

COMMAND = "zitrim size"
LOADS = 4
SOURCE_EDGE = 1e-9

# A sized two-input gate switches in under 0.2 us on this bench at tt. Slower corners take the phase
# longer by the reference inverter's loss of current, and an edge that has not settled fails the bench.
TYPICAL_PHASE = 3e-6
STEPS_PER_PHASE = 1000
SETTLED = 0.02
TIMEOUT = 300.0


# ARCS

@dataclass(frozen=True)
class BenchArc:
    """One arc in one side state: the output rises and falls in that state.

    A combinational arc's sense says whether the output follows its input. A flip-flop's output
    rises and falls on the active clock edge, and its sense says whether it rises at the first one.
    """
    name: str
    pin: str
    output: str
    side: tuple
    sense: str
    clocked: bool = False

    def label(self):
        state = ", ".join(f"{name}={level}" for name, level in self.side)
        return f"{self.pin} to {self.output}" + (f" ({state})" if state else "")


def bench_arcs(cell):
    """Every arc and side state of the cell that its bench measures."""
    if cell.flipflop:
        return clock_arcs(cell)
    found = []
    for arc in characterise.arcs(cell):
        for index, (side, sense) in enumerate(arc.states):
            suffix = f"_{index}" if len(arc.states) > 1 else ""
            found.append(BenchArc(f"{arc.pin}_{arc.output}{suffix}".lower(), arc.pin, arc.output, side, sense))
    return found


def clock_arcs(cell):
    """A flip-flop's arcs from its clock, with its clear released and its data taking 1 and then 0."""
    clock, data, clear, released = flipflop_pins(cell)
    found = []
    for output in cell.outputs:
        inverted = cell.pins[output].function.strip().startswith("IQN")
        found.append(BenchArc(f"{clock}_{output}".lower(), clock, output, ((clear, released),),
                              "negative" if inverted else "positive", clocked=True))
    return found


def flipflop_pins(cell):
    """Clock, data and clear pins of a flip-flop, and the level that releases the clear."""

    def single(text):
        text = text.strip()
        inverted = text.startswith("!")
        name = text.lstrip("!").strip()
        if name not in cell.inputs:
            raise StepError(f"{cell.name}: the bench reads a flip-flop pin of one input, not '{text}'")
        return name, inverted

    clock, falling = single(cell.flipflop.clocked_on)
    if falling:
        raise StepError(f"{cell.name}: the bench clocks a flip-flop on its rising edge only")
    data, _ = single(cell.flipflop.next_state)
    clear, active_low = single(cell.flipflop.clear)
    return clock, data, clear, 1 if active_low else 0


def check_arcs(cell, arcs):
    """Refuses an arc that its bench cannot hold: an unknown pin, a side state that does not let its
    input move its output, or a sense other than the one the cell gives it."""
    for arc in arcs:
        if arc.output not in cell.outputs:
            raise StepError(f"{cell.name} has no output {arc.output}")
        side = dict(arc.side)
        strangers = sorted(set(side) - set(cell.inputs)) + ([arc.pin] if arc.pin in side else [])
        if arc.pin not in cell.inputs or strangers:
            raise StepError(f"{cell.name}: {arc.label()} names {', '.join(strangers) or arc.pin}, "
                            f"which is no side input of {arc.pin}")
        if arc.clocked or cell.flipflop:
            expected = next((found for found in clock_arcs(cell) if found.output == arc.output), None)                 if cell.flipflop else None
            if expected is None or (arc.pin, arc.side, arc.sense, arc.clocked) != \
                    (expected.pin, expected.side, expected.sense, expected.clocked):
                raise StepError(f"{cell.name}: the bench times {arc.label()} ({arc.sense}) only as the clock arc "
                                f"of a flip-flop with its clear released")
            continue
        low = cell.evaluate({**side, arc.pin: 0})[arc.output]
        high = cell.evaluate({**side, arc.pin: 1})[arc.output]
        if low == high:
            raise StepError(f"{cell.name}: the state {dict(arc.side)} does not let {arc.pin} move {arc.output}")
        if ("positive" if high else "negative") != arc.sense:
            raise StepError(f"{cell.name}: {arc.label()} is {'positive' if high else 'negative'}, "
                            f"not {arc.sense}")


# NETLISTS

def device_sizes(cell, widths, lengths):
    """Sizes in um for cells.spice_text from widths and lengths in 10 nm steps."""
    return {device.name: (units.step_microns(widths[device.name]), units.step_microns(lengths[device.type]))
            for device in cell.devices}


def netlist(cell, widths, lengths):
    """Subcircuit lines of the cell, without the generator line that the deck carries once."""
    return spice_text(cell, device_sizes(cell, widths, lengths), COMMAND).splitlines()[1:]


# DECK

def inverter(reference, name, source, output):
    return instance(reference, name, {reference.power: "vdd", reference.ground: "vss",
                                      reference.inputs[0]: source, reference.outputs[0]: output})


def pulse(first, phase, count, vdd):
    """A source that rises at first and then toggles every phase, count edges in all."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index in range(count):
        start = first + index * phase
        points += [(start, level), (start + SOURCE_EDGE, vdd - level)]
        level = vdd - level
    return "pwl(" + " ".join(f"{time:.6g} {value:g}" for time, value in points) + ")"


@dataclass(frozen=True)
class Circuit:
    """Netlist lines of a bench without its models, what it measures and how long it runs."""
    lines: list
    measures: tuple
    step: float
    stop: float


def ratio_circuit(cell, arcs, vdd, cell_netlist, reference, reference_netlist, phase):
    """The cell driven by the reference cell through a shaping one and loaded by four, one copy per arc.

    Every input that an arc times follows the source through two inversions. A combinational arc's
    input rises at the start of the first phase and falls at the start of the second. A flip-flop's
    clock does so twice, with its data at 1 for the first edge and at 0 for the second, set half a
    phase away from each edge.
    """
    half = vdd / 2
    clocked = any(arc.clocked for arc in arcs)
    edges = 4 if clocked else 2
    first = phase if clocked else SOURCE_EDGE
    stop = first + edges * phase
    lines = list(cell_netlist) + list(reference_netlist) + [
        f"Vvdd vdd 0 {vdd:g}",
        "Vvss vss 0 0",
        f"Vsource source 0 {pulse(first, phase, edges, vdd)}",
    ]

    measures = []
    for arc in arcs:
        pin, out = f"{arc.name}_in", f"{arc.name}_out"

        # DRIVER
        lines += [inverter(reference, f"shape_{arc.name}", "source", f"{arc.name}_shaped"),
                  inverter(reference, f"drive_{arc.name}", f"{arc.name}_shaped", pin)]

        # CELL WITH ITS SIDE INPUTS AND LOADS
        nets = {cell.power: "vdd", cell.ground: "vss", arc.pin: pin}
        for name, level in arc.side:
            nets[name] = "vdd" if level else "vss"
        if arc.clocked:
            _, data, clear, released = flipflop_pins(cell)
            nets[data] = f"{arc.name}_data"
            nets[clear] = f"{arc.name}_clear"
            held = first / 2
            lines.append(f"Vdata_{arc.name} {arc.name}_data 0 pwl(0 {vdd:g} {first + 1.5 * phase:.6g} {vdd:g} "
                         f"{first + 1.5 * phase + SOURCE_EDGE:.6g} 0)")
            low, high = (0.0, vdd) if released else (vdd, 0.0)
            lines.append(f"Vclear_{arc.name} {arc.name}_clear 0 pwl(0 {low:g} {held:.6g} {low:g} "
                         f"{held + SOURCE_EDGE:.6g} {high:g})")
        for output in cell.outputs:
            nets[output] = out if output == arc.output else f"{arc.name}_{output}"
        lines.append(instance(cell, f"dut_{arc.name}", nets))
        for output in cell.outputs:
            lines += [inverter(reference, f"load_{arc.name}_{output}_{index}", nets[output],
                               f"{nets[output]}_load{index}")
                      for index in range(1, LOADS + 1)]

        # MEASURES
        if arc.clocked:
            rising, falling = (1, 2) if arc.sense == "positive" else (2, 1)
            triggers = {"rise": f"rise={rising}", "fall": f"rise={falling}"}
            settle_times = (first + 2 * phase, stop)
        else:
            triggers = {"rise": "rise=1" if arc.sense == "positive" else "fall=1",
                        "fall": "fall=1" if arc.sense == "positive" else "rise=1"}
            settle_times = (first + phase, stop)
        for edge in ("rise", "fall"):
            measures.append((f"delay_{edge}_{arc.name}", f"trig v({pin}) val={half:g} {triggers[edge]} "
                                                         f"targ v({out}) val={half:g} {edge}=1"))
        measures += [(f"settled_first_{arc.name}", f"find v({out}) at={settle_times[0]:.6g}"),
                     (f"settled_second_{arc.name}", f"find v({out}) at={settle_times[1]:.6g}")]

    # The run goes one step past the end, since ngspice finds no value at its last time point
    step = phase / STEPS_PER_PHASE
    return Circuit(lines, tuple(measures), step, stop + step)


def ratio_deck(cell, arcs, corner, cell_netlist, reference, reference_netlist, phase):
    """The nominal ratio bench at a corner. Returns the deck and the names it measures."""
    circuit = ratio_circuit(cell, arcs, corner.vdd, cell_netlist, reference, reference_netlist, phase)
    point = point_lines(0, {}, circuit.step, circuit.stop, circuit.measures, circuit.step)
    return deck_text(COMMAND, corners.lines(corner) + circuit.lines, [point]), \
        tuple(name for name, _ in circuit.measures)


# FIGURES

def delays_from(figures, arcs, vdd):
    """Rise and fall delay of each arc, refused where a delay is no delay or an edge has not settled."""
    expected = [f"{figure}_{arc.name}" for arc in arcs
                for figure in ("delay_rise", "delay_fall", "settled_first", "settled_second")]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise StepError(f"the bench's figures lack {', '.join(missing)}")
    delays = {}
    for arc in arcs:
        for edge in ("rise", "fall"):
            value = figures[f"delay_{edge}_{arc.name}"]
            if not (math.isfinite(value) and value > 0):
                raise StepError(f"the {edge} delay of arc {arc.name} is {value!r}, which is not a positive delay")
        after_first = vdd if arc.sense == "positive" else 0.0
        for when, level in (("first", after_first), ("second", vdd - after_first)):
            value = figures[f"settled_{when}_{arc.name}"]
            if not abs(value - level) <= SETTLED * vdd:
                raise StepError(f"the output of arc {arc.name} reads {value!r} V at the end of the {when} phase, "
                                f"not within {SETTLED:.0%} of {level:g} V")
        delays[arc.name] = {edge: figures[f"delay_{edge}_{arc.name}"] for edge in ("rise", "fall")}
    return delays


@dataclass(frozen=True)
class Bench:
    cell: object
    corner: str
    deck: str
    measures: tuple
    arcs: tuple

    def delays(self, figures):
        """Delays of every arc from the figures of the bench's one point."""
        return delays_from(figures, self.arcs, corners.library()[self.corner].vdd)

    def read(self, text, where="the bench log"):
        """Delays of every arc from what ngspice printed for this bench."""
        return self.delays(read_points(text, 1, self.measures, where)[0])


@dataclass(frozen=True)
class Reference:
    """The cell that drives and loads every bench, at its sizes in 10 nm steps."""
    cell: object
    widths: dict
    lengths: dict


def ratio_bench(cell, widths, lengths, corner_name, reference, phase, arcs=None, cell_netlist=None):
    """The ratio bench of a cell at its widths and lengths in steps.

    A bench of the reference cell itself drives and loads it with copies at the widths under test.
    """
    library = corners.library()
    if corner_name not in library:
        raise StepError(f"the library has no corner {corner_name}")
    corner = library[corner_name]
    arcs = tuple(bench_arcs(cell) if arcs is None else arcs)
    check_arcs(cell, arcs)
    if cell_netlist is None:
        cell_netlist = netlist(cell, widths, lengths)
    reference_netlist = [] if cell.name == reference.cell.name else \
        netlist(reference.cell, reference.widths, reference.lengths)
    deck, measures = ratio_deck(cell, arcs, corner, cell_netlist, reference.cell, reference_netlist, phase)
    return Bench(cell, corner_name, deck, measures, arcs)


def measured_delays(folder, benches, workers=1):
    """Rise and fall delay of every arc of every bench, each bench one ngspice run in its own folder."""
    benches = list(benches)
    jobs = [Job(Path(folder) / f"{bench.cell.name}_{bench.corner}_{index}", bench.deck, 1, bench.measures, TIMEOUT)
            for index, bench in enumerate(benches)]
    return [bench.delays(points[0]) for bench, points in zip(benches, run_jobs(jobs, workers=workers))]


def ratios_of(delays):
    return {arc: edges["rise"] / edges["fall"] for arc, edges in delays.items()}

import math
from dataclasses import dataclass
from pathlib import Path

from zitrim import characterise, corners, size
from zitrim.cells import instance, load_cell, spice_text
from zitrim.errors import StepError
from zitrim.spice import POINT_MARK, Job, deck_text, point_lines, run_jobs

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
TEMPLATE = CELLS / "template.toml"
MODELS = ROOT / "models"
LIMITS = ROOT / corners.LIMITS
COMMAND = "tests/ratio_bench.py"
LOADS = size.FANOUT
SOURCE_EDGE = 1e-9

# A sized two-input gate switches in under 0.2 us on this bench at tt. Slower corners take the phase
# longer by the reference inverter's loss of current, and an edge that has not settled fails the bench.
TYPICAL_PHASE = 3e-6
STEPS_PER_PHASE = 1000
SETTLED = 0.02


# SIZING

def sizing(template_path=TEMPLATE, models=MODELS, limits_path=LIMITS):
    """The setting of zitrim size, with its sized reference cell."""
    return size.setting(template_path, models, limits_path, load_cell(CELLS / f"{size.REFERENCE_CELL}.toml"))


def size_cell(setup, cell):
    """The candidate that zitrim size chooses for the cell."""
    if cell.name == setup.reference.name:
        return setup.reference_choice
    return setup.size(cell)[0]


# NETLISTS

def device_sizes(cell, widths, lengths):
    """Sizes in um for cells.spice_text from widths and lengths in 10 nm steps."""
    return {device.name: (size.microns(widths[device.name]), size.microns(lengths[device.type]))
            for device in cell.devices}


def netlist(cell, widths, lengths):
    """Subcircuit lines of the cell, without the generator line that the deck carries once."""
    return spice_text(cell, device_sizes(cell, widths, lengths), COMMAND).splitlines()[1:]


# STACK CURRENT

def stack_deck(cell, widths, length, kind, corner):
    """The cell's stack of one kind on, |Vgs| = |Vds| = VDD, and the other network off at Vds = 0.

    The operating point echoes the current that the output source takes from the stack.
    """
    vdd = corner.vdd
    on, output = (vdd, vdd) if kind == "nmos" else (0.0, 0.0)
    lengths = {"nmos": length, "pmos": length}
    lines = corners.lines(corner) + netlist(cell, widths, lengths) + [
        f"Vvdd vdd 0 {vdd:g}",
        "Vvss vss 0 0",
        f"Voutput output 0 {output:g}",
    ]
    nets = {cell.power: "vdd", cell.ground: "vss", cell.outputs[0]: "output"}
    for pin in cell.inputs:
        lines.append(f"Vgate_{pin} gate_{pin} 0 {on:g}")
        nets[pin] = f"gate_{pin}"
    lines.append(instance(cell, "stack", nets))

    # Current into the output source is positive where the pmos stack drives it
    sign = "-" if kind == "nmos" else ""
    point = ["op", f"let current = {sign}i(voutput)", f'echo "{POINT_MARK} 0 current $&current"']
    return deck_text(COMMAND, lines, [point])


def stack_currents(folder, jobs):
    """Currents in A of (name, deck) pairs, each in its own folder, in the order given."""
    runs = [Job(Path(folder) / name, deck, 1, ("current",), 120.0) for name, deck in jobs]
    return [conducting(name, points[0]["current"])
            for (name, _), points in zip(jobs, run_jobs(runs, workers=len(runs)))]


def conducting(name, current):
    if not (math.isfinite(current) and current > 0):
        raise StepError(f"the stack {name} carries {current!r} A, which is no conducting current")
    return current


# RATIO BENCH

@dataclass(frozen=True)
class BenchArc:
    name: str
    pin: str
    output: str
    side: tuple
    sense: str


def bench_arcs(cell):
    """One bench arc per input to output arc and side state of characterise.arcs."""
    found = []
    for arc in characterise.arcs(cell):
        for index, (side, sense) in enumerate(arc.states):
            suffix = f"_{index}" if len(arc.states) > 1 else ""
            found.append(BenchArc(f"{arc.pin}_{arc.output}{suffix}".lower(), arc.pin, arc.output, side, sense))
    return found


def phase_of(setup, corner_name):
    """Length of each half of the bench's source period at a corner."""
    reference = setup.reference
    stage = reference.stages[0]
    currents = size.stage_currents(setup.fits, stage, setup.reference_choice.widths,
                                   setup.reference_choice.lengths)
    typical = currents[size.TYPICAL_CORNER]
    here = currents[corner_name]
    slowdown = max(typical.n_nominal / here.n_nominal, typical.p_nominal / here.p_nominal)
    return TYPICAL_PHASE * max(1.0, slowdown)


def ratio_deck(cell, arcs, corner, cell_netlist, reference, reference_netlist, phase):
    """The cell driven by the reference cell through a shaping one, loaded by four of them, one copy per arc.

    The source rises at the start of the first phase and falls at the start of the second, and each
    copy's input follows it through two inversions. Returns the deck and the names it measures.
    """
    vdd = corner.vdd
    half = vdd / 2
    first = SOURCE_EDGE
    second, stop = first + phase, first + 2 * phase
    lines = corners.lines(corner) + cell_netlist + reference_netlist + [
        f"Vvdd vdd 0 {vdd:g}",
        "Vvss vss 0 0",
        f"Vsource source 0 pwl(0 0 {first:.6g} 0 {first + SOURCE_EDGE:.6g} {vdd:g} "
        f"{second:.6g} {vdd:g} {second + SOURCE_EDGE:.6g} 0)",
    ]

    def inverter(name, source, output):
        return instance(reference, name, {reference.power: "vdd", reference.ground: "vss",
                                          reference.inputs[0]: source, reference.outputs[0]: output})

    measures = []
    for arc in arcs:
        pin, out = f"{arc.name}_in", f"{arc.name}_out"

        # DRIVER
        lines += [inverter(f"shape_{arc.name}", "source", f"{arc.name}_shaped"),
                  inverter(f"drive_{arc.name}", f"{arc.name}_shaped", pin)]

        # CELL WITH ITS SIDE INPUTS AND LOADS
        nets = {cell.power: "vdd", cell.ground: "vss", arc.pin: pin}
        for name, level in arc.side:
            nets[name] = "vdd" if level else "vss"
        for output in cell.outputs:
            nets[output] = out if output == arc.output else f"{arc.name}_{output}"
        lines.append(instance(cell, f"dut_{arc.name}", nets))
        for output in cell.outputs:
            lines += [inverter(f"load_{arc.name}_{output}_{index}", nets[output], f"{nets[output]}_load{index}")
                      for index in range(1, LOADS + 1)]

        # MEASURES
        input_for_rise = "rise" if arc.sense == "positive" else "fall"
        input_for_fall = "fall" if arc.sense == "positive" else "rise"
        measures += [
            (f"delay_rise_{arc.name}", f"trig v({pin}) val={half:g} {input_for_rise}=1 "
                                       f"targ v({out}) val={half:g} rise=1"),
            (f"delay_fall_{arc.name}", f"trig v({pin}) val={half:g} {input_for_fall}=1 "
                                       f"targ v({out}) val={half:g} fall=1"),
            (f"settled_first_{arc.name}", f"find v({out}) at={second:.6g}"),
            (f"settled_second_{arc.name}", f"find v({out}) at={stop:.6g}"),
        ]

    # The run goes one step past the end, since ngspice finds no value at its last time point
    step = phase / STEPS_PER_PHASE
    point = point_lines(0, {}, step, stop + step, measures, step)
    return deck_text(COMMAND, lines, [point]), tuple(name for name, _ in measures)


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
        after_rise = vdd if arc.sense == "positive" else 0.0
        for when, level in (("first", after_rise), ("second", vdd - after_rise)):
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


def ratio_bench(setup, cell, widths, lengths, corner_name, arcs=None, cell_netlist=None):
    """The ratio bench of a cell at its widths and lengths in steps, the reference cell at its own sizes.

    A bench of the reference cell itself drives and loads it with copies at the widths under test.
    """
    corner = corners.library()[corner_name]
    arcs = tuple(bench_arcs(cell) if arcs is None else arcs)
    if cell_netlist is None:
        cell_netlist = netlist(cell, widths, lengths)
    reference_netlist = [] if cell.name == setup.reference.name else \
        netlist(setup.reference, setup.reference_choice.widths, setup.reference_choice.lengths)
    deck, measures = ratio_deck(cell, arcs, corner, cell_netlist, setup.reference, reference_netlist,
                                phase_of(setup, corner_name))
    return Bench(cell, corner_name, deck, measures, arcs)


def measured_ratios(folder, benches, workers=None):
    """Rise over fall delay of every arc of every bench, each bench one ngspice run in its own folder."""
    benches = list(benches)
    jobs = [Job(Path(folder) / f"{bench.cell.name}_{bench.corner}_{index}", bench.deck, 1, bench.measures, 300.0)
            for index, bench in enumerate(benches)]
    found = []
    for bench, points in zip(benches, run_jobs(jobs, workers=workers or len(jobs))):
        delays = delays_from(points[0], bench.arcs, corners.library()[bench.corner].vdd)
        found.append({arc: edges["rise"] / edges["fall"] for arc, edges in delays.items()})
    return found

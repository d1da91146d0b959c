import itertools
import math
import re
import shutil
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from . import corners, liberty, verilog
from .cells import drawn_cells, instance, load_cells
from .errors import StepError
from .spice import POINT_MARK, Job, deck_text, point_lines, read_points, run_deck, run_jobs

COMMAND = "zitrim characterise"
REFERENCE_CELL = "zt_inv_1"
TABLE_SIZE = 7
FANOUT = 8
POINTS_PER_RUN = 13
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# A routed net of fanout 8 in a block of the timer's size has some tens of um
# of Metal2 on it, so we allow 5 fF of wire at the top of the load index.
WIRE = 0.005

# Window of each edge, in delays of the reference cell at the point's load.
# A cell slower than that by more than the factor fails the settling check below.
SETTLE = 30
STEPS_PER_UNIT = 40
SETTLED = 0.02

# The coarse calibration pass only finds the corner's time scale.
COARSE_PHASE = 200e-6
COARSE_STEP = 50e-9
SOURCE_EDGE = 1e-9


# ARCS

@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    states: tuple


def arcs(cell):
    """Every input to output arc, with each side state that lets the input move the output."""
    found = []
    for output in cell.outputs:
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin]
            states = []
            senses = set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = cell.evaluate({**side, pin: 0})[output]
                high = cell.evaluate({**side, pin: 1})[output]
                if low != high:
                    states.append((tuple(side.items()), "positive" if high else "negative"))
                    senses.add("positive" if high else "negative")
            if not states:
                continue
            sense = f"{senses.pop()}_unate" if len(senses) == 1 else "non_unate"
            found.append(Arc(pin, output, sense, tuple(states)))
    if not found:
        raise StepError(f"{cell.name}: no input moves an output")
    return found


def input_vectors(cell):
    return [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


# NETLISTS

def read_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise StepError(f"the extracted netlist {path} is missing; run signoff extract first")
    lines = path.read_text().splitlines()
    header = re.compile(rf"\.subckt\s+{re.escape(cell.name)}\s+(.*)$", re.I)
    ports = next((match.group(1).split() for match in map(header.match, lines) if match), None)
    if ports is None:
        raise StepError(f"{path} has no subcircuit {cell.name}")
    if ports != list(cell.ports):
        raise StepError(f"{path} has the ports {' '.join(ports)}, but {cell.name} is described "
                        f"with {' '.join(cell.ports)}")
    return lines


def bench_lines(cell, corner, netlist):
    """The cell with a ramp source on every input and a load on every output, all set by parameters."""
    vdd = f"{corner.vdd:g}"
    parameters = {"ramp": "1n", "start": "1n", "second": "2n"}
    for pin in cell.inputs:
        parameters[f"low_{pin}"] = "0"
        parameters[f"high_{pin}"] = "0"
    for pin in cell.outputs:
        parameters[f"load_{pin}"] = "1f"
    lines = corners.lines(corner) + netlist
    lines.append(".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    lines += [f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    for pin in cell.inputs:
        low, high = f"{{low_{pin}}}", f"{{high_{pin}}}"
        lines.append(f"Vin_{pin} pin_{pin} 0 pwl(0 {low} {{start}} {low} {{start+ramp}} {high} "
                     f"{{second}} {high} {{second+ramp}} {low})")
    for pin in cell.outputs:
        lines.append(f"Cload_{pin} pin_{pin} 0 {{load_{pin}}}")
    nets = {pin: f"pin_{pin}" for pin in cell.ports}
    nets[cell.power], nets[cell.ground] = "vdd", "vss"
    lines.append(instance(cell, "dut", nets))
    return lines


# CALIBRATION

@dataclass(frozen=True)
class Calibration:
    capacitance: float
    light_slew: float
    heavy_slew: float
    light_delay: float
    heavy_delay: float

    @property
    def heavy_load(self):
        return FANOUT * self.capacitance + WIRE

    def delay_at(self, load):
        """Reference cell delay in ns at a load in pF, on the line through the two calibration loads."""
        share = (load - self.capacitance) / (self.heavy_load - self.capacitance)
        return max(self.light_delay, self.light_delay + share * (self.heavy_delay - self.light_delay))


CALIBRATION_MEASURES = (
    "light_slew_rise", "light_slew_fall", "heavy_slew_rise", "heavy_slew_fall",
    "light_delay_rise", "light_delay_fall", "heavy_delay_rise", "heavy_delay_fall",
    "charge_rise", "charge_fall",
)


def calibration_deck(reference, corner, netlist, phase, largest_step):
    """The reference cell at one input load and at fanout 8 plus wire, each after a shaping stage."""
    vdd = corner.vdd
    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    source, output = reference.inputs[0], reference.outputs[0]

    def stage(name, nets):
        return instance(reference, name, {reference.power: "vdd", reference.ground: "vss", **nets})

    second = phase
    lines = corners.lines(corner) + netlist + [
        f"Vvdd vdd 0 {vdd:g}",
        "Vvss vss 0 0",
        f"Vsource source 0 pwl(0 0 {SOURCE_EDGE:.6g} {vdd:g} {second:.6g} {vdd:g} "
        f"{second + SOURCE_EDGE:.6g} 0)",
    ]

    # Light chain with a probe on the input of the measured stage
    lines += [
        stage("shape_light", {source: "source", output: "light_in"}),
        "Vprobe light_in light_pin 0",
        stage("light", {source: "light_pin", output: "light_out"}),
        stage("light_load", {source: "light_out", output: "light_load_out"}),
    ]

    # Heavy chain
    lines += [
        stage("shape_heavy", {source: "source", output: "heavy_in"}),
        stage("heavy", {source: "heavy_in", output: "heavy_out"}),
        f"Cwire heavy_out 0 {WIRE * 1e-12:.6g}",
    ]
    lines += [stage(f"heavy_load{index}", {source: "heavy_out", output: f"heavy_load_out{index}"})
              for index in range(1, FANOUT + 1)]

    # The shaping stage inverts, so the measured output rises in the first phase
    measures = []
    for chain in ("light", "heavy"):
        node, before = f"v({chain}_out)", f"v({chain}_{'pin' if chain == 'light' else 'in'})"
        measures += [
            (f"{chain}_slew_rise", f"trig {node} val={low:g} rise=1 targ {node} val={high:g} rise=1"),
            (f"{chain}_slew_fall", f"trig {node} val={high:g} fall=1 targ {node} val={low:g} fall=1"),
            (f"{chain}_delay_rise", f"trig {before} val={half:g} fall=1 targ {node} val={half:g} rise=1"),
            (f"{chain}_delay_fall", f"trig {before} val={half:g} rise=1 targ {node} val={half:g} fall=1"),
        ]
    measures += [
        ("charge_rise", f"integ i(vprobe) from={second:.6g} to={2 * second:.6g}"),
        ("charge_fall", f"integ i(vprobe) from=0 to={second:.6g}"),
    ]
    measures.sort(key=lambda entry: CALIBRATION_MEASURES.index(entry[0]))
    point = point_lines(0, {}, largest_step, 2 * phase, measures, largest_step)
    return deck_text(COMMAND, lines, [point])


def calibration_from(figures, vdd):
    """Capacitance in pF and slews and delays in ns from the calibration figures."""
    for name in CALIBRATION_MEASURES:
        value = figures[name]
        if not (math.isfinite(value) and (value > 0 or name.startswith("charge"))):
            raise StepError(f"the calibration measured {name} = {value!r}, which is no usable figure")
    # The probe's current flows into the pin while the input rises
    rise, fall = figures["charge_rise"], -figures["charge_fall"]
    if rise <= 0 or fall <= 0:
        raise StepError(f"the calibration measured input charges of {rise:.3g} C and {fall:.3g} C, "
                        "which are not both positive")
    return Calibration(
        capacitance=(rise + fall) / 2 / vdd * 1e12,
        light_slew=min(figures["light_slew_rise"], figures["light_slew_fall"]) * 1e9,
        heavy_slew=max(figures["heavy_slew_rise"], figures["heavy_slew_fall"]) * 1e9,
        light_delay=max(figures["light_delay_rise"], figures["light_delay_fall"]) * 1e9,
        heavy_delay=max(figures["heavy_delay_rise"], figures["heavy_delay_fall"]) * 1e9,
    )


def calibrate(reference, corner, netlist, folder):
    """A coarse pass for the corner's time scale, then a fine one at a step bound set from it."""
    coarse = calibration_deck(reference, corner, netlist, COARSE_PHASE, COARSE_STEP)
    text = run_deck(Path(folder) / "calibration_coarse", coarse)
    scale = calibration_from(read_points(text, 1, CALIBRATION_MEASURES, folder)[0], corner.vdd)
    heavy = scale.heavy_delay * 1e-9
    fine = calibration_deck(reference, corner, netlist, SETTLE * heavy, heavy / STEPS_PER_UNIT / 4)
    text = run_deck(Path(folder) / "calibration_fine", fine)
    return calibration_from(read_points(text, 1, CALIBRATION_MEASURES, folder)[0], corner.vdd)


def significant(value, digits=3):
    return float(f"{value:.{digits - 1}e}")


def spread(low, high, count=TABLE_SIZE):
    """count values from low to high in equal ratios, each to three significant digits."""
    if not (0 < low < high):
        raise StepError(f"an index cannot run from {low:g} to {high:g}")
    ratio = (high / low) ** (1 / (count - 1))
    values = [significant(low * ratio ** step) for step in range(count)]
    if len(set(values)) != count:
        raise StepError(f"an index from {low:g} to {high:g} has repeated values after rounding")
    return values


def table_indices(calibration):
    """Input slews from the lightly loaded reference cell to fanout 8, and loads from one input to eight plus wire."""
    slews = spread(calibration.light_slew, calibration.heavy_slew)
    loads = spread(calibration.capacitance, calibration.heavy_load)
    return slews, loads


# TABLE POINTS

@dataclass(frozen=True)
class Point:
    arc: Arc
    state: tuple
    slew: int
    load: int


def point_edges(sense):
    """Output edges after the input rises and after it falls."""
    return ("rise", "fall") if sense == "positive" else ("fall", "rise")


def point_timing(calibration, slew, load):
    """Whole input ramp, start of the first edge, phase length and step bound in seconds."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW) * 1e-9
    unit = ramp + calibration.delay_at(load) * 1e-9
    phase = ramp + SETTLE * calibration.delay_at(load) * 1e-9
    return ramp, unit, phase, unit / STEPS_PER_UNIT


POINT_MEASURES = tuple(
    f"{figure}{edge}" for edge in (1, 2)
    for figure in ("delay", "slew", "crossing", "supply", "input", "static", "settled")
) + ("static0",)


def point_deck_lines(index, cell, corner, point, slews, loads, calibration):
    vdd = corner.vdd
    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    slew, load = slews[point.slew], loads[point.load]
    ramp, start, phase, largest_step = point_timing(calibration, slew, load)
    second, stop = start + phase, start + 2 * phase

    parameters = {"ramp": f"{ramp:.6g}", "start": f"{start:.6g}", "second": f"{second:.6g}"}
    side = dict(point.state)
    for pin in cell.inputs:
        if pin == point.arc.pin:
            parameters[f"low_{pin}"], parameters[f"high_{pin}"] = "0", f"{vdd:g}"
        else:
            level = f"{vdd * side[pin]:g}"
            parameters[f"low_{pin}"], parameters[f"high_{pin}"] = level, level
    for pin in cell.outputs:
        value = load if pin == point.arc.output else loads[0]
        parameters[f"load_{pin}"] = f"{value * 1e-12:.6g}"

    sense = dict(point.arc.states)[point.state]
    node_in, node_out = f"v(pin_{point.arc.pin})", f"v(pin_{point.arc.output})"
    measures = [("static0", f"find i(vvdd) at={start:.6g}")]
    windows = ((1, "rise", start, second), (2, "fall", second, stop))
    for (number, input_edge, begin, end), output_edge in zip(windows, point_edges(sense)):
        first, last = (low, high) if output_edge == "rise" else (high, low)

        # Crossings count from the window's start, so that a glitch in the first window cannot stand in for the second
        window = f"td={begin:.6g}"
        measures += [
            (f"delay{number}", f"trig {node_in} val={half:g} {window} {input_edge}=1 "
                               f"targ {node_out} val={half:g} {window} {output_edge}=1"),
            (f"slew{number}", f"trig {node_out} val={first:g} {window} {output_edge}=1 "
                              f"targ {node_out} val={last:g} {window} {output_edge}=1"),
            (f"crossing{number}", f"when {node_out}={half:g} {window} {output_edge}=1"),
            (f"supply{number}", f"integ i(vvdd) from={begin:.6g} to={end:.6g}"),
            (f"input{number}", f"integ i(vin_{point.arc.pin}) from={begin:.6g} to={end:.6g}"),
            (f"static{number}", f"find i(vvdd) at={end:.6g}"),
            (f"settled{number}", f"find {node_out} at={end:.6g}"),
        ]
    measures.sort(key=lambda entry: POINT_MEASURES.index(entry[0]))

    # The run goes one step past the window, since ngspice finds no value at its last time point
    return point_lines(index, parameters, largest_step, stop + largest_step, measures, largest_step)


@dataclass(frozen=True)
class Edge:
    delay: float
    slew: float
    energy: float
    capacitance: float


def point_figures(figures, point, corner, slews, loads, calibration):
    """Delays and slews in ns, internal energy in pJ and input capacitance in pF of both output edges."""
    vdd = corner.vdd
    for name in POINT_MEASURES:
        if not math.isfinite(figures[name]):
            raise StepError(f"{describe(point, slews, loads, corner)}: {name} is {figures[name]!r}")
    slew, load = slews[point.slew], loads[point.load]
    _, start, phase, _ = point_timing(calibration, slew, load)
    sense = dict(point.arc.states)[point.state]
    edges = {}
    windows = ((1, start, start + phase), (2, start + phase, start + 2 * phase))
    for (number, begin, end), output_edge in zip(windows, point_edges(sense)):
        delay, transition = figures[f"delay{number}"], figures[f"slew{number}"]
        if delay <= 0 or transition <= 0:
            raise StepError(f"{describe(point, slews, loads, corner)}: the output {output_edge} "
                            f"gave a delay of {delay:.4g} s and a slew of {transition:.4g} s")
        target = vdd if output_edge == "rise" else 0.0
        if abs(figures[f"settled{number}"] - target) > SETTLED * vdd:
            raise StepError(f"{describe(point, slews, loads, corner)}: the output did not settle within "
                            f"its window of {phase:.3g} s after the {output_edge}")

        # Supply charge less the leakage of the state before and after the output's crossing
        before, after = -figures[f"static{number - 1}"], -figures[f"static{number}"]
        crossing = figures[f"crossing{number}"]
        leakage = before * (crossing - begin) + after * (end - crossing)
        charge = -figures[f"supply{number}"] - leakage
        energy = charge * vdd - (load * 1e-12 * vdd ** 2 if output_edge == "rise" else 0.0)

        # The input source sinks the pin's charge when the input falls
        moved = -figures[f"input{number}"] if number == 1 else figures[f"input{number}"]
        edges[output_edge] = Edge(delay * 1e9, transition * 1e9, energy * 1e12, moved / vdd * 1e12)
    return edges


def describe(point, slews, loads, corner):
    side = " ".join(f"{pin}={level}" for pin, level in point.state)
    where = f" with {side}" if side else ""
    return (f"arc {point.arc.pin} to {point.arc.output}{where} at {corner.name}, "
            f"slew {slews[point.slew]:g} ns and load {loads[point.load]:g} pF")


def slowest(results, edge):
    """For each edge, the side state whose delay is largest; the first such state on a tie."""
    if not results:
        raise StepError("no side state was simulated")
    return max(results, key=lambda state: results[state][edge].delay)


# LEAKAGE

def leakage_lines(index, cell, corner, vector):
    parameters = {}
    for pin in cell.inputs:
        level = f"{corner.vdd * vector[pin]:g}"
        parameters[f"low_{pin}"], parameters[f"high_{pin}"] = level, level
    lines = [f"alterparam {name}={value}" for name, value in parameters.items()]
    lines += ["reset", "op", "let supply = -i(vvdd)", f'echo "{POINT_MARK} {index} supply $&supply"']
    return lines


# STEP

class Progress:
    """Prints a line each time another tenth of the points has finished."""

    def __init__(self, total, stream=None):
        self.total, self.done, self.shown = total, 0, 0
        self.stream = stream or sys.stdout
        self.begun = time.monotonic()
        self.lock = threading.Lock()

    def __call__(self, job=None):
        with self.lock:
            self.done += 1
            tenth = self.done * 10 // self.total
            if tenth > self.shown or self.done == self.total:
                self.shown = tenth
                seconds = time.monotonic() - self.begun
                print(f"characterise: {self.done} of {self.total} points, {seconds:.0f} s",
                      file=self.stream, flush=True)


@dataclass
class CellResult:
    cell: object
    area: float
    tables: dict
    capacitance: dict
    leakage: list


def characterise_corner(cells, netlists, corner, calibration, build, jobs, progress):
    slews, loads = table_indices(calibration)
    work = []
    for cell in cells:
        folder = build / "charac" / cell.name / corner.name
        header = bench_lines(cell, corner, netlists[cell.name])
        points = [Point(arc, state, slew, load) for arc in arcs(cell) for state, _ in arc.states
                  for slew in range(TABLE_SIZE) for load in range(TABLE_SIZE)]
        for run, first in enumerate(range(0, len(points), POINTS_PER_RUN)):
            part = points[first:first + POINTS_PER_RUN]
            decks = [point_deck_lines(index, cell, corner, point, slews, loads, calibration)
                     for index, point in enumerate(part)]
            job = Job(folder / f"table{run:02d}", deck_text(COMMAND, header, decks), len(part), POINT_MEASURES)
            work.append((cell, part, job))
        vectors = input_vectors(cell)
        decks = [leakage_lines(index, cell, corner, vector) for index, vector in enumerate(vectors)]
        work.append((cell, vectors, Job(folder / "leakage", deck_text(COMMAND, header, decks),
                                        len(vectors), ("supply",))))
    results = run_jobs([job for _, _, job in work], workers=jobs, on_point=progress)

    collected = {cell.name: {"points": {}, "leakage": []} for cell in cells}
    for (cell, part, job), figures in zip(work, results):
        if job.measures == ("supply",):
            for vector, point in zip(part, figures):
                collected[cell.name]["leakage"].append((vector, point["supply"] * corner.vdd * 1e12))
            continue
        for point, point_result in zip(part, figures):
            edges = point_figures(point_result, point, corner, slews, loads, calibration)
            collected[cell.name]["points"][point] = edges
    return slews, loads, collected


def tables_for(cell, points):
    """Liberty tables of each arc from the slowest side state at every point."""
    tables = {}
    capacitance = {}
    for arc in arcs(cell):
        arc_tables = {key: [[None] * TABLE_SIZE for _ in range(TABLE_SIZE)]
                      for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                  "rise_power", "fall_power")}
        for slew in range(TABLE_SIZE):
            for load in range(TABLE_SIZE):
                results = {state: points[Point(arc, state, slew, load)] for state, _ in arc.states}
                for edge in ("rise", "fall"):
                    chosen = results[slowest(results, edge)][edge]
                    arc_tables[f"cell_{edge}"][slew][load] = chosen.delay
                    arc_tables[f"{edge}_transition"][slew][load] = chosen.slew
                    arc_tables[f"{edge}_power"][slew][load] = chosen.energy
        tables[arc] = arc_tables

        # Input capacitance at the middle of the table, the larger over side states
        middle = TABLE_SIZE // 2
        for input_edge, number in (("rise", 1), ("fall", 2)):
            values = []
            for state, sense in arc.states:
                output_edge = point_edges(sense)[number - 1]
                values.append(points[Point(arc, state, middle, middle)][output_edge].capacitance)
            previous = capacitance.get((arc.pin, input_edge), 0.0)
            capacitance[(arc.pin, input_edge)] = max(previous, *values)
    for (pin, edge), value in capacitance.items():
        if value <= 0:
            raise StepError(f"{cell.name} pin {pin} has an input capacitance of {value:.3g} pF on its {edge}")
    return tables, capacitance


def read_area(path, name):
    path = Path(path)
    if not path.is_file():
        raise StepError(f"the LEF {path} is missing; run zitrim lef first")
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      path.read_text(), re.M | re.S)
    if not macro:
        raise StepError(f"{path} has no MACRO {name}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if len(sizes) != 1:
        raise StepError(f"{path} gives {len(sizes)} SIZE lines for {name}, not one")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise StepError(f"{path} gives the SIZE of {name} as {' BY '.join(sizes[0])}, "
                        "which is no pair of numbers") from None
    if not (math.isfinite(width * height) and width > 0 and height > 0):
        raise StepError(f"{path} gives {name} a SIZE of {width:g} by {height:g}")
    return width * height


def arguments(parser):
    parser.add_argument("--cells", nargs="+", metavar="CELL", help="characterise only these cells")
    parser.add_argument("--cell-folder", default="cells", help="folder of the cell descriptions")
    parser.add_argument("--limits", default=str(corners.LIMITS), help="locked limits that list the corners")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")


def run(args):
    build = Path(args.build)
    if args.jobs < 1:
        raise StepError("--jobs must be at least 1")
    corner_table = corners.read(args.limits)
    cells = drawn_cells(args.cell_folder, args.cells)
    reference = load_cells(args.cell_folder, [REFERENCE_CELL])[0]
    for cell in cells:
        arcs(cell)
        for output in cell.outputs:
            verilog.checked_expression(cell, output)

    # Each library's indices come from its own run's calibration, so the tables of a
    # subset are never merged with the others. A subset writes its views beside them.
    drawn = {cell.name for cell in drawn_cells(args.cell_folder)}
    if {cell.name for cell in cells} == drawn:
        lib_folder, verilog_folder = build / "lib", build / "verilog"
    else:
        subset = build / "charac" / "subset"
        shutil.rmtree(subset, ignore_errors=True)
        lib_folder, verilog_folder = subset / "lib", subset / "verilog"
        print(f"characterise: {len(cells)} of {len(drawn)} drawn cells, so {build / 'lib'} and "
              f"{build / 'verilog'} are left as they are and the views go to {subset}")

    # Nothing of an earlier run stays behind when this one fails
    targets = [lib_folder / f"zitrim_{name}.lib" for name in corner_table]
    targets += [verilog_folder / f"{cell.name}.v" for cell in cells]
    for target in targets:
        target.unlink(missing_ok=True)

    # A library of a corner that the limits no longer list would pass for a current one
    for path in sorted((build / "lib").glob("zitrim_*.lib")):
        if path.stem.removeprefix("zitrim_") not in corner_table:
            path.unlink()
            print(f"removed {path}, whose corner {args.limits} no longer lists")

    needed = {cell.name: cell for cell in [*cells, reference]}
    netlists = {name: read_netlist(build / "extracted" / f"{name}.spice", cell) for name, cell in needed.items()}
    areas = {cell.name: read_area(build / "lef" / f"{cell.name}.lef", cell.name) for cell in cells}

    begun = time.monotonic()
    libraries = {}
    for corner in corner_table.values():
        calibration = calibrate(reference, corner, netlists[reference.name],
                                build / "charac" / reference.name / corner.name)
        total = sum(len(arc.states) for cell in cells for arc in arcs(cell)) * TABLE_SIZE ** 2
        total += sum(len(input_vectors(cell)) for cell in cells)
        print(f"characterise: {corner.name}, {total} points on {args.jobs} jobs")
        slews, loads, collected = characterise_corner(
            cells, netlists, corner, calibration, build, args.jobs, Progress(total))
        results = []
        for cell in cells:
            tables, capacitance = tables_for(cell, collected[cell.name]["points"])
            results.append(CellResult(cell, areas[cell.name], tables, capacitance,
                                      collected[cell.name]["leakage"]))
        libraries[corner.name] = liberty.library_text(corner, slews, loads, results, COMMAND)

    # Every library and model is checked before any is written
    paths = {name: lib_folder / f"zitrim_{name}.lib" for name in libraries}
    parsed = {name: liberty.parse(text, str(paths[name])) for name, text in libraries.items()}
    for library in parsed.values():
        liberty.check_limits(library)
    reference_corner = next(iter(corner_table))
    models = {cell.name: verilog.model_text(cell, parsed[reference_corner], reference_corner, COMMAND)
              for cell in cells}

    # WRITE
    for name, text in libraries.items():
        liberty.write(paths[name], text)
        print(f"wrote {paths[name]}")
    for name, text in models.items():
        verilog.write(verilog_folder / f"{name}.v", text)
        print(f"wrote {verilog_folder / f'{name}.v'}")
    print(f"characterise: {len(cells)} cells at {len(corner_table)} corners in "
          f"{(time.monotonic() - begun) / 60:.1f} minutes")

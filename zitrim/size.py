import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import corners, kit, template, units
from .cells import instance, load_cells, subckt_lines, write_cdl
from .errors import StepError
from .files import read_json, record_text
from .spice import Job, deck_text, point_lines, run_jobs

COMMAND = "zitrim size"
METHOD = "nominal balance"
FANOUT = 4
LENGTH_CHOICES = (13, 20, 30, 40, 50)
MAX_ROUNDS = 16
SLOW_CORNER = "ss_0p30V_25C"

# Scores closer than this (in ln of the ratio, about 1%) count as equal and go
# to the smaller ss delay, since the 10 nm width grid cannot resolve finer.
TIE = 0.01

# Bench timing per corner. The edge window is long enough for the weakest
# candidate within the limits, and the time step stays fixed because the
# step control of ngspice lets steps grow past the edges on these tiny charges.
EDGE_SCALE = {"tt_0p30V_25C": 100e-9, "ss_0p30V_25C": 1e-6}
WINDOW = 50
STEPS_PER_SCALE = 20

EDGES = ("rise", "fall")
MEASURES = ("delay_rise", "delay_fall")


# LIMITS

@dataclass(frozen=True)
class Limits:
    n_height: int
    p_height: int
    n_width_min: int
    p_width_min: int
    length_min: int
    length_max: int
    lengths: tuple


def read_template(path):
    diffusion = template.load(path)["diffusion"]
    heights = {key: float(diffusion[key]) for key in ("n_height_max", "p_height_max")}
    for key, value in heights.items():
        if value <= 0:
            raise StepError(f"{path} [diffusion] {key} is not a positive number")
    return heights


def neighbour_width(lef_text, name):
    match = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      lef_text, re.M | re.S)
    if not match:
        raise StepError(f"the kit's LEF has no cell {name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
    if not size:
        raise StepError(f"the kit's LEF gives no SIZE for {name}")
    return float(size.group(1))


def gate_columns(cell):
    columns = 0
    for index in range(len(cell.stages)):
        devices = [device for device in cell.devices if device.stage == index]
        columns += max(sum(device.type == kind for device in devices) for kind in ("nmos", "pmos"))
    return columns


def largest_length(rules, cell_width, columns):
    """Longest gate whose diffusion strip, with Act_b to the neighbour's strip, fits the cell width."""
    fixed = (kit.rule(rules, "Act_b") + 2 * kit.rule(rules, "Cnt_c")
             + (columns + 1) * kit.rule(rules, "Cnt_a") + 2 * columns * kit.rule(rules, "Cnt_f"))
    return (cell_width - fixed) / columns


def cell_limits(cell, heights, rules, lef_text):
    width = neighbour_width(lef_text, cell.neighbour)
    length_max = units.steps_below(largest_length(rules, width, gate_columns(cell)))
    length_min = units.steps_above(max(kit.rule(rules, "nmos_minL"), kit.rule(rules, "pmos_minL")))
    lengths = tuple(length for length in LENGTH_CHOICES if length_min <= length <= length_max)
    if not lengths:
        raise StepError(f"{cell.name}: no gate length fits {width:g} um "
                        f"(largest {units.step_microns(length_max):g} um)")
    # Our PCells draw no dogbone, so a diffusion must hold a contact with its Activ enclosure.
    active = max(kit.rule(rules, "Act_a"), kit.rule(rules, "Cnt_a") + 2 * kit.rule(rules, "Cnt_c"))
    limits = Limits(
        n_height=units.steps_below(heights["n_height_max"]),
        p_height=units.steps_below(heights["p_height_max"]),
        n_width_min=units.steps_above(max(kit.rule(rules, "nmos_minW"), active)),
        p_width_min=units.steps_above(max(kit.rule(rules, "pmos_minW"), active)),
        length_min=length_min,
        length_max=length_max,
        lengths=lengths,
    )
    if limits.n_width_min > limits.n_height or limits.p_width_min > limits.p_height:
        raise StepError(f"{cell.name}: the template's heights are below the kit's least device width")
    return limits


# CANDIDATES

@dataclass(frozen=True, order=True)
class Candidate:
    n_length: int
    p_length: int
    n_width: int
    p_width: int

    def with_width(self, kind, width):
        if kind == "nmos":
            return Candidate(self.n_length, self.p_length, width, self.p_width)
        return Candidate(self.n_length, self.p_length, self.n_width, width)

    def size(self, kind):
        if kind == "nmos":
            return self.n_width, self.n_length
        return self.p_width, self.p_length

    def __str__(self):
        n_width, n_length, p_width, p_length = (units.step_microns(value) for value in
                                                (self.n_width, self.n_length, self.p_width, self.p_length))
        return f"the candidate with N {n_width:g}/{n_length:g} um and P {p_width:g}/{p_length:g} um"


def fits(candidate, limits):
    return (limits.n_width_min <= candidate.n_width <= limits.n_height
            and limits.p_width_min <= candidate.p_width <= limits.p_height
            and limits.length_min <= candidate.n_length <= limits.length_max
            and limits.length_min <= candidate.p_length <= limits.length_max)


def positive_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and 0 < value < math.inf


def check_delays(candidate, figures):
    """Stops on a delay that is missing, not a number, zero or negative, naming the candidate and corner."""
    if not isinstance(figures, dict):
        raise StepError(f"the bench returned no delays for {candidate}")
    for corner in corners.library():
        delays = figures.get(corner)
        if not isinstance(delays, dict):
            raise StepError(f"the bench returned no delays for {candidate} at {corner}")
        for edge in EDGES:
            if edge not in delays:
                raise StepError(f"the bench returned no {edge} delay for {candidate} at {corner}")
            value = delays[edge]
            if not positive_number(value):
                raise StepError(f"the bench read a {edge} delay of {value!r} ns for {candidate} at {corner}, "
                                "which is not a positive number")


def log_ratio(delays):
    return math.log(delays["rise"] / delays["fall"])


def balance(figures):
    return sum(log_ratio(delays) for delays in figures.values())


def score(figures):
    return max(abs(log_ratio(delays)) for delays in figures.values())


def slow_delay(figures):
    return max(figures[SLOW_CORNER]["rise"], figures[SLOW_CORNER]["fall"])


def choose(results, limits):
    """The allowed candidate whose log ratio lies most evenly between the corners."""
    for candidate, figures in results.items():
        check_delays(candidate, figures)
    scored = [(score(figures), slow_delay(figures), candidate)
              for candidate, figures in results.items() if fits(candidate, limits)]
    if not scored:
        raise StepError("no simulated candidate fits the limits")
    best = min(entry[0] for entry in scored)
    near = [entry for entry in scored if entry[0] <= best + TIE]
    return min(near, key=lambda entry: (entry[1], entry[0], entry[2]))[2]


def search(limits, simulate, rounds=MAX_ROUNDS):
    """Bisection of one width for every pair of lengths, all pairs advancing together.

    The device that must be the stronger one stays at its largest height. The other
    width is bisected on the 10 nm grid to where ln r_tt + ln r_ss changes sign.
    """
    results = {}

    def run(candidates):
        fresh = sorted(set(candidates) - set(results))
        if fresh:
            figures = simulate(fresh)
            for candidate in fresh:
                check_delays(candidate, figures.get(candidate))
            results.update({candidate: figures[candidate] for candidate in fresh})

    starts = {
        (n_length, p_length): Candidate(n_length, p_length, limits.n_height, limits.p_height)
        for n_length in limits.lengths for p_length in limits.lengths
    }
    run(starts.values())

    # Brackets with the strong side high
    brackets = {}
    for pair, start in starts.items():
        # A slow rise keeps the pmos at its height and shrinks the nmos
        if balance(results[start]) >= 0:
            brackets[pair] = ("nmos", limits.n_width_min - 1, limits.n_height)
        else:
            brackets[pair] = ("pmos", limits.p_width_min - 1, limits.p_height)

    for _ in range(rounds):
        probes = {}
        for pair, (kind, low, high) in brackets.items():
            if high - low > 1:
                probes[pair] = starts[pair].with_width(kind, (low + high) // 2)
        if not probes:
            return results
        run(probes.values())
        for pair, probe in probes.items():
            kind, low, high = brackets[pair]
            value = balance(results[probe])
            middle = (low + high) // 2
            strong = value >= 0 if kind == "nmos" else value <= 0
            brackets[pair] = (kind, low, middle) if strong else (kind, middle, high)
    raise StepError(f"the width bisection did not settle in {rounds} rounds")


# BENCH

def bench_cell(cell):
    """Input, output and polarity of a cell that the nominal balance can size."""
    if len(cell.stages) != 1 or len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise StepError(f"{cell.name}: the nominal balance sizes single-stage cells "
                        "with one input and one output so far")
    source, output = cell.inputs[0], cell.outputs[0]
    low = cell.evaluate({source: 0})[output]
    high = cell.evaluate({source: 1})[output]
    if low == high:
        raise StepError(f"{cell.name}: output {output} does not follow input {source}")
    return source, output, low == 1


def parameter_text(steps):
    return f"{steps * units.SIZING_STEP}n"


def candidate_parameters(cell, candidate):
    parameters = {}
    for device in cell.devices:
        width, length = candidate.size(device.type)
        parameters[f"w_{device.name}"] = parameter_text(width)
        parameters[f"l_{device.name}"] = parameter_text(length)
    return parameters


def bench_deck(cell, corner_name, candidates):
    if corner_name not in corners.library() or corner_name not in EDGE_SCALE:
        raise StepError(f"the sizing bench has no time scale for {corner_name}")
    corner = corners.library()[corner_name]
    scale = EDGE_SCALE[corner_name]
    source, output, inverting = bench_cell(cell)
    supplies = {cell.power: "vdd", cell.ground: "vss"}

    fields = {device.name: f"w={{w_{device.name}}} l={{l_{device.name}}} ng=1" for device in cell.devices}
    first = candidate_parameters(cell, candidates[0])
    netlist = corners.lines(corner)
    netlist.append(".param " + " ".join(f"{name}={value}" for name, value in first.items()))
    netlist += subckt_lines(cell, fields, prefix="X")

    # Driver, device under test and its fanout
    vdd = corner.vdd
    start, ramp, window = scale, scale, WINDOW * scale
    second = start + ramp + window
    netlist += [
        f"Vvdd vdd 0 {vdd:g}",
        "Vvss vss 0 0",
        f"Vsource source 0 pwl(0 0 {start:.6g} 0 {start + ramp:.6g} {vdd:g} "
        f"{second:.6g} {vdd:g} {second + ramp:.6g} 0)",
        instance(cell, "driver", {source: "source", output: "dut_in", **supplies}),
        instance(cell, "dut", {source: "dut_in", output: "dut_out", **supplies}),
    ]
    for index in range(1, FANOUT + 1):
        netlist.append(instance(cell, f"load{index}", {source: "dut_out", output: f"load_out{index}", **supplies}))

    # Output rising follows a falling input when the cell inverts
    half = f"{vdd / 2:g}"
    before_rise = "fall" if inverting else "rise"
    before_fall = "rise" if inverting else "fall"
    measures = [
        ("delay_rise", f"trig v(dut_in) val={half} {before_rise}=1 targ v(dut_out) val={half} rise=1"),
        ("delay_fall", f"trig v(dut_in) val={half} {before_fall}=1 targ v(dut_out) val={half} fall=1"),
    ]
    step = scale / STEPS_PER_SCALE
    stop = second + ramp + window
    points = [point_lines(index, candidate_parameters(cell, candidate), step, stop, measures)
              for index, candidate in enumerate(candidates)]
    return deck_text(COMMAND, netlist, points)


def measure(cell, candidates, folder, corner_names=None, jobs=2, label="run"):
    """Rise and fall delays in ns of each candidate at each corner."""
    candidates = list(candidates)
    corner_names = list(corner_names or corners.library())
    chunks = max(1, jobs // len(corner_names))
    size = math.ceil(len(candidates) / chunks)
    work = []
    for corner_name in corner_names:
        for chunk in range(chunks):
            part = candidates[chunk * size:(chunk + 1) * size]
            if part:
                folder_name = Path(folder) / f"{label}_{corner_name}_{chunk}"
                deck = bench_deck(cell, corner_name, part)
                work.append((corner_name, part, Job(folder_name, deck, len(part), MEASURES)))
    figures = run_jobs([job for _, _, job in work], workers=jobs)
    results = {candidate: {} for candidate in candidates}
    for (corner_name, part, _), points in zip(work, figures):
        for candidate, point in zip(part, points):
            results[candidate][corner_name] = {
                "rise": point["delay_rise"] * 1e9,
                "fall": point["delay_fall"] * 1e9,
            }
    return results


# STEP

def size_cell(cell, limits, folder, jobs):
    bench_cell(cell)
    counter = itertools.count()

    def simulate(candidates):
        return measure(cell, candidates, folder, jobs=jobs, label=f"round{next(counter):02d}")

    results = search(limits, simulate)
    return choose(results, limits), results


def rounded(value, digits):
    return round(value, digits) + 0.0


def figures_record(figures):
    return {
        "ratio": {corner: rounded(delays["rise"] / delays["fall"], 4) for corner, delays in figures.items()},
        "delay_ns": {corner: {edge: rounded(delays[edge], 3) for edge in EDGES}
                     for corner, delays in figures.items()},
    }


def device_record(cell, candidate):
    records = {}
    for device in cell.devices:
        width, length = candidate.size(device.type)
        records[device.name] = {"type": device.type, "w": units.step_microns(width),
                                "l": units.step_microns(length), "fingers": 1}
    return records


def sizing_text(cell, chosen, results, limits):
    candidates = []
    for candidate in sorted(results):
        figures = results[candidate]
        entry = {
            "n": {"w": units.step_microns(candidate.n_width), "l": units.step_microns(candidate.n_length)},
            "p": {"w": units.step_microns(candidate.p_width), "l": units.step_microns(candidate.p_length)},
            "score": rounded(score(figures), 4),
        }
        entry.update(figures_record(results[candidate]))
        candidates.append(entry)
    document = {
        "cell": cell.name,
        "method": METHOD,
        "devices": device_record(cell, chosen),
        "limits": {
            "n_height_max": units.step_microns(limits.n_height),
            "p_height_max": units.step_microns(limits.p_height),
            "n_width_min": units.step_microns(limits.n_width_min),
            "p_width_min": units.step_microns(limits.p_width_min),
            "length_max": units.step_microns(limits.length_max),
            "lengths": [units.step_microns(length) for length in limits.lengths],
        },
        "candidates": candidates,
    }
    document.update(figures_record(results[chosen]))
    return record_text(COMMAND, document)


def read_record(path, cell):
    """The sizing record of one cell, refused where a field that the later steps read is wrong."""
    record = read_json(path, f"there is no sizing result {path}; run zitrim size first")

    def fail(field, text):
        raise StepError(f"{path}: the field {field} {text}")

    if not isinstance(record, dict):
        raise StepError(f"{path} holds no JSON object")
    if record.get("generator") != COMMAND:
        fail("generator", f"is {record.get('generator')!r}, not '{COMMAND}'")
    if record.get("cell") != cell.name:
        fail("cell", f"names {record.get('cell')!r}, not {cell.name}")
    check_devices(record.get("devices"), cell, fail)
    return record


def check_devices(devices, cell, fail):
    """Refuses a device table that does not give every device of the cell its type, w, l and fingers."""
    if not isinstance(devices, dict):
        fail("devices", "is missing or not a table")
    names = [device.name for device in cell.devices]
    if sorted(devices) != sorted(names):
        fail("devices", f"lists {', '.join(sorted(devices))}, while {cell.name} has {', '.join(sorted(names))}")

    for device in cell.devices:
        entry = devices[device.name]
        field = f"devices.{device.name}"
        if not isinstance(entry, dict):
            fail(field, "is not a table")
        for key in ("type", "w", "l", "fingers"):
            if key not in entry:
                fail(f"{field}.{key}", "is missing")
        if entry["type"] != device.type:
            fail(f"{field}.type", f"is {entry['type']!r}, while {cell.name} makes {device.name} a {device.type}")
        for key in ("w", "l"):
            value = entry[key]
            if not positive_number(value):
                fail(f"{field}.{key}", f"is {value!r}, not a positive length in um")
        fingers = entry["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            fail(f"{field}.fingers", f"is {fingers!r}, not a positive whole number")


def summary(cell, chosen, figures):
    lines = [f"{cell.name}", f"  {'device':<8}{'type':<6}{'w (um)':>8}{'l (um)':>8}"]
    for name, record in device_record(cell, chosen).items():
        lines.append(f"  {name:<8}{record['type']:<6}{record['w']:>8.2f}{record['l']:>8.2f}")
    lines.append(f"  {'corner':<14}{'rise (ns)':>11}{'fall (ns)':>11}{'ratio':>8}")
    for corner, delays in figures.items():
        ratio = delays["rise"] / delays["fall"]
        lines.append(f"  {corner:<14}{delays['rise']:>11.2f}{delays['fall']:>11.2f}{ratio:>8.3f}")
    return "\n".join(lines)


def arguments(parser):
    parser.add_argument("--cells", nargs="+", metavar="CELL", help="size only these cells")
    parser.add_argument("--cell-folder", default="cells", help="folder of the cell descriptions")
    parser.add_argument("--template", help="template to read instead of <build>/template.toml")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")


def run(args):
    build = Path(args.build)
    heights = read_template(args.template or build / "template.toml")
    if args.jobs < 1:
        raise StepError("--jobs must be at least 1")
    rules = kit.read_rules()
    lef_text = kit.stdcell_lef().read_text()
    cells = load_cells(args.cell_folder, args.cells)
    for cell in cells:
        bench_cell(cell)
    for cell in cells:
        limits = cell_limits(cell, heights, rules, lef_text)
        chosen, results = size_cell(cell, limits, build / "sizing" / "runs" / cell.name, args.jobs)
        sizing = build / "sizing" / f"{cell.name}.json"
        sizing.parent.mkdir(parents=True, exist_ok=True)
        sizing.write_text(sizing_text(cell, chosen, results, limits))
        sizes = {name: (record["w"], record["l"], record["fingers"])
                 for name, record in device_record(cell, chosen).items()}
        write_cdl(cell, sizes, build / "cdl" / f"{cell.name}.cdl", COMMAND)
        print(summary(cell, chosen, results[chosen]))
        print(f"  {len(results)} candidates simulated at {len(corners.library())} corners")

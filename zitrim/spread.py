import hashlib
import math
import random
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import bench, corners, kit, units
from .errors import StepError
from .spice import ngspice_binary, run_deck

COMMAND = "zitrim spread"
CORNER = "tt_0p30V_25C"
SAMPLES = 400
CONFIRMING_SAMPLES = 100
REFERENCE_CELL = "zt_inv_1"

# Sample i of every netlist is drawn after setseed FIRST_SEED + i, so that ours and the kit's share
# their draws. ngspice prints a million as 1E+06, so the seeds stay below it.
FIRST_SEED = 270001
SAMPLE_MARK = "zitrim_sample"

RESAMPLES = 1000
RESAMPLE_SEED = 1357
DECIDING_ERRORS = 2.0
TIMEOUT = 14400.0


# NETLISTS

def netlist_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()


def file_hash(path):
    path = Path(path)
    if not path.is_file():
        raise StepError(f"the netlist {path} is missing")
    return netlist_hash(path.read_text())


def subcircuit_text(text, name, where):
    """The .SUBCKT block of one cell in a netlist of many."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", text, re.I | re.M | re.S)
    if found is None:
        raise StepError(f"{where} has no subcircuit {name}")
    return found.group(0)


def spice_lines(text, where):
    """ngspice lines of one subcircuit from a CDL or extracted netlist.

    The kit's devices are subcircuits, so a CDL device line takes the X prefix in front of its name.
    A continuation line is joined to the line it continues.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StepError(f"{where} begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
            continue
        if line[0] in "Mm":
            line = "X" + line
        lines.append(line)
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1 or not lines[-1].lower().startswith(".ends"):
        raise StepError(f"{where} does not hold exactly one subcircuit")
    return lines


def subcircuit_ports(lines, where):
    head = []
    for line in lines:
        if head and not line.startswith("+"):
            break
        if line.lower().startswith(".subckt") or head:
            head += line.lstrip("+").split()
    if len(head) < 3:
        raise StepError(f"{where} has no ports on its .SUBCKT line")
    return head[1], tuple(word for word in head[2:] if "=" not in word)


def renamed(lines, name):
    """The subcircuit under another name, so that a bench can hold two copies of one cell."""
    fields = lines[0].split()
    return [" ".join([fields[0], name] + fields[2:])] + list(lines[1:])


def held(lines):
    """The subcircuit with every device's mismatch switched off."""
    return [line + " mm_ok=0" if line[0] in "Xx" and re.search(r"\bsg13_lv_[np]mos\b", line) else line
            for line in lines]


@dataclass(frozen=True)
class Netlist:
    """A cell's netlist as a bench reads it, with the file and hash that it came from."""
    cell: object
    lines: tuple
    source: str
    digest: str


def netlist_of(cell, text, source, name=None):
    """The netlist of a cell, or of its kit neighbour under name, checked for the cell's ports."""
    lines = spice_lines(text, source)
    found, ports = subcircuit_ports(lines, source)
    wanted = name or cell.name
    if found != wanted:
        raise StepError(f"{source} holds {found}, not {wanted}")
    if sorted(ports) != sorted(cell.ports):
        raise StepError(f"{source}: {wanted} has the ports {' '.join(ports)}, not those of {cell.name} "
                        f"({' '.join(cell.ports)})")
    return Netlist(replace(cell, name=wanted, ports=ports), tuple(lines), str(source), netlist_hash(text))


def kit_netlist(cell, path=None):
    """The kit neighbour's subcircuit from the kit's CDL, hashed on its own block."""
    path = Path(path or kit.stdcell_cdl())
    if not path.is_file():
        raise StepError(f"the kit's CDL {path} is missing")
    text = subcircuit_text(path.read_text(errors="replace"), cell.neighbour, path)
    return netlist_of(cell, text, f"{path.name}:{cell.neighbour}", cell.neighbour)


def file_netlist(cell, path):
    path = Path(path)
    if not path.is_file():
        raise StepError(f"the netlist {path} is missing")
    return netlist_of(cell, path.read_text(), str(path))


# BENCH

@dataclass(frozen=True)
class Study:
    """One netlist on the ratio bench under mismatch, its samples in one ngspice process."""
    netlist: Netlist
    arcs: tuple
    samples: int
    alone: bool
    deck: str
    measures: tuple
    first_seed: int = FIRST_SEED
    phase: float = bench.TYPICAL_PHASE


def bench_reference(reference):
    """The reference cell under its own name for drivers and loads, apart from a cell under test of the
    same name."""
    return replace(reference.cell, name=f"{reference.cell.name}_bench")


def monte_carlo(netlist, arcs, reference, samples, alone=True, first_seed=FIRST_SEED, phase=bench.TYPICAL_PHASE):
    """The deck of samples of a netlist on the ratio bench at the typical corner.

    Alone, only the cell under test draws its mismatch, and its drivers and loads stay nominal.
    """
    if samples < 2:
        raise StepError("a spread needs at least two samples")
    if first_seed < 1 or first_seed + samples - 1 >= 1_000_000:
        raise StepError(f"seeds from {first_seed} for {samples} samples run past what ngspice prints whole")
    corner = corners.library()[CORNER]
    arcs = tuple(arcs)
    bench.check_arcs(netlist.cell, arcs)
    driver = bench_reference(reference)
    driver_lines = renamed(reference.lines, driver.name)
    if alone:
        driver_lines = held(driver_lines)
    circuit = bench.ratio_circuit(netlist.cell, arcs, corner.vdd, list(netlist.lines), driver, driver_lines, phase)
    names = tuple(name for name, _ in circuit.measures)
    figures = " ".join(f"{name} $&{name}" for name in names)
    lines = [f"* Generated by {COMMAND}: {netlist.cell.name}, {samples} mismatch samples",
             f".lib {corners.MODEL_LIBRARY} {corner.section}_mismatch",
             f".temp {corner.temperature:g}", f".options temp={corner.temperature:g}", *circuit.lines,
             ".control", "set num_threads=1", f"set seed = {first_seed}", f"repeat {samples}",
             "setseed $seed", "mc_source", f"tran {circuit.step:.6g} {circuit.stop:.6g} 0 {circuit.step:.6g}"]
    lines += [f"meas tran {name} {text}" for name, text in circuit.measures]
    lines += [f'echo "{SAMPLE_MARK} $seed {figures}"', "let next = $seed + 1", 'set seed = "$&next"',
              "destroy all", "end", ".endc", ".end"]
    return Study(netlist, arcs, samples, alone, "\n".join(lines) + "\n", names, first_seed, phase)


# A sample's edge settles within about six of its delays, and one 3.5 sigma slow takes up to six times
# the nominal delay, so each half period lasts forty nominal delays. The step bound is a fixed share of
# the half period, so it scales alike.
PHASE_PER_DELAY = 40


def phase_for(delays):
    """Half period of a Monte Carlo bench from the nominal delays of its arcs."""
    slowest = max(value for edges in delays.values() for value in edges.values())
    return max(bench.TYPICAL_PHASE, PHASE_PER_DELAY * slowest)


def nominal_delays(netlists, reference, folder, jobs):
    """Delays of every arc and state of each netlist at tt on the study's bench, without mismatch."""
    corner = corners.library()[CORNER]
    driver = bench_reference(reference)
    benches = []
    for netlist in netlists:
        arcs = tuple(bench.bench_arcs(netlist.cell))
        deck, measures = bench.ratio_deck(netlist.cell, arcs, corner, list(netlist.lines), driver,
                                          renamed(reference.lines, driver.name), bench.TYPICAL_PHASE)
        benches.append(bench.Bench(netlist.cell, CORNER, deck, measures, arcs))
    return bench.measured_delays(folder, benches, workers=jobs)


def planned(netlists, reference, samples, folder, jobs, columns=(True,), slowest=False):
    """Studies of each netlist in each column, every arc and state or, slowest, each arc in its slowest
    state, with the half period from one nominal run of the netlist."""
    delays = nominal_delays(netlists, reference, folder, jobs)
    studies = []
    for alone in columns:
        for netlist, nominal in zip(netlists, delays):
            arcs = bench.bench_arcs(netlist.cell)
            if slowest:
                arcs = slowest_states(arcs, nominal)
            studies.append(monte_carlo(netlist, arcs, reference, samples, alone, phase=phase_for(nominal)))
    return studies


def read_samples(text, study, where):
    """Delays of every arc in every sample, in seed order."""
    first_seed = study.first_seed
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != SAMPLE_MARK:
            continue
        if len(fields) < 2 or not fields[1].isdigit():
            raise StepError(f"unparsed sample line in {where}: '{line.strip()}'")
        index = int(fields[1]) - first_seed
        if not 0 <= index < study.samples:
            raise StepError(f"the sample of seed {fields[1]} in {where} lies outside the run's seeds")
        if index in rows:
            raise StepError(f"the sample of seed {fields[1]} is reported twice in {where}")
        pairs = fields[2:]
        if len(pairs) % 2 or tuple(pairs[0::2]) != study.measures:
            raise StepError(f"unparsed sample line in {where}: '{line.strip()}'")
        figures = {}
        for name, value in zip(pairs[0::2], pairs[1::2]):
            try:
                figures[name] = float(value)
            except ValueError:
                raise StepError(f"sample {index} in {where}: {name} '{value}' is not a number") from None
        try:
            rows[index] = bench.delays_from(figures, study.arcs, corners.library()[CORNER].vdd)
        except StepError as error:
            raise StepError(f"sample {index} in {where}: {error}") from None
    if len(rows) != study.samples:
        raise StepError(f"{where} holds {len(rows)} of the {study.samples} samples asked for")
    return [rows[index] for index in range(study.samples)]


def edge_delays(rows):
    """The delays of each arc and edge over the samples."""
    return {(arc, edge): [row[arc][edge] for row in rows] for arc in rows[0] for edge in ("rise", "fall")}


def run_studies(folder, studies, workers):
    """Runs each study in its own folder and returns the delays of every arc and edge of each."""
    if workers < 1:
        raise StepError("the job count must be at least 1")
    ngspice_binary()
    studies = list(studies)

    def one(indexed):
        index, study = indexed
        where = Path(folder) / f"{index:02d}_{study.netlist.cell.name}_{'alone' if study.alone else 'path'}"
        deck, log = where / "deck.sp", where / "ngspice.log"

        # A folder that holds the same deck and its whole log is read again rather than run, since the
        # seeds make every run repeat exactly
        if deck.is_file() and log.is_file() and deck.read_text() == study.deck:
            try:
                found = edge_delays(read_samples(log.read_text(), study, where))
                print(f"zitrim spread: read the finished run of {where}")
                return found
            except StepError:
                pass
        text = run_deck(where, study.deck, TIMEOUT)
        return edge_delays(read_samples(text, study, where))

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(studies)))) as pool:
        return list(pool.map(one, enumerate(studies)))


# STATISTICS

@dataclass(frozen=True)
class Spread:
    """Spread of one edge's delay with the standard errors of a bootstrap."""
    samples: int
    mean: float
    sigma_over_mean: float
    sigma_over_mean_error: float
    sigma_log: float
    sigma_log_error: float


def deviation(values):
    centre = sum(values) / len(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def spread_of(delays, resamples=RESAMPLES, seed=RESAMPLE_SEED):
    delays = list(delays)
    if len(delays) < 2:
        raise StepError("a spread needs at least two samples")
    if not all(math.isfinite(value) and value > 0 for value in delays):
        raise StepError("every delay of a spread must be a positive number")
    logs = [math.log(value) for value in delays]
    mean = sum(delays) / len(delays)
    generator = random.Random(seed)
    relative, logarithmic = [], []
    indices = range(len(delays))
    for _ in range(resamples):
        chosen = generator.choices(indices, k=len(delays))
        picked = [delays[index] for index in chosen]
        relative.append(deviation(picked) / (sum(picked) / len(picked)))
        logarithmic.append(deviation([logs[index] for index in chosen]))
    return Spread(len(delays), mean, deviation(delays) / mean, deviation(relative),
                  deviation(logs), deviation(logarithmic))


# DECISION

PASS, FAIL, UNDECIDED = "below", "above", "undecided"


def decide(ours, theirs, errors=DECIDING_ERRORS):
    """Below the kit's sigma of ln(delay) by more than two standard errors of the difference passes,
    above by more than two fails, and anything between is undecided."""
    difference = ours.sigma_log - theirs.sigma_log
    error = math.hypot(ours.sigma_log_error, theirs.sigma_log_error)
    if not error > 0:
        raise StepError("a spread without a standard error cannot be decided")
    if difference < -errors * error:
        return PASS
    if difference > errors * error:
        return FAIL
    return UNDECIDED


def slowest_states(arcs, delays):
    """For each input and output, the side state whose slower edge takes longest at nominal.

    The first listed state is kept among equals.
    """
    kept = {}
    for arc in arcs:
        if arc.name not in delays:
            raise StepError(f"no nominal delay was measured for {arc.label()}")
        slow = max(delays[arc.name]["rise"], delays[arc.name]["fall"])
        key = (arc.pin, arc.output)
        if key not in kept or slow > kept[key][1]:
            kept[key] = (arc, slow)
    return tuple(arc for arc, _ in kept.values())


# RUNS

def study_record(study, delays):
    return {"cell": study.netlist.cell.name, "netlist": study.netlist.source, "hash": study.netlist.digest,
            "alone": study.alone, "samples": study.samples, "first_seed": study.first_seed, "phase": study.phase,
            "arcs": [arc.name for arc in study.arcs],
            "delays": {arc: {edge: delays[(arc, edge)] for edge in ("rise", "fall")}
                       for arc in dict.fromkeys(arc for arc, _ in delays)}}


def measured(folder, studies, workers):
    """Records of every study, run in order of falling cost so that the longest starts first."""
    order = sorted(range(len(studies)), key=lambda index: -len(studies[index].arcs) * studies[index].samples)
    found = run_studies(folder, [studies[index] for index in order], workers)
    records = [None] * len(studies)
    for index, delays in zip(order, found):
        records[index] = study_record(studies[index], delays)
    return records


# STAGES

def driver(cells):
    """The kit's inverter drives and loads every cell of the study, so that resizing ours moves no
    figure of the kit's."""
    reference = cells.get(REFERENCE_CELL)
    if reference is None:
        raise StepError(f"the study needs the description of {REFERENCE_CELL} for its kit inverter")
    return kit_netlist(reference)


def kit_netlists(cells):
    return [kit_netlist(cell) for cell in cells.values()]


CALIBRATION_CELLS = ("zt_inv_1", "zt_nand2_1", "zt_nor2_1", "zt_clkbuf_2", "zt_xor2_1")
CALIBRATION_LENGTHS = ((13, 13), (20, 20), (50, 30))
CALIBRATION_SAMPLES = 200


def sized_netlist(cell, widths, lengths, label):
    """A netlist of the cell at widths and lengths in steps, hashed on its text."""
    lines = bench.netlist(cell, widths, lengths)
    return Netlist(cell, tuple(lines), label, netlist_hash("\n".join(lines) + "\n"))


def calibration_netlists(cells, found):
    """Algorithm 1's sizes at a few gate lengths of each calibrating cell, untrimmed."""
    netlists = []
    for name in CALIBRATION_CELLS:
        cell = cells[name]
        _, candidates = found.size(cell)
        for n_length, p_length in CALIBRATION_LENGTHS:
            candidate = next(entry for entry in candidates
                             if (entry.lengths["nmos"], entry.lengths["pmos"]) == (n_length, p_length))
            netlists.append(sized_netlist(cell, candidate.widths, candidate.lengths,
                                          f"{name} at {candidate.label()}"))
    return netlists


# RECORD

RECORD = Path("studies/spread.toml")
MARGIN = 0.9
EDGES = ("rise", "fall")
TERMS = ("lone", "stack", "ramped", "opposing", "behind")


@dataclass(frozen=True)
class Figure:
    """The spread of one edge of one arc in one netlist, as the record keeps it."""
    cell: str
    netlist: str
    hash: str
    column: str
    arc: str
    edge: str
    spread: Spread


@dataclass(frozen=True)
class Choice:
    cell: str
    lengths: dict
    hash: str


@dataclass(frozen=True)
class Record:
    """What the sizing reads of the study: the fit of the prediction, the kit's figures, each cell's
    chosen candidate and the figures of every netlist measured."""
    coefficients: dict
    fit_points: int
    fit_rms_error: float
    fit_worst_error: float
    kit: tuple
    choices: tuple
    figures: tuple

    def kit_limits(self, cell, arcs):
        """The kit neighbour's sigma of ln(delay) of every arc and edge of the cell, alone on its CDL."""
        found = {}
        for entry in self.kit:
            if entry.cell == cell.name and entry.column == "alone":
                if (entry.arc, entry.edge) in found:
                    raise StepError(f"the spread record holds two kit figures of {cell.name} {entry.arc} {entry.edge}")
                found[(entry.arc, entry.edge)] = entry.spread.sigma_log
        wanted = [(arc.name, edge) for arc in arcs for edge in EDGES]
        missing = [f"{arc} {edge}" for arc, edge in wanted if (arc, edge) not in found]
        if missing:
            raise StepError(f"the spread record has no kit figure of {cell.name} for {', '.join(missing)}")
        return {key: found[key] for key in wanted}

    def choice(self, name):
        found = [entry for entry in self.choices if entry.cell == name]
        if len(found) != 1:
            raise StepError(f"the spread record holds {len(found)} choices for {name}, not one; "
                            f"make spread records them")
        return found[0]


def number_text(value):
    return repr(float(value))


def figure_lines(table, entry):
    spread = entry.spread
    return [f"[[{table}]]", f'cell = "{entry.cell}"', f'netlist = "{entry.netlist}"', f'hash = "{entry.hash}"',
            f'column = "{entry.column}"', f'arc = "{entry.arc}"', f'edge = "{entry.edge}"',
            f"samples = {spread.samples}", f"mean = {number_text(spread.mean)}",
            f"sigma_over_mean = {number_text(spread.sigma_over_mean)}",
            f"sigma_over_mean_error = {number_text(spread.sigma_over_mean_error)}",
            f"sigma_log = {number_text(spread.sigma_log)}",
            f"sigma_log_error = {number_text(spread.sigma_log_error)}", ""]


def record_text(record, command=COMMAND):
    lines = [f"# Generated by {command}", "", "[fit]"]
    lines += [f"{name} = {number_text(value)}" for name, value in record.coefficients.items()]
    lines += [f"points = {record.fit_points}", f"rms_error = {number_text(record.fit_rms_error)}",
              f"worst_error = {number_text(record.fit_worst_error)}", ""]
    for entry in record.choices:
        lines += ["[[choice]]", f'cell = "{entry.cell}"', f"l_n = {units.step_microns(entry.lengths['nmos']):g}",
                  f"l_p = {units.step_microns(entry.lengths['pmos']):g}", f'hash = "{entry.hash}"', ""]
    for entry in record.kit:
        lines += figure_lines("kit", entry)
    for entry in record.figures:
        lines += figure_lines("figure", entry)
    return "\n".join(lines)


def field(table, name, kind, where):
    value = table.get(name)
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StepError(f"{where} has no numeric {name}")
        return float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise StepError(f"{where} has no {name}")
    return value


def read_figure(table, where):
    if not isinstance(table, dict):
        raise StepError(f"{where} is not a table")
    spread = Spread(field(table, "samples", int, where), field(table, "mean", float, where),
                    field(table, "sigma_over_mean", float, where), field(table, "sigma_over_mean_error", float, where),
                    field(table, "sigma_log", float, where), field(table, "sigma_log_error", float, where))
    if spread.samples < 2 or not all(value > 0 for value in (spread.mean, spread.sigma_over_mean,
                                                              spread.sigma_over_mean_error, spread.sigma_log,
                                                              spread.sigma_log_error)):
        raise StepError(f"{where} holds a spread that is not positive")
    edge = field(table, "edge", str, where)
    if edge not in EDGES:
        raise StepError(f"{where} has the edge {edge!r}")
    column = field(table, "column", str, where)
    if column not in ("alone", "path"):
        raise StepError(f"{where} has the column {column!r}")
    return Figure(field(table, "cell", str, where), field(table, "netlist", str, where),
                  field(table, "hash", str, where), column, field(table, "arc", str, where), edge, spread)


def length_steps(value, where):
    steps = units.steps_below(value)
    if steps != units.steps_above(value) or steps <= 0:
        raise StepError(f"{where} is {value:g} um, which is no positive length on the 10 nm grid")
    return steps


def read_record(path=RECORD, terms=TERMS):
    from .files import read_toml
    path = Path(path)
    data = read_toml(path, "the spread record", "; make spread writes it")
    fit = data.get("fit")
    if not isinstance(fit, dict):
        raise StepError(f"{path} has no [fit]")
    coefficients = {name: field(fit, name, float, f"{path} [fit]") for name in terms}
    if any(value < 0 for value in coefficients.values()) or not any(coefficients.values()):
        raise StepError(f"{path} [fit] has a negative coefficient or none that is positive")
    for name in ("choice", "kit", "figure"):
        if not isinstance(data.get(name, []), list):
            raise StepError(f"{path} holds [{name}] where a list of [[{name}]] tables belongs")
    choices = []
    for index, table in enumerate(data.get("choice", [])):
        where = f"{path} choice {index + 1}"
        if not isinstance(table, dict):
            raise StepError(f"{where} is not a table")
        lengths = {kind: length_steps(field(table, name, float, where), f"{where} {name}")
                   for kind, name in (("nmos", "l_n"), ("pmos", "l_p"))}
        choices.append(Choice(field(table, "cell", str, where), lengths, field(table, "hash", str, where)))
    kit_figures = tuple(read_figure(table, f"{path} kit {index + 1}") for index, table in enumerate(data.get("kit", [])))
    figures = tuple(read_figure(table, f"{path} figure {index + 1}")
                    for index, table in enumerate(data.get("figure", [])))
    return Record(coefficients, field(fit, "points", int, f"{path} [fit]"), field(fit, "rms_error", float, f"{path} [fit]"),
                  field(fit, "worst_error", float, f"{path} [fit]"), kit_figures, tuple(choices), figures)


def check_hashes(figures, hashes):
    """Fails where a netlist that a figure was measured on has changed since.

    hashes maps the name of each netlist to be checked to the hash of its text now.
    """
    for entry in figures:
        if entry.netlist not in hashes:
            continue
        found = hashes[entry.netlist]
        if found != entry.hash:
            raise StepError(f"{entry.netlist} has changed since its spread was measured "
                            f"(hash {found[:12]}, measured on {entry.hash[:12]}); make spread measures it again")

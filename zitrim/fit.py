import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import corners, fitreport, models, statistics
from .errors import StepError
from .sampling import correlation, deviation, hermite_terms, mean, moments
from .spice import ngspice_binary, run_deck

COMMAND = "zitrim fit"
SAMPLE_MARK = "zitrim_sample"
NOMINAL_MARK = "zitrim_nominal"

# Figures go to a file of their own, since ngspice writes its notes to stderr at once while stdout is
# buffered, and a note on gmin stepping can land inside a figure's line.
FIGURES = "figures.txt"

# SWEEPS AND SPLITS

SWEEP_WIDTHS = (0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.8, 1.2, 2.0)
SWEEP_LENGTHS = (0.13, 0.15, 0.2, 0.3, 0.5, 0.7, 1.0)
NARROWEST = 0.15

# The acceptance splits and the parallel fit splits run at the kit's shortest gate, as the paper's do.
# The stack fit splits run at longer gates too, since the cells use longer N gates.
SPLIT_LENGTH = 0.13
STACK_LENGTHS = (0.13, 0.2, 0.5)
FIT_TOTALS = (0.8, 1.6)
FIT_SERIES = (2, 3, 4, 5)
FIT_PARALLEL = (1, 2, 3, 4, 5, 6)
SERIES_TOTAL = 1.0
SERIES_COUNTS = (2, 3, 4, 5)
PARALLEL_TOTAL = 1.2
PARALLEL_COUNTS = (1, 2, 3, 4, 5, 6)

# Sample counts and seeds. Sample i of every circuit is drawn after setseed(base * SEED_STRIDE + i), so
# device k of every circuit sees the same draws and normalised figures share their sampling error.
SWEEP_SAMPLES = 600
FIT_SAMPLES = 800
ACCEPTANCE_SAMPLES = 3600
SEED_BASE = 1
SEED_STRIDE = 10000

TOLERANCE = 0.05
PASS_SHARE = (4, 5)

# Only the final failure of an operating point counts. Notes of failed gmin stepping come before the
# steps that still converge.
NOT_CONVERGED = re.compile(r"iteration limit reached|simulation\(s\) aborted", re.I)
SEED_BASES = range(1, 100)

# Instance parameters that mc_source draws for every device, in the order of the mismatch file's sigmas
DRAWN = ("delvto", "factuo", "w", "l")

# A standardised draw whose sample deviation over a run leaves this band means that the mismatch file's
# sigma was read or scaled wrongly. At 100 samples the band is more than three standard errors wide.
DRAW_BAND = (0.75, 1.33)
BAND_SAMPLES = 100


# CIRCUITS

@dataclass(frozen=True)
class Circuit:
    device: str
    kind: str
    widths: tuple
    length: float

    @property
    def name(self):
        if self.kind == "single":
            return f"single_w{self.widths[0]:g}_l{self.length:g}"
        return f"{self.kind}_{len(self.widths)}x{self.widths[0]:.4g}_l{self.length:g}"

    @property
    def sign(self):
        return -1.0 if self.device == "nmos" else 1.0

    def instance(self, index, tag=""):
        """ngspice's name of the kit's device inside instance index."""
        return f"n.xm{tag}_{index}.nsg13_lv_{self.device}"

    def lines(self, vdd, tag="", drain=None):
        """Netlist with the output source VO<tag>, whose current is the figure."""
        drain = vdd if drain is None else drain
        out, gate, rail = f"out{tag}", f"gate{tag}", f"rail{tag}"
        if self.device == "nmos":
            lines = [f"VO{tag} {out} 0 {drain:g}", f"VG{tag} {gate} 0 {vdd:g}", f"VR{tag} {rail} 0 0"]
        else:
            lines = [f"VO{tag} {out} 0 {vdd - drain:g}", f"VG{tag} {gate} 0 0", f"VR{tag} {rail} 0 {vdd:g}"]
        count = len(self.widths)
        if self.kind == "parallel":
            nodes = [(out, rail)] * count
        else:
            chain = [out] + [f"mid{tag}_{index}" for index in range(1, count)] + [rail]
            nodes = list(zip(chain, chain[1:]))
        for index, (width, (drain_node, source_node)) in enumerate(zip(self.widths, nodes)):
            lines.append(f"XM{tag}_{index} {drain_node} {gate} {source_node} {rail} sg13_lv_{self.device} "
                         f"w={width:.6g}u l={self.length:.6g}u")
        return lines


def split(device, kind, count, total, length=SPLIT_LENGTH):
    width = total / count
    if width < NARROWEST - 1e-9:
        raise StepError(f"a {kind} split of {count} devices at {total:g} um needs W = {width:.4g} um, "
                        f"below the kit's {NARROWEST:g} um")
    return Circuit(device, "single" if count == 1 else kind, (width,) * count, length)


def sweep_circuits(device):
    return [Circuit(device, "single", (width,), length) for length in SWEEP_LENGTHS for width in SWEEP_WIDTHS]


def fit_circuits(device):
    circuits = []
    for total in FIT_TOTALS:
        circuits += [split(device, "series", count, total, length) for length in STACK_LENGTHS
                     for count in FIT_SERIES]
        circuits += [split(device, "parallel", count, total) for count in FIT_PARALLEL
                     if total / count >= NARROWEST - 1e-9]
    return circuits


def acceptance_circuits(device):
    return ([split(device, "series", count, SERIES_TOTAL) for count in SERIES_COUNTS]
            + [split(device, "parallel", count, PARALLEL_TOTAL) for count in PARALLEL_COUNTS])


# DECKS

def first_seed(base):
    """The first seed of a base.

    ngspice counts the seeds up itself and prints a million as 1E+06, so bases stop at 99.
    """
    if base not in SEED_BASES:
        raise StepError(f"the seed base {base} lies outside {SEED_BASES.start} to {SEED_BASES.stop - 1}")
    return base * SEED_STRIDE


def mismatch_deck(circuit, corner, samples, base):
    draws = " ".join(f"$&@{circuit.instance(index)}[{name}]" for index in range(len(circuit.widths))
                     for name in DRAWN)
    lines = [f"* Generated by {COMMAND}: {circuit.device} {circuit.name}, {samples} mismatch samples",
             f".lib {corners.MODEL_LIBRARY} {corner.section}_mismatch",
             f".temp {corner.temperature:g}", f".options temp={corner.temperature:g}"]
    lines += circuit.lines(corner.vdd)
    lines += [".control", "set num_threads=1", f"set seed = {first_seed(base)}", f"repeat {samples}",
              "setseed $seed", "mc_source", "op",
              f'echo "{SAMPLE_MARK} $seed $&i(VO) {draws}" >> {FIGURES}',
              "let next = $seed + 1", 'set seed = "$&next"', "destroy all", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nominal_deck(entries, corner):
    """One operating point of many circuits, each entry a (circuit, drain voltage) pair."""
    lines = [f"* Generated by {COMMAND}: nominal currents", *corners.lines(corner)]
    for index, (circuit, drain) in enumerate(entries):
        lines += circuit.lines(corner.vdd, f"n{index}", drain)
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'echo "{NOMINAL_MARK} {index} $&i(VOn{index})" >> {FIGURES}' for index in range(len(entries))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# OUTPUT

@dataclass(frozen=True)
class Samples:
    """ln(I) of each sample in seed order, and the instance parameters drawn for it, four a device."""
    logs: tuple
    draws: tuple


def check_run(text, folder):
    for line in text.splitlines():
        if NOT_CONVERGED.search(line):
            raise StepError(f"a sample did not converge in {folder}: {line.strip()}")


def read_current(value, sign, where):
    try:
        current = float(value)
    except ValueError:
        raise StepError(f"{where}: '{value}' is not a current") from None
    if not math.isfinite(current) or current * sign <= 0:
        raise StepError(f"{where}: the current {value} A is zero or flows the wrong way")
    return abs(current)


def read_draw(value, name, where):
    try:
        drawn = float(value)
    except ValueError:
        raise StepError(f"{where}: the drawn {name} '{value}' is not a number") from None
    if not math.isfinite(drawn) or (name != "delvto" and drawn <= 0):
        raise StepError(f"{where}: the drawn {name} {value} is out of range")
    return drawn


def read_samples(log, text, circuit, samples, base, where):
    check_run(log, where)
    first = first_seed(base)
    fields_per_line = 3 + len(DRAWN) * len(circuit.widths)
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] != SAMPLE_MARK or len(fields) != fields_per_line or not fields[1].isdigit():
            raise StepError(f"{where}: garbled sample line '{line.strip()}'")
        seed = int(fields[1])
        if not first <= seed < first + samples or seed in found:
            raise StepError(f"{where}: unexpected sample line '{line.strip()}'")
        current = read_current(fields[2], circuit.sign, f"{where} seed {seed}")
        names = DRAWN * len(circuit.widths)
        draws = tuple(read_draw(value, name, f"{where} seed {seed}") for value, name in zip(fields[3:], names))
        found[seed] = (math.log(current), draws)
    if len(found) != samples:
        missing = samples - len(found)
        raise StepError(f"{where}: {missing} of {samples} samples are missing from the ngspice output")
    ordered = [found[first + index] for index in range(samples)]
    return Samples(tuple(log for log, _ in ordered), tuple(draws for _, draws in ordered))


def read_nominal(log, text, entries, where):
    check_run(log, where)
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if (fields[0] != NOMINAL_MARK or len(fields) != 3 or not fields[1].isdigit()
                or int(fields[1]) >= len(entries)):
            raise StepError(f"{where}: garbled line '{line.strip()}'")
        index = int(fields[1])
        if index in found:
            raise StepError(f"{where}: circuit {index} is reported twice")
        found[index] = read_current(fields[2], entries[index][0].sign, f"{where} circuit {index}")
    if len(found) != len(entries):
        raise StepError(f"{where}: {len(entries) - len(found)} of {len(entries)} nominal currents are missing")
    return [found[index] for index in range(len(entries))]


# SEED-FREE FIGURES

def draw_scales(circuit, found):
    """Nominal value and sigma of each drawn parameter of the circuit, from the kit's mismatch file.

    Widths and lengths are in metres as ngspice prints them, and an area-scaled sigma is divided by
    sqrt(W L) in square microns, as the kit's subcircuit does.
    """
    values = found.mismatch.get(circuit.device, {})
    scaled = found.area_scaled.get(circuit.device, {})
    scales = []
    for width in circuit.widths:
        nominal = {"delvto": 0.0, "factuo": 1.0, "dw": width * 1e-6, "dl": circuit.length * 1e-6}
        for name in statistics.MISMATCH:
            if name not in values or name not in scaled:
                raise StepError(f"the kit's mismatch files give no sigma or no area scaling of "
                                f"sg13g2_lv_{circuit.device}_{name}_mm")
            sigma = values[name] / math.sqrt(width * circuit.length) if scaled[name] else values[name]
            if not sigma > 0:
                raise StepError(f"the mismatch sigma of sg13g2_lv_{circuit.device}_{name}_mm is not positive")
            scales.append((nominal[name], sigma))
    return scales


def standard_draws(circuit, samples, found):
    scales = draw_scales(circuit, found)
    rows = [tuple((value - nominal) / sigma for value, (nominal, sigma) in zip(draws, scales))
            for draws in samples.draws]
    if any(len(row) != len(scales) for row in rows):
        raise StepError(f"{circuit.name}: a sample lacks the draws of a device")
    return rows


def seed_free(circuit, samples, found):
    """Moments of ln(I) of a circuit, corrected for the sample moments of its own draws.

    ln(I) is regressed on every draw and on the second-order terms of the threshold draws, since the
    current of a stack or a group is curved in them.
    """
    rows = standard_draws(circuit, samples, found)
    if len(rows) >= BAND_SAMPLES:
        names = [f"{name} of device {index}" for index in range(len(circuit.widths)) for name in DRAWN]
        for name, column in zip(names, zip(*rows)):
            spread = deviation(column)
            if not DRAW_BAND[0] <= spread <= DRAW_BAND[1]:
                raise StepError(f"{circuit.name}: the standardised {name} has a sample deviation of "
                                f"{spread:.3f}, so its sigma does not follow the kit's mismatch file")
    thresholds = range(0, len(DRAWN) * len(circuit.widths), len(DRAWN))
    return moments(list(samples.logs), [hermite_terms(row, thresholds) for row in rows], len(rows[0]))


def threshold_deviation(circuit, samples, found):
    """Sample deviation of the first device's standardised threshold draw."""
    return deviation([row[0] for row in standard_draws(circuit, samples, found)])


# RUNS

@dataclass(frozen=True)
class Run:
    key: tuple
    folder: Path
    deck: str
    cost: int
    reader: object


class Progress:
    def __init__(self, total, stream=None):
        self.total = total
        self.done = 0
        self.shown = 0
        self.start = time.monotonic()
        self.stream = stream or sys.stdout

    def __call__(self):
        self.done += 1
        tenth = self.done * 10 // self.total
        if tenth > self.shown:
            self.shown = tenth
            minutes = (time.monotonic() - self.start) / 60
            print(f"fit: {self.done}/{self.total} runs, {minutes:.1f} min", file=self.stream, flush=True)


def execute(runs, workers, stream=None, quiet=False):
    """Runs the decks, largest first, on at most `workers` cores and returns their figures by key."""
    if workers < 1:
        raise StepError("the job count must be at least 1")
    ngspice_binary()
    ordered = sorted(runs, key=lambda run: -run.cost)
    progress = Progress(len(ordered), stream)

    def one(run):
        output = Path(run.folder) / FIGURES
        if output.exists():
            output.unlink()
        log = run_deck(run.folder, run.deck)
        if not output.is_file():
            raise StepError(f"ngspice wrote no {FIGURES} in {run.folder}")
        figures = run.reader(log, output.read_text(errors="replace"), str(run.folder))
        if not quiet:
            progress()
        return figures

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(ordered)))) as pool:
        futures = [(run.key, pool.submit(one, run)) for run in ordered]
        try:
            return {key: future.result() for key, future in futures}
        except BaseException:
            for _, future in futures:
                future.cancel()
            raise


def mismatch_run(folder, circuit, corner, samples, base, key):
    deck = mismatch_deck(circuit, corner, samples, base)

    def reader(log, text, where):
        return read_samples(log, text, circuit, samples, base, where)

    return Run(key, Path(folder), deck, samples * len(circuit.widths), reader)


def nominal_run(folder, entries, corner, key):
    deck = nominal_deck(entries, corner)

    def reader(log, text, where):
        return read_nominal(log, text, entries, where)

    return Run(key, Path(folder), deck, len(entries), reader)


def dibl_entries(device, corner):
    return [(circuit, drain) for circuit in sweep_circuits(device) for drain in (corner.vdd, corner.vdd / 2)]


# FITTING

def minimise(function, low, high, tolerance=1e-9):
    """Golden section search for the least of a function on [low, high]."""
    if not low < high:
        raise StepError(f"a search needs its lower bound below its upper, not {low:g} and {high:g}")
    golden = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - golden * (b - a), a + golden * (b - a)
    fc, fd = function(c), function(d)
    while b - a > tolerance:
        if fc <= fd:
            b, d, fd = d, c, fc
            c = b - golden * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + golden * (b - a)
            fd = function(d)
    return (a + b) / 2


def base_model(device, corner, sweep, dibl):
    """Mean and sigma of ln(I) and the DIBL coefficient on the sweep grid, without network parameters.

    sweep maps each (W, L) to its seed-free moments.
    """
    rows = {name: [] for name in ("mean", "sigma", "dibl")}
    for length in SWEEP_LENGTHS:
        row = {name: [] for name in rows}
        for width in SWEEP_WIDTHS:
            figures = sweep[(width, length)]
            row["mean"].append(figures.mean)
            row["sigma"].append(figures.sigma)
            row["dibl"].append(dibl[(width, length)])
        for name in rows:
            rows[name].append(tuple(row[name]))
    surfaces = {name: models.Surface(SWEEP_WIDTHS, SWEEP_LENGTHS, tuple(values)) for name, values in rows.items()}
    return models.DeviceModel(device, corner, **surfaces, kappa=0.0, beta=1.0, rho=0.0)


def fit_kappa(model, stacks):
    """kappa that best matches the stacks' mean ln(I); stacks are (widths, length, measured mean)."""
    def error(kappa):
        trial = model.with_parameters(kappa=kappa)
        return sum((models.series(trial, widths, length).mean - measured) ** 2 for widths, length, measured in stacks)

    return minimise(error, 0.0, 2.0)


def fit_beta(model, stacks):
    """beta from the stacks' measured sigma of ln(I) against the modelled one at beta 1, by the mean log ratio."""
    trial = model.with_parameters(beta=1.0)
    logs = [math.log(measured / models.series(trial, widths, length).sigma) for widths, length, measured in stacks]
    return math.exp(mean(logs))


def fit_rho(model, groups):
    """rho that best matches the parallel groups' sigma of ln(I); groups are (widths, length, measured sigma)."""
    largest = max(len(widths) for widths, _, _ in groups)
    low = -1.0 / (largest - 1) + 1e-3 if largest > 1 else -0.5

    def error(rho):
        trial = model.with_parameters(rho=rho)
        return sum((math.log(models.parallel(trial, widths, length).sigma) - math.log(measured)) ** 2
                   for widths, length, measured in groups)

    return minimise(error, low, 0.9)


def fit_device(device, corner, sweep, dibl, fitting):
    """The fitted model of one device and corner; sweep and fitting hold seed-free moments."""
    model = base_model(device, corner, sweep, dibl)
    stacks = [(circuit.widths, circuit.length, figures) for circuit, figures in fitting.items()
              if circuit.kind == "series"]
    groups = [(circuit.widths, circuit.length, figures) for circuit, figures in fitting.items()
              if circuit.kind == "parallel"]
    kappa = fit_kappa(model, [(w, l, figures.mean) for w, l, figures in stacks])
    model = model.with_parameters(kappa=kappa)
    beta = fit_beta(model, [(w, l, figures.sigma) for w, l, figures in stacks])
    model = model.with_parameters(beta=beta)
    rho = fit_rho(model, [(w, l, figures.sigma) for w, l, figures in groups])
    return model.with_parameters(rho=rho)


def stack_residuals(model, fitting):
    """Model against seed-free figures of every stack fit split, by length."""
    rows = []
    for circuit, figures in fitting.items():
        if circuit.kind != "series":
            continue
        predicted = models.series(model, circuit.widths, circuit.length)
        rows.append({"length": circuit.length, "count": len(circuit.widths), "total": sum(circuit.widths),
                     "current_error": math.exp(predicted.mean - figures.mean) - 1,
                     "sigma_error": relative_error(predicted.sigma, figures.sigma)})
    return rows


# ACCEPTANCE

def predict(model, circuit):
    if circuit.kind == "series":
        return models.series(model, circuit.widths, circuit.length)
    if circuit.kind == "parallel":
        return models.parallel(model, circuit.widths, circuit.length)
    return model.single(circuit.widths[0], circuit.length)


def relative_error(predicted, measured):
    if measured <= 0 or not math.isfinite(measured) or not math.isfinite(predicted):
        raise StepError(f"cannot compare {predicted!r} with {measured!r}")
    return predicted / measured - 1


def passes(current_error, spread_error, tolerance=TOLERANCE):
    return abs(current_error) <= tolerance + 1e-12 and abs(spread_error) <= tolerance + 1e-12


def enough(passed, total, share=PASS_SHARE):
    if total <= 0:
        raise StepError("no acceptance point was scored")
    return passed * share[1] >= total * share[0]


def score(model, circuit, reference, samples, reference_samples):
    """One split against its reference: measured and predicted normalised current and spread."""
    count = len(samples)
    if count != len(reference_samples) or count < 3:
        raise StepError(f"{circuit.name} and its reference need the same number of samples, at least three")
    differences = [a - b for a, b in zip(samples, reference_samples)]
    spread, reference_spread = deviation(samples), deviation(reference_samples)
    measured_current = math.exp(mean(differences))
    measured_spread = spread / reference_spread
    is_reference = circuit == reference
    rho = 1.0 if is_reference else correlation(samples, reference_samples)
    predicted, predicted_reference = predict(model, circuit), predict(model, reference)
    predicted_current = math.exp(predicted.mean - predicted_reference.mean)
    predicted_spread = predicted.sigma / predicted_reference.sigma
    current_error = relative_error(predicted_current, measured_current)
    spread_error = relative_error(predicted_spread, measured_spread)
    return {
        "split": f"{len(circuit.widths)} x {circuit.widths[0]:.3g} um",
        "kind": circuit.kind if circuit.kind != "single" else "parallel",
        "count": len(circuit.widths),
        "width": circuit.widths[0],
        "reference": is_reference,
        "samples": count,
        "mean": mean(samples),
        "sigma": spread,
        "predicted_sigma": predicted.sigma,
        "current": measured_current,
        "current_se": 0.0 if is_reference else deviation(differences) / math.sqrt(count),
        "predicted_current": predicted_current,
        "current_error": current_error,
        "spread": measured_spread,
        "spread_se": math.sqrt(max(0.0, 1 - rho ** 2) / (count - 1)),
        "predicted_spread": predicted_spread,
        "spread_error": spread_error,
        "rho": rho,
        "pass": passes(current_error, spread_error),
    }


def acceptance(model, results, figures):
    """Scores of the acceptance splits of one device and corner.

    results maps circuits to ln(I) in seed order, figures to their seed-free moments.
    """
    circuits = acceptance_circuits(model.device)
    series_reference = circuits[0]
    parallel_reference = circuits[len(SERIES_COUNTS)]
    points = []
    for circuit in circuits:
        reference = series_reference if circuit.kind == "series" else parallel_reference
        point = score(model, circuit, reference, results[circuit], results[reference])
        point["seed_free_sigma"] = figures[circuit].sigma
        point["r_squared"] = figures[circuit].r_squared
        points.append(point)
    return points


def tally(points):
    scored = [point for point in points if not point["reference"]]
    passed = sum(point["pass"] for point in scored)
    return passed, len(scored), enough(passed, len(scored))


# STEP

def plan(corner_list, folder, base, stages):
    """The runs of the chosen stages for every corner and device."""
    runs = []
    for corner in corner_list:
        for device in models.DEVICES:
            where = Path(folder) / corner.name / device
            if "sweep" in stages:
                runs.append(nominal_run(where / "dibl", dibl_entries(device, corner), corner,
                                        (corner.name, device, "dibl")))
                for circuit in sweep_circuits(device):
                    runs.append(mismatch_run(where / "sweep" / circuit.name, circuit, corner, SWEEP_SAMPLES, base,
                                             (corner.name, device, "sweep", circuit)))
            if "fit" in stages:
                for circuit in fit_circuits(device):
                    runs.append(mismatch_run(where / "fit" / circuit.name, circuit, corner, FIT_SAMPLES, base,
                                             (corner.name, device, "fit", circuit)))
            if "acceptance" in stages:
                for circuit in acceptance_circuits(device):
                    runs.append(mismatch_run(where / f"acceptance_{base}" / circuit.name, circuit, corner,
                                             ACCEPTANCE_SAMPLES, base, (corner.name, device, "acceptance", circuit)))
    return runs


RATIOS = ("fitted", "equal", "swapped")


def ratio_verdicts(model, totals, currents):
    """The fitted, equal and swapped two-stacks of each total, and whether the fitted one carries most.

    currents lists the nominal currents in the order of ratio_entries.
    """
    if len(currents) != len(RATIOS) * len(totals):
        raise StepError(f"{model.device} at {model.corner}: {len(currents)} ratio currents for "
                        f"{len(totals)} totals")
    rows = []
    for index, total in enumerate(totals):
        by_label = dict(zip(RATIOS, currents[len(RATIOS) * index:len(RATIOS) * (index + 1)]))
        ratio = models.upper_to_lower(model, total / 2, SPLIT_LENGTH)
        best = by_label["fitted"] >= max(by_label["equal"], by_label["swapped"])
        rows.append({"total": total, "ratio": ratio, **by_label, "best": best})
    return rows


def ratio_entries(model, totals):
    entries = []
    for total in totals:
        ratio = models.upper_to_lower(model, total / 2, SPLIT_LENGTH)
        for value in (ratio, 1.0, 1 / ratio):
            lower = total / (1 + value)
            entries.append((Circuit(model.device, "series", (value * lower, lower), SPLIT_LENGTH), None))
    return entries


def ratio_checks(fitted, corner_list, folder, workers):
    """Nominal two-device stacks at the fitted upper to lower ratio, at equal widths and at the swapped ratio."""
    runs = []
    for corner in corner_list:
        for device in models.DEVICES:
            entries = ratio_entries(fitted[(corner.name, device)], FIT_TOTALS)
            runs.append(nominal_run(Path(folder) / corner.name / device / "ratio", entries, corner,
                                    (corner.name, device, "ratio")))
    currents = execute(runs, workers, quiet=True)
    return {key[:2]: ratio_verdicts(fitted[key[:2]], FIT_TOTALS, value) for key, value in currents.items()}


def shortfalls(tallies, checks, share=PASS_SHARE):
    """What stops the step: each device and corner short of the pass share, and each stack ratio that
    carries less current than equal widths or the swapped ratio."""
    problems = []
    for (corner, device), (passed, total, good) in tallies.items():
        if not good:
            problems.append(f"{device} at {corner} passes {passed} of {total} acceptance points, "
                            f"short of {share[0]} in {share[1]}")
    for (corner, device), rows in checks.items():
        for row in rows:
            if row["best"]:
                continue
            beaten = [label for label in RATIOS[1:] if row[label] > row["fitted"]]
            problems.append(f"{device} at {corner}, {row['total']:g} um two-stack: the fitted upper to lower "
                            f"ratio {row['ratio']:.3f} carries {row['fitted'] * 1e9:.4g} nA, less than "
                            + " and ".join(f"the {label} one ({row[label] * 1e9:.4g} nA)" for label in beaten))
    return problems


def setup():
    """The run as the report describes it."""
    return fitreport.Setup(
        command=COMMAND, seed_base=SEED_BASE, first_seed=first_seed(SEED_BASE),
        widths=SWEEP_WIDTHS, lengths=SWEEP_LENGTHS, split_length=SPLIT_LENGTH, stack_lengths=STACK_LENGTHS,
        fit_totals=FIT_TOTALS, fit_series=FIT_SERIES, fit_parallel=FIT_PARALLEL,
        series_total=SERIES_TOTAL, series_counts=SERIES_COUNTS,
        parallel_total=PARALLEL_TOTAL, parallel_counts=PARALLEL_COUNTS, narrowest=NARROWEST,
        sweep_samples=SWEEP_SAMPLES, fit_samples=FIT_SAMPLES, acceptance_samples=ACCEPTANCE_SAMPLES,
        sweep_circuits=len(sweep_circuits("nmos")), fit_circuits=len(fit_circuits("nmos")),
        acceptance_circuits=len(acceptance_circuits("nmos")), tolerance=TOLERANCE, pass_share=PASS_SHARE)


def arguments(parser):
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--seeds", type=int, nargs="+", metavar="BASE",
                        help="rerun only the acceptance splits with these seed bases against models/")


def stage(results, corner, device, name):
    """Samples of one stage of one device and corner, by circuit."""
    return {key[3]: value for key, value in results.items()
            if len(key) == 4 and key[:3] == (corner.name, device, name)}


def dibl_figures(currents, device, corner):
    entries = dibl_entries(device, corner)
    dibl = {}
    for index in range(0, len(entries), 2):
        circuit = entries[index][0]
        dibl[(circuit.widths[0], circuit.length)] = math.log(currents[index] / currents[index + 1]) / (corner.vdd / 2)
    return dibl


def run(args):
    build = Path(args.build)
    corner_list = list(corners.library().values())
    found = statistics.read()
    statistics.require(found, [corner.process for corner in corner_list])

    if args.seeds:
        seeds(args, corner_list, found)
        return

    start = time.monotonic()
    runs = plan(corner_list, build / "fit", SEED_BASE, ("sweep", "fit", "acceptance"))
    print(f"fit: {len(runs)} ngspice runs on {args.jobs} jobs", flush=True)
    results = execute(runs, args.jobs)

    fitted, scores, tallies, figures, residuals, draws = {}, {}, {}, {}, {}, {}
    for corner in corner_list:
        for device in models.DEVICES:
            pair = (corner.name, device)
            moments_of = {stage_name: {circuit: seed_free(circuit, samples, found)
                                       for circuit, samples in stage(results, corner, device, stage_name).items()}
                          for stage_name in ("sweep", "fit", "acceptance")}
            figures[pair] = moments_of
            sweep = {(circuit.widths[0], circuit.length): value for circuit, value in moments_of["sweep"].items()}
            dibl = dibl_figures(results[(corner.name, device, "dibl")], device, corner)
            model = fit_device(device, corner.name, sweep, dibl, moments_of["fit"])
            fitted[pair] = model
            residuals[pair] = stack_residuals(model, moments_of["fit"])
            accepted = {circuit: list(samples.logs)
                        for circuit, samples in stage(results, corner, device, "acceptance").items()}
            scores[pair] = acceptance(model, accepted, moments_of["acceptance"])
            tallies[pair] = tally(scores[pair])
            first = sweep_circuits(device)[0]
            draws[pair] = threshold_deviation(first, stage(results, corner, device, "sweep")[first], found)

    checks = ratio_checks(fitted, corner_list, build / "fit", args.jobs)

    for corner in corner_list:
        text = models.toml_text(f"{COMMAND} (make fit)", corner.name,
                                [fitted[(corner.name, device)] for device in models.DEVICES], SPLIT_LENGTH)
        target = models.path_for(corner.name, build / "models")
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)

    minutes = (time.monotonic() - start) / 60
    report = fitreport.Figures(fitted=fitted, scores=scores, tallies=tallies, checks=checks, moments=figures,
                               residuals=residuals, threshold_deviation=draws)
    fitreport.write(build, setup(), corner_list, found, report)
    fitreport.summary(corner_list, scores, tallies)
    print(f"fit: done in {minutes:.1f} min", flush=True)
    problems = shortfalls(tallies, checks)
    if problems:
        raise StepError(f"the fit falls short (see {build / 'doc' / 'fit.md'}): " + "; ".join(problems))


# SEEDS

def seeds(args, corner_list, found):
    """The acceptance splits again with each seed base, scored against the committed models."""
    build = Path(args.build)
    fitted = {}
    for corner in corner_list:
        for device, model in models.read(models.path_for(corner.name), corner.name).items():
            fitted[(corner.name, device)] = model
    runs = []
    for base in args.seeds:
        for run in plan(corner_list, build / "fit", base, ("acceptance",)):
            runs.append(Run(run.key + (base,), run.folder, run.deck, run.cost, run.reader))
    print(f"fit: {len(runs)} ngspice runs on {args.jobs} jobs for seed bases {args.seeds}", flush=True)
    results = execute(runs, args.jobs)

    scores, tallies, draws = {}, {}, {}
    for corner in corner_list:
        for device in models.DEVICES:
            for base in args.seeds:
                samples = {key[3]: value for key, value in results.items()
                           if key[:3] == (corner.name, device, "acceptance") and key[4] == base}
                figures = {circuit: seed_free(circuit, value, found) for circuit, value in samples.items()}
                logs = {circuit: list(value.logs) for circuit, value in samples.items()}
                key = (corner.name, device, base)
                scores[key] = acceptance(fitted[(corner.name, device)], logs, figures)
                tallies[key] = tally(scores[key])
                reference = acceptance_circuits(device)[0]
                draws[key] = threshold_deviation(reference, samples[reference], found)
    text, worst = fitreport.seeds_text(setup(), corner_list, args.seeds, scores, tallies, draws)
    target = build / "doc" / "fit_seeds.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"fit: largest relative standard deviation of a normalised spread over the seeds {100 * worst:.2f}%")
    problems = shortfalls({(corner, f"{device} with seed base {base}"): value
                           for (corner, device, base), value in tallies.items()}, {})
    if problems:
        raise StepError("the seed rerun falls short: " + "; ".join(problems))

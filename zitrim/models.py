import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import StepError
from .files import read_toml

DEVICES = ("nmos", "pmos")
FOLDER = Path("models")


def path_for(corner, folder=FOLDER):
    return Path(folder) / f"fit_{corner}.toml"


# SPLINES

def second_derivatives(xs, ys):
    """Second derivatives of the natural cubic spline through the points, by the tridiagonal sweep."""
    count = len(xs)
    if count < 3:
        return [0.0] * count
    lower = [0.0] * count
    slope = [0.0] * count
    for index in range(1, count - 1):
        left = xs[index] - xs[index - 1]
        right = xs[index + 1] - xs[index]
        pivot = 2.0 * (left + right) - left * lower[index - 1]
        lower[index] = right / pivot
        change = (ys[index + 1] - ys[index]) / right - (ys[index] - ys[index - 1]) / left
        slope[index] = (6.0 * change - left * slope[index - 1]) / pivot
    curvature = [0.0] * count
    for index in range(count - 2, 0, -1):
        curvature[index] = slope[index] - lower[index] * curvature[index + 1]
    return curvature


def spline_at(xs, ys, curvature, x):
    index = 0
    while index < len(xs) - 2 and x > xs[index + 1]:
        index += 1
    step = xs[index + 1] - xs[index]
    right = (x - xs[index]) / step
    left = 1.0 - right
    bend = (left ** 3 - left) * curvature[index] + (right ** 3 - right) * curvature[index + 1]
    return left * ys[index] + right * ys[index + 1] + bend * step * step / 6.0


@dataclass(frozen=True)
class Surface:
    """A figure on the width and length grid, interpolated by natural cubic splines in ln W and ln L."""
    widths: tuple
    lengths: tuple
    values: tuple

    def __post_init__(self):
        if len(self.widths) < 2 or len(self.lengths) < 2:
            raise StepError("a model surface needs at least two widths and two lengths")
        for axis in (self.widths, self.lengths):
            if any(value <= 0 for value in axis) or any(b <= a for a, b in zip(axis, axis[1:])):
                raise StepError("the widths and lengths of a model surface must rise and be positive")
        if len(self.values) != len(self.lengths) or any(len(row) != len(self.widths) for row in self.values):
            raise StepError("a model surface needs one row of values per length and one value per width")
        if not all(math.isfinite(value) for row in self.values for value in row):
            raise StepError("a model surface holds a value that is not a finite number")

    def at(self, width, length):
        if not self.lengths[0] - 1e-12 <= length <= self.lengths[-1] + 1e-12:
            raise StepError(f"L = {length:g} um lies outside the fitted lengths "
                            f"{self.lengths[0]:g} to {self.lengths[-1]:g} um")
        if not self.widths[0] - 1e-12 <= width <= self.widths[-1] + 1e-12:
            raise StepError(f"W = {width:g} um lies outside the fitted widths "
                            f"{self.widths[0]:g} to {self.widths[-1]:g} um")
        x = math.log(min(max(width, self.widths[0]), self.widths[-1]))
        y = math.log(min(max(length, self.lengths[0]), self.lengths[-1]))
        xs = [math.log(value) for value in self.widths]
        ys = [math.log(value) for value in self.lengths]
        column = [spline_at(xs, row, second_derivatives(xs, row), x) for row in self.values]
        return spline_at(ys, column, second_derivatives(ys, column), y)


# DEVICE MODEL

@dataclass(frozen=True)
class Equivalent:
    """Mean and sigma of ln(I) of a device or a network at |Vgs| = |Vds| = VDD."""
    mean: float
    sigma: float

    @property
    def current(self):
        return math.exp(self.mean + self.sigma ** 2 / 2)


@dataclass(frozen=True)
class DeviceModel:
    device: str
    corner: str
    mean: Surface
    sigma: Surface
    dibl: Surface
    kappa: float
    beta: float
    rho: float

    @property
    def widest(self):
        return self.mean.widths[-1]

    def single(self, width, length):
        """ln(I) of one device.

        Beyond the widest swept device the current grows with W and the sigma falls as 1/sqrt(W).
        """
        if width > self.widest:
            inside = self.single(self.widest, length)
            return Equivalent(inside.mean + math.log(width / self.widest),
                              inside.sigma * math.sqrt(self.widest / width))
        return Equivalent(self.mean.at(width, length), self.sigma.at(width, length))

    def dibl_at(self, width, length):
        return self.dibl.at(min(width, self.widest), length)

    def lower_weight(self, width, length):
        """Weight of a device away from the output against the one next to it."""
        return math.exp(self.kappa * self.dibl_at(width, length))

    def with_parameters(self, kappa=None, beta=None, rho=None):
        return DeviceModel(self.device, self.corner, self.mean, self.sigma, self.dibl,
                           self.kappa if kappa is None else kappa,
                           self.beta if beta is None else beta,
                           self.rho if rho is None else rho)


# STACK

def check_widths(widths):
    widths = [float(width) for width in widths]
    if not widths:
        raise StepError("a network needs at least one device")
    if any(not math.isfinite(width) or width <= 0 for width in widths):
        raise StepError(f"a network width is not a positive number: {widths}")
    return widths


# Gauss-Hermite nodes and weights of the standard normal, five per device
NODES = (-2.8569700138728056, -1.355626179974266, 0.0, 1.355626179974266, 2.8569700138728056)
WEIGHTS = (0.011257411327720677, 0.22207592200561257, 0.5333333333333335, 0.22207592200561257,
           0.011257411327720677)


def series(model, widths, length):
    """A stack, widths[0] next to the output.

    1/I = sum of a_i / I_i, where a_i is 1 for the device next to the output and exp(kappa * lambda_i)
    for every other device, lambda_i being its DIBL coefficient. The mean and sigma of ln(I) are the
    moments of that sum over the devices' lognormal currents, and the sigma is scaled by beta.
    """
    widths = check_widths(widths)
    if len(widths) == 1:
        return model.single(widths[0], length)
    devices = [model.single(width, length) for width in widths]
    weights = [1.0] + [model.lower_weight(width, length) for width in widths[1:]]
    return series_of(model, devices, weights)


def series_of(model, devices, weights):
    """A stack of parts given by their ln(I) and their weights a_i, the first part next to the output."""
    first = second = 0.0
    for point in itertools.product(range(len(NODES)), repeat=len(devices)):
        probability = 1.0
        total = 0.0
        for index, device, weight in zip(point, devices, weights):
            probability *= WEIGHTS[index]
            total += weight * math.exp(-(device.mean + device.sigma * NODES[index]))
        value = -math.log(total)
        first += probability * value
        second += probability * value * value
    return Equivalent(first, model.beta * math.sqrt(max(0.0, second - first * first)))


def series_width(model, widths, length):
    """Width of the single device with the same mean current as the stack."""
    widths = check_widths(widths)
    if len(widths) == 1:
        return widths[0]
    return equivalent_width(model, series(model, widths, length), length)


def equation4_width(model, widths, length):
    """Equation 4 of the sizing paper with the DIBL weights: 1/W = sum of a_i / W_i.

    The kit's narrow devices carry more current per um than wide ones, so a single device of this width
    does not carry the stack's current, and the sizing matches currents rather than widths.
    """
    widths = check_widths(widths)
    weights = [1.0] + [model.lower_weight(width, length) for width in widths[1:]]
    return 1.0 / sum(weight / width for weight, width in zip(weights, widths))


def upper_to_lower(model, lower_width, length):
    """Width of the device next to the output over that of the others, for the most stack current."""
    return math.exp(-model.kappa * model.dibl_at(lower_width, length) / 2)


# PARALLEL

def parallel(model, widths, length):
    """Devices side by side: the sum of their lognormal currents matched in mean and variance.

    rho is the fitted correlation factor between the devices' currents.
    """
    widths = check_widths(widths)
    return parallel_of(model, [model.single(width, length) for width in widths])


def parallel_of(model, devices):
    """Parts side by side, each given by its ln(I)."""
    means = [device.current for device in devices]
    variances = [mean ** 2 * math.expm1(device.sigma ** 2) for mean, device in zip(means, devices)]
    total = sum(means)
    variance = sum(variances) + model.rho * sum(
        math.sqrt(variances[i] * variances[j])
        for i in range(len(devices)) for j in range(len(devices)) if i != j)
    if variance <= 0:
        raise StepError(f"the parallel model gives no variance for {len(devices)} parts at rho = {model.rho:g}")
    sigma_squared = math.log1p(variance / total ** 2)
    return Equivalent(math.log(total) - sigma_squared / 2, math.sqrt(sigma_squared))


# Points of the scan of the swept widths for an equivalent width, even in ln W
SCAN_STEPS = 48


def equivalent_width(model, network, length):
    """Width of the single device with the same mean current as the network.

    A narrow device can carry more current than a wider one, so the swept widths are scanned first and
    a current that more than one width carries is refused rather than bisected to either.
    """
    target = network.current
    narrowest = model.mean.widths[0]

    def current(log_width):
        return model.single(math.exp(log_width), length).current

    # Scan of the swept widths
    start, stop = math.log(narrowest), math.log(model.widest)
    points = [start + (stop - start) * step / SCAN_STEPS for step in range(SCAN_STEPS + 1)]
    above = [current(point) > target for point in points]
    crossings = [index for index in range(SCAN_STEPS) if above[index] != above[index + 1]]
    if above[0] and not crossings:
        raise StepError(f"the network carries {target:.4g} A, less current than the narrowest swept device "
                        f"({narrowest:g} um) or any wider one")
    if above[0] or len(crossings) > 1:
        widths = ", ".join(f"{math.exp(points[index + 1]):.3g}" for index in crossings)
        raise StepError(f"the network's current of {target:.4g} A is carried by more than one device width "
                        f"(near {widths} um)")

    # Bisection
    if crossings:
        low, high = points[crossings[0]], points[crossings[0] + 1]
    else:
        low, high = stop, math.log(model.widest * 100)
        if current(high) < target:
            raise StepError("the network carries more current than the widest device the model extends to")
    for _ in range(60):
        middle = (low + high) / 2
        if current(middle) < target:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


# FILES

def number_list(values, digits):
    return "[" + ", ".join(f"{value:.{digits}g}" for value in values) + "]"


def toml_text(command, corner, models, split_length, extra=()):
    lines = [f"# Generated by {command}", "", f'corner = "{corner}"', f"split_length = {split_length:g}"]
    lines += list(extra)
    for model in models:
        lines += ["", f"[{model.device}]",
                  f"kappa = {model.kappa:.6g}",
                  f"beta = {model.beta:.6g}",
                  f"rho = {model.rho:.6g}",
                  f"widths = {number_list(model.mean.widths, 6)}",
                  f"lengths = {number_list(model.mean.lengths, 6)}"]
        for name in ("mean", "sigma", "dibl"):
            surface = getattr(model, name)
            lines.append(f"{name} = [")
            lines += [f"  {number_list(row, 6)}," for row in surface.values]
            lines.append("]")
    return "\n".join(lines) + "\n"


def number(value, where):
    """A finite TOML integer or float. Booleans and strings are refused, though float() takes both."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StepError(f"{where} holds {value!r}, not a number")
    if not math.isfinite(value):
        raise StepError(f"{where} holds {value!r}, not a finite number")
    return float(value)


def numbers(values, where):
    if not isinstance(values, list):
        raise StepError(f"{where} holds {values!r}, not a list of numbers")
    return tuple(number(value, f"{where}[{index}]") for index, value in enumerate(values))


def named_corner(path):
    """The corner in a file name that path_for made, or None for any other name."""
    found = re.fullmatch(r"fit_(.+)\.toml", Path(path).name)
    return found.group(1) if found else None


def read(path, corner=None):
    """The fitted models of one corner, by device.

    The corner inside the file must equal the one asked for, when one is, and the one in the file's
    name, when the name is fit_<corner>.toml.
    """
    data = read_toml(path, "the fitted model file", ", so run zitrim fit first")
    found = data.get("corner")
    if not isinstance(found, str) or not found:
        raise StepError(f"{path} names no corner")
    if corner is not None and found != corner:
        raise StepError(f"{path} holds the models of {found}, not of {corner}")
    named = named_corner(path)
    if named is not None and named != found:
        raise StepError(f"{path} holds the models of {found}, but its name is that of {named}")
    if "split_length" not in data:
        raise StepError(f"{path} lacks split_length")
    if number(data["split_length"], f"{path} split_length") <= 0:
        raise StepError(f"{path} split_length is not positive")

    models = {}
    for device in DEVICES:
        table = data.get(device)
        if not isinstance(table, dict):
            raise StepError(f"{path} has no [{device}] table")
        where = f"{path} [{device}]"
        missing = [name for name in ("kappa", "beta", "rho", "widths", "lengths", "mean", "sigma", "dibl")
                   if name not in table]
        if missing:
            raise StepError(f"{where} lacks {missing[0]}")
        widths = numbers(table["widths"], f"{where} widths")
        lengths = numbers(table["lengths"], f"{where} lengths")
        surfaces = {}
        for name in ("mean", "sigma", "dibl"):
            rows = table[name]
            if not isinstance(rows, list):
                raise StepError(f"{where} {name} holds {rows!r}, not a list of rows")
            values = tuple(numbers(row, f"{where} {name}[{index}]") for index, row in enumerate(rows))
            try:
                surfaces[name] = Surface(widths, lengths, values)
            except StepError as error:
                raise StepError(f"{where} {name}: {error}") from None
        parameters = {name: number(table[name], f"{where} {name}") for name in ("kappa", "beta", "rho")}
        for name in ("sigma", "dibl"):
            for index, row in enumerate(surfaces[name].values):
                for column, value in enumerate(row):
                    if value <= 0:
                        raise StepError(f"{where} {name}[{index}][{column}] holds {value:g}, which is not positive")
        models[device] = DeviceModel(device, found, **surfaces, **parameters)
    return models

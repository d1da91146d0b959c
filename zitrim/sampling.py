import math
from dataclasses import dataclass
from operator import mul

from .errors import StepError


# MOMENTS OF A SAMPLE

def mean(values):
    if not values:
        raise StepError("a mean needs at least one sample")
    return sum(values) / len(values)


def deviation(values):
    if len(values) < 2:
        raise StepError("a spread needs at least two samples")
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def correlation(first, second):
    if len(first) != len(second):
        raise StepError("paired samples must have the same count")
    a, b = mean(first), mean(second)
    covariance = sum((x - a) * (y - b) for x, y in zip(first, second))
    scale = math.sqrt(sum((x - a) ** 2 for x in first) * sum((y - b) ** 2 for y in second))
    if scale == 0:
        raise StepError("a sample set without spread has no correlation")
    return covariance / scale


# LEAST SQUARES

def solve(matrix, vector):
    """x with matrix x = vector, by Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    scale = max(abs(row[index]) for index, row in enumerate(matrix))
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) <= 1e-12 * scale:
            raise StepError("the draws of a circuit are linearly dependent, so no regression can be taken")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            if factor:
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    solution = [0.0] * size
    for row in range(size - 1, -1, -1):
        known = sum(rows[row][k] * solution[k] for k in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    return solution


@dataclass(frozen=True)
class Regression:
    intercept: float
    slopes: tuple
    residual_variance: float
    r_squared: float


def regress(values, regressors):
    """Least squares fit of values on the regressors (one row per value) with an intercept."""
    count = len(values)
    if count != len(regressors):
        raise StepError(f"{count} values cannot be regressed on {len(regressors)} rows of regressors")
    width = len(regressors[0]) if regressors else 0
    if any(len(row) != width for row in regressors):
        raise StepError("every row of regressors needs the same length")
    if width == 0 or count < width + 3:
        raise StepError(f"a regression on {width} regressors needs at least {width + 3} samples, not {count}")
    centre = mean(values)
    centred = [value - centre for value in values]
    columns = []
    for column in zip(*regressors):
        middle = mean(column)
        columns.append([value - middle for value in column])
    normal = [[sum(map(mul, first, second)) for second in columns] for first in columns]
    moment = [sum(map(mul, column, centred)) for column in columns]
    slopes = solve(normal, moment)
    fitted = [sum(map(mul, slopes, row)) for row in zip(*columns)]
    residual = sum((value - estimate) ** 2 for value, estimate in zip(centred, fitted))
    total = sum(value * value for value in centred)
    if total <= 0:
        raise StepError("the values of a regression have no spread")
    intercept = centre - sum(slope * mean(row) for slope, row in zip(slopes, zip(*regressors)))
    return Regression(intercept, tuple(slopes), residual / (count - width - 1), 1 - residual / total)


# SEED-FREE MOMENTS

@dataclass(frozen=True)
class Moments:
    """Mean and sigma of ln(I) of one circuit.

    mean and sigma are taken from the regression of ln(I) on the standardised draws, so they do not
    depend on the sample moments of the draws of one seed block. raw_mean and raw_sigma are the sample
    mean and deviation of ln(I) themselves.
    """
    mean: float
    sigma: float
    raw_mean: float
    raw_sigma: float
    r_squared: float
    samples: int
    first_order_r_squared: float = math.nan


def hermite_terms(draws, curved):
    """Regressors of one sample: its standardised draws, then the second-order Hermite terms of the
    draws at the indices in curved, (z^2 - 1) / sqrt(2) for each and z_i z_j for each pair.

    Over independent unit normal draws every regressor has zero mean and unit variance, and no two are
    correlated.
    """
    chosen = [draws[index] for index in curved]
    squares = [(value * value - 1) / math.sqrt(2) for value in chosen]
    products = [chosen[i] * chosen[j] for i in range(len(chosen)) for j in range(i + 1, len(chosen))]
    return tuple(draws) + tuple(squares) + tuple(products)


def moments(values, regressors, first_order=None):
    """Moments of ln(I) from the samples and their regressors, which must have zero mean, unit variance
    and no correlation over the population of draws, as hermite_terms gives them.

    The seed-free mean is the intercept, and the seed-free variance is the sum of the squared slopes,
    which is the variance of the fitted part over the population of draws, plus the residual variance.
    When the first regressors alone are the first-order terms, first_order gives their count, and the
    R2 of a regression on them alone is kept for comparison.
    """
    fit = regress(values, regressors)
    variance = sum(slope * slope for slope in fit.slopes) + fit.residual_variance
    first = math.nan
    if first_order is not None:
        first = regress(values, [row[:first_order] for row in regressors]).r_squared
    return Moments(fit.intercept, math.sqrt(variance), mean(values), deviation(values), fit.r_squared,
                   len(values), first)

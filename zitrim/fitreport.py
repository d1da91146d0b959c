import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import models, statistics
from .errors import StepError
from .sampling import deviation

PLOT_LENGTHS = (0.13, 0.2, 0.5, 1.0)
USE = {
    "nominal": "nominal runs: the DIBL sweep and the stack ratio check",
    "mismatch": "every mismatch sample of the sweeps and the splits",
}


@dataclass(frozen=True)
class Setup:
    """The runs of the fit as the report describes them."""
    command: str
    seed_base: int
    first_seed: int
    widths: tuple
    lengths: tuple
    split_length: float
    stack_lengths: tuple
    fit_totals: tuple
    fit_series: tuple
    fit_parallel: tuple
    series_total: float
    series_counts: tuple
    parallel_total: float
    parallel_counts: tuple
    narrowest: float
    sweep_samples: int
    fit_samples: int
    acceptance_samples: int
    sweep_circuits: int
    fit_circuits: int
    acceptance_circuits: int
    tolerance: float
    pass_share: tuple


@dataclass(frozen=True)
class Figures:
    """Finished figures of a fit, each keyed by (corner, device).

    moments holds the seed-free moments of every circuit by stage ("sweep", "fit", "acceptance"),
    residuals the model against each stack fit split, checks the ratio rows, and threshold_deviation the
    sample deviation of the standardised threshold draw over the sweep's seed block.
    """
    fitted: dict
    scores: dict
    tallies: dict
    checks: dict
    moments: dict
    residuals: dict
    threshold_deviation: dict


def totals_text(values):
    return " and ".join(f"{value:g}" for value in values)


# PRINTED SUMMARY

def summary(corner_list, scores, tallies):
    """Prints every scored point and each pass fraction."""
    for corner in corner_list:
        for device in models.DEVICES:
            for point in scores[(corner.name, device)]:
                if not point["reference"]:
                    result = "pass" if point["pass"] else "miss"
                    print(f"fit: {result} {device} {corner.name} {point_text(point)}", flush=True)
            passed, total, good = tallies[(corner.name, device)]
            print(f"fit: {device} {corner.name} pass fraction {passed}/{total} = {100 * passed / total:.0f}%"
                  f"{'' if good else ' (short of the pass share)'}", flush=True)


def point_text(point):
    return (f"{point['kind']} {point['split']}: current {point['predicted_current']:.4f} against "
            f"{point['current']:.4f} +- {100 * point['current_se']:.2f}% ({100 * point['current_error']:+.1f}%), "
            f"spread {point['predicted_spread']:.4f} against {point['spread']:.4f} +- "
            f"{100 * point['spread_se']:.2f}% ({100 * point['spread_error']:+.1f}%)")


# REPORT

def run_lines(setup):
    last = setup.first_seed + setup.sweep_samples - 1
    return ["## Run", "",
            f"Everything below comes from one run of `{setup.command}` (`make fit`) with seed base "
            f"{setup.seed_base}. Sample i of every circuit is drawn after setseed {setup.first_seed} + i, so "
            "device k of every circuit sees the same draws.", "",
            "| Runs | Circuits | Samples each |", "|---|---|---|",
            f"| sweep | {setup.sweep_circuits} widths and lengths per device and corner, W {setup.widths[0]:g} "
            f"to {setup.widths[-1]:g} um, L {setup.lengths[0]:g} to {setup.lengths[-1]:g} um | "
            f"{setup.sweep_samples} (seeds {setup.first_seed} to {last}) and one nominal run at VDD and VDD/2 |",
            f"| fit splits | {setup.fit_circuits} per device and corner at {totals_text(setup.fit_totals)} um, "
            f"stacks at L = {totals_text(setup.stack_lengths)} um, parallel groups at "
            f"L = {setup.split_length:g} um | {setup.fit_samples} |",
            f"| acceptance splits | {setup.acceptance_circuits} per device and corner at "
            f"L = {setup.split_length:g} um | {setup.acceptance_samples} |", "",
            "Every run is at |Vgs| = |Vds| = VDD with the bulk on the rail.", ""]


def section_use(name, processes):
    for process in processes:
        if name == f"mos_{process}":
            return "used", USE["nominal"]
        if name == f"mos_{process}_mismatch":
            return "used", USE["mismatch"]
    if name.endswith("_stat"):
        return "not used", ("global process spread moves every device of a cell together, and the tt and ss "
                            "corners stand for it in this library")
    return "not used", "not a corner of this library"


def statistics_lines(found, processes):
    lines = ["## Statistics in the kit's model library", "",
             f"We read {statistics.LIBRARY} and the files its sections include. It has these sections for the "
             "low voltage devices.", "",
             "| Section | Includes | Use | Reason |", "|---|---|---|---|"]
    for name, section in found.sections.items():
        use, reason = section_use(name, processes)
        lines.append(f"| {name} | {', '.join(section.includes)} | {use} | {reason} |")
    missing_stat = [f"mos_{process}_stat" for process in processes if f"mos_{process}_stat" not in found.sections]
    if missing_stat:
        lines += ["", f"There is no {', '.join(missing_stat)} section, so global spread exists only around tt."]
    lines += ["", "The mismatch sections draw four figures for each device instance. The subcircuit divides "
              "the ones marked by sqrt(m l w) in square microns; the others are fixed.", "",
              "| Device | delvto (V) | factuo | dW (m) | dL (m) |", "|---|---|---|---|---|"]
    for device in models.DEVICES:
        values = found.mismatch.get(device, {})
        scaled = found.area_scaled.get(device, {})
        cells = []
        for name in statistics.MISMATCH:
            mark = " per sqrt(m l w)" if scaled.get(name) else " fixed"
            cells.append(f"{values[name]:g}{mark}" if name in values else "not found")
        lines.append(f"| sg13_lv_{device} | " + " | ".join(cells) + " |")
    lines += ["", "All four are used, since mc_source draws them together for every device in a sample.", ""]
    for device in models.DEVICES:
        entries = found.statistical.get(device, [])
        text = ", ".join(f"{name} {sigma:g}" for name, sigma in entries) or "none found"
        lines.append(f"The statistical section varies {len(entries)} model parameters of sg13_lv_{device} "
                     f"(one sigma, relative): {text}.")
        lines.append("")
    return lines


def seed_free_lines(setup, corner_list, figures):
    last = setup.first_seed + setup.sweep_samples - 1
    lines = ["## Seed-free moments", "",
             "Sizing and the block's derate use the sigma of ln(I) itself, not only its ratio to a reference, "
             "so the absolute figures must not depend on the seed block. The draws of one block have sample "
             "moments of their own. Every mismatch sample therefore prints, beside its current, the delvto, "
             "factuo, w and l that mc_source drew for each device. We standardise each draw by its nominal "
             "value and its sigma from the mismatch file and regress ln(I) by least squares, with an "
             "intercept, on",
             "",
             "- every standardised draw z of every device of the circuit, and",
             "- the second-order Hermite terms of the threshold draws, (z^2 - 1) / sqrt(2) for each device "
             "and z_i z_j for each pair of devices.",
             "",
             "Over independent unit normal draws these regressors have zero mean, unit variance and no "
             "correlation. We therefore take the intercept as the mean of ln(I), and the sum of the squared "
             "coefficients plus the residual variance as its variance. The coefficients do not depend on "
             "the sample moments of the draws of one block. The second-order terms are there because the "
             "current of a stack or a parallel group is curved in its devices' thresholds, and the table "
             "below gives the least R2 of the splits with the draws alone and with these terms.", "",
             "The model surfaces and the fit of kappa, beta and rho use these seed-free figures. The "
             "acceptance replay keeps the raw sample figures, since its normalised figures share their "
             "seeds.", "",
             f"The table gives, over the sweep's seeds {setup.first_seed} to {last}, the sample deviation of "
             "the standardised threshold draw, the least and the greatest ratio of the raw sample deviation "
             "of ln(I) to the seed-free sigma on the sweep grid, and the least R2 of the regression over the "
             "sweep and over the fit and acceptance splits.", "",
             "| Device | Corner | delvto draw deviation | Raw over seed-free sigma | Least R2, sweep | "
             "Least R2, splits, draws alone | Least R2, splits, with threshold terms |",
             "|---|---|---|---|---|---|---|"]
    for corner in corner_list:
        for device in models.DEVICES:
            pair = (corner.name, device)
            sweep = figures.moments[pair]["sweep"].values()
            ratios = [value.raw_sigma / value.sigma for value in sweep]
            splits = list(figures.moments[pair]["fit"].values()) + list(figures.moments[pair]["acceptance"].values())
            lines.append(f"| {device} | {corner.name} | {figures.threshold_deviation[pair]:.3f} | "
                         f"{min(ratios):.3f} to {max(ratios):.3f} | {min(v.r_squared for v in sweep):.5f} | "
                         f"{min(v.first_order_r_squared for v in splits):.5f} | "
                         f"{min(v.r_squared for v in splits):.5f} |")
    lines.append("")
    return lines


def current_lines(setup, fitted, corner_list):
    length = setup.split_length
    lines = ["## Current model", "",
             "The mean and the sigma of ln(I) at |Vgs| = |Vds| = VDD are tabulated on the sweep grid and "
             "interpolated by natural cubic splines in ln W and ln L, as Section 2.1 of the sizing paper "
             f"treats them as technology figures of each W and L. Above {setup.widths[-1]:g} um the current "
             "grows with W and the sigma falls as 1/sqrt(W). The DIBL coefficient is d ln(I) / d|Vds| between "
             "VDD/2 and VDD from nominal runs on the same grid.", "",
             f"The table gives the median current exp(mean ln I) and the sigma of ln(I) at L = {length:g} um. "
             "models/ holds every length.", ""]
    for device in models.DEVICES:
        columns = " | ".join(f"{corner.name} I (nA) | sigma | DIBL (1/V)" for corner in corner_list)
        lines += [f"sg13_lv_{device}:", "", f"| W (um) | {columns} |", "|---" * (1 + 3 * len(corner_list)) + "|"]
        for width in setup.widths:
            cells = []
            for corner in corner_list:
                model = fitted[(corner.name, device)]
                single = model.single(width, length)
                cells += [f"{math.exp(single.mean) * 1e9:.2f}", f"{single.sigma:.3f}",
                          f"{model.dibl_at(width, length):.3f}"]
            lines.append(f"| {width:g} | " + " | ".join(cells) + " |")
        lines.append("")
    lines += ["![Current model](fit/current.png)", ""]
    return lines


def network_lines(setup, corner_list, figures):
    fit_totals = totals_text(setup.fit_totals)
    lines = ["## Stack and parallel models", "",
             "A stack of devices, the first next to the output, carries 1/I = sum of a_i / I_i, with a_i = 1 "
             "for the device next to the output and a_i = exp(kappa lambda_i) for each other device, "
             "lambda_i being its DIBL coefficient. This is our form of Equation 4 of the sizing paper, whose "
             "equations did not survive in our copy of the text. The mean and the sigma of ln(I) of the stack "
             "are the moments of that sum over the devices' lognormal currents, taken by Gauss-Hermite "
             "quadrature with five nodes a device, and the sigma is scaled by the fitted beta (Equation 6). "
             "The current is greatest when the device next to the output is exp(-kappa lambda / 2) times as "
             "wide as the others (Equation 5).", "",
             "The equivalent width of a stack that the sizing uses is the width of the single device with the "
             "stack's mean current. Equation 4's figure, 1 / sum of a_i / W_i, treats the current as "
             "proportional to W and leaves out the spread, so the models keep it only for comparison.", "",
             "Devices in parallel add their lognormal currents, matched in mean and variance, with the "
             "fitted correlation factor rho between devices (Equations 7 and 8). The equivalent width of a "
             "parallel group is the width of one device with the same mean current.", "",
             f"kappa and beta are fitted together on series splits of {setup.fit_series[0]} to "
             f"{setup.fit_series[-1]} devices at L = {totals_text(setup.stack_lengths)} um, and rho on parallel "
             f"splits of {setup.fit_parallel[0]} to {setup.fit_parallel[-1]} devices at "
             f"L = {setup.split_length:g} um, all at total widths of {fit_totals} um only and on seed-free "
             "figures.", "",
             f"| Device | Corner | kappa (V) | beta | rho | upper to lower at {fit_totals} um |",
             "|---|---|---|---|---|---|"]
    for corner in corner_list:
        for device in models.DEVICES:
            model = figures.fitted[(corner.name, device)]
            ratios = ", ".join(f"{row['ratio']:.3f}" for row in figures.checks[(corner.name, device)])
            lines.append(f"| {device} | {corner.name} | {model.kappa:.4f} | {model.beta:.4f} | "
                         f"{model.rho:.4f} | {ratios} |")
    lines += ["", "The fitted stack model against the seed-free figures of its own splits, by gate length. "
              "Each row takes the largest error over the splits of that length, model over ngspice.", "",
              "| Device | Corner | L (um) | Splits | Largest current error | Largest sigma error |",
              "|---|---|---|---|---|---|"]
    for corner in corner_list:
        for device in models.DEVICES:
            rows = figures.residuals[(corner.name, device)]
            for length in setup.stack_lengths:
                chosen = [row for row in rows if abs(row["length"] - length) < 1e-9]
                if not chosen:
                    raise StepError(f"no stack fit split of {device} at {corner.name} has L = {length:g} um")
                current = max((row["current_error"] for row in chosen), key=abs)
                sigma = max((row["sigma_error"] for row in chosen), key=abs)
                lines.append(f"| {device} | {corner.name} | {length:g} | {len(chosen)} | {100 * current:+.1f}% | "
                             f"{100 * sigma:+.1f}% |")
    lines += ["", "The ratio is checked on nominal two-device stacks: the current at the fitted ratio, at "
              "equal widths and at the swapped ratio. The step stops when the fitted ratio does not carry the "
              "most current.", "",
              "| Device | Corner | Total (um) | Fitted (nA) | Equal (nA) | Swapped (nA) | Fitted is largest |",
              "|---|---|---|---|---|---|---|"]
    for corner in corner_list:
        for device in models.DEVICES:
            for row in figures.checks[(corner.name, device)]:
                lines.append(f"| {device} | {corner.name} | {row['total']:g} | {row['fitted'] * 1e9:.3f} | "
                             f"{row['equal'] * 1e9:.3f} | {row['swapped'] * 1e9:.3f} | "
                             f"{'yes' if row['best'] else 'no'} |")
    lines += ["", "![Stack model](fit/stack.png)", "", "![Parallel model](fit/parallel.png)", ""]
    return lines


def acceptance_lines(setup, corner_list, scores, tallies):
    share = 100 * setup.pass_share[0] / setup.pass_share[1]
    lines = ["## Acceptance replay", "",
             f"The replay runs the paper's series splits of {setup.series_counts[0]} to "
             f"{setup.series_counts[-1]} devices at {setup.series_total:g} um in all, normalised to the "
             f"two-device stack as in its Table 1, and its parallel splits of {setup.parallel_counts[0]} to "
             f"{setup.parallel_counts[-1]} devices at {setup.parallel_total:g} um, normalised to the single "
             f"device as in its Table 2, with {setup.acceptance_samples} samples a split. The normalised current "
             "is exp of the mean difference of ln(I) from the reference, sample by sample, and the normalised "
             "spread is the ratio of the sigmas of ln(I). A point passes when the model lies within "
             f"{100 * setup.tolerance:g}% of ngspice on both. The reference rows are 1 by definition and are "
             f"not scored. Each device and corner must pass {share:g}% of its scored points, or the step stops.",
             "",
             "The standard error of the normalised current is that of the mean paired difference, and the "
             "one of the spread is sqrt((1 - rho^2) / (n - 1)) with rho the measured correlation of ln(I) "
             "between split and reference. Shared seeds give the correlation.", ""]
    for corner in corner_list:
        for device in models.DEVICES:
            points = scores[(corner.name, device)]
            passed, total, good = tallies[(corner.name, device)]
            lines += [f"### {device} at {corner.name}", "",
                      "| Split | Current | SE | Model | Error | Spread | SE | Model | Error | rho | Result |",
                      "|---|---|---|---|---|---|---|---|---|---|---|"]
            for point in points:
                result = "reference" if point["reference"] else ("pass" if point["pass"] else "miss")
                lines.append(
                    f"| {point['kind']} {point['split']} | {point['current']:.4f} | {100 * point['current_se']:.2f}% | "
                    f"{point['predicted_current']:.4f} | {100 * point['current_error']:+.1f}% | "
                    f"{point['spread']:.4f} | {100 * point['spread_se']:.2f}% | {point['predicted_spread']:.4f} | "
                    f"{100 * point['spread_error']:+.1f}% | {point['rho']:.2f} | {result} |")
            lines += ["", f"{passed} of {total} scored points pass ({100 * passed / total:.0f}%), "
                      f"{'meeting' if good else 'short of'} the {share:g}% bar.", ""]
    misses = [(corner.name, device, point) for corner in corner_list for device in models.DEVICES
              for point in scores[(corner.name, device)] if not point["reference"] and not point["pass"]]
    lines += ["### Misses", ""]
    if misses:
        lines += [f"- {device} at {corner}: {point_text(point)}" for corner, device, point in misses]
    else:
        lines.append("No scored point misses.")
    lines += ["", "### Absolute spread of the replay splits", "",
              "The sigma of ln(I) of each replay split as sampled, seed-free, and from the model. The acceptance "
              "does not score these figures.", "",
              "| Device | Corner | Split | Raw sigma | Seed-free sigma | Model sigma | Model against seed-free |",
              "|---|---|---|---|---|---|---|"]
    for corner in corner_list:
        for device in models.DEVICES:
            for point in scores[(corner.name, device)]:
                error = point["predicted_sigma"] / point["seed_free_sigma"] - 1
                lines.append(f"| {device} | {corner.name} | {point['kind']} {point['split']} | "
                             f"{point['sigma']:.4f} | {point['seed_free_sigma']:.4f} | "
                             f"{point['predicted_sigma']:.4f} | {100 * error:+.1f}% |")
    lines.append("")
    return lines


def largest_error(scores, key):
    """The scored point whose error under key lies furthest from zero, with its corner and device."""
    found = None
    for (corner, device), points in scores.items():
        for point in points:
            if point["reference"]:
                continue
            if found is None or abs(point[key]) > abs(found[2][key]):
                found = (corner, device, point)
    if found is None:
        raise StepError("no scored point to take the largest error from")
    return found


def largest_residual(residuals, key):
    """The stack fit split whose error under key lies furthest from zero, with its corner and device."""
    found = None
    for (corner, device), rows in residuals.items():
        for row in rows:
            if found is None or abs(row[key]) > abs(found[2][key]):
                found = (corner, device, row)
    if found is None:
        raise StepError("no stack fit split to take the largest error from")
    return found


def limits_lines(setup, scores, residuals):
    current = largest_error(scores, "current_error")
    spread = largest_error(scores, "spread_error")
    stack_current = largest_residual(residuals, "current_error")
    stack_sigma = largest_residual(residuals, "sigma_error")
    return ["## Limits", "",
            f"- The sweep and the fit splits take {setup.sweep_samples} and {setup.fit_samples} samples and "
            f"the acceptance splits {setup.acceptance_samples}, so that the stage stays within its 10 minutes "
            "in CI. The fewer samples suffice for seed-free figures, whose sampling error comes only from "
            "the part of ln(I) that the regression leaves unexplained (1 - R2 in the table of seed-free "
            f"moments). The first {min(setup.sweep_samples, setup.fit_samples)} seeds are common to all, but "
            "the fitted figures are seed-free, so they share little of the sampling error of the replay.",
            "- The seed-free variance takes the part of ln(I) that the regression does not explain from the "
            "residual variance of the one seed block, so that part, 1 - R2 of a split's variance, still "
            "follows the block.",
            f"- The replay splits all have L = {setup.split_length:g} um. One kappa and one beta serve the "
            f"stack fit splits at every length, and the model misses them by up to "
            f"{100 * stack_current[2]['current_error']:+.1f}% in current ({stack_current[1]} at "
            f"{stack_current[0]}, L = {stack_current[2]['length']:g} um) and "
            f"{100 * stack_sigma[2]['sigma_error']:+.1f}% in sigma ({stack_sigma[1]} at {stack_sigma[0]}, "
            f"L = {stack_sigma[2]['length']:g} um). Lengths between the splits are reached through each "
            "device's DIBL coefficient.",
            f"- The largest current error is {100 * current[2]['current_error']:+.1f}% ({current[1]} at "
            f"{current[0]}, {current[2]['kind']} {current[2]['split']}) and the largest spread error is "
            f"{100 * spread[2]['spread_error']:+.1f}% ({spread[1]} at {spread[0]}, {spread[2]['kind']} "
            f"{spread[2]['split']}).",
            "- The forms of the stack and parallel models are ours, written from the text of Sections 2.3 and "
            "2.4 of the sizing paper, since its equations are missing from our copy.", ""]


def write(build, setup, corner_list, found, figures):
    build = Path(build)
    processes = [corner.process for corner in corner_list]
    lines = [f"<!-- Generated by {setup.command} (make fit) from zitrim/fitreport.py -->", "",
             "# Current, stack and parallel models", "",
             "The sizing needs the mean and the spread of the sub-threshold current of sg13_lv_nmos and "
             "sg13_lv_pmos, alone, in stacks and side by side. We fit them to ngspice runs of the kit's models "
             "and replay the sizing paper's series and parallel splits against the fit.", ""]
    lines += run_lines(setup)
    lines += statistics_lines(found, processes)
    lines += seed_free_lines(setup, corner_list, figures)
    lines += current_lines(setup, figures.fitted, corner_list)
    lines += network_lines(setup, corner_list, figures)
    lines += acceptance_lines(setup, corner_list, figures.scores, figures.tallies)
    lines += limits_lines(setup, figures.scores, figures.residuals)
    target = build / "doc" / "fit.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines).rstrip() + "\n")

    folder = build / "doc" / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    plots(folder, setup, corner_list, figures)

    folder = build / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    data = {f"{corner} {device}": points for (corner, device), points in figures.scores.items()}
    (folder / "acceptance.json").write_text(json.dumps(data, indent=1) + "\n")


# PLOTS

def draw(axes, column, xs, modelled, measured, scale, label, size):
    """Model lines over ngspice points: the scaled median current above, the sigma of ln(I) below.

    measured maps an x to seed-free moments.
    """
    line = axes[0][column].plot(xs, [scale(x, m.mean) for x, m in zip(xs, modelled)], label=label)[0]
    axes[1][column].plot(xs, [m.sigma for m in modelled], color=line.get_color())
    points = sorted(measured)
    axes[0][column].plot(points, [scale(x, measured[x].mean) for x in points], "o",
                         color=line.get_color(), markersize=size)
    axes[1][column].plot(points, [measured[x].sigma for x in points], "o",
                         color=line.get_color(), markersize=size)


def plots(folder, setup, corner_list, figures):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    pairs = [(corner, device) for device in models.DEVICES for corner in corner_list]
    widths = setup.widths

    figure, axes = pyplot.subplots(2, len(pairs), figsize=(4 * len(pairs), 7), squeeze=False)
    fine = [widths[0] * (widths[-1] / widths[0]) ** (k / 60) for k in range(61)]
    for column, (corner, device) in enumerate(pairs):
        model = figures.fitted[(corner.name, device)]
        sweep = figures.moments[(corner.name, device)]["sweep"]
        for length in PLOT_LENGTHS:
            measured = {circuit.widths[0]: value for circuit, value in sweep.items()
                        if abs(circuit.length - length) < 1e-9}
            draw(axes, column, fine, [model.single(w, length) for w in fine], measured,
                 lambda width, mean: math.exp(mean) / width * 1e9, f"L {length:g} um", 3)
        axes[0][column].set_title(f"{device} {corner.name}")
        axes[0][column].set_ylabel("median current per width (nA/um)")
        axes[1][column].set_ylabel("seed-free sigma of ln(I)")
        for row in (0, 1):
            axes[row][column].set_xscale("log")
            axes[row][column].set_xticks(widths[::2], [f"{w:g}" for w in widths[::2]])
            axes[row][column].xaxis.set_minor_formatter(ticker.NullFormatter())
            axes[row][column].set_xlabel("W (um)")
            axes[row][column].grid(True, alpha=0.3)
        axes[0][column].legend(fontsize=7)
    figure.suptitle("Current model: lines, ngspice sweep: points")
    figure.tight_layout()
    figure.savefig(folder / "current.png", dpi=72)
    pyplot.close(figure)

    series_cases = [(total, length) for length in setup.stack_lengths for total in setup.fit_totals]
    series_cases.append((setup.series_total, setup.split_length))
    parallel_cases = [(total, setup.split_length) for total in setup.fit_totals + (setup.parallel_total,)]
    for kind, cases, counts, predict, name in (
            ("series", series_cases, setup.series_counts, models.series, "stack"),
            ("parallel", parallel_cases, setup.parallel_counts, models.parallel, "parallel")):
        figure, axes = pyplot.subplots(2, len(pairs), figsize=(4 * len(pairs), 7), squeeze=False)
        for column, (corner, device) in enumerate(pairs):
            model = figures.fitted[(corner.name, device)]
            moments = figures.moments[(corner.name, device)]
            for total, length in cases:
                measured = {}
                for stage in ("fit", "acceptance"):
                    for circuit, value in moments[stage].items():
                        if kind == "series" and circuit.kind != "series":
                            continue
                        if kind == "parallel" and circuit.kind not in ("parallel", "single"):
                            continue
                        if abs(sum(circuit.widths) - total) < 1e-6 and abs(circuit.length - length) < 1e-9:
                            measured[len(circuit.widths)] = value
                shown = [count for count in counts if total / count >= setup.narrowest - 1e-9]
                modelled = [predict(model, (total / count,) * count, length) for count in shown]
                replay = total not in setup.fit_totals
                label = f"{total:g} um" + (f", L {length:g}" if kind == "series" else "")
                label += " (replay)" if replay else ""
                draw(axes, column, shown, modelled, measured, lambda count, mean: math.exp(mean) * 1e9, label, 4)
            axes[0][column].set_title(f"{device} {corner.name}")
            axes[0][column].set_ylabel("median current (nA)")
            if kind == "series":
                axes[0][column].set_yscale("log")
            axes[1][column].set_ylabel("seed-free sigma of ln(I)")
            for row in (0, 1):
                axes[row][column].set_xticks(counts)
                axes[row][column].set_xlabel(f"devices in {kind}")
                axes[row][column].grid(True, alpha=0.3)
            axes[0][column].legend(fontsize=6)
        where = "the lengths given" if kind == "series" else f"L {setup.split_length:g} um"
        figure.suptitle(f"{kind.capitalize()} model at {where}: lines, ngspice seed-free figures: points")
        figure.tight_layout()
        figure.savefig(folder / f"{name}.png", dpi=72)
        pyplot.close(figure)


# SEEDS

def relative_spread(values):
    centre = sum(values) / len(values)
    spread = deviation(values) / centre if len(values) > 1 else 0.0
    return spread, max(abs(value / centre - 1) for value in values)


def seeds_text(setup, corner_list, bases, scores, tallies, threshold):
    """The seed rerun's report and the largest relative deviation of a normalised spread over the bases."""
    lines = [f"<!-- Generated by {setup.command} --seeds (make fit-seeds) from zitrim/fitreport.py -->", "",
             f"# Acceptance replay with {len(bases)} seed bases", "",
             f"We ran the acceptance splits of the fit again with seed bases {', '.join(map(str, bases))}, "
             f"{setup.acceptance_samples} samples a split, and scored each run against the committed models. "
             "The first table of each device and corner gives the normalised spread of each base, its relative "
             "standard deviation over the bases and its largest relative distance from their mean. The second "
             "gives the absolute sigma of ln(I) of every split, as sampled (raw) and seed-free, with the same "
             "two measures of how far it moves between bases.", ""]
    columns = " | ".join(f"Base {base}" for base in bases)
    lines += ["The sample deviation of the standardised threshold draw of the first device over each base's "
              "seeds, for the two-device stack:", "",
              f"| Device | Corner | {columns} |", "|---" * (2 + len(bases)) + "|"]
    for corner in corner_list:
        for device in models.DEVICES:
            lines.append(f"| {device} | {corner.name} | "
                         + " | ".join(f"{threshold[(corner.name, device, base)]:.3f}" for base in bases) + " |")
    lines.append("")
    worst = 0.0
    for corner in corner_list:
        for device in models.DEVICES:
            runs = [scores[(corner.name, device, base)] for base in bases]
            lines += [f"## {device} at {corner.name}", "",
                      "| Split | " + " | ".join(f"Spread, base {base}" for base in bases)
                      + " | Relative SD | Largest distance | " + columns + " |",
                      "|---" * (3 + 2 * len(bases)) + "|"]
            for index, point in enumerate(runs[0]):
                if point["reference"]:
                    continue
                values = [points[index]["spread"] for points in runs]
                spread, distance = relative_spread(values)
                worst = max(worst, spread)
                results = ["pass" if points[index]["pass"] else "miss" for points in runs]
                lines.append(f"| {point['kind']} {point['split']} | " + " | ".join(f"{v:.4f}" for v in values)
                             + f" | {100 * spread:.2f}% | {100 * distance:.2f}% | " + " | ".join(results) + " |")
            lines += ["", "Scored points that pass: " + ", ".join(
                f"{tallies[(corner.name, device, base)][0]} of {tallies[(corner.name, device, base)][1]} "
                f"with base {base}" for base in bases) + ".", ""]
            lines += ["| Split | " + " | ".join(f"Raw, base {base}" for base in bases)
                      + " | Raw SD | " + " | ".join(f"Seed-free, base {base}" for base in bases)
                      + " | Seed-free SD | Model |", "|---" * (4 + 2 * len(bases)) + "|"]
            for index, point in enumerate(runs[0]):
                raw = [points[index]["sigma"] for points in runs]
                free = [points[index]["seed_free_sigma"] for points in runs]
                lines.append(f"| {point['kind']} {point['split']} | " + " | ".join(f"{v:.4f}" for v in raw)
                             + f" | {100 * relative_spread(raw)[0]:.2f}% | " + " | ".join(f"{v:.4f}" for v in free)
                             + f" | {100 * relative_spread(free)[0]:.2f}% | {point['predicted_sigma']:.4f} |")
            lines.append("")
    return "\n".join(lines).rstrip() + "\n", worst

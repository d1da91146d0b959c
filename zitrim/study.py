import json
import subprocess
from dataclasses import replace
from datetime import datetime, timezone
from pathlib import Path

from . import bench, corners, prediction, size, spread, trim, units
from .cells import load_cells
from .errors import StepError
from .files import read_json, write_whole

COMMAND = spread.COMMAND
STAGES = ("kit", "calibrate", "fit", "choose", "study", "report")
KIT_EXTRACTED = Path("extracted_kit")


def arguments(parser):
    parser.add_argument("stage", choices=STAGES, help="part of the study to run, each reading the ones before")
    parser.add_argument("--cell-folder", default="cells", help="folder of the cell descriptions")
    parser.add_argument("--template", default="cells/template.toml", help="template of the sizing")
    parser.add_argument("--models", default="models", help="folder of the fitted models")
    parser.add_argument("--limits", default=str(corners.LIMITS), help="limits file with the ratio window")
    parser.add_argument("--drawn", nargs="*", default=[], metavar="CELL",
                        help="cells whose extracted netlists are studied too")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")


# FILES OF THE STAGES

def stage_file(build, name):
    return Path(build) / "spread" / f"{name}.json"


def write_records(build, name, records):
    write_whole(stage_file(build, name), json.dumps(records) + "\n")


def read_records(build, name):
    path = stage_file(build, name)
    records = read_json(path, f"{path} is missing; run the {name} stage of zitrim spread first")
    if not isinstance(records, list) or not records:
        raise StepError(f"{path} holds no study")
    for index, entry in enumerate(records):
        if not isinstance(entry, dict) or not {"cell", "netlist", "hash", "alone", "samples", "delays"} <= set(entry):
            raise StepError(f"{path} study {index + 1} is not a whole record")
    return records


def spreads_of(record):
    """The spread of every arc and edge of a study record, with the count of samples checked."""
    found = {}
    for arc, edges in record["delays"].items():
        for edge in spread.EDGES:
            values = edges.get(edge)
            if not isinstance(values, list) or len(values) != record["samples"]:
                raise StepError(f"{record['netlist']}: {arc} {edge} holds no {record['samples']} samples")
            found[(arc, edge)] = spread.spread_of(values)
    return found


def figures_of(record, cell=None):
    """Figures of a study record, under the name of our cell where the record is of its kit neighbour."""
    column = "alone" if record["alone"] else "path"
    return [spread.Figure(cell or record["cell"], record["netlist"], record["hash"], column, arc, edge, value)
            for (arc, edge), value in spreads_of(record).items()]


def checked(records, netlists, what):
    """The records of a stage, each matched to the netlist it names and refused where the hash moved."""
    by_source = {netlist.source: netlist for netlist in netlists}
    if len(records) != len(netlists):
        raise StepError(f"the {what} stage holds {len(records)} studies, where {len(netlists)} are asked for")
    pairs = []
    for record in records:
        netlist = by_source.get(record["netlist"])
        if netlist is None:
            raise StepError(f"the {what} stage holds {record['netlist']}, which is not among its netlists")
        if netlist.digest != record["hash"]:
            raise StepError(f"{record['netlist']} has changed since the {what} stage measured it; run it again")
        pairs.append((netlist, record))
    return pairs


# CALIBRATION AND FIT

def calibration_points(cells, fits, calibration, kit_records):
    """(netlist, arc, edge, terms, measured spread) of every calibrating edge, the kit neighbours of
    one stage among them. calibration pairs each netlist with its record."""
    points = []
    for netlist, record in calibration:
        cell = cells[netlist.cell.name]
        widths, lengths = prediction.netlist_sizes(cell, netlist.lines, netlist.source)
        points += edge_points(cell, fits, widths, lengths, record)
    for cell in cells.values():
        netlist = spread.kit_netlist(cell)
        try:
            widths, lengths = prediction.netlist_sizes(cell, netlist.lines, netlist.source, by_gate=True)
        except StepError:
            continue
        for record in kit_records:
            if record["alone"] and record["netlist"] == netlist.source:
                points += edge_points(cell, fits, widths, lengths, record)
    return points


def edge_points(cell, fits, widths, lengths, record):
    arcs = {arc.name: arc for arc in bench.bench_arcs(cell)}
    return [(record["netlist"], arc, edge, prediction.edge_terms(cell, fits, widths, lengths, arcs[arc], edge), value)
            for (arc, edge), value in spreads_of(record).items()]


def fitted(points):
    return prediction.fit([terms for _, _, _, terms, _ in points], [value.sigma_log for *_, value in points])


# CHOICE AMONG THE SHORTLIST

def candidate_netlist(cell, entry):
    text = size.candidate_cdl(cell, entry.trim.best.widths, entry.candidate.lengths)
    lines = spread.spice_lines(text, cell.name)
    label = f"zitrim size: {cell.name} at {entry.candidate.label()}"
    return spread.Netlist(cell, tuple(lines), label, spread.netlist_hash(text))


def decided(figures, kit_figures):
    """Decision of each edge against the kit's figure of the same arc, state and edge."""
    kit_by_key = {(entry.arc, entry.edge): entry.spread for entry in kit_figures}
    return {(entry.arc, entry.edge): spread.decide(entry.spread, kit_by_key[(entry.arc, entry.edge)])
            for entry in figures}


def monte_carlo_choice(trimmed, measured, kit_figures, window):
    """The trimmed candidate to keep once Monte Carlo has measured the eligible ones.

    The ratio window is the specification's and the spread only the study's, so balance comes first.
    The groups in turn are inside the band with no edge above the kit, inside the window with none
    above, inside the band, and inside the window, each taken by least slowest ss edge. Where no
    candidate reaches the window, the one whose ratio furthest from 1 lies nearest it is kept. A
    candidate that Monte Carlo did not measure, since its predicted spread rose past the filter,
    counts as above.
    """
    fitting = trim.fitting(trimmed)

    def holds(entry):
        return id(entry) in measured and spread.FAIL not in decided(measured[id(entry)], kit_figures).values()

    def in_band(entry):
        return entry.trim.best.reading.inside()

    def in_window(entry):
        return entry.trim.best.reading.inside(window)

    for test in (lambda entry: in_band(entry) and holds(entry), lambda entry: in_window(entry) and holds(entry),
                 in_band, in_window):
        group = [entry for entry in fitting if test(entry)]
        if group:
            return trim.fastest(group)
    return trim.nearest(fitting)


def choose_stage(args, cells, reference, found, kit_figures):
    """Trims the filtered shortlists, measures each eligible candidate and keeps one a cell."""
    build = Path(args.build)
    driver = spread.driver(cells)
    choices, figures, trims = [], [], {}

    def measure(group, setting):
        batch = size.trim_cells(group, setting, build / "spread" / "trim" / group[0].name, args.jobs)
        netlists, owners = [], []
        for name, cell_trim in batch.items():
            for entry in trim.eligible(cell_trim.trimmed):
                netlists.append(candidate_netlist(cell_trim.cell, entry))
                owners.append((name, entry))
        where = build / "spread" / "shortlist" / group[0].name
        studies = spread.planned(netlists, driver, spread.CONFIRMING_SAMPLES, where / "nominal", args.jobs,
                                 slowest=True)
        records = spread.measured(where, studies, args.jobs)
        measured = {}
        for (name, entry), record in zip(owners, records):
            measured[id(entry)] = figures_of(record)
            figures.extend(measured[id(entry)])
        for name, cell_trim in batch.items():
            neighbours = [entry for entry in kit_figures if entry.cell == name and entry.column == "alone"]
            kept = monte_carlo_choice(cell_trim.trimmed, measured, neighbours, setting.window(cell_trim.cell))
            text = size.candidate_cdl(cell_trim.cell, kept.trim.best.widths, kept.candidate.lengths)
            choices.append(spread.Choice(name, dict(kept.candidate.lengths), spread.netlist_hash(text)))
            trims[name] = replace(cell_trim, kept=kept)
        return batch

    measure([reference], found)
    kept = trims[reference.name].kept
    found = found.trimmed_reference(kept.trim.best.widths, kept.candidate.lengths)
    others = [cell for cell in cells.values() if cell.name != reference.name]
    measure(others, found)
    return choices, figures


# STUDY OF THE COMMITTED NETLISTS

def study_netlists(cells, drawn, build):
    """(cell, netlist) of our committed CDL of every cell, and of the extracted netlists of each drawn
    cell and its kit neighbour."""
    found = [(cell.name, spread.file_netlist(cell, Path("cdl") / f"{cell.name}.cdl")) for cell in cells.values()]
    for name in drawn:
        cell = cells[name]
        found.append((name, spread.file_netlist(cell, Path(build) / "extracted" / f"{name}.spice")))
        path = Path(build) / KIT_EXTRACTED / f"{cell.neighbour}.spice"
        if not path.is_file():
            raise StepError(f"{path} is missing; signoff extract writes it for the kit neighbour of {name}")
        found.append((name, spread.netlist_of(cell, path.read_text(), str(path), cell.neighbour)))
    return found


# RUN

def run_name():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise StepError("the study names its run by the git commit, and git could not tell it") from None
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    return f"make spread on {date} at commit {commit}" + (" with uncommitted changes" if dirty else "")


def kit_figures(cells, kit_records):
    netlists = [spread.kit_netlist(cell) for cell in cells.values() for _ in (True, False)]
    owners = {spread.kit_netlist(cell).source: cell.name for cell in cells.values()}
    pairs = checked(kit_records, netlists, "kit")
    return [figure for _, record in pairs for figure in figures_of(record, owners[record["netlist"]])]


def run(args):
    build = Path(args.build)
    cells = {cell.name: cell for cell in load_cells(args.cell_folder)}
    driver = spread.driver(cells)
    folder = build / "spread"

    if args.stage == "kit":
        studies = spread.planned(spread.kit_netlists(cells), driver, spread.SAMPLES, folder / "kit" / "nominal",
                                 args.jobs, columns=(True, False))
        write_records(build, "kit", spread.measured(folder / "kit", studies, args.jobs))
        return

    found = size.setting(args.template, args.models, args.limits, cells[size.REFERENCE_CELL])
    calibration = spread.calibration_netlists(cells, found)
    if args.stage == "calibrate":
        studies = spread.planned(calibration, driver, spread.CALIBRATION_SAMPLES, folder / "calibration" / "nominal",
                                 args.jobs)
        write_records(build, "calibration", spread.measured(folder / "calibration", studies, args.jobs))
        return

    kit_records = read_records(build, "kit")
    kit_found = kit_figures(cells, kit_records)
    pairs = checked(read_records(build, "calibration"), calibration, "calibration")
    points = calibration_points(cells, found.fits, pairs, kit_records)
    fit = fitted(points)
    base = spread.Record(fit.coefficients, fit.points, fit.rms_error, fit.worst_error, tuple(kit_found), (), ())
    if args.stage == "fit":
        write_whole(folder / "fit.toml", spread.record_text(base))
        print(f"zitrim spread: fitted {fit.points} edges, rms error {fit.rms_error:.1%}, "
              f"worst {fit.worst_error:+.1%}")
        return

    if args.stage == "choose":
        choices, figures = choose_stage(args, cells, cells[size.REFERENCE_CELL], replace(found, record=base), kit_found)
        text = spread.record_text(replace(base, choices=tuple(choices), figures=tuple(figures)))
        write_whole(folder / "choice.toml", text)
        write_whole(folder / "spread.toml", text)
        return

    owned = study_netlists(cells, args.drawn, build)
    netlists = [netlist for _, netlist in owned]
    if args.stage == "study":
        studies = spread.planned(netlists, driver, spread.SAMPLES, folder / "study" / "nominal", args.jobs,
                                 columns=(True, False), slowest=True)
        write_records(build, "study", spread.measured(folder / "study", studies, args.jobs))
        return

    chosen = spread.read_record(folder / "choice.toml")
    study_pairs = checked(read_records(build, "study"), [netlist for netlist in netlists for _ in (True, False)],
                          "study")
    owners = {netlist.source: name for name, netlist in owned}
    study_found = [figure for _, record in study_pairs for figure in figures_of(record, owners[record["netlist"]])]
    record = replace(base, choices=chosen.choices, figures=chosen.figures + tuple(study_found))
    write_whole(folder / "spread.toml", spread.record_text(record))
    write_whole(build / "doc" / "spread.md", report_text(cells, record, points, fit, run_name()))
    print(f"zitrim spread: wrote {folder / 'spread.toml'} and {build / 'doc' / 'spread.md'}")
    for name, ours, theirs, decision in decision_rows(cells, record, cdl_sources):
        if decision != spread.PASS:
            print(f"zitrim spread: {name} {arc_labels(cells[name])[ours.arc]} {ours.edge} is {decision}, "
                  f"{ours.spread.sigma_log:.3f} ± {ours.spread.sigma_log_error:.3f} against the kit's "
                  f"{theirs.spread.sigma_log:.3f} ± {theirs.spread.sigma_log_error:.3f}")


# READING THE COMMITTED STUDY

def current_hashes(record, cells):
    """The hash of each netlist that the record's figures name, as the files read now."""
    hashes = {}
    kit_sources = {spread.kit_netlist(cell).source: spread.kit_netlist(cell).digest for cell in cells.values()}
    for entry in record.kit + record.figures:
        if entry.netlist in kit_sources:
            hashes[entry.netlist] = kit_sources[entry.netlist]
        elif not entry.netlist.startswith("zitrim size:"):
            hashes[entry.netlist] = spread.file_hash(entry.netlist)
    return hashes


def read_study(cells, path=spread.RECORD):
    """The committed record, refused where a netlist it measured has changed since."""
    record = spread.read_record(path)
    spread.check_hashes(record.kit + record.figures, current_hashes(record, cells))
    return record


# REPORT

def percent(value, error):
    return f"{value:.3f} ± {error:.3f}"


def arc_labels(cell):
    return {arc.name: arc.label() for arc in bench.bench_arcs(cell)}


def decision_rows(cells, record, netlist_of_cell):
    """(cell, arc, edge, ours, kit, decision) of every edge that the study measured alone on the netlist
    that netlist_of_cell names for the cell, against the kit's figure of the same arc and state."""
    rows = []
    for name, cell in cells.items():
        source, kit_source = netlist_of_cell(cell)
        ours = [entry for entry in record.figures if entry.cell == name and entry.netlist == source
                and entry.column == "alone"]
        theirs = {(entry.arc, entry.edge): entry for entry in record.kit + record.figures
                  if entry.cell == name and entry.netlist == kit_source and entry.column == "alone"}
        for entry in ours:
            kit_entry = theirs.get((entry.arc, entry.edge))
            if kit_entry is None:
                raise StepError(f"the study has no kit figure for {name} {entry.arc} {entry.edge} on {kit_source}")
            rows.append((name, entry, kit_entry, spread.decide(entry.spread, kit_entry.spread)))
    return rows


def path_figure(record, entry):
    found = [other for other in record.kit + record.figures if other.cell == entry.cell
             and other.netlist == entry.netlist and other.arc == entry.arc and other.edge == entry.edge
             and other.column == "path"]
    return f"{found[0].spread.sigma_log:.3f}" if found else "not run"


def table_of(cells, record, rows):
    lines = ["| Cell | Arc | Edge | Ours sigma/mean | Kit sigma/mean | Ours sigma ln | Kit sigma ln | Ours over kit | "
             "Decision | Ours in a path | Kit in a path |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, ours, theirs, decision in rows:
        label = arc_labels(cells[name])[ours.arc]
        lines.append(f"| {name} | {label} | {ours.edge} | "
                     f"{percent(ours.spread.sigma_over_mean, ours.spread.sigma_over_mean_error)} | "
                     f"{percent(theirs.spread.sigma_over_mean, theirs.spread.sigma_over_mean_error)} | "
                     f"{percent(ours.spread.sigma_log, ours.spread.sigma_log_error)} | "
                     f"{percent(theirs.spread.sigma_log, theirs.spread.sigma_log_error)} | "
                     f"{ours.spread.sigma_log / theirs.spread.sigma_log:.2f} | {decision} | "
                     f"{path_figure(record, ours)} | {path_figure(record, theirs)} |")
    return lines


def cdl_sources(cell):
    return f"cdl/{cell.name}.cdl", spread.kit_netlist(cell).source


def report_text(cells, record, points, fit, run):
    cdl_rows = decision_rows(cells, record, cdl_sources)
    drawn = sorted({entry.cell for entry in record.figures if entry.netlist.endswith(".spice")
                    and "/extracted/" in entry.netlist})
    extracted_rows = decision_rows({name: cells[name] for name in drawn}, record,
                                   lambda cell: (f"build/extracted/{cell.name}.spice",
                                                 f"build/{KIT_EXTRACTED}/{cell.neighbour}.spice"))
    counts = {decision: sum(1 for *_, found in cdl_rows if found == decision)
              for decision in (spread.PASS, spread.UNDECIDED, spread.FAIL)}
    lines = [
        f"<!-- Generated by {COMMAND} -->",
        "# Delay spread against the kit",
        "",
        "We measure the delay spread of every cell and of its kit neighbour on the ratio bench at "
        f"{spread.CORNER}, under the kit's `mos_tt_mismatch` models. The kit's sg13g2_inv_1 shapes, drives "
        "and loads both cells, so resizing our inverter moves no figure of the kit's. Each netlist runs "
        f"{spread.SAMPLES} samples in one ngspice process, and sample i of every netlist is drawn after "
        f"`setseed {spread.FIRST_SEED} + i` and `mc_source`, so ours and the kit's share their seeds. "
        "In the first columns only the cell under test varies (`mm_ok=0` on the drivers and loads). The "
        "columns headed 'in a path' let every device vary.",
        "",
        f"Our cells run each arc in its slowest side state by nominal delay at tt. The kit neighbours run "
        "every arc and state, and each of our edges is compared with the kit's in the same state. The "
        "standard errors come from a bootstrap of "
        f"{spread.RESAMPLES} resamples. An edge more than {spread.DECIDING_ERRORS:g} standard errors of the "
        "difference below the kit's sigma of ln(delay) is below, one more than that above is above, and "
        "one between is undecided, which does not count as a pass.",
        "",
        f"All figures come from {run}.",
        "",
        "## Results on the CDL",
        "",
        f"Of {len(cdl_rows)} edges, {counts[spread.PASS]} are below the kit's, {counts[spread.UNDECIDED]} "
        f"are undecided and {counts[spread.FAIL]} are above.",
        "",
    ]
    lines += table_of(cells, record, cdl_rows)
    lines += ["", "## Results on the extracted netlists", ""]
    if extracted_rows:
        lines += ["Only the drawn cells have extracted netlists. Each is compared with its kit neighbour, "
                  "extracted by `signoff extract` from the kit's layout.", ""]
        lines += table_of(cells, record, extracted_rows)
    else:
        lines += ["No cell is drawn, so no extracted netlist was measured."]
    lines += ["", "## Prediction", "",
              "The sizing predicts each edge's sigma of ln(delay) as the square root of a weighted sum of five "
              "terms, each from the fitted current models. Every stage on the edge's chain weighs in by the "
              "square of its share of the edge, taking its model delay and half the ramp into it. The first "
              "stage's ramp is the kit inverter's into the cell's pin, and a later stage's the delay of the one "
              "before.",
              "",
              "- lone and stack: the sigma of ln(I) of the stage's conducting paths, one device or a stack, "
              "divided by one plus ramp over delay, all squared.",
              "- ramped: the same sigma times ramp over delay plus ramp, squared, which a stage far slower "
              "than its input keeps.",
              "- opposing: the squared sigma of ln(I) of the devices of the other network that turn off, "
              "times ramp over delay, divided by the square of one plus ramp over delay.",
              "- behind: the squared sigma of the stage before, which reaches a later stage through its ramp.",
              "",
              "Each subset of the terms is fitted by least squares on the squared sigma relative to each edge's "
              "own, and the subset of least rms relative error of the sigma whose coefficients are all "
              "positive is kept.",
              "",
              "| Term | Coefficient |", "|---|---|"]
    lines += [f"| {name} | {value:.4g} |" for name, value in fit.coefficients.items()]
    calibrating = ", ".join(spread.CALIBRATION_CELLS)
    lengths = ", ".join(f"{units.step_microns(n):g}/{units.step_microns(p):g}" for n, p in spread.CALIBRATION_LENGTHS)
    lines += ["", f"The fit takes {fit.points} edges. They are those of {calibrating}, each at Algorithm 1's "
              f"untrimmed sizes for the N/P gate lengths {lengths} um and {spread.CALIBRATION_SAMPLES} samples, "
              f"and those of the kit neighbours of one stage, at {spread.SAMPLES} samples. The kit's buf_2, mux2_1, "
              "xor2_1 and dfrbp_1 are left out, since their devices do not map onto our descriptions. The rms "
              f"relative error is {fit.rms_error:.1%} and the worst {fit.worst_error:+.1%}.", "",
              "| Netlist | Arc | Edge | Monte Carlo | Predicted | Error |", "|---|---|---|---|---|---|"]
    for source, arc, edge, terms, value in points:
        predicted = fit.predict(terms)
        lines.append(f"| {source} | {arc} | {edge} | {value.sigma_log:.3f} | {predicted:.3f} | "
                     f"{predicted / value.sigma_log - 1:+.1%} |")
    lines += ["", "## Netlists", "", "| Netlist | SHA-256 |", "|---|---|"]
    seen = {}
    for entry in record.kit + record.figures:
        seen.setdefault(entry.netlist, entry.hash)
    lines += [f"| {source} | {digest[:16]} |" for source, digest in seen.items()]
    return "\n".join(lines) + "\n"

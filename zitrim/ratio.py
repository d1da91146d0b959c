import math
import os
import re
import sys
from pathlib import Path

from .errors import StepError
from .spice import PROBLEM

LINE = re.compile(r"^\s*delay_(rise|fall)_(\w+)\s*=\s*(\S+)")
MEASURE = re.compile(r"^\s*\.meas(?:ure)?\s+tran\s+delay_(rise|fall)_(\w+)\s", re.I)


def measured_delays(deck):
    """The (edge, arc) pairs that a bench deck measures."""
    found = set()
    for line in deck.splitlines():
        match = MEASURE.match(line)
        if match:
            found.add((match.group(1).lower(), match.group(2).lower()))
    if not found:
        raise StepError("the deck measures no delay")
    return found


def read_delays(text, expected):
    """Rise and fall delay of each arc from the lines 'delay_rise_ARC = value' of a bench log.

    ngspice prints a failed measure as an error and carries on, so every error line stops the read, and
    every delay that the deck measures must be there.
    """
    delays = {}
    for line in text.splitlines():
        if PROBLEM.search(line):
            raise StepError(f"the bench log reports a problem: {line.strip()}")
        match = LINE.match(line)
        if not match:
            continue
        edge, arc, value = match.group(1), match.group(2).lower(), match.group(3)
        try:
            number = float(value)
        except ValueError:
            raise StepError(f"the {edge} delay of arc {arc} reads '{value}', which is not a number") from None
        if not (math.isfinite(number) and number > 0):
            raise StepError(f"the {edge} delay of arc {arc} is {value}, which is not a positive delay")
        if edge in delays.setdefault(arc, {}):
            raise StepError(f"the {edge} delay of arc {arc} is printed twice")
        delays[arc][edge] = number
    if not delays:
        raise StepError("the bench printed no delay")
    printed = {(edge, arc) for arc, edges in delays.items() for edge in edges}
    for edge, arc in sorted(expected - printed):
        raise StepError(f"the {edge} delay of arc {arc} is measured in the deck but missing from the log")
    for edge, arc in sorted(printed - expected):
        raise StepError(f"the {edge} delay of arc {arc} is printed but the deck does not measure it")
    for arc, edges in delays.items():
        for edge in ("rise", "fall"):
            if edge not in edges:
                raise StepError(f"arc {arc} has no {edge} delay")
    return delays


def ratios(delays):
    return {arc: edges["rise"] / edges["fall"] for arc, edges in delays.items()}


def least_ratio(values):
    """The least rise to fall ratio and its arc; the first such arc on a tie."""
    if not values:
        raise StepError("there is no ratio to pick from")
    arc = min(values, key=values.get)
    return arc, values[arc]


def greatest_ratio(values):
    """The greatest rise to fall ratio and its arc; the first such arc on a tie."""
    if not values:
        raise StepError("there is no ratio to pick from")
    arc = max(values, key=values.get)
    return arc, values[arc]


def report(text, deck):
    values = ratios(read_delays(text, measured_delays(deck)))
    _, least = least_ratio(values)
    _, greatest = greatest_ratio(values)

    # Full precision, so that a ratio just past a limit is never printed on it
    return [f"ratio_min = {least!r}", f"ratio_max = {greatest!r}"]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m zitrim.ratio DECK", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("zitrim ratio: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    deck, log = Path(arguments[0]), Path(folder) / "run.log"
    try:
        deck_text = deck.read_text()
        log_text = log.read_text()
    except OSError as error:
        print(f"zitrim ratio: cannot read {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        lines = report(log_text, deck_text)
    except StepError as error:
        print(f"zitrim ratio: {log}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

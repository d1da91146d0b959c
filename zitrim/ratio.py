import math
import os
import re
import sys
from pathlib import Path

from .errors import StepError

LINE = re.compile(r"^\s*delay_(rise|fall)_(\w+)\s*=\s*(\S+)")


def read_delays(text):
    """Rise and fall delay of each arc from the lines 'delay_rise_ARC = value' of a bench log."""
    delays = {}
    for line in text.splitlines():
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


def report(text):
    values = ratios(read_delays(text))
    _, least = least_ratio(values)
    _, greatest = greatest_ratio(values)
    return [f"ratio_min = {least:.6g}", f"ratio_max = {greatest:.6g}"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("zitrim ratio: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        lines = report(log.read_text())
    except OSError as error:
        print(f"zitrim ratio: cannot read {log}: {error.strerror}", file=sys.stderr)
        return 1
    except StepError as error:
        print(f"zitrim ratio: {log}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from zitrim import spice
from zitrim.errors import StepError

KIT = spice.kit.KIT
VDD = 0.30
PERIOD = 1 / 32768
PUSHOUT = 0.10
TIMEOUT = 900
DECKS = ("aoi21_side_states", "dfrbp_setup_pushout", "nand2_fo3_ss", "dfrbp_setup_ss")
STATES = ((1, 0), (0, 1), (0, 0))
SWEEP_POINTS = 16
PROBLEM = re.compile(r"error|fail|warning|abort|fatal|no such vector|no such variable", re.IGNORECASE)


class BenchError(Exception):
    pass


# SIMULATION

def spiceinit():
    try:
        return spice.kit.spice_init()
    except spice.kit.KitError as error:
        raise BenchError(str(error)) from None


def simulate(deck, build):
    source = HERE / f"{deck}.sp"
    if not source.is_file():
        raise BenchError(f"the deck {source} is missing")
    folder = Path(build) / "review" / deck
    if folder.exists():
        shutil.rmtree(folder)
    try:
        text = spice.run_deck(folder, source.read_text(), TIMEOUT)
    except StepError as error:
        raise BenchError(f"{deck}: {error}") from None
    return text, ""


# PARSING

def number(deck, text):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{deck}: '{text}' in a result line is not a number")
    if not math.isfinite(value):
        raise BenchError(f"{deck}: '{text}' in a result line is not finite")
    return value


def rows(deck, stdout, stderr):
    for stream in (stdout, stderr):
        for line in stream.splitlines():
            if PROBLEM.search(line):
                raise BenchError(f"{deck}: ngspice reported '{line.strip()}'")
    found = {}
    for line in stdout.splitlines():
        words = line.split()
        if not words or words[0] != "result":
            continue
        if len(words) < 3:
            raise BenchError(f"{deck}: the result line '{line.strip()}' is incomplete")
        found.setdefault(words[1], []).append(words[2:])
    if not found:
        raise BenchError(f"{deck}: ngspice printed no result line")
    return found


def fields(deck, found, key, count, times=1):
    if key not in found:
        raise BenchError(f"{deck}: the result '{key}' is missing")
    lines = found[key]
    if len(lines) != times:
        raise BenchError(f"{deck}: the result '{key}' came {len(lines)} times, not {times}")
    for words in lines:
        if len(words) != count:
            raise BenchError(f"{deck}: the result '{key}' has {len(words)} fields, not {count}")
    return lines


def delay(deck, text):
    value = number(deck, text)
    if value <= 0:
        raise BenchError(f"{deck}: the delay {text} is not positive")
    return value


# SIDE-INPUT STATES

def side_states(found):
    deck = "aoi21_side_states"
    states = {}
    for words in fields(deck, found, "state", 4, times=len(STATES)):
        key = (int(number(deck, words[0])), int(number(deck, words[1])))
        states[key] = (delay(deck, words[2]), delay(deck, words[3]))
    missing = [state for state in STATES if state not in states]
    if missing:
        raise BenchError(f"{deck}: no delays for the side-input state {missing[0]}")
    return states


def ratio_range(states):
    ratios = {state: rise / fall for state, (rise, fall) in states.items()}
    least = min(ratios, key=ratios.get)
    greatest = max(ratios, key=ratios.get)
    return ratios, least, greatest


# SETUP AGAINST CLK TO Q

def within(delay_value, relaxed, limit=PUSHOUT):
    return delay_value <= (1 + limit) * relaxed


def setup_row(deck, found):
    words = fields(deck, found, "setup", 5)[0]
    if number(deck, words[0]) != 0:
        raise BenchError(f"{deck}: the bisection did not converge within its run count")
    return [number(deck, word) for word in words[1:]]


def bisections(deck, found):
    steps = []
    for words in found.get("bisect", []):
        if len(words) != 7:
            raise BenchError(f"{deck}: a bisection line has {len(words)} fields, not 7")
        steps.append([number(deck, word) for word in words])
    if not steps:
        raise BenchError(f"{deck}: the bisection printed no step")
    return steps


def pushout(found):
    deck = "dfrbp_setup_pushout"
    before = [number(deck, word) for word in fields(deck, found, "state", 2)[0]]
    if max(before) > 0.1 * VDD:
        raise BenchError(f"{deck}: Q is not low before the capturing edge")
    relaxed_setup, relaxed = fields(deck, found, "relaxed", 2)[0]
    relaxed = delay(deck, relaxed)
    sweep = []
    for setup, value in fields(deck, found, "sweep", 2, times=SWEEP_POINTS):
        sweep.append((number(deck, setup), None if value == "none" else delay(deck, value)))
    captured = [value is not None for _, value in sweep]
    held = [value is not None and within(value, relaxed) for _, value in sweep]
    for name, flags in (("capture", captured), ("10% pushout", held)):
        if not flags[0] or flags[-1]:
            raise BenchError(f"{deck}: the sweep does not bracket the {name} edge, so the bisection has no valid start")
        if flags != sorted(flags, reverse=True):
            raise BenchError(f"{deck}: the {name} criterion passes again below a failing setup, so one edge is not defined")
    smallest = min((setup, value) for setup, value in sweep if value is not None)
    steps = bisections(deck, found)
    edge, edge_delay, rule, rule_delay = setup_row(deck, found)
    if not within(rule_delay, relaxed):
        raise BenchError(f"{deck}: the passing end of the pushout bisection is itself past {PUSHOUT:.0%}")
    if edge > rule:
        raise BenchError(f"{deck}: the capture edge {edge:g} s lies above the 10% pushout setup {rule:g} s")
    return {
        "relaxed_setup": number(deck, relaxed_setup),
        "relaxed": relaxed,
        "sweep": sweep,
        "smallest": smallest,
        "steps": len(steps),
        "edge": (edge, edge_delay),
        "rule": (rule, rule_delay),
    }


# SLOW CORNER STAGES AND DEPTH

def nand2_arcs(found):
    deck = "nand2_fo3_ss"
    arcs = {}
    for words in fields(deck, found, "arc", 3, times=2):
        arcs[words[0]] = (delay(deck, words[1]), delay(deck, words[2]))
    if sorted(arcs) != ["A", "B"]:
        raise BenchError(f"{deck}: the arcs are {sorted(arcs)}, not A and B")
    return arcs


def slow_setup(found):
    deck = "dfrbp_setup_ss"
    rise_before, fall_before = [number(deck, word) for word in fields(deck, found, "state", 2)[0]]
    if rise_before > 0.1 * VDD or fall_before < 0.9 * VDD:
        raise BenchError(f"{deck}: the flip-flops do not hold their starting values before the capturing edge")
    words = fields(deck, found, "relaxed", 3)[0]
    relaxed = (delay(deck, words[1]), delay(deck, words[2]))
    words = fields(deck, found, "lower", 3)[0]
    rise_low, fall_low = number(deck, words[1]), number(deck, words[2])
    if rise_low > 0.5 * VDD or fall_low < 0.5 * VDD:
        raise BenchError(f"{deck}: a flip-flop captures at the lower end of the bracket, so the bisection has no valid start")
    bisections(deck, found)
    rise_setup, rise_delay, fall_setup, fall_delay = setup_row(deck, found)
    for value, base in ((rise_delay, relaxed[0]), (fall_delay, relaxed[1])):
        if not within(value, base):
            raise BenchError(f"{deck}: the passing end of a bisection is itself past {PUSHOUT:.0%}")
    return {"relaxed": relaxed, "rise": (rise_setup, rise_delay), "fall": (fall_setup, fall_delay)}


def worst(pairs):
    name = max(pairs, key=lambda key: pairs[key])
    return name, pairs[name]


def arrival(levels, factor, clock_to_q, gate, setup):
    return factor * (clock_to_q + levels * gate) + setup


def max_levels(factor, clock_to_q, gate, setup, period=PERIOD, limit=16):
    levels = -1
    for count in range(limit + 1):
        if arrival(count, factor, clock_to_q, gate, setup) > period:
            break
        levels = count
    return levels


# LOGNORMAL DERATES

def lognormal_factors(spread, sigmas=3):
    sigma = math.sqrt(math.log(1 + spread**2))
    return math.exp(-sigmas * sigma), math.exp(sigmas * sigma)


def hold_margins(buffer, clock_to_q, spread):
    plan = 1 + 3 * spread
    early, late = lognormal_factors(spread)
    planned = plan * (buffer + clock_to_q) - plan * buffer
    split = early * (buffer + clock_to_q) - late * buffer
    return plan, early, late, planned, split


def hold_statistics(buffer, clock_to_q, spread):
    mean = clock_to_q
    sigma = spread * math.sqrt(2 * buffer**2 + clock_to_q**2)
    return mean, sigma


# REPORT

def ns(value):
    return f"{value * 1e9:.1f} ns"


def us(value):
    return f"{value * 1e6:.2f} us"


def report(found):
    lines = []

    def table(title, header, body):
        widths = [max(len(str(row[column])) for row in [header] + body) for column in range(len(header))]
        lines.append(title)
        for row in [header] + body:
            lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
        lines.append("")

    # case 1
    plan, early, late, planned, split = hold_margins(2e-6, 5e-6, 0.31)
    table(
        "Case 1, hold between adjacent flip-flops at ss, hand calculation (buffer 2 us, CLK to Q 5 us, sigma/mean 0.31)",
        ["derate", "launch buffer", "CLK to Q", "capture buffer", "data less capture clock"],
        [
            [f"plan, every cell x{plan:.2f}", us(plan * 2e-6), us(plan * 5e-6), us(plan * 2e-6), us(planned)],
            [f"lognormal, early x{early:.3f}, late x{late:.3f}", us(early * 2e-6), us(early * 5e-6), us(late * 2e-6), us(split)],
        ],
    )
    mean, sigma = hold_statistics(2e-6, 5e-6, 0.31)
    lines.append(
        f"independent normal cells instead: margin mean {us(mean)}, sigma {us(sigma)}, mean less 3 sigma {us(mean - 3 * sigma)}"
    )
    lines.append("")

    # case 2
    arcs = nand2_arcs(found["nand2_fo3_ss"])
    slow = slow_setup(found["dfrbp_setup_ss"])
    gate_arc, gate = worst({f"{pin} {edge}": arcs[pin][index] for pin in arcs for index, edge in enumerate(("rise", "fall"))})
    clock_edge, clock_to_q = worst({"rise": slow["relaxed"][0], "fall": slow["relaxed"][1]})
    setup_edge, setup = worst({"rising D": slow["rise"][0], "falling D": slow["fall"][0]})
    table(
        "Case 2, kit stages at ss_0p30V_25C (nand2_fo3_ss.sp, dfrbp_setup_ss.sp)",
        ["figure", "rise", "fall"],
        [
            ["nand2_1 A to Y, fanout 3", us(arcs["A"][0]), us(arcs["A"][1])],
            ["nand2_1 B to Y, fanout 3", us(arcs["B"][0]), us(arcs["B"][1])],
            ["dfrbp_1 CLK to Q, fanout 3", us(slow["relaxed"][0]), us(slow["relaxed"][1])],
            ["dfrbp_1 setup, CLK to Q within 10%", us(slow["rise"][0]), us(slow["fall"][0])],
        ],
    )
    budgets = [
        ["review, 1 + 3 x 0.20", 1.6, 5e-6, 3e-6, 6e-6],
        ["review, 1 + 3 x 0.31", 1.93, 7e-6, 4e-6, 6e-6],
    ]
    for name, spread in (("0.20", 0.20), ("0.31", 0.31)):
        budgets.append([f"measured, 1 + 3 x {name}", 1 + 3 * spread, clock_to_q, gate, setup])
    for name, spread in (("0.20", 0.20), ("0.31", 0.31)):
        budgets.append([f"measured, lognormal {name}", lognormal_factors(spread)[1], clock_to_q, gate, setup])
    body = []
    for name, factor, cq, stage, constraint in budgets:
        body.append(
            [name, f"{factor:.2f}", us(cq), us(stage), us(constraint)]
            + [us(arrival(count, factor, cq, stage, constraint)) for count in (1, 2, 4)]
            + [str(max_levels(factor, cq, stage, constraint))]
        )
    table(
        f"Case 2, setup budget against the {us(PERIOD)} period (measured worst: CLK to Q {clock_edge}, nand2 {gate_arc}, setup {setup_edge})",
        ["figures and derate", "factor", "CLK to Q", "gate", "setup", "1 level", "2 levels", "4 levels", "levels that fit"],
        body,
    )

    # case 3
    states = side_states(found["aoi21_side_states"])
    ratios, least, greatest = ratio_range(states)
    table(
        "Case 3, sg13g2_a21oi_1 B1 to Y at tt_0p30V_25C (aoi21_side_states.sp)",
        ["A1 A2", "rise", "fall", "rise/fall"],
        [[f"{a1}  {a2}", ns(states[(a1, a2)][0]), ns(states[(a1, a2)][1]), f"{ratios[(a1, a2)]:.3f}"] for a1, a2 in STATES],
    )
    lines.append(
        f"least ratio {ratios[least]:.3f} at A1 A2 = {least[0]} {least[1]}, greatest {ratios[greatest]:.3f} at {greatest[0]} {greatest[1]}, "
        f"least over greatest {ratios[least] / ratios[greatest]:.3f}"
    )
    lines.append("")

    # case 4
    flop = pushout(found["dfrbp_setup_pushout"])
    relaxed = flop["relaxed"]
    body = []
    for setup_value, value in flop["sweep"]:
        if value is None:
            body.append([ns(setup_value), "no capture", "", "fails"])
        else:
            body.append([ns(setup_value), ns(value), f"{value / relaxed - 1:+.1%}", "passes" if within(value, relaxed) else "fails"])
    table(
        f"Case 4, sg13g2_dfrbp_1 D rising at tt_0p30V_25C (dfrbp_setup_pushout.sp), relaxed CLK to Q {ns(relaxed)} at {ns(flop['relaxed_setup'])} setup",
        ["setup", "CLK to Q", "growth", "10% rule"],
        body,
    )
    small_setup, small_delay = flop["smallest"]
    edge, edge_delay = flop["edge"]
    rule, rule_delay = flop["rule"]
    table(
        f"Case 4, bisection from the sweep's ends, stop at 5% or 10 ns ({flop['steps']} runs)",
        ["capture counts when", "setup", "CLK to Q", "growth"],
        [
            ["smallest passing sweep point", ns(small_setup), ns(small_delay), f"{small_delay / relaxed - 1:+.1%}"],
            ["Q reaches its value (plan)", ns(edge), ns(edge_delay), f"{edge_delay / relaxed - 1:+.1%}"],
            ["CLK to Q within 10% (rule)", ns(rule), ns(rule_delay), f"{rule_delay / relaxed - 1:+.1%}"],
        ],
    )
    return "\n".join(lines)


def main(argv=None):
    options = argparse.ArgumentParser(prog="benches/review/run.py")
    options.add_argument("--build", default="build", help="folder that the runs and results go under")
    options.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice processes at once")
    args = options.parse_args(argv)
    try:
        spiceinit()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            outputs = dict(zip(DECKS, pool.map(lambda deck: simulate(deck, args.build), DECKS)))
        found = {deck: rows(deck, *outputs[deck]) for deck in DECKS}
        text = report(found)
    except BenchError as error:
        print(f"review-cases: {error}", file=sys.stderr)
        return 1
    result = Path(args.build) / "review" / "results.txt"
    result.write_text("# Generated by benches/review/run.py\n\n" + text + "\n")
    print(text)
    print(f"written to {result}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

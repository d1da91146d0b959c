import itertools
import re
from dataclasses import dataclass

from . import liberty
from .errors import StepError
from .files import write_whole as write

# Specify delays come from this point of the reference corner's tables: the
# middle input slew and the middle load of the 7 by 7 index.
REFERENCE_ROW = 3
REFERENCE_COLUMN = 3


# FUNCTIONS

@dataclass(frozen=True)
class Grammar:
    name: str
    levels: tuple
    negations: tuple
    suffixes: tuple = ()
    juxtaposed: str | None = None

    @property
    def marks(self):
        return {mark for _, operators in self.levels for mark in operators} | {*self.negations, *self.suffixes}


# Liberty binds XOR tighter than AND and reads two operands side by side as an AND.
# Verilog binds AND tighter than XOR. Levels run from the loosest to the tightest.
LIBERTY = Grammar("Liberty", (("or", ("|", "+")), ("and", ("&", "*")), ("xor", ("^",))),
                  negations=("!",), suffixes=("'",), juxtaposed="and")
VERILOG = Grammar("Verilog", (("or", ("|",)), ("xor", ("^",)), ("and", ("&",))), negations=("~",))

WRITTEN = {"and": " & ", "or": " | ", "xor": " ^ "}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def parse_function(text, pins, grammar):
    """The tree of a function of the pins, as ("pin", name), ("not", tree) or (operation, trees)."""

    def fail(reason):
        raise StepError(f"the {grammar.name} function '{text}' {reason}")

    items = []
    for match in re.finditer(r"\s*([A-Za-z_][A-Za-z0-9_]*|\S)", text):
        token = match.group(1)
        if token not in pins and token not in grammar.marks | {"(", ")"}:
            fail(f"has '{token}', which is no operator or input")
        items.append(token)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def begins_operand(token):
        return token is not None and (token == "(" or token in grammar.negations or bool(NAME.fullmatch(token)))

    def level(depth):
        if depth == len(grammar.levels):
            return negation()
        kind, operators = grammar.levels[depth]
        terms = [level(depth + 1)]
        while True:
            if peek() in operators:
                take()
            elif not (kind == grammar.juxtaposed and begins_operand(peek())):
                break
            terms.append(level(depth + 1))
        return terms[0] if len(terms) == 1 else (kind, tuple(terms))

    def negation():
        if peek() in grammar.negations:
            take()
            return ("not", negation())
        tree = operand()
        while peek() in grammar.suffixes:
            take()
            tree = ("not", tree)
        return tree

    def operand():
        token = take()
        if token == "(":
            tree = level(0)
            if take() != ")":
                fail("has a '(' that is not closed")
            return tree
        if token is None:
            fail("ends where an input belongs")
        if not NAME.fullmatch(token):
            fail(f"has '{token}' where an input belongs")
        return ("pin", token)

    if not items:
        fail("is empty")
    tree = level(0)
    if peek() is not None:
        fail(f"has '{peek()}' after a complete expression")
    return tree


def value(tree, levels):
    kind = tree[0]
    if kind == "pin":
        return levels[tree[1]]
    if kind == "not":
        return 1 - value(tree[1], levels)
    values = [value(term, levels) for term in tree[1]]
    if kind == "and":
        return int(all(values))
    if kind == "or":
        return int(any(values))
    return sum(values) % 2


def verilog_text(tree, outermost=True):
    """Verilog with every operation inside an operation in parentheses, so that no precedence is left to read."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "not":
        return "~" + verilog_text(tree[1], False)
    text = WRITTEN[kind].join(verilog_text(term, False) for term in tree[1])
    return text if outermost else f"({text})"


def expression(function, pins):
    """A Liberty function of the cell's pins as a Verilog expression of the same meaning."""
    return verilog_text(parse_function(function, pins, LIBERTY))


def compare(cell, output, written):
    """Fails where the Verilog expression of an output and the cell's networks disagree."""
    tree = parse_function(written, cell.inputs, VERILOG)
    differences = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        vector = dict(zip(cell.inputs, levels))
        expected = cell.evaluate(vector)[output]
        found = value(tree, vector)
        if found != expected:
            state = " ".join(f"{pin}={level}" for pin, level in vector.items())
            differences.append(f"{found} against {expected} at {state}")
    if differences:
        raise StepError(f"{cell.name} pin {output}: the Verilog '{written}' of the function "
                        f"'{cell.pins[output].function}' differs from the cell's networks, giving "
                        + ", ".join(differences))


def checked_expression(cell, output):
    try:
        written = expression(cell.pins[output].function, cell.inputs)
    except StepError as error:
        raise StepError(f"{cell.name} pin {output}: {error}") from None
    compare(cell, output, written)
    return written


def moves(cell, pin, output):
    """Whether some state of the other inputs lets the pin move the output."""
    others = [name for name in cell.inputs if name != pin]
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        if cell.evaluate({**side, pin: 0})[output] != cell.evaluate({**side, pin: 1})[output]:
            return True
    return False


# MODEL

def model_text(cell, library, corner_name, command):
    source = library.source
    signals = [port for port in cell.ports if cell.pins[port].use is None]
    lines = [f"// Generated by {command}", "`timescale 1ns/1ps", "`celldefine",
             f"module {cell.name} ({', '.join(signals)});"]
    lines += [f"  {cell.pins[port].direction} {port};" for port in signals]
    lines.append("")
    for output in cell.outputs:
        lines.append(f"  assign {output} = {checked_expression(cell, output)};")

    # SPECIFY
    paths = []
    for output in cell.outputs:
        pin_group = library.one("cell", cell.name).one("pin", output)
        for pin in cell.inputs:
            timing = [group for group in pin_group.find("timing") if group.attributes.get("related_pin") == pin]
            if not timing:
                if moves(cell, pin, output):
                    raise StepError(f"{source} has no timing group of {cell.name} from {pin} to {output}, "
                                    "although the input moves the output")
                continue
            rise = liberty.arc_table(library, cell.name, output, pin, "cell_rise")
            fall = liberty.arc_table(library, cell.name, output, pin, "cell_fall")
            where = f"{source}: the tables of {cell.name} from {pin} to {output}"
            if (rise.index_1, rise.index_2) != (fall.index_1, fall.index_2):
                raise StepError(f"{where} have different indices for rise and fall")
            if len(rise.index_1) <= REFERENCE_ROW or len(rise.index_2) <= REFERENCE_COLUMN:
                raise StepError(f"{where} are {len(rise.index_1)} by {len(rise.index_2)}, which has no "
                                f"reference point at row {REFERENCE_ROW + 1} and column {REFERENCE_COLUMN + 1}")
            paths.append((pin, output, rise.at(REFERENCE_ROW, REFERENCE_COLUMN),
                          fall.at(REFERENCE_ROW, REFERENCE_COLUMN),
                          rise.index_1[REFERENCE_ROW], rise.index_2[REFERENCE_COLUMN]))
    if not paths:
        raise StepError(f"{source} has no timing arc of {cell.name}")
    slews = {path[4] for path in paths}
    loads = {path[5] for path in paths}
    lines += ["", f"  // Delays of the {corner_name} tables at an input slew of "
              f"{'/'.join(f'{value:g}' for value in sorted(slews))} ns and a load of "
              f"{'/'.join(f'{value:g}' for value in sorted(loads))} pF",
              "  specify"]
    for pin, output, rise, fall, _, _ in paths:
        lines.append(f"    ({pin} => {output}) = ({rise:.6g}, {fall:.6g});")
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


# READER

def specify_delays(text):
    """Rise and fall delays of each specify path, as {(input, output): (rise, fall)}."""
    block = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.M | re.S)
    if not block:
        raise StepError("the model has no specify block")
    delays = {}
    for line in block.group(1).splitlines():
        if not line.strip() or line.strip().startswith("//"):
            continue
        match = re.fullmatch(r"\s*\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;\s*",
                             line)
        if not match:
            raise StepError(f"the specify line '{line.strip()}' cannot be read")
        try:
            rise, fall = float(match.group(3)), float(match.group(4))
        except ValueError:
            raise StepError(f"the specify line '{line.strip()}' holds a delay that is not a number") from None
        key = (match.group(1), match.group(2))
        if key in delays:
            raise StepError(f"the specify path {key[0]} => {key[1]} is given twice")
        delays[key] = (rise, fall)
    if not delays:
        raise StepError("the specify block has no path")
    return delays

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit, units
from .errors import StepError
from .files import read_toml
from .verilog import LIBERTY, parse_function, value

DIRECTIONS = ("input", "output", "inout")
USES = ("power", "ground")
STAGE_KINDS = ("complementary", "transmission", "clocked")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PIN_CLASSES = {"input": "I", "output": "O", "inout": "B"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
STAGE_KEYS = ("kind", "output", "pull_down", "pull_up", "drive")
FLIPFLOP_KEYS = ("clocked_on", "next_state", "clear")
STATE_FUNCTIONS = ("IQ", "IQN")


# NETWORKS

@dataclass(frozen=True)
class Transistor:
    name: str
    gate: str


@dataclass(frozen=True)
class Series:
    terms: tuple


@dataclass(frozen=True)
class Parallel:
    branches: tuple


def transistors(network):
    if isinstance(network, Transistor):
        return [network]
    parts = network.terms if isinstance(network, Series) else network.branches
    return [device for part in parts for device in transistors(part)]


def conducts(network, values, kind):
    if isinstance(network, Transistor):
        return values[network.gate] == (1 if kind == "nmos" else 0)
    if isinstance(network, Series):
        return all(conducts(term, values, kind) for term in network.terms)
    return any(conducts(branch, values, kind) for branch in network.branches)


def conduction(network, levels, kind):
    """1 where the network conducts, 0 where it is open, None where an unknown gate decides."""
    if isinstance(network, Transistor):
        gate = levels[network.gate]
        if gate is None:
            return None
        return int(gate == (1 if kind == "nmos" else 0))
    if isinstance(network, Series):
        found = [conduction(term, levels, kind) for term in network.terms]
        if 0 in found:
            return 0
        return 1 if all(found) else None
    found = [conduction(branch, levels, kind) for branch in network.branches]
    if 1 in found:
        return 1
    return 0 if all(value == 0 for value in found) else None


class ExpressionError(ValueError):
    pass


def tokenize(text):
    tokens = []
    for piece in re.split(r"([&|()])", text):
        piece = piece.strip()
        if not piece:
            continue
        if piece in "&|()":
            tokens.append(piece)
            continue
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s*:\s*([A-Za-z_][A-Za-z0-9_]*)", piece)
        if not match:
            raise ExpressionError(f"'{piece}' is not a device written as NAME:GATE")
        tokens.append(Transistor(match.group(1), match.group(2)))
    return tokens


def parse_network(text):
    """Series-parallel network; '&' binds tighter than '|', as in Boolean algebra."""
    if not isinstance(text, str):
        raise ExpressionError("a network must be a string")
    tokens = tokenize(text)
    if not tokens:
        raise ExpressionError("the network is empty")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def parallel():
        branches = [series()]
        while peek() == "|":
            take()
            branches.append(series())
        return flatten(Parallel, branches)

    def series():
        terms = [atom()]
        while peek() == "&":
            take()
            terms.append(atom())
        return flatten(Series, terms)

    def atom():
        token = take()
        if isinstance(token, Transistor):
            return token
        if token == "(":
            inner = parallel()
            if take() != ")":
                raise ExpressionError("a parenthesis is not closed")
            return inner
        found = "the end" if token is None else f"'{token}'"
        raise ExpressionError(f"a device or '(' was expected, found {found}")

    network = parallel()
    if peek() is not None:
        raise ExpressionError(f"'{peek()}' follows a complete network")
    return network


def flatten(kind, parts):
    if len(parts) == 1:
        return parts[0]
    flat = []
    for part in parts:
        if isinstance(part, kind):
            flat.extend(part.terms if kind is Series else part.branches)
        else:
            flat.append(part)
    return kind(tuple(flat))


# CELL DESCRIPTION

@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str | None = None
    function: str | None = None


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    drain: str
    gate: str
    source: str
    bulk: str
    stage: int

    @property
    def model(self):
        return MODELS[self.type]


@dataclass(frozen=True)
class Stage:
    kind: str
    output: str
    pull_down: object
    pull_up: object
    drive: int = 1


@dataclass(frozen=True)
class FlipFlop:
    clocked_on: str
    next_state: str
    clear: str


@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    neighbour: str
    ports: tuple
    pins: dict
    stages: tuple
    devices: tuple
    path: str
    pcell: str = None
    flipflop: FlipFlop = None

    def pins_with(self, direction):
        return [name for name in self.ports if self.pins[name].direction == direction]

    @property
    def inputs(self):
        return self.pins_with("input")

    @property
    def outputs(self):
        return self.pins_with("output")

    @property
    def power(self):
        return next(name for name in self.ports if self.pins[name].use == "power")

    @property
    def ground(self):
        return next(name for name in self.ports if self.pins[name].use == "ground")

    def evaluate(self, values):
        """Logic levels of every stage output for 0/1 levels on the inputs."""
        if self.flipflop:
            raise StepError(f"{self.name} is a flip-flop, whose stages feed back, so it has no "
                            "level for its inputs alone; settle it from a state instead")
        levels = dict(values)
        for index, stage in enumerate(self.stages):
            try:
                down = conducts(stage.pull_down, levels, "nmos")
                up = conducts(stage.pull_up, levels, "pmos")
            except KeyError as missing:
                raise StepError(f"{self.name} stage {index + 1} reads {missing} before it is driven") from None
            if down == up:
                state = "fights" if down else "floats"
                raise StepError(f"{self.name} stage {index + 1} {state} for inputs {values}")
            levels[stage.output] = 1 if up else 0
        return levels

    def settle(self, values, state, passes=None):
        """Levels of every net once the stages, run again and again in order, stop moving.

        The inputs take values and the stage outputs start from state. A level is 0, 1 or None
        for unknown, and an unknown gate leaves its stage unknown unless the other gates decide it.
        The bound is a count of passes, by default twice the stage count.
        """
        stage_outputs = {stage.output for stage in self.stages}
        for given, names, what in ((values, set(self.inputs), "inputs"), (state, stage_outputs, "stage outputs")):
            strangers = sorted(set(given) - names)
            if strangers:
                raise StepError(f"{self.name} has no {what} {', '.join(strangers)}")
            garbled = sorted(name for name, level in given.items() if level not in (0, 1, None))
            if garbled:
                raise StepError(f"{self.name}: the levels of {', '.join(garbled)} are not 0, 1 or None")
        missing = sorted(set(self.inputs) - set(values))
        if missing:
            raise StepError(f"{self.name}: no level is given for the inputs {', '.join(missing)}")
        limit = 2 * len(self.stages) if passes is None else passes
        levels = {**state, **values}
        for _ in range(limit):
            moved = False
            for index, stage in enumerate(self.stages):
                try:
                    down = conduction(stage.pull_down, levels, "nmos")
                    up = conduction(stage.pull_up, levels, "pmos")
                except KeyError as missing_net:
                    raise StepError(f"{self.name} stage {index + 1} reads {missing_net}, "
                                    "which has no level in the state") from None
                if down == up and down is not None:
                    how = "fights" if down else "floats"
                    raise StepError(f"{self.name} stage {index + 1} {how} at {describe(levels)}")
                level = {(1, 0): 0, (0, 1): 1}.get((down, up))
                if stage.output not in levels or levels[stage.output] != level:
                    levels[stage.output] = level
                    moved = True
            if not moved:
                return levels
        raise StepError(f"{self.name} does not settle in {limit} passes with inputs {describe(values)} "
                        f"from {describe(state)}")

    def settle_in_any_order(self, values, state, limit=4096):
        """Levels of every net once the stages stop moving, the same whichever stage switches first.

        The inputs take values at once and every stage output starts from its 0 or 1 in state.
        Any stage whose networks give another level may switch next, and every such order is
        followed. Fails where two orders end apart (a race), where an order can go round for
        ever, or where more than limit states are reached.
        """
        outputs = [stage.output for stage in self.stages]
        for given, names in ((values, self.inputs), (state, outputs)):
            unknown = [name for name in names if given.get(name) not in (0, 1)]
            if unknown:
                raise StepError(f"{self.name}: {', '.join(unknown)} need a level of 0 or 1 "
                                "to be followed in every order")

        def moves(current):
            levels = {**values, **dict(zip(outputs, current))}
            found = []
            for index, stage in enumerate(self.stages):
                down = conduction(stage.pull_down, levels, "nmos")
                up = conduction(stage.pull_up, levels, "pmos")
                if down == up:
                    raise StepError(f"{self.name} stage {index + 1} {'fights' if down else 'floats'} "
                                    f"at {describe(levels)}")
                if up != current[index]:
                    found.append(current[:index] + (up,) + current[index + 1:])
            return found

        # DEPTH-FIRST WALK
        first = tuple(state[net] for net in outputs)
        following = {first: moves(first)}
        finished = set()
        ends = set()
        path = [(first, iter(following[first]))]
        while path:
            current, pending = path[-1]
            successor = next(pending, None)
            if successor is None:
                path.pop()
                finished.add(current)
                if not following[current]:
                    ends.add(current)
                continue
            if successor in finished:
                continue
            if successor in following:
                raise StepError(f"{self.name} can switch round for ever with inputs {describe(values)} "
                                f"from {describe(state)}")
            if len(following) >= limit:
                raise StepError(f"{self.name} reaches more than {limit} states with inputs "
                                f"{describe(values)} from {describe(state)}")
            following[successor] = moves(successor)
            path.append((successor, iter(following[successor])))
        if len(ends) > 1:
            apart = [net for index, net in enumerate(outputs) if len({end[index] for end in ends}) > 1]
            raise StepError(f"{self.name}: {', '.join(apart)} end on a race with inputs {describe(values)} "
                            f"from {describe(state)}")
        return {**values, **dict(zip(outputs, ends.pop()))}


def describe(levels):
    return " ".join(f"{name}={'X' if level is None else level}" for name, level in levels.items())


class DescriptionError(ValueError):
    pass


def required(table, key, where, kind=str):
    if key not in table:
        raise DescriptionError(f"{where} has no key '{key}'")
    entry = table[key]
    if not isinstance(entry, kind):
        raise DescriptionError(f"{where} key '{key}' has the wrong type")
    return entry


def load_cell(path):
    path = Path(path)
    data = read_toml(path, "the cell description")
    try:
        name = required(data, "name", "the cell")
        function = required(data, "function", "the cell")
        neighbour = required(data, "neighbour", "the cell")
        ports = required(data, "ports", "the cell", list)
        pin_tables = required(data, "pins", "the cell", dict)
        stage_tables = required(data, "stage", "the cell", list)
        if not NAME.match(name):
            raise DescriptionError(f"'{name}' is not a valid cell name")

        pins = read_pins(pin_tables, ports)
        stages = read_stages(stage_tables, pins)
        devices = read_devices(stages, pins)
        flipflop = read_flipflop(data, pins, stages)

        pcell = data.get("pcell")
        if pcell is not None and not isinstance(pcell, str):
            raise DescriptionError("the cell key 'pcell' has the wrong type")
        cell = Cell(name, function, neighbour, tuple(ports), pins, stages, devices, str(path), pcell, flipflop)
        check_function(cell)
    except DescriptionError as error:
        raise StepError(f"{path}: {error}") from None
    return cell


def read_pins(pin_tables, ports):
    """Pins by name, in the order of the description, each of them a port."""
    pins = {}
    for pin_name, table in pin_tables.items():
        where = f"pin {pin_name}"
        if not NAME.match(pin_name):
            raise DescriptionError(f"'{pin_name}' is not a valid pin name")
        if not isinstance(table, dict):
            raise DescriptionError(f"{where} is not a table")
        direction = required(table, "direction", where)
        if direction not in DIRECTIONS:
            raise DescriptionError(f"{where} has an unknown direction '{direction}' "
                                   f"(not one of {', '.join(DIRECTIONS)})")
        use = table.get("use")
        if use is not None and use not in USES:
            raise DescriptionError(f"{where} has an unknown use '{use}' (not one of {', '.join(USES)})")
        if use is not None and direction != "inout":
            raise DescriptionError(f"{where} is a supply and must have direction inout")
        pin_function = required(table, "function", where) if direction == "output" else None
        pins[pin_name] = Pin(pin_name, direction, use, pin_function)
    for use in USES:
        count = sum(pin.use == use for pin in pins.values())
        if count != 1:
            raise DescriptionError(f"the cell needs exactly one {use} pin, it has {count}")

    # PORTS
    if not all(isinstance(port, str) for port in ports):
        raise DescriptionError("the ports must be pin names")
    if len(set(ports)) != len(ports):
        raise DescriptionError("a port is listed twice")
    if set(ports) != set(pins):
        raise DescriptionError(f"the ports {sorted(ports)} and the pins {sorted(pins)} differ")
    return pins


def read_stages(stage_tables, pins):
    """Stages in the order of the description, each driving a net of its own."""
    if not stage_tables:
        raise DescriptionError("the cell has no stage")
    stages = []
    outputs = {}
    for index, table in enumerate(stage_tables):
        where = f"stage {index + 1}"
        if not isinstance(table, dict):
            raise DescriptionError(f"{where} is not a table")
        kind = table.get("kind", "complementary")
        if kind not in STAGE_KINDS:
            raise DescriptionError(f"{where} has an unknown kind '{kind}' (not one of {', '.join(STAGE_KINDS)})")
        if kind != "complementary":
            raise DescriptionError(f"{where} is of kind '{kind}', which is not supported yet")
        strangers = sorted(set(table) - set(STAGE_KEYS))
        if strangers:
            raise DescriptionError(f"{where} has the keys {', '.join(strangers)}, "
                                   f"which are not among {', '.join(STAGE_KEYS)}")
        output = required(table, "output", where)
        drive = table.get("drive", 1)
        if not isinstance(drive, int) or isinstance(drive, bool):
            raise DescriptionError(f"{where} drive {drive!r} is not a whole number")
        if drive < 1:
            raise DescriptionError(f"{where} drive {drive} is below 1")
        networks = {}
        for key in ("pull_down", "pull_up"):
            text = required(table, key, where)
            try:
                networks[key] = parse_network(text)
            except ExpressionError as error:
                raise DescriptionError(f"{where} {key} '{text}' is garbled: {error}") from None
        if not NAME.match(output):
            raise DescriptionError(f"{where} output '{output}' is not a valid net name")
        if output in pins and pins[output].direction != "output":
            raise DescriptionError(f"{where} drives pin {output}, which is not an output")
        if output in outputs:
            raise DescriptionError(f"{where} drives {output}, which stage {outputs[output] + 1} drives already")
        outputs[output] = index
        stages.append(Stage(kind, output, networks["pull_down"], networks["pull_up"], drive))
    for pin in pins.values():
        if pin.direction == "output" and pin.name not in outputs:
            raise DescriptionError(f"no stage drives output {pin.name}")
    return tuple(stages)


def read_devices(stages, pins):
    """Devices of the stages' networks, checked for their gates, their names and the nets they make."""
    ground = next(pin.name for pin in pins.values() if pin.use == "ground")
    power = next(pin.name for pin in pins.values() if pin.use == "power")
    inputs = [pin.name for pin in pins.values() if pin.direction == "input"]
    outputs = {stage.output for stage in stages}
    devices = []
    for index, stage in enumerate(stages):
        for network, kind, rail in ((stage.pull_down, "nmos", ground), (stage.pull_up, "pmos", power)):
            for transistor in transistors(network):
                if transistor.gate not in inputs and transistor.gate not in outputs:
                    raise DescriptionError(f"device {transistor.name} has gate {transistor.gate}, "
                                           "which is neither an input nor a stage output")
                if transistor.gate == stage.output:
                    raise DescriptionError(f"device {transistor.name} is gated by the output of its own stage")
            devices.extend(expand(network, stage.output, rail, kind, rail, index))

    # NAMES
    seen = set()
    for device in devices:
        if not device.name.upper().startswith("M"):
            raise DescriptionError(f"the device name {device.name} must begin with M, "
                                   "the CDL letter of a MOS device")
        if device.name in seen:
            raise DescriptionError(f"the device name {device.name} is used twice")
        if device.name in pins or device.name in outputs:
            raise DescriptionError(f"the device name {device.name} is also a net name")
        seen.add(device.name)
    known = set(pins) | outputs
    internal = set()
    for device in devices:
        for net in (device.drain, device.source):
            if net not in known:
                internal.add(net)
    clashes = internal & known
    if clashes:
        raise DescriptionError(f"internal nets {sorted(clashes)} clash with pins or stage outputs")

    # SPELLING
    # SPICE folds case, so ngspice would join a net d to the pin D.
    for names, what in ((known | internal, "nets"), (seen, "devices")):
        spellings = {}
        for spelling in sorted(names):
            spellings.setdefault(spelling.lower(), []).append(spelling)
        for group in spellings.values():
            if len(group) > 1:
                raise DescriptionError(f"the {what} {' and '.join(group)} differ only in case, "
                                       "and SPICE reads them as one")

    # INPUTS
    gates = {device.gate for device in devices}
    for pin in inputs:
        if pin not in gates:
            raise DescriptionError(f"input {pin} gates no device")
    return tuple(devices)


def read_flipflop(data, pins, stages):
    """The [flipflop] table, or None for a cell whose stages feed forward."""
    flipflop = None
    if "flipflop" in data:
        table = data["flipflop"]
        if not isinstance(table, dict):
            raise DescriptionError("[flipflop] is not a table")
        strangers = sorted(set(table) - set(FLIPFLOP_KEYS))
        if strangers:
            raise DescriptionError(f"[flipflop] has the keys {', '.join(strangers)}, "
                                   f"which are not among {', '.join(FLIPFLOP_KEYS)}")
        texts = {}
        for key in FLIPFLOP_KEYS:
            texts[key] = required(table, key, "[flipflop]")
            read_function(texts[key], f"[flipflop] {key}", pins)
        flipflop = FlipFlop(**texts)
        for pin in pins.values():
            if pin.direction == "output" and pin.function not in STATE_FUNCTIONS:
                raise DescriptionError(f"output {pin.name} of a flip-flop has the function '{pin.function}', "
                                       f"which is not one of {', '.join(STATE_FUNCTIONS)}")
    ring = loop(stages)
    if ring and not flipflop:
        raise DescriptionError(f"the stages feed back through {', '.join(ring)}, "
                               "and the cell has no [flipflop] table")
    if flipflop and not ring:
        raise DescriptionError("the cell has a [flipflop] table, and no stage feeds back")
    return flipflop


def read_function(text, where, pins):
    """The tree of a Liberty function, which may name the cell's inputs alone."""
    inputs = [pin.name for pin in pins.values() if pin.direction == "input"]
    for named in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text):
        if named not in pins:
            raise DescriptionError(f"{where} '{text}' names {named}, which is not a pin of the cell")
        if named not in inputs:
            raise DescriptionError(f"{where} '{text}' names {named}, which is not an input")
    try:
        return parse_function(text, inputs, LIBERTY)
    except StepError as error:
        raise DescriptionError(f"{where}: {error}") from None


def check_function(cell):
    """Fails at the first input vector where the networks do not make an output's function.

    A flip-flop is left out, since its stages feed back and its outputs hold a state.
    """
    if cell.flipflop:
        return
    trees = {output: read_function(cell.pins[output].function, f"pin {output} function", cell.pins)
             for output in cell.outputs}
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        vector = dict(zip(cell.inputs, levels))
        try:
            made = cell.evaluate(vector)
        except StepError as error:
            raise DescriptionError(str(error)) from None
        for output, tree in trees.items():
            wanted = value(tree, vector)
            if made[output] != wanted:
                raise DescriptionError(f"pin {output} function '{cell.pins[output].function}' gives {wanted} "
                                       f"at {describe(vector)}, where the networks make {made[output]}")


def loop(stages):
    """Outputs of the stages around one feedback loop, or an empty list where the stages feed forward."""
    drivers = {stage.output: index for index, stage in enumerate(stages)}
    sources = [sorted({drivers[device.gate] for network in (stage.pull_down, stage.pull_up)
                       for device in transistors(network) if device.gate in drivers})
               for stage in stages]
    done = set()
    path = []

    def visit(index):
        path.append(index)
        for source in sources[index]:
            if source in path:
                return path[path.index(source):]
            if source not in done:
                found = visit(source)
                if found:
                    return found
        path.pop()
        done.add(index)
        return []

    for index in range(len(stages)):
        if index not in done:
            found = visit(index)
            if found:
                return [stages[member].output for member in reversed(found)]
    return []


def load_cells(folder, names=None):
    """The cells described in folder, every one or those named, each in the file of its own name."""
    cells = []
    for path in descriptions(folder, names):
        cell = load_cell(path)
        if cell.name != path.stem:
            raise StepError(f"{path} describes {cell.name}, so its views would not carry the file's name")
        cells.append(cell)
    return cells


def drawn_cells(folder, names=None):
    """The described cells that name a PCell, or the cells named, each of which must name one."""
    found = load_cells(folder, names)
    if names:
        for cell in found:
            if not cell.pcell:
                raise StepError(f"{cell.path} names no pcell, so {cell.name} cannot be drawn yet")
        return found
    drawn = [cell for cell in found if cell.pcell]
    if not drawn:
        raise StepError(f"no description in {folder} names a pcell")
    return drawn


def descriptions(folder, names=None):
    """Paths of the cell descriptions in folder, every one or those named; the row template is none."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StepError(f"the cell folder {folder} is missing")
    paths = {path.stem: path for path in sorted(folder.glob("*.toml")) if path.name != "template.toml"}
    if names:
        unknown = [name for name in names if name not in paths]
        if unknown:
            raise StepError(f"no description for {', '.join(unknown)} in {folder}")
        paths = {name: paths[name] for name in names}
    if not paths:
        raise StepError(f"no cell descriptions in {folder}")
    return list(paths.values())


def first_device(network):
    return transistors(network)[0].name


def expand(network, top, bottom, kind, bulk, stage):
    """Devices of a network between the top net (the stage output side) and the bottom net."""
    if isinstance(network, Transistor):
        return [Device(network.name, kind, top, network.gate, bottom, bulk, stage)]
    if isinstance(network, Parallel):
        return [device for branch in network.branches
                for device in expand(branch, top, bottom, kind, bulk, stage)]
    nets = [top]
    for upper, lower in zip(network.terms, network.terms[1:]):
        nets.append(f"n_{first_device(upper)}_{first_device(lower)}")
    nets.append(bottom)
    devices = []
    for term, upper, lower in zip(network.terms, nets, nets[1:]):
        devices.extend(expand(term, upper, lower, kind, bulk, stage))
    return devices


# NETLISTS

def grid_text(value_um, what):
    """A length in um on the kit's grid, printed from whole database units."""
    length = units.on_grid(value_um, kit.grid(), what)
    if length <= 0:
        raise StepError(f"{what} {value_um} um is not a positive value on the {kit.grid()} nm grid")
    return units.text(length) + "u"


def size_fields(cell, sizes):
    extra = set(sizes) - {device.name for device in cell.devices}
    if extra:
        raise StepError(f"sizes name devices that {cell.name} does not have: {sorted(extra)}")
    fields = {}
    for device in cell.devices:
        if device.name not in sizes:
            raise StepError(f"no size is given for {cell.name} device {device.name}")
        size = tuple(sizes[device.name])
        if len(size) not in (2, 3):
            raise StepError(f"the size of {device.name} must be (w, l) or (w, l, fingers)")
        fingers = size[2] if len(size) == 3 else 1
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in size[:2]):
            raise StepError(f"the width and length of {device.name} must be numbers in um")
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise StepError(f"the finger count of {device.name} must be a positive integer")
        width = grid_text(size[0], f"the width of {device.name}")
        length = grid_text(size[1], f"the length of {device.name}")
        fields[device.name] = f"w={width} l={length} ng={fingers}"
    return fields


def subckt_lines(cell, fields, prefix=""):
    """Subcircuit lines with one device line per device and its field text."""
    classes = []
    for direction in DIRECTIONS:
        classes += [f"{name}:{PIN_CLASSES[direction]}" for name in cell.pins_with(direction)]
    lines = [f".SUBCKT {cell.name} {' '.join(cell.ports)}", f"*.PININFO {' '.join(classes)}"]
    for device in cell.devices:
        nets = f"{device.drain} {device.gate} {device.source} {device.bulk}"
        lines.append(f"{prefix}{device.name} {nets} {device.model} {fields[device.name]}")
    lines.append(".ENDS")
    return lines


def instance(cell, name, nets):
    """An ngspice instance line of the cell, with the net on each port taken from nets."""
    return f"X{name} {' '.join(nets[port] for port in cell.ports)} {cell.name}"


def cdl_text(cell, sizes, command="zitrim size"):
    lines = [f"* Generated by {command}"] + subckt_lines(cell, size_fields(cell, sizes))
    return "\n".join(lines) + "\n"


def spice_text(cell, sizes, command="zitrim size"):
    """The same subcircuit for ngspice, whose kit devices are subcircuits and take an X prefix."""
    lines = [f"* Generated by {command}"] + subckt_lines(cell, size_fields(cell, sizes), prefix="X")
    return "\n".join(lines) + "\n"


def write_cdl(cell, sizes, path, command="zitrim size"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cdl_text(cell, sizes, command))


import itertools
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from zitrim import kit
from zitrim.cells import (cdl_text, conducts, descriptions, drawn_cells, load_cell, load_cells, parse_network,
                          spice_text, transistors, write_cdl)
from zitrim.cli import main, parser
from zitrim.errors import StepError
from zitrim.verilog import LIBERTY, parse_function, value

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
CELL_CASES = ROOT / "tests" / "cases" / "cells"
LIBRARY = ROOT / "cells"
KIT_INVERTER = {"MN0": (0.74, 0.13), "MP0": (1.12, 0.13)}


def nets(cell):
    return {device.name: (device.type, device.drain, device.gate, device.source, device.bulk)
            for device in cell.devices}


# EXPANSION

def test_nand2_expands_to_a_stack_and_a_parallel_pair():
    cell = load_cell(CASES / "nand2.toml")
    assert nets(cell) == {
        "MN0": ("nmos", "Y", "A", "n_MN0_MN1", "VSS"),
        "MN1": ("nmos", "n_MN0_MN1", "B", "VSS", "VSS"),
        "MP0": ("pmos", "Y", "A", "VDD", "VDD"),
        "MP1": ("pmos", "Y", "B", "VDD", "VDD"),
    }
    assert cell.inputs == ["A", "B"]
    assert cell.outputs == ["Y"]


def test_two_stage_buffer_feeds_its_internal_net():
    cell = load_cell(CASES / "buffer2.toml")
    assert len(cell.stages) == 2
    assert nets(cell) == {
        "MN0": ("nmos", "n1", "A", "VSS", "VSS"),
        "MP0": ("pmos", "n1", "A", "VDD", "VDD"),
        "MN1": ("nmos", "X", "n1", "VSS", "VSS"),
        "MP1": ("pmos", "X", "n1", "VDD", "VDD"),
    }
    assert [device.stage for device in cell.devices] == [0, 0, 1, 1]


def test_aoi21_series_inside_parallel_and_parallel_inside_series():
    cell = load_cell(CASES / "aoi21.toml")
    assert nets(cell) == {
        "MN0": ("nmos", "Y", "A1", "n_MN0_MN1", "VSS"),
        "MN1": ("nmos", "n_MN0_MN1", "A2", "VSS", "VSS"),
        "MN2": ("nmos", "Y", "B1", "VSS", "VSS"),
        "MP0": ("pmos", "Y", "A1", "n_MP0_MP2", "VDD"),
        "MP1": ("pmos", "Y", "A2", "n_MP0_MP2", "VDD"),
        "MP2": ("pmos", "n_MP0_MP2", "B1", "VDD", "VDD"),
    }


def test_project_inverter_loads():
    cell = load_cell(ROOT / "cells" / "zt_inv_1.toml")
    assert cell.neighbour == "sg13g2_inv_1"
    assert nets(cell) == {
        "MN0": ("nmos", "Y", "A", "VSS", "VSS"),
        "MP0": ("pmos", "Y", "A", "VDD", "VDD"),
    }


def test_logic_of_the_descriptions():
    nand2 = load_cell(CASES / "nand2.toml")
    for a in (0, 1):
        for b in (0, 1):
            assert nand2.evaluate({"A": a, "B": b})["Y"] == 1 - (a & b)
    buffer2 = load_cell(CASES / "buffer2.toml")
    assert [buffer2.evaluate({"A": a})["X"] for a in (0, 1)] == [0, 1]
    aoi21 = load_cell(CASES / "aoi21.toml")
    assert aoi21.evaluate({"A1": 1, "A2": 1, "B1": 0})["Y"] == 0
    assert aoi21.evaluate({"A1": 1, "A2": 0, "B1": 0})["Y"] == 1


def test_and_binds_tighter_than_or():
    assert parse_network("MN0:A & MN1:B | MN2:C") == parse_network("(MN0:A & MN1:B) | MN2:C")
    assert parse_network("MN0:A & MN1:B | MN2:C") != parse_network("MN0:A & (MN1:B | MN2:C)")


# FAULTY DESCRIPTIONS

@pytest.mark.parametrize("case, message", [
    ("bad_expression", "is garbled"),
    ("missing_key", "has no key 'pull_up'"),
    ("missing_neighbour", "has no key 'neighbour'"),
    ("bad_direction", "unknown direction 'sideways'"),
    ("duplicate_device", "MN0 is used twice"),
    ("bad_device_name", "XN0 must begin with M"),
    ("bad_gate", "gate C, which is neither an input nor a stage output"),
    ("supply_gate", "gate VSS, which is neither an input nor a stage output"),
    ("transmission", "'transmission', which is not supported yet"),
    ("bad_toml", "not valid TOML"),
])
def test_faulty_description_fails(case, message):
    with pytest.raises(StepError, match=message):
        load_cell(CASES / f"{case}.toml")


def test_missing_description_fails():
    with pytest.raises(StepError, match="is missing"):
        load_cell(CASES / "no_such_cell.toml")


@pytest.mark.parametrize("text", ["", "MN0:A &", "MN0:A MN1:B", "(MN0:A | MN1:B", "MN0:A) & MN1:B", "MN0 & MN1:B", "|"])
def test_garbled_networks_fail(text):
    with pytest.raises(ValueError):
        parse_network(text)


# NETLISTS

def test_inverter_cdl_matches_the_kit_format():
    cell = load_cell(ROOT / "cells" / "zt_inv_1.toml")
    assert cdl_text(cell, KIT_INVERTER) == (CASES / "zt_inv_1.cdl").read_text()


def test_written_cdl_is_the_same_text(tmp_path):
    cell = load_cell(ROOT / "cells" / "zt_inv_1.toml")
    write_cdl(cell, KIT_INVERTER, tmp_path / "cdl" / "zt_inv_1.cdl")
    assert (tmp_path / "cdl" / "zt_inv_1.cdl").read_bytes() == (CASES / "zt_inv_1.cdl").read_bytes()


def test_ports_follow_the_description():
    cell = load_cell(CASES / "buffer2.toml")
    sizes = {name: (0.5, 0.13) for name in ("MN0", "MP0", "MN1", "MP1")}
    lines = cdl_text(cell, sizes).splitlines()
    assert lines[1] == ".SUBCKT case_buffer2 A X VSS VDD"
    assert lines[2] == "*.PININFO A:I X:O VSS:B VDD:B"


def test_sizes_print_on_the_5nm_grid_without_float_noise():
    cell = load_cell(ROOT / "cells" / "zt_inv_1.toml")
    text = cdl_text(cell, {"MN0": (0.1 + 0.2, 0.745, 2), "MP0": (1.0, 0.13)})
    assert "MN0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.745u ng=2" in text
    assert "MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1" in text


@pytest.mark.parametrize("sizes, message", [
    ({"MN0": (0.7451, 0.13), "MP0": (1.12, 0.13)}, "5 nm grid"),
    ({"MN0": (0.0, 0.13), "MP0": (1.12, 0.13)}, "5 nm grid"),
    ({"MN0": (0.74, 0.13)}, "no size is given"),
    ({"MN0": (0.74, 0.13), "MP0": (1.12, 0.13), "MX9": (1.0, 0.13)}, "does not have"),
    ({"MN0": (0.74, 0.13, 0), "MP0": (1.12, 0.13)}, "finger count"),
    ({"MN0": ("0.74", 0.13), "MP0": (1.12, 0.13)}, "must be numbers"),
])
def test_bad_sizes_fail(sizes, message):
    cell = load_cell(ROOT / "cells" / "zt_inv_1.toml")
    with pytest.raises(StepError, match=message):
        cdl_text(cell, sizes)


def test_spice_form_uses_subcircuit_instances_without_multipliers():
    cell = load_cell(ROOT / "cells" / "zt_inv_1.toml")
    lines = spice_text(cell, KIT_INVERTER).splitlines()
    assert lines[0] == "* Generated by zitrim size"
    assert "XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1" in lines
    assert "XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1" in lines
    assert all(" m=" not in line for line in lines)


# STEP OPTIONS

@pytest.mark.parametrize("step", ["size", "layout", "lef"])
def test_every_step_reads_descriptions_from_the_same_option(step):
    arguments = parser().parse_args([step, "--cell-folder", "elsewhere"])
    assert arguments.cell_folder == "elsewhere"
    assert parser().parse_args([step]).cell_folder == "cells"


# LIBRARY DESCRIPTIONS

# The functions of the architecture's Cells table, written apart from the descriptions.
FUNCTIONS = {
    "zt_inv_1": ("Y", lambda v: 1 - v["A"]),
    "zt_inv_2": ("Y", lambda v: 1 - v["A"]),
    "zt_clkbuf_2": ("X", lambda v: v["A"]),
    "zt_nand2_1": ("Y", lambda v: 1 - (v["A"] & v["B"])),
    "zt_nor2_1": ("Y", lambda v: 1 - (v["A"] | v["B"])),
    "zt_nand3_1": ("Y", lambda v: 1 - (v["A"] & v["B"] & v["C"])),
    "zt_aoi21_1": ("Y", lambda v: 1 - ((v["A1"] & v["A2"]) | v["B1"])),
    "zt_oai21_1": ("Y", lambda v: 1 - ((v["A1"] | v["A2"]) & v["B1"])),
    "zt_mux2_1": ("X", lambda v: v["A1"] if v["S"] else v["A0"]),
    "zt_xor2_1": ("X", lambda v: v["A"] ^ v["B"]),
}
FLIPFLOPS = ["zt_dfrbp_1"]
NEW_CELLS = [name for name in [*FUNCTIONS, *FLIPFLOPS] if name != "zt_inv_1"]


def library_cell(name):
    return load_cell(LIBRARY / f"{name}.toml")


def vectors(cell):
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        yield dict(zip(cell.inputs, levels))


def kit_subcircuit(name):
    """Ports and pin classes of a kit cell, from its .SUBCKT and *.PININFO lines in the kit's CDL."""
    lines = kit.stdcell_cdl().read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].upper() == ".SUBCKT" and fields[1] == name:
            info = lines[index + 1].split()
            assert info[0] == "*.PININFO", f"{name} has no *.PININFO line below its .SUBCKT line"
            return fields[2:], dict(item.split(":") for item in info[1:])
    raise AssertionError(f"the kit's CDL has no subcircuit {name}")


def test_the_folder_holds_the_eleven_cells_of_the_architecture():
    assert sorted(path.stem for path in descriptions(LIBRARY)) == sorted([*FUNCTIONS, *FLIPFLOPS])


@pytest.mark.parametrize("name", FUNCTIONS)
def test_combinational_description_gives_its_function(name):
    cell = library_cell(name)
    output, expected = FUNCTIONS[name]
    assert cell.outputs == [output]
    assert cell.flipflop is None
    stated_output, stated = (part.strip() for part in cell.function.split("=", 1))
    assert stated_output == output
    trees = [parse_function(cell.pins[output].function, cell.inputs, LIBERTY),
             parse_function(stated, cell.inputs, LIBERTY)]
    for vector in vectors(cell):
        level = cell.evaluate(vector)[output]
        assert level == expected(vector), vector
        assert [value(tree, vector) for tree in trees] == [level, level], vector


@pytest.mark.parametrize("name", [*FUNCTIONS, *FLIPFLOPS])
def test_pins_and_port_order_follow_the_kit_neighbour(name):
    cell = library_cell(name)
    ports, classes = kit_subcircuit(cell.neighbour)
    assert list(cell.ports) == ports
    assert {pin: {"input": "I", "output": "O", "inout": "B"}[cell.pins[pin].direction] for pin in cell.ports} == classes
    assert (cell.power, cell.ground) == ("VDD", "VSS")


@pytest.mark.parametrize("name", [*FUNCTIONS, *FLIPFLOPS])
def test_every_stage_is_complementary_for_every_level_of_its_gates(name):
    cell = library_cell(name)
    for stage in cell.stages:
        assert stage.kind == "complementary"
        gates = sorted({device.gate for network in (stage.pull_down, stage.pull_up)
                        for device in transistors(network)})
        for levels in itertools.product((0, 1), repeat=len(gates)):
            values = dict(zip(gates, levels))
            assert conducts(stage.pull_down, values, "nmos") != conducts(stage.pull_up, values, "pmos"), \
                (stage.output, values)


@pytest.mark.parametrize("name", [*FUNCTIONS, *FLIPFLOPS])
def test_device_names_pair_the_devices_of_one_input(name):
    cell = library_cell(name)
    devices = {device.name: device for device in cell.devices}
    for device in cell.devices:
        match = re.fullmatch(r"M([NP])(\d+)", device.name)
        assert match, device.name
        assert device.type == {"N": "nmos", "P": "pmos"}[match.group(1)]
        twin = devices.get(f"M{'P' if match.group(1) == 'N' else 'N'}{match.group(2)}")
        assert twin is not None, f"{device.name} has no twin"
        assert (twin.gate, twin.stage) == (device.gate, device.stage)


@pytest.mark.parametrize("name", NEW_CELLS)
def test_new_descriptions_name_no_pcell_and_lower_case_internal_nets(name):
    cell = library_cell(name)
    assert cell.pcell is None
    internal = [stage.output for stage in cell.stages if stage.output not in cell.pins]
    assert all(net == net.lower() for net in internal)


def test_drive_is_two_only_on_the_stages_that_drive_a_double_load():
    drives = {name: [stage.drive for stage in library_cell(name).stages] for name in [*FUNCTIONS, *FLIPFLOPS]}
    assert drives.pop("zt_inv_2") == [2]
    assert drives.pop("zt_clkbuf_2") == [1, 2]
    assert all(set(values) == {1} for values in drives.values())


def test_stage_netlists_of_the_multi_stage_cells():
    def stages(name):
        return [(stage.output, sorted((device.name, device.gate) for device in cell.devices
                                      if device.stage == index))
                for cell in [library_cell(name)] for index, stage in enumerate(cell.stages)]

    assert [output for output, _ in stages("zt_clkbuf_2")] == ["an", "X"]
    assert [output for output, _ in stages("zt_mux2_1")] == ["sn", "xn", "X"]
    assert [output for output, _ in stages("zt_xor2_1")] == ["nor_ab", "X"]
    assert [output for output, _ in stages("zt_dfrbp_1")] == ["a", "b", "c", "dn", "iq", "iqn", "Q", "Q_N"]


def test_every_description_writes_a_netlist():
    for name in [*FUNCTIONS, *FLIPFLOPS]:
        cell = library_cell(name)
        text = cdl_text(cell, {device.name: (0.5, 0.13) for device in cell.devices})
        assert text.count(" sg13_lv_") == len(cell.devices)


# FLIP-FLOP AT SWITCH LEVEL

@pytest.fixture(scope="module")
def flipflop():
    return library_cell("zt_dfrbp_1")


def stage_outputs(cell):
    return [stage.output for stage in cell.stages]


def reset(cell, clock=0, data=0):
    """The cell from an unknown state, with RESET_B low."""
    return cell.settle({"CLK": clock, "D": data, "RESET_B": 0}, {net: None for net in stage_outputs(cell)})


def move(cell, levels, **changes):
    """Levels after the named inputs move at once, the same for every order of stage switching."""
    values = {pin: levels[pin] for pin in cell.inputs}
    values.update(changes)
    return cell.settle_in_any_order(values, levels)


def outputs(levels):
    return levels["Q"], levels["Q_N"]


def capture(cell, data):
    levels = move(cell, reset(cell), RESET_B=1)
    levels = move(cell, levels, D=data)
    levels = move(cell, levels, CLK=1)
    assert outputs(levels) == (data, 1 - data)
    return levels


def test_flipflop_description(flipflop):
    assert flipflop.ports == ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
    assert (flipflop.flipflop.clocked_on, flipflop.flipflop.next_state, flipflop.flipflop.clear) == \
        ("CLK", "D", "!RESET_B")
    assert (flipflop.pins["Q"].function, flipflop.pins["Q_N"].function) == ("IQ", "IQN")


def test_evaluate_refuses_a_flipflop(flipflop):
    with pytest.raises(StepError, match="is a flip-flop"):
        flipflop.evaluate({"CLK": 0, "D": 0, "RESET_B": 1})


@pytest.mark.parametrize("clock, data", list(itertools.product((0, 1), repeat=2)))
def test_reset_sets_every_net_from_an_unknown_state(flipflop, clock, data):
    levels = reset(flipflop, clock, data)
    assert outputs(levels) == (0, 1)
    assert all(levels[net] in (0, 1) for net in stage_outputs(flipflop))


def test_an_unknown_state_stays_unknown_without_reset(flipflop):
    levels = flipflop.settle({"CLK": 0, "D": 1, "RESET_B": 1}, {net: None for net in stage_outputs(flipflop)})
    assert outputs(levels) == (None, None)


@pytest.mark.parametrize("data", [1, 0])
def test_captures_d_on_the_rising_edge_only(flipflop, data):
    levels = capture(flipflop, 1 - data)
    levels = move(flipflop, levels, D=data)
    assert outputs(levels) == (1 - data, data)
    levels = move(flipflop, levels, CLK=0)
    assert outputs(levels) == (1 - data, data)
    levels = move(flipflop, levels, CLK=1)
    assert outputs(levels) == (data, 1 - data)
    levels = move(flipflop, levels, CLK=0)
    assert outputs(levels) == (data, 1 - data)


@pytest.mark.parametrize("data", [1, 0])
@pytest.mark.parametrize("clock", [1, 0])
def test_holds_while_d_moves_and_the_clock_stands(flipflop, data, clock):
    levels = capture(flipflop, data)
    levels = move(flipflop, levels, CLK=clock)
    for _ in range(3):
        levels = move(flipflop, levels, D=1 - levels["D"])
        assert outputs(levels) == (data, 1 - data)


@pytest.mark.parametrize("clock", [1, 0])
def test_reset_clears_whatever_clk_and_d_do(flipflop, clock):
    levels = move(flipflop, capture(flipflop, 1), CLK=clock)
    levels = move(flipflop, levels, RESET_B=0)
    assert outputs(levels) == (0, 1)
    for pin in ["D", "CLK", "CLK", "D", "CLK", "CLK", "D", "CLK"]:
        levels = move(flipflop, levels, **{pin: 1 - levels[pin]})
        assert outputs(levels) == (0, 1), (levels["CLK"], levels["D"])


def test_reset_wins_over_a_rising_edge_at_the_same_time(flipflop):
    levels = move(flipflop, capture(flipflop, 1), CLK=0)
    assert outputs(move(flipflop, levels, CLK=1, RESET_B=0)) == (0, 1)


@pytest.mark.parametrize("data", [1, 0])
def test_release_of_reset_while_clk_is_high_captures_nothing(flipflop, data):
    levels = move(flipflop, reset(flipflop, clock=1, data=1), RESET_B=1)
    assert outputs(levels) == (0, 1)
    levels = move(flipflop, levels, D=0)
    levels = move(flipflop, levels, D=1)
    assert outputs(levels) == (0, 1)
    levels = move(flipflop, levels, CLK=0)
    assert outputs(levels) == (0, 1)
    levels = move(flipflop, levels, D=data)
    levels = move(flipflop, levels, CLK=1)
    assert outputs(levels) == (data, 1 - data)


def test_every_reachable_state_follows_the_flipflop_table(flipflop):
    """Every change of one input from every state that reset reaches, against the ff group's meaning."""
    table = flipflop.flipflop
    clocked_on, next_state, clear = (parse_function(text, flipflop.inputs, LIBERTY)
                                     for text in (table.clocked_on, table.next_state, table.clear))
    start = reset(flipflop)
    seen = {}
    waiting = [(start, 0)]
    while waiting:
        levels, state = waiting.pop()
        key = tuple(levels[pin] for pin in flipflop.inputs) + (state,)
        if key in seen:
            continue
        seen[key] = levels
        assert outputs(levels) == (state, 1 - state), key
        before = {pin: levels[pin] for pin in flipflop.inputs}
        for pin in flipflop.inputs:
            after = {**before, pin: 1 - before[pin]}
            if value(clear, after):
                expected = 0
            elif not value(clocked_on, before) and value(clocked_on, after):
                expected = value(next_state, after)
            else:
                expected = state
            moved = flipflop.settle_in_any_order(after, levels)
            assert flipflop.settle(after, {net: levels[net] for net in stage_outputs(flipflop)}) == moved
            waiting.append((moved, expected))
    # Both stored levels under every input vector but the four with RESET_B low, which only clear.
    assert len(seen) == 12


def test_clk_and_d_moving_at_once_is_a_race(flipflop):
    levels = capture(flipflop, 0)
    levels = move(flipflop, levels, CLK=0)
    levels = move(flipflop, levels, D=1)
    with pytest.raises(StepError, match="end on a race"):
        move(flipflop, levels, CLK=1, D=0)


# SETTLING

def test_ring_of_three_inverters_does_not_settle():
    ring = load_cell(CELL_CASES / "ring.toml")
    values = {"CLK": 0, "D": 0, "RESET_B": 1}
    state = {"r1": 0, "r2": 1, "r3": 0, "Y": 1}
    with pytest.raises(StepError, match="does not settle in 8 passes"):
        ring.settle(values, state)
    with pytest.raises(StepError, match="does not settle in 100 passes"):
        ring.settle(values, state, passes=100)
    with pytest.raises(StepError, match="switch round for ever"):
        ring.settle_in_any_order(values, state)
    assert ring.settle(values, {net: None for net in state})["Y"] is None


def test_settle_bounds_are_counts_just_met_and_just_missed():
    buffer = library_cell("zt_clkbuf_2")
    stale = {"an": 1, "X": 0}
    assert buffer.settle({"A": 1}, stale, passes=2)["X"] == 1
    with pytest.raises(StepError, match="does not settle in 1 passes"):
        buffer.settle({"A": 1}, stale, passes=1)
    assert buffer.settle_in_any_order({"A": 1}, stale, limit=3)["X"] == 1
    with pytest.raises(StepError, match="more than 2 states"):
        buffer.settle_in_any_order({"A": 1}, stale, limit=2)


@pytest.mark.parametrize("levels, message", [({"A": 1, "B": 0}, "fights"), ({"A": 0, "B": 1}, "floats")])
def test_settle_fails_where_a_stage_fights_or_floats(levels, message):
    # The stage of the mismatched case goes in past load_cell, which refuses it.
    nand2 = load_cell(CASES / "nand2.toml")
    cell = replace(nand2, stages=(replace(nand2.stages[0], pull_down=parse_network("MN0:A"),
                                          pull_up=parse_network("MP0:B")),))
    for run in (lambda: cell.settle(levels, {}), lambda: cell.settle_in_any_order(levels, {"Y": 0}),
                lambda: cell.evaluate(levels)):
        with pytest.raises(StepError, match=message):
            run()


@pytest.mark.parametrize("values, state, message", [
    ({"CLK": 0, "D": 0}, {}, "no level is given for the inputs RESET_B"),
    ({"CLK": 0, "D": 0, "RESET_B": 2}, {}, "levels of RESET_B are not 0, 1 or None"),
    ({"CLK": 0, "D": 0, "RESET_B": 1, "E": 0}, {}, "has no inputs E"),
    ({"CLK": 0, "D": 0, "RESET_B": 1}, {"z": 0}, "has no stage outputs z"),
    ({"CLK": 0, "D": 0, "RESET_B": 1}, {}, "stage 1 reads 'b', which has no level"),
])
def test_settle_refuses_garbled_levels(flipflop, values, state, message):
    with pytest.raises(StepError, match=message):
        flipflop.settle(values, state)


def test_every_order_needs_known_levels(flipflop):
    with pytest.raises(StepError, match="need a level of 0 or 1"):
        flipflop.settle_in_any_order({"CLK": 0, "D": 0, "RESET_B": 1}, {net: None for net in stage_outputs(flipflop)})


# FAULTY LIBRARY DESCRIPTIONS

@pytest.mark.parametrize("case, message", [
    ("drive_zero", "stage 1 drive 0 is below 1"),
    ("drive_text", "stage 1 drive 'two' is not a whole number"),
    ("flipflop_missing_key", r"\[flipflop\] has no key 'clear'"),
    ("flipflop_unknown_pin", "names RST_B, which is not a pin of the cell"),
    ("latch_without_flipflop", r"feed back through mn, m, and the cell has no \[flipflop\] table"),
    ("flipflop_without_feedback", r"has a \[flipflop\] table, and no stage feeds back"),
])
def test_faulty_cell_case_fails(case, message):
    with pytest.raises(StepError, match=message):
        load_cell(CELL_CASES / f"{case}.toml")


def test_drive_of_one_is_the_least_that_loads(tmp_path):
    text = (LIBRARY / "zt_inv_2.toml").read_text().replace("drive = 2", "drive = 1")
    path = tmp_path / "zt_inv_2.toml"
    path.write_text(text)
    assert load_cell(path).stages[0].drive == 1


def altered(tmp_path, name, old, new):
    text = (LIBRARY / f"{name}.toml").read_text()
    assert text.count(old) >= 1, old
    path = tmp_path / f"{name}.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("name, old, new, message", [
    ("zt_inv_2", "drive = 2", "drive = 2.0", "drive 2.0 is not a whole number"),
    ("zt_inv_2", "drive = 2", "drive = true", "drive True is not a whole number"),
    ("zt_inv_2", "drive = 2", "drive = -1", "drive -1 is below 1"),
    ("zt_inv_2", "drive = 2", "drives = 2", "has the keys drives, which are not among"),
    ("zt_dfrbp_1", 'clocked_on = "CLK"', "clocked_on = 1", r"\[flipflop\] key 'clocked_on' has the wrong type"),
    ("zt_dfrbp_1", 'next_state = "D"', 'next_state = "Q"', "names Q, which is not an input"),
    ("zt_dfrbp_1", 'next_state = "D"', 'next_state = "(D"', r"'\(D' has a '\(' that is not closed"),
    ("zt_dfrbp_1", 'clear = "!RESET_B"', 'clear = "!RESET_B"\npreset = "!SET_B"',
     "has the keys preset, which are not among"),
    ("zt_dfrbp_1", 'function = "IQN"', 'function = "!IQ"', "output Q_N of a flip-flop has the function '!IQ'"),
    ("zt_dfrbp_1", "[flipflop]", "[unused]", "feed back through"),
    ("zt_dfrbp_1", "dn", "d", "the nets D and d differ only in case"),
    ("zt_dfrbp_1", "iq", "q", "the nets Q and q differ only in case"),
    ("zt_dfrbp_1", "MN17:iq", "mn16:iq", "the devices MN16 and mn16 differ only in case"),
])
def test_faulty_variant_of_a_library_description_fails(tmp_path, name, old, new, message):
    with pytest.raises(StepError, match=message):
        load_cell(altered(tmp_path, name, old, new))


def test_every_committed_description_loads():
    assert [cell.name for cell in load_cells(LIBRARY)] == sorted([*FUNCTIONS, *FLIPFLOPS])


# NETWORKS AGAINST THE FUNCTION

def refused(path, message):
    return pytest.raises(StepError, match=f"^{re.escape(f'{path}: {message}')}$")


@pytest.mark.parametrize("case, message", [
    ("nand2_one_input", "input B gates no device"),
    ("flipflop_unused_input", "input SET_B gates no device"),
    ("second_output_wrong", "pin X function '!A' gives 1 at A=0, where the networks make 0"),
    ("mismatched", "case_mismatched stage 1 floats for inputs {'A': 0, 'B': 1}"),
    ("stages_out_of_order", "stages_out_of_order stage 1 reads 'an' before it is driven"),
])
def test_networks_that_do_not_make_the_description_fail(case, message):
    path = CELL_CASES / f"{case}.toml"
    with refused(path, message):
        load_cell(path)


@pytest.mark.parametrize("name, function, message", [
    ("zt_nand2_1", "A ^ B", "gives 0 at A=0 B=0, where the networks make 1"),
    ("zt_nand2_1", "!A", "gives 0 at A=1 B=0, where the networks make 1"),
    ("zt_nand2_1", "!(A & B) | A", "gives 1 at A=1 B=1, where the networks make 0"),
    ("zt_nand2_1", "!(A | B)", "gives 0 at A=0 B=1, where the networks make 1"),
    ("zt_mux2_1", "(S & A0) | (!S & A1)", "gives 1 at A0=0 A1=1 S=0, where the networks make 0"),
])
def test_a_function_unlike_the_networks_fails_at_the_first_vector_apart(tmp_path, name, function, message):
    cell = library_cell(name)
    output = cell.outputs[0]
    path = altered(tmp_path, name, f'function = "{cell.pins[output].function}"', f'function = "{function}"')
    with refused(path, f"pin {output} function '{function}' {message}"):
        load_cell(path)


@pytest.mark.parametrize("function", ["!A | !B", "(A B)'", "A' + B'"])
def test_the_same_function_written_otherwise_loads(tmp_path, function):
    assert load_cell(altered(tmp_path, "zt_nand2_1", '"!(A & B)"', f'"{function}"')).pins["Y"].function == function


def test_a_second_output_that_makes_its_function_loads(tmp_path):
    text = (CELL_CASES / "second_output_wrong.toml").read_text()
    old = '[pins.X]\ndirection = "output"\nfunction = "!A"'
    assert text.count(old) == 1
    path = tmp_path / "second_output_wrong.toml"
    path.write_text(text.replace(old, old.replace('"!A"', '"A"')))
    assert load_cell(path).outputs == ["Y", "X"]


@pytest.mark.parametrize("line, message", [
    ('function = "!(A & C)"', "pin Y function '!(A & C)' names C, which is not a pin of the cell"),
    ('function = "!(A & VDD)"', "pin Y function '!(A & VDD)' names VDD, which is not an input"),
    ('function = "!(A & Y)"', "pin Y function '!(A & Y)' names Y, which is not an input"),
    ('function = "!(A &"', "pin Y function: the Liberty function '!(A &' ends where an input belongs"),
    ('function = ""', "pin Y function: the Liberty function '' is empty"),
    ('function = 0', "pin Y key 'function' has the wrong type"),
    ("", "pin Y has no key 'function'"),
])
def test_a_missing_or_garbled_output_function_fails(tmp_path, line, message):
    path = altered(tmp_path, "zt_nand2_1", 'function = "!(A & B)"', line)
    with refused(path, message):
        load_cell(path)


def test_size_step_refuses_a_description_whose_input_gates_nothing(tmp_path, capsys):
    folder, build = tmp_path / "cells", tmp_path / "build"
    folder.mkdir()
    # The step loads the reference inverter along with the cells named, so it goes in the folder too.
    shutil.copy(LIBRARY / "zt_inv_1.toml", folder)
    text = (CELL_CASES / "nand2_one_input.toml").read_text()
    (folder / "zt_nand2_1.toml").write_text(text.replace('name = "nand2_one_input"', 'name = "zt_nand2_1"'))
    assert main(["--build", str(build), "size", "--template", str(LIBRARY / "template.toml"),
                 "--cell-folder", str(folder), "--cells", "zt_nand2_1"]) == 1
    assert capsys.readouterr().err == f"zitrim size: {folder / 'zt_nand2_1.toml'}: input B gates no device\n"
    assert not (build / "cdl").exists()
    assert not (build / "sizing").exists()


def test_feedback_through_a_later_stage_is_found_in_any_stage_order(tmp_path):
    text = (CELL_CASES / "latch_without_flipflop.toml").read_text()
    blocks = text.split("[[stage]]")
    path = tmp_path / "latch.toml"
    path.write_text("[[stage]]".join([blocks[0], blocks[3], blocks[2], blocks[1]]).rstrip() + "\n")
    with pytest.raises(StepError, match="feed back through"):
        load_cell(path)


# DRAWN CELLS

def test_only_cells_that_name_a_pcell_are_drawn_by_default():
    assert [cell.name for cell in drawn_cells(ROOT / "cells")] == ["zt_inv_1"]


def test_a_named_cell_without_a_pcell_cannot_be_drawn():
    with pytest.raises(StepError, match="zt_nand2_1.toml names no pcell, so zt_nand2_1 cannot be drawn yet"):
        drawn_cells(ROOT / "cells", ["zt_inv_1", "zt_nand2_1"])


def test_a_folder_without_a_pcell_draws_nothing_and_fails(tmp_path):
    shutil.copy(ROOT / "cells" / "zt_nand2_1.toml", tmp_path)
    with pytest.raises(StepError, match="no description in .* names a pcell"):
        drawn_cells(tmp_path)

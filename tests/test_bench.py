import math
import re
from pathlib import Path

import pytest

from zitrim import bench, corners, size
from zitrim.bench import BenchArc
from zitrim.errors import StepError
from zitrim.spice import POINT_MARK, run_deck

import ratio_bench

CASES = Path(__file__).resolve().parent / "cases" / "bench"
TYPICAL = size.TYPICAL_CORNER
VDD = corners.library()[TYPICAL].vdd
HALF = VDD / 2
EDGE_MARK = "bench_edges"
MEASURE = re.compile(r"meas tran (\S+) trig v\((\S+)\) val=\S+ (rise|fall)=(\d+) "
                     r"targ v\((\S+)\) val=\S+ (rise|fall)=(\d+)$")


cell = ratio_bench.cell


def typical_bench(setup, chosen, name, arcs=None, phase=None, cell_netlist=None):
    """The bench of a cell at its own sizes at tt."""
    choice = chosen(name)
    return bench.ratio_bench(cell(name), choice.widths, choice.lengths, TYPICAL, setup.bench_reference(),
                             phase or setup.phase(TYPICAL), arcs=arcs, cell_netlist=cell_netlist)


def unchecked_bench(setup, chosen, name, arcs):
    """A tt bench built without check_arcs, so that ngspice meets the arcs as given."""
    subject = cell(name)
    choice = chosen(name)
    reference = setup.bench_reference()
    deck, measures = bench.ratio_deck(subject, arcs, corners.library()[TYPICAL],
                                      bench.netlist(subject, choice.widths, choice.lengths), reference.cell,
                                      bench.netlist(reference.cell, reference.widths, reference.lengths),
                                      setup.phase(TYPICAL))
    return bench.Bench(subject, TYPICAL, deck, measures, tuple(arcs))


# DECK READING

def timings(deck):
    """Per delay measure, the trigger's net, edge and count and the target's net, edge and count."""
    found = {}
    for line in deck.splitlines():
        match = MEASURE.match(line)
        if match:
            name, trigger, trigger_edge, trigger_count, target, target_edge, target_count = match.groups()
            found[name] = (trigger, trigger_edge, int(trigger_count), target, target_edge, int(target_count))
    return found


def source_points(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(f"{name} "))
    values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return list(zip(values[0::2], values[1::2]))


def crossings(deck, name, level=HALF):
    """Times at which a pwl source of the deck crosses a level, with the direction of each."""
    found = []
    points = source_points(deck, name)
    for (start, before), (end, after) in zip(points, points[1:]):
        if (before - level) * (after - level) < 0:
            found.append((start + (end - start) * (level - before) / (after - before),
                          "rise" if after > before else "fall"))
    return found


def source_level(deck, name, time):
    points = source_points(deck, name)
    for (start, before), (end, after) in zip(points, points[1:]):
        if start <= time <= end:
            return before + (after - before) * (time - start) / (end - start)
    return points[-1][1]


def instance_nets(deck, subject, name):
    """Net of each port of a cell instance in the deck."""
    line = next(line for line in deck.splitlines() if line.startswith(f"X{name} "))
    fields = line.split()
    assert fields[-1] == subject.name
    return dict(zip(subject.ports, fields[1:-1]))


# ARCS

def test_the_bench_drives_each_arc_with_its_side_inputs():
    arcs = bench.bench_arcs(cell("zt_nand2_1"))
    assert arcs == [BenchArc("a_y", "A", "Y", (("B", 1),), "negative"),
                    BenchArc("b_y", "B", "Y", (("A", 1),), "negative")]
    assert bench.bench_arcs(cell("zt_nor2_1"))[0].side == (("B", 0),)
    assert bench.bench_arcs(cell("zt_clkbuf_2")) == [BenchArc("a_x", "A", "X", (), "positive")]


def test_the_flip_flop_bench_times_both_outputs_from_the_clock():
    assert bench.bench_arcs(cell("zt_dfrbp_1")) == [
        BenchArc("clk_q", "CLK", "Q", (("RESET_B", 1),), "positive", clocked=True),
        BenchArc("clk_q_n", "CLK", "Q_N", (("RESET_B", 1),), "negative", clocked=True),
    ]


@pytest.mark.parametrize("name", sorted(path.stem for path in ratio_bench.CELLS.glob("zt_*.toml")))
def test_every_arc_the_bench_finds_passes_its_own_check(name):
    subject = cell(name)
    arcs = bench.bench_arcs(subject)
    assert arcs
    bench.check_arcs(subject, arcs)


GOOD_B = BenchArc("b_y", "B", "Y", (("A", 1),), "negative")


@pytest.mark.parametrize("name, arcs, message", [
    pytest.param("zt_nand2_1", [BenchArc("a_y", "A", "Y", (("B", 0),), "negative")],
                 "the state {'B': 0} does not let A move Y", id="nand2-controlling-side"),
    pytest.param("zt_nand2_1", [GOOD_B, BenchArc("a_y", "A", "Y", (("B", 0),), "negative")],
                 "the state {'B': 0} does not let A move Y", id="nand2-second-arc"),
    pytest.param("zt_nor2_1", [BenchArc("a_y", "A", "Y", (("B", 1),), "negative")],
                 "the state {'B': 1} does not let A move Y", id="nor2-controlling-side"),
    pytest.param("zt_nand2_1", [BenchArc("a_y", "A", "Y", (("B", 1),), "positive")],
                 "A to Y (B=1) is negative, not positive", id="nand2-wrong-sense"),
    pytest.param("zt_clkbuf_2", [BenchArc("a_x", "A", "X", (), "negative")],
                 "A to X is positive, not negative", id="clkbuf-wrong-sense"),
    pytest.param("zt_nand2_1", [BenchArc("a_y", "A", "Y", (), "negative")],
                 "reads 'B' before it is driven", id="nand2-side-missing"),
])
def test_an_arc_its_side_state_does_not_sensitise_fails_the_bench(setup, chosen, name, arcs, message):
    with pytest.raises(StepError, match=re.escape(message)):
        typical_bench(setup, chosen, name, arcs=arcs)


LET_THROUGH = [
    pytest.param("zt_nand2_1", BenchArc("a_y", "A", "Y", (("A", 1), ("B", 1)), "negative"), id="own-pin"),
    pytest.param("zt_nand2_1", BenchArc("a_y", "A", "Y", (("B", 1), ("Z", 0)), "negative"), id="stranger-pin"),
    pytest.param("zt_dfrbp_1", BenchArc("clk_q", "CLK", "Q", (("RESET_B", 0),), "positive", clocked=True),
                 id="clear-held"),
    pytest.param("zt_dfrbp_1", BenchArc("d_q", "D", "Q", (("RESET_B", 1),), "positive", clocked=True),
                 id="data-as-clock"),
    pytest.param("zt_dfrbp_1", BenchArc("clk_q", "CLK", "Q", (("RESET_B", 1),), "positive"), id="flip-flop-unclocked"),
]


@pytest.mark.parametrize("name, arc", LET_THROUGH)
def test_a_side_state_the_bench_cannot_hold_fails_the_bench(setup, chosen, name, arc):
    with pytest.raises(StepError):
        typical_bench(setup, chosen, name, arcs=[arc])


GARBLED = [
    pytest.param("zt_nand2_1", BenchArc("a_q", "A", "Q", (("B", 1),), "negative"), TYPICAL, id="output-lacking"),
    pytest.param("zt_nand2_1", BenchArc("a_y", "A", "Y", (("B", 1),), "negative", clocked=True), TYPICAL,
                 id="clocked-gate"),
    pytest.param("zt_nand2_1", BenchArc("a_y", "A", "Y", (("B", 1),), "negative"), "nokit_0p30V_25C",
                 id="corner-lacking"),
]


@pytest.mark.parametrize("name, arc, corner", GARBLED)
def test_a_garbled_arc_or_corner_fails_the_bench_with_a_step_error(setup, chosen, name, arc, corner):
    choice = chosen(name)
    with pytest.raises(StepError):
        bench.ratio_bench(cell(name), choice.widths, choice.lengths, corner, setup.bench_reference(),
                          setup.phase(TYPICAL), arcs=[arc])


# DECK

def test_each_output_carries_the_fanout_that_sizing_assumes(setup, chosen):
    deck = typical_bench(setup, chosen, "zt_nand2_1").deck
    assert bench.LOADS == size.FANOUT
    for arc in ("a_y", "b_y"):
        loads = [line for line in deck.splitlines() if line.startswith(f"Xload_{arc}_Y_")]
        assert len(loads) == size.FANOUT
        assert all(line.split()[2] == f"{arc}_out" for line in loads)


def test_every_corner_of_the_library_has_a_bench(setup, chosen):
    subject = cell("zt_nand2_1")
    choice = chosen(subject.name)
    benches = setup.benches(subject, choice.widths, choice.lengths)
    assert [made.corner for made in benches] == list(corners.library())
    assert all(made.arcs == tuple(bench.bench_arcs(subject)) for made in benches)


def test_the_inverter_rise_is_timed_from_the_falling_input(setup, chosen):
    made = typical_bench(setup, chosen, "zt_inv_1")
    assert timings(made.deck) == {
        "delay_rise_a_y": ("a_y_in", "fall", 1, "a_y_out", "rise", 1),
        "delay_fall_a_y": ("a_y_in", "rise", 1, "a_y_out", "fall", 1),
    }

    # The input follows the source through two inversions, so it rises first
    assert [edge for _, edge in crossings(made.deck, "Vsource")] == ["rise", "fall"]
    assert instance_nets(made.deck, made.cell, "dut_a_y") == {"Y": "a_y_out", "A": "a_y_in",
                                                             "VDD": "vdd", "VSS": "vss"}


@pytest.fixture(scope="module")
def flipflop_bench(setup, chosen):
    return typical_bench(setup, chosen, "zt_dfrbp_1")


def test_the_flip_flop_deck_times_q_from_the_clock_edge_that_moves_it(setup, flipflop_bench):
    deck = flipflop_bench.deck
    assert timings(deck) == {
        "delay_rise_clk_q": ("clk_q_in", "rise", 1, "clk_q_out", "rise", 1),
        "delay_fall_clk_q": ("clk_q_in", "rise", 2, "clk_q_out", "fall", 1),
        "delay_rise_clk_q_n": ("clk_q_n_in", "rise", 2, "clk_q_n_out", "rise", 1),
        "delay_fall_clk_q_n": ("clk_q_n_in", "rise", 1, "clk_q_n_out", "fall", 1),
    }

    phase = setup.phase(TYPICAL)
    clock = crossings(deck, "Vsource")
    assert [edge for _, edge in clock] == ["rise", "fall", "rise", "fall"]
    rises = [time for time, edge in clock if edge == "rise"]
    for arc in ("clk_q", "clk_q_n"):
        nets = instance_nets(deck, flipflop_bench.cell, f"dut_{arc}")
        assert nets["CLK"] == f"{arc}_in"
        assert nets["Q" if arc == "clk_q" else "Q_N"] == f"{arc}_out"

        # D holds 1 over the first clock rise and 0 over the second, with the clear released before either
        data = f"Vdata_{arc}"
        for rise, level in zip(rises, (VDD, 0.0)):
            assert [source_level(deck, data, rise + shift) for shift in (-phase / 4, 0, phase / 4)] == \
                pytest.approx([level] * 3)
        assert [edge for _, edge in crossings(deck, f"Vclear_{arc}")] == ["rise"]
        assert crossings(deck, f"Vclear_{arc}")[0][0] < rises[0] - phase / 4


# LOG READING

GOOD_DELAYS = {"a_y": {"rise": 1.52e-7, "fall": 1.71e-7}, "b_y": {"rise": 1.93e-7, "fall": 1.64e-7}}


@pytest.fixture(scope="module")
def nand_bench(setup, chosen):
    return typical_bench(setup, chosen, "zt_nand2_1")


def good_figures(made):
    """Figures of a nand2 log as ngspice prints them, each arc settled low and then high."""
    figures = {}
    for arc in made.arcs:
        for edge in ("rise", "fall"):
            figures[f"delay_{edge}_{arc.name}"] = f"{GOOD_DELAYS[arc.name][edge]:G}"
        figures[f"settled_first_{arc.name}"] = f"{1.2e-4:G}"
        figures[f"settled_second_{arc.name}"] = f"{VDD - 1.2e-4:G}"
    return figures


def point_line(made, figures, index="0"):
    return " ".join([POINT_MARK, index] + [f"{name} {figures[name]}" for name in made.measures if name in figures])


def log_text(made, *points):
    """A log with the chatter ngspice prints around the point lines, measure results among it."""
    before = ["Circuit: * Generated by zitrim size", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    results = [f"{name:<24}=  {value}" for name, value in good_figures(made).items()]
    return "\n".join(before + results + list(points) + ["ngspice-45 done"]) + "\n"


def test_a_good_log_reads_back_each_rise_and_fall(nand_bench):
    text = log_text(nand_bench, point_line(nand_bench, good_figures(nand_bench)))
    delays = nand_bench.read(text)
    assert delays == GOOD_DELAYS
    assert bench.ratios_of(delays) == {"a_y": pytest.approx(1.52 / 1.71), "b_y": pytest.approx(1.93 / 1.64)}


DELAY_NAMES = ["delay_rise_a_y", "delay_fall_a_y", "delay_rise_b_y", "delay_fall_b_y"]


@pytest.mark.parametrize("name", DELAY_NAMES)
def test_a_point_line_whose_delay_has_no_value_fails(nand_bench, name):
    # A failed measure leaves its variable unset and the echo prints the name alone
    figures = {**good_figures(nand_bench), name: ""}
    with pytest.raises(StepError, match="lacks a figure"):
        nand_bench.read(log_text(nand_bench, point_line(nand_bench, figures)))


@pytest.mark.parametrize("name", DELAY_NAMES)
def test_a_point_line_without_a_delay_fails(nand_bench, name):
    figures = {key: value for key, value in good_figures(nand_bench).items() if key != name}
    with pytest.raises(StepError, match="lacks a figure"):
        nand_bench.read(log_text(nand_bench, point_line(nand_bench, figures)))


def test_a_point_line_in_another_order_fails(nand_bench):
    figures = good_figures(nand_bench)
    fields = point_line(nand_bench, figures).split()
    fields[2:4], fields[4:6] = fields[4:6], fields[2:4]
    with pytest.raises(StepError, match="lacks a figure"):
        nand_bench.read(log_text(nand_bench, " ".join(fields)))


@pytest.mark.parametrize("chatter", [False, True], ids=["empty", "chatter"])
def test_a_log_without_a_point_line_fails(nand_bench, chatter):
    text = log_text(nand_bench) if chatter else ""
    with pytest.raises(StepError, match=r"points \[0\] are missing from the bench log"):
        nand_bench.read(text)


@pytest.mark.parametrize("name, value", [
    ("delay_rise_a_y", "abc"),
    ("delay_fall_b_y", "1.64E-07s"),
    ("settled_first_a_y", "--"),
])
def test_a_garbled_figure_fails(nand_bench, name, value):
    figures = {**good_figures(nand_bench), name: value}
    with pytest.raises(StepError, match=f"{name} '{re.escape(value)}' is not a number"):
        nand_bench.read(log_text(nand_bench, point_line(nand_bench, figures)))


@pytest.mark.parametrize("index", ["1", "-1", "x", "0.0", ""])
def test_a_point_line_with_a_bad_index_fails(nand_bench, index):
    line = point_line(nand_bench, good_figures(nand_bench), index)
    with pytest.raises(StepError, match="unexpected point line"):
        nand_bench.read(log_text(nand_bench, line))


def test_a_point_reported_twice_fails(nand_bench):
    line = point_line(nand_bench, good_figures(nand_bench))
    with pytest.raises(StepError, match="reported twice"):
        nand_bench.read(log_text(nand_bench, line, line))


@pytest.mark.parametrize("name, value, message", [
    ("delay_rise_a_y", "-1.52E-07", "not a positive delay"),
    ("delay_fall_b_y", "nan", "not a positive delay"),
    ("settled_first_b_y", f"{HALF:G}", "not within 2%"),
])
def test_a_logged_figure_out_of_its_range_fails(nand_bench, name, value, message):
    figures = {**good_figures(nand_bench), name: value}
    with pytest.raises(StepError, match=message):
        nand_bench.read(log_text(nand_bench, point_line(nand_bench, figures)))


# FIGURES

ARC = BenchArc("a_y", "A", "Y", (("B", 1),), "negative")
GOOD = {"delay_rise_a_y": 1.5e-7, "delay_fall_a_y": 1.7e-7, "settled_first_a_y": 1e-4, "settled_second_a_y": 0.2999}


def test_good_figures_give_rise_and_fall():
    assert bench.delays_from(GOOD, [ARC], 0.3) == {"a_y": {"rise": 1.5e-7, "fall": 1.7e-7}}


@pytest.mark.parametrize("name", ["delay_rise_a_y", "delay_fall_a_y"])
@pytest.mark.parametrize("value", [0.0, -1e-7, math.nan, math.inf])
def test_a_delay_that_is_no_delay_fails(name, value):
    with pytest.raises(StepError, match="not a positive delay"):
        bench.delays_from({**GOOD, name: value}, [ARC], 0.3)


@pytest.mark.parametrize("name", list(GOOD))
def test_a_missing_figure_fails(name):
    figures = {key: value for key, value in GOOD.items() if key != name}
    with pytest.raises(StepError, match="figures lack"):
        bench.delays_from(figures, [ARC], 0.3)


@pytest.mark.parametrize("name, value", [
    ("settled_first_a_y", 0.3 * 0.02 + 1e-6),
    ("settled_second_a_y", 0.3 * 0.98 - 1e-6),
    ("settled_first_a_y", 0.3),
])
def test_an_output_just_short_of_its_rail_fails(name, value):
    with pytest.raises(StepError, match="not within 2%"):
        bench.delays_from({**GOOD, name: value}, [ARC], 0.3)


@pytest.mark.parametrize("name, value", [
    ("settled_first_a_y", 0.3 * 0.02 - 1e-6),
    ("settled_second_a_y", 0.3 * 0.98 + 1e-6),
])
def test_an_output_just_inside_its_rail_passes(name, value):
    assert bench.delays_from({**GOOD, name: value}, [ARC], 0.3) == {"a_y": {"rise": 1.5e-7, "fall": 1.7e-7}}


def test_a_positive_arc_settles_high_after_the_input_rises():
    arc = BenchArc("a_x", "A", "X", (), "positive")
    figures = {"delay_rise_a_x": 1e-7, "delay_fall_a_x": 1e-7, "settled_first_a_x": 0.2999,
               "settled_second_a_x": 1e-4}
    assert bench.delays_from(figures, [arc], 0.3) == {"a_x": {"rise": 1e-7, "fall": 1e-7}}
    with pytest.raises(StepError, match="first phase"):
        bench.delays_from({**figures, "settled_first_a_x": 1e-4}, [arc], 0.3)


def test_a_clocked_q_n_settles_low_after_the_first_clock_rise():
    arc = BenchArc("clk_q_n", "CLK", "Q_N", (("RESET_B", 1),), "negative", clocked=True)
    figures = {"delay_rise_clk_q_n": 2.8e-7, "delay_fall_clk_q_n": 2.2e-7, "settled_first_clk_q_n": 1e-4,
               "settled_second_clk_q_n": 0.2999}
    assert bench.delays_from(figures, [arc], 0.3) == {"clk_q_n": {"rise": 2.8e-7, "fall": 2.2e-7}}
    with pytest.raises(StepError, match="first phase"):
        bench.delays_from({**figures, "settled_first_clk_q_n": 0.2999}, [arc], 0.3)


# RUNS THAT FAIL

def test_a_missing_ngspice_fails_the_bench(tmp_path, nand_bench, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StepError, match="ngspice was not found on PATH"):
        bench.measured_delays(tmp_path, [nand_bench])


def test_a_log_without_its_point_line_fails_the_run(tmp_path, nand_bench, fake_ngspice_script):
    script = tmp_path / "chatter.py"
    script.write_text("print('Circuit: * Generated by zitrim size')\nprint('ngspice-45 done')\n")
    fake_ngspice_script(script)
    with pytest.raises(StepError, match=r"points \[0\] are missing from .*zt_nand2_1_tt_0p30V_25C_0"):
        bench.measured_delays(tmp_path / "runs", [nand_bench])


@pytest.mark.ngspice
def test_a_bench_past_its_time_out_fails(tmp_path, nand_bench, monkeypatch):
    monkeypatch.setattr(bench, "TIMEOUT", 0.05)
    with pytest.raises(StepError, match="ran past its time-out"):
        bench.measured_delays(tmp_path, [nand_bench])


@pytest.mark.ngspice
def test_a_failed_measure_fails_the_bench(tmp_path, setup, chosen):
    # B held at its controlling level keeps Y high, so no delay can be measured
    stuck = unchecked_bench(setup, chosen, "zt_nand2_1", [BenchArc("a_y", "A", "Y", (("B", 0),), "negative")])
    with pytest.raises(StepError, match="out of interval"):
        bench.measured_delays(tmp_path, [stuck])


@pytest.mark.ngspice
def test_an_ngspice_error_fails_the_bench(tmp_path, setup, chosen):
    broken = (CASES / "unknown_model.sp").read_text().splitlines()
    made = typical_bench(setup, chosen, "zt_nand2_1", cell_netlist=broken)
    with pytest.raises(StepError, match="unknown subckt"):
        bench.measured_delays(tmp_path, [made])


@pytest.mark.ngspice
def test_an_edge_that_has_not_settled_fails_the_bench(tmp_path, setup, chosen):
    made = typical_bench(setup, chosen, "zt_nand2_1", phase=2e-7)
    with pytest.raises(StepError, match="at the end of the first phase"):
        bench.measured_delays(tmp_path, [made])


@pytest.mark.ngspice
def test_a_clocked_arc_of_the_wrong_sense_fails_the_bench(tmp_path, setup, chosen):
    wrong = BenchArc("clk_q", "CLK", "Q", (("RESET_B", 1),), "negative", clocked=True)
    with pytest.raises(StepError, match=r"times CLK to Q \(RESET_B=1\) \(negative\) only as the clock arc"):
        typical_bench(setup, chosen, "zt_dfrbp_1", arcs=[wrong])

    # Past the check, the run refuses it as well
    made = unchecked_bench(setup, chosen, "zt_dfrbp_1", [wrong])
    with pytest.raises(StepError, match="the rise delay of arc clk_q is -.*not a positive delay"):
        bench.measured_delays(tmp_path, [made])


# RUNS THAT MEASURE

def with_edge_times(deck, times):
    """The deck with the crossing times of some nets echoed on a line of their own after the point line."""
    lines = deck.splitlines()
    at = next(index for index, line in enumerate(lines) if line.startswith(f'echo "{POINT_MARK} '))
    extra = [f"meas tran {name} when v({net})={HALF:g} {edge}={count}" for name, (net, edge, count) in times.items()]
    echo = f'echo "{EDGE_MARK} ' + " ".join(f"{name} $&{name}" for name in times) + '"'
    return "\n".join(lines[:at + 1] + extra + [echo] + lines[at + 1:]) + "\n"


def edge_times(text, names):
    line = next(line for line in text.splitlines() if line.startswith(f"{EDGE_MARK} "))
    fields = line.split()[1:]
    assert fields[0::2] == list(names), line
    return {name: float(value) for name, value in zip(fields[0::2], fields[1::2])}


@pytest.mark.ngspice
def test_the_inverter_delays_are_the_crossings_of_the_right_edges(tmp_path, setup, chosen):
    made = typical_bench(setup, chosen, "zt_inv_1")
    times = {"input_rise": ("a_y_in", "rise", 1), "input_fall": ("a_y_in", "fall", 1),
             "output_rise": ("a_y_out", "rise", 1), "output_fall": ("a_y_out", "fall", 1)}
    text = run_deck(tmp_path, with_edge_times(made.deck, times), bench.TIMEOUT)
    delays = made.read(text)["a_y"]
    found = edge_times(text, times)
    print(f"zt_inv_1 at tt: rise {delays['rise']:.4g} s, fall {delays['fall']:.4g} s, edges {found}")

    phase = setup.phase(TYPICAL)
    assert found["input_rise"] < found["output_fall"] < phase < found["input_fall"] < found["output_rise"]
    assert delays["rise"] == pytest.approx(found["output_rise"] - found["input_fall"], abs=1e-10)
    assert delays["fall"] == pytest.approx(found["output_fall"] - found["input_rise"], abs=1e-10)


@pytest.fixture(scope="module")
def flipflop_delays(tmp_path_factory, flipflop_bench):
    return bench.measured_delays(tmp_path_factory.mktemp("flipflop"), [flipflop_bench])[0]


@pytest.mark.ngspice
def test_the_flip_flop_reads_a_rise_and_a_fall_on_each_output(setup, flipflop_delays):
    print({arc: {edge: f"{value:.4g}" for edge, value in edges.items()} for arc, edges in flipflop_delays.items()})
    assert set(flipflop_delays) == {"clk_q", "clk_q_n"}

    # A delay timed from the other clock rise would be two phases off
    phase = setup.phase(TYPICAL)
    for edges in flipflop_delays.values():
        assert set(edges) == {"rise", "fall"}
        assert all(0 < value < phase for value in edges.values())


@pytest.mark.ngspice
def test_the_flip_flop_q_rises_slower_than_it_falls(flipflop_delays):
    # Q rises by way of b, iq and iqn, one stage more than its fall by way of c and iqn
    delays = flipflop_delays["clk_q"]
    assert delays["rise"] > delays["fall"], f"Q rises in {delays['rise']:.4g} s and falls in {delays['fall']:.4g} s"

import json
from pathlib import Path

import pytest

from zitrim import bench, characterise, corners, liberty, size, spice, units
from zitrim.cells import load_cell

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

pytestmark = pytest.mark.library


def widest_point(rise, fall):
    """The grid point where rise and fall differ most, so that a swap cannot hide."""
    points = [(row, column) for row in range(len(rise.index_1)) for column in range(len(rise.index_2))]
    return max(points, key=lambda point: abs(rise.at(*point) - fall.at(*point)) /
               (rise.at(*point) + fall.at(*point)))


def inverter_deck(slew_ns, load_pf):
    # A straight ramp whose 20% to 80% time is the slew, so the whole edge takes slew / 0.6
    ramp = slew_ns / 0.6 * 1e-9
    netlist = (BUILD / "extracted" / "zt_inv_1.spice").resolve()
    return f"""* zt_inv_1 at one point of its tt table
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
Vvdd vdd 0 0.3
Vvss vss 0 0
Vin a 0 pwl(0 0 1u 0 {1e-6 + ramp:.9g} 0.3 5u 0.3 {5e-6 + ramp:.9g} 0)
Xdut y a vdd vss zt_inv_1
Cload y 0 {load_pf * 1e-12:.9g}
.control
set num_threads=1
tran 0.1n 9u 0 0.1n
meas tran fall trig v(a) val=0.15 rise=1 targ v(y) val=0.15 fall=1
meas tran rise trig v(a) val=0.15 fall=1 targ v(y) val=0.15 rise=1
echo "{spice.POINT_MARK} 0 rise $&rise fall $&fall"
.endc
.end
"""


def test_one_tt_delay_agrees_with_a_separate_transient(tmp_path):
    library = liberty.read(BUILD / "lib" / "zitrim_tt_0p30V_25C.lib")
    rise = liberty.arc_table(library, "zt_inv_1", "Y", "A", "cell_rise")
    fall = liberty.arc_table(library, "zt_inv_1", "Y", "A", "cell_fall")
    row, column = widest_point(rise, fall)
    table_rise, table_fall = rise.at(row, column), fall.at(row, column)
    assert abs(table_rise - table_fall) / table_fall > 0.04, "rise and fall are too close to tell a swap"

    text = spice.run_deck(tmp_path, inverter_deck(rise.index_1[row], rise.index_2[column]))
    simulated = spice.read_points(text, 1, ("rise", "fall"), tmp_path)[0]
    simulated_rise, simulated_fall = simulated["rise"] * 1e9, simulated["fall"] * 1e9

    assert table_rise == pytest.approx(simulated_rise, rel=0.02)
    assert table_fall == pytest.approx(simulated_fall, rel=0.02)
    assert abs(table_rise - simulated_rise) < abs(table_rise - simulated_fall)
    assert abs(table_fall - simulated_fall) < abs(table_fall - simulated_rise)


@pytest.mark.parametrize("values, expected", [
    ([[10.0, 20.0], [30.0, 40.0]], (0, 0)),
    ([[20.0, 30.0], [40.0, 11.0]], (1, 1)),
])
def test_the_widest_point_is_found_wherever_it_lies(values, expected):
    fall = liberty.Table((1.0, 2.0), (1.0, 2.0), ((12.0, 21.0), (31.0, 41.0)))
    rise = liberty.Table((1.0, 2.0), (1.0, 2.0), tuple(tuple(row) for row in values))
    assert widest_point(rise, fall) == expected


def test_each_built_limit_is_the_last_index_of_its_tables():
    for corner in corners.library():
        library = liberty.read(BUILD / "lib" / f"zitrim_{corner}.lib")
        for cell in library.find("cell"):
            pins = {pin.name: pin for pin in cell.find("pin")}
            for output in pins.values():
                for timing in output.find("timing"):
                    related = timing.attributes["related_pin"]
                    table = liberty.arc_table(library, cell.name, output.name, related, "cell_rise")
                    assert float(pins[related].attributes["max_transition"]) == table.index_1[-1]
                    assert float(output.attributes["max_capacitance"]) == table.index_2[-1]


def test_no_library_is_left_of_a_corner_outside_the_limits():
    found = {path.stem.removeprefix("zitrim_") for path in (BUILD / "lib").glob("zitrim_*.lib")}
    assert found == set(corners.library())


# FIT ACCEPTANCE

def test_every_device_and_corner_meets_the_pass_share():
    from zitrim import fit

    path = BUILD / "fit" / "acceptance.json"
    assert path.is_file(), "make fit wrote no acceptance.json"
    scores = json.loads(path.read_text())
    assert len(scores) == 4
    for name, points in scores.items():
        passed, total, good = fit.tally(points)
        assert total == 8, name
        assert good, f"{name}: {passed} of {total} points pass"


# RATIO BENCH ON THE EXTRACTED REFERENCE

@pytest.mark.parametrize("corner", list(corners.library()))
def test_the_trimmed_ratio_of_the_reference_holds_on_its_extracted_netlist(tmp_path, corner):
    cell = load_cell(ROOT / "cells" / f"{size.REFERENCE_CELL}.toml")
    record = json.loads((BUILD / "sizing" / f"{cell.name}.json").read_text())
    widths = {name: units.steps_above(entry["w"]) for name, entry in record["devices"].items()}
    lengths = {entry["type"]: units.steps_above(entry["l"]) for entry in record["devices"].values()}
    setup = size.setting(ROOT / "cells" / "template.toml", ROOT / "models", ROOT / corners.LIMITS, cell)
    extracted = characterise.read_netlist(BUILD / "extracted" / f"{cell.name}.spice", cell)

    made = bench.ratio_bench(cell, widths, lengths, corner, setup.bench_reference(), setup.phase(corner),
                             cell_netlist=extracted)
    ratio = bench.ratios_of(bench.measured_delays(tmp_path, [made])[0])["a_y"]

    # The extraction moves a ratio by about 1%, the room that the trim's guard band leaves
    assert ratio == pytest.approx(record["measured"][corner]["least"]["ratio"], rel=0.02)
    assert record["measured"][corner]["least"] == record["measured"][corner]["greatest"]


# SPREAD STUDY

def test_the_committed_spread_study_was_measured_on_the_netlists_just_built(monkeypatch):
    from zitrim import study
    from zitrim.cells import load_cells
    monkeypatch.chdir(ROOT)
    cells = {cell.name: cell for cell in load_cells("cells")}
    record = study.read_study(cells)
    measured = {entry.netlist for entry in record.figures}
    assert {f"cdl/{name}.cdl" for name in cells} <= measured
    assert "build/extracted/zt_inv_1.spice" in measured

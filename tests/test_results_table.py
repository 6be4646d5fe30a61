import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import results_table  # noqa: E402

CONFIG = """
[[spec]]
name = "noise"
max = 200
unit = "uV"

[[spec]]
name = "margin"
min = 60
unit = "deg"

[[spec]]
name = "offset"
min = -10
max = 10
unit = "mV"
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def values_file(tmp_path, lines):
    return write(tmp_path, "values.csv", "row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def rows(tmp_path):
    return results_table.load_rows(write(tmp_path, "config.toml", CONFIG))


def cells(text, row):
    for line in text.splitlines():
        if line.startswith(f"| {row} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no line for {row}")


def test_known_values_land_in_their_corners(tmp_path):
    values = values_file(tmp_path, ["noise,tt temp=125,192.5,uV,schematic",
                                    "noise,fast_hot temp=125,207.1,uV,extracted"])
    text = results_table.table(rows(tmp_path), results_table.read_values(values))
    assert cells(text, "noise") == ["noise", "at most 200 uV", "192.5", "", "207.1", "extracted, schematic"]


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_of_a_max_row_is_the_largest(tmp_path, order):
    samples = {1: "noise,tt,150,uV,schematic", 2: "noise,tt,190,uV,schematic"}
    values = values_file(tmp_path, [samples[order[0]], samples[order[1]]])
    text = results_table.table(rows(tmp_path), results_table.read_values(values))
    assert cells(text, "noise")[2] == "190"


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_of_a_min_row_is_the_smallest(tmp_path, order):
    samples = {1: "margin,slow_cold,95,deg,schematic", 2: "margin,slow_cold,61,deg,schematic"}
    values = values_file(tmp_path, [samples[order[0]], samples[order[1]]])
    text = results_table.table(rows(tmp_path), results_table.read_values(values))
    assert cells(text, "margin")[3] == "61"


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_of_a_two_sided_row_is_nearest_a_limit(tmp_path, order):
    samples = {1: "offset,tt,-7,mV,schematic", 2: "offset,tt,3,mV,schematic"}
    values = values_file(tmp_path, [samples[order[0]], samples[order[1]]])
    text = results_table.table(rows(tmp_path), results_table.read_values(values))
    assert cells(text, "offset")[2] == "-7"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    values = values_file(tmp_path, ["noise,tt,about 190,uV,schematic"])
    with pytest.raises(results_table.TableError):
        results_table.read_values(values)


def test_unknown_row_fails(tmp_path):
    values = values_file(tmp_path, ["gain,tt,90,dB,schematic"])
    with pytest.raises(results_table.TableError):
        results_table.table(rows(tmp_path), results_table.read_values(values))


def test_document_without_markers_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.replace_block("no table here\n", "| a |\n")


def test_block_replaces_only_the_table(tmp_path):
    text = f"intro\n{results_table.BEGIN}\nold\n{results_table.END}\noutro\n"
    new = results_table.replace_block(text, "new\n")
    assert new == f"intro\n{results_table.BEGIN}\nnew\n{results_table.END}\noutro\n"


def test_extracted_cells_come_from_the_run_folders(tmp_path):
    for corner, header in (("tt", "* opamp, extracted by Magic\n"), ("fast_hot", "* cap_pairs, extracted by Magic\n")):
        folder = tmp_path / "residue" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells of bench residue\n" + header + "* bias_gen\n")
    assert results_table.extracted_cells(tmp_path, "residue") == {"opamp", "cap_pairs"}


def test_a_bench_without_run_folders_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.extracted_cells(tmp_path, "residue")


def test_netlist_labels():
    assert results_table.netlist_label({"schematic"}, {"opamp", "cap_pairs"}) == \
        "cap_pairs, opamp extracted, other blocks schematic"
    assert results_table.netlist_label({"extracted"}, {"opamp"}) == "opamp extracted"
    assert results_table.netlist_label({"schematic"}, set()) == "schematic"


def test_model_and_rtl_labels():
    model = {"name": "sndr", "min": 54, "about": "SNDR, worst of 20 seeds (model)"}
    assert results_table.netlist_label({"schematic"}, {"opamp"}, model) == \
        "model, parameters from opamp extracted, other blocks schematic"
    assert results_table.netlist_label({"configured"}, None) == "RTL"
    assert results_table.netlist_label({"schematic"}, {"opamp"}, {"name": "noise", "about": "noise"}) == \
        "opamp extracted, other blocks schematic"


def test_benches_without_cells_are_told_apart(tmp_path):
    empty = tmp_path / "logic" / "tt"
    empty.mkdir(parents=True)
    (empty / "cells.spice").write_text("* The cells of bench logic")
    full = tmp_path / "trim" / "tt"
    full.mkdir(parents=True)
    (full / "cells.spice").write_text("* bias_gen\n.subckt bias_gen A B\n.ends\n")
    configured = tmp_path / "switch" / "tt"
    configured.mkdir(parents=True)
    (configured / "cells.spice").write_text("* The cells of bench switch")
    assert results_table.runs_rtl(tmp_path, "logic", {"command": "python3 benches/logic.py"})
    assert not results_table.runs_rtl(tmp_path, "trim", {"command": "python3 benches/trim.py"})
    assert not results_table.runs_rtl(tmp_path, "switch", {"deck": "benches/switch.sp"})
    assert not results_table.runs_rtl(tmp_path, "logic", {"command": "python3 x.py", "cell": "opamp"})


def test_benches_are_read_through_the_include(tmp_path):
    write(tmp_path, "limits.toml", CONFIG + '\n[[bench]]\nname = "noise"\ndeck = "benches/noise.sp"\n')
    config = write(tmp_path, "config.toml", f'include = "{tmp_path / "limits.toml"}"\n\n[[bench]]\n'
                   'name = "logic"\ncommand = "python3 benches/logic.py"\n')
    assert set(results_table.load_benches(config)) == {"noise", "logic"}


def test_stretch_rows_are_marked(tmp_path):
    config = write(tmp_path, "config.toml", CONFIG + '\n[[spec]]\nname = "gain"\nmin = 56\nstretch = true\n')
    values = values_file(tmp_path, ["gain,tt,57,dB,schematic"])
    text = results_table.table(results_table.load_rows(config), results_table.read_values(values))
    assert "| gain (stretch) | at least 56 |" in text

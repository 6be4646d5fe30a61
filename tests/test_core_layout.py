import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import core_layout  # noqa: E402


def units():
    found = {}
    for row, names in enumerate(core_layout.placement()):
        for column, name in enumerate(names):
            found.setdefault(name, []).append((column, row))
    return found


def test_every_capacitor_has_four_units_on_the_array_centre():
    found = units()
    assert sorted(found) == sorted(["CsAp", "CfAp", "CsAn", "CfAn", "CsBp", "CfBp", "CsBn", "CfBn"])
    for name, places in found.items():
        assert len(places) == 4, name
        assert sum(column for column, _ in places) == 4 * 3.5, name
        assert sum(row for _, row in places) == 4 * 1.5, name


def test_halves_mirror_with_sides_and_kinds_exchanged():
    rows = core_layout.placement()
    for row in range(4):
        for column in range(8):
            name = rows[row][column]
            mirrored = rows[row][7 - column]
            assert mirrored[:3] == name[:3] and mirrored[3] != name[3]
            assert rows[3 - row][column] == core_layout.swap_kind(name)


def test_summing_nodes_see_the_other_pair_evenly():
    rows = core_layout.placement()
    for pair, other in (("A", "B"), ("B", "A")):
        balance = 0
        for row in range(4):
            for column in range(8):
                if rows[row][column][2:] != pair + "p":
                    continue
                for step_column, step_row in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                    near_column, near_row = column + step_column, row + step_row
                    if 0 <= near_column < 8 and 0 <= near_row < 4:
                        near = rows[near_row][near_column]
                        if near[2] == other:
                            balance += 1 if near[3] == "p" else -1
        assert balance == 0, pair


def test_cell_has_the_units_and_every_port():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = core_layout.draw_cap_pairs(layout)
    capm = layout.layer(*core_layout.LAYERS["capm"])
    assert cell.name == "cap_pairs"
    assert sum(1 for _ in cell.each_shape(capm)) == 10 * 6
    labels = set()
    for layer in core_layout.PIN_LAYERS.values():
        for shape in cell.each_shape(layout.layer(*layer)):
            if shape.is_text():
                labels.add(shape.text_string)
    assert labels == set("TAP TAN TBP TBN BSAP BFAP BSAN BFAN BSBP BFBP BSBN BFBN VSS".split())


def test_a_placement_typo_changes_the_unit_counts(monkeypatch):
    table = [list(row) for row in core_layout.LOWER_ROWS]
    table[1][4] = "CfBp"
    monkeypatch.setattr(core_layout, "LOWER_ROWS", table)
    counts = {name: len(places) for name, places in units().items()}
    assert counts["CfAp"] == 3 and counts["CfBp"] == 5

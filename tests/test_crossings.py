import crossings

ROW_MAX = {"name": "residue_error", "max": 0.3, "unit": "mV"}
ROW_MIN = {"name": "opamp_dc_gain", "min": 85, "unit": "dB"}

CONFIG = """include = "signoff/adc.limits.toml"

[[spec]]
name = "noise"
figure = "noise.total_uv"
max = 200

[[spec]]
name = "residue_slow_hot"
figure = "residue.error_mv"
max = 0.3
at = ["temp=125"]

[[spec]]
name = "opamp_offset"
figure = "mismatch.offset_mv"
max = 5
samples = 5

[[fault]]
name = "comparator_cref_size"
patch = "tests/faults/comparator_cref_size.patch"
fails = "spec:comparator_nominal"
"""


def test_worst_of_a_max_row_in_both_orders():
    assert crossings.cell(ROW_MAX, [0.1, 0.25]) == "0.25"
    assert crossings.cell(ROW_MAX, [0.25, 0.1]) == "0.25"


def test_worst_of_a_min_row_in_both_orders_is_marked_missed():
    assert crossings.cell(ROW_MIN, [83.4, 90.3]) == "83.4 (missed)"
    assert crossings.cell(ROW_MIN, [90.3, 83.4]) == "83.4 (missed)"


def test_no_values_leave_the_cell_empty():
    assert crossings.cell(ROW_MAX, []) == ""


def test_crossing_config_keeps_plain_rows_and_adds_the_crossings():
    text = crossings.crossing_config(CONFIG)
    assert 'name = "noise"' in text
    assert "residue_slow_hot" not in text
    assert "opamp_offset" not in text
    assert "[[fault]]" not in text
    assert text.count("[[corner]]") == 4 and 'name = "slow_hot"' in text


def test_rows_at_named_corners_alone_are_left_out():
    rows = {"noise": {"name": "noise", "max": 200, "unit": "uV"},
            "power": {"name": "power", "max": 1.5, "unit": "mW", "corners": ["tt"]}}
    values = [("noise", "slow_hot", 190.0, "schematic"), ("power", "slow_hot", 2.0, "schematic")]
    text = crossings.document(rows, values, [], "r1", ["signoff sim"])
    assert "* - noise" in text and "* - power" not in text

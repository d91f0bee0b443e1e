# ----------------------------------------------------------------------------
# test_liberty_reader.py : Liberty reader on small and garbled libraries
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from shade import liberty_reader
from shade.liberty_reader import LibertyError, Table

INVERTER = Path(__file__).resolve().parent / "cases" / "inverter.lib"
AXES     = ("input_net_transition", "total_output_net_capacitance")


def line_of(text, marker):
    assert text.count(marker) == 1, f"'{marker}' must occur once"
    return text[:text.index(marker)].count("\n") + 1


def garble(old, new):
    text = INVERTER.read_text()
    assert text.count(old) == 1, f"'{old}' must occur once"
    return text.replace(old, new)


# ---------------------------------------------------------------- reading

def test_inverter_library():
    library = liberty_reader.read(INVERTER)

    assert (library.type, library.name) == ("library", "shade33_reader")
    assert library.attributes == {
        "delay_model":  "table_lookup",
        "time_unit":    "1ns",
        "voltage_unit": "1V",
        "nom_voltage":  "3.3",
    }
    assert library.complex_values("capacitive_load_unit") == ["1", "pf"]
    assert [group.type for group in library.groups] == ["lu_table_template", "cell"]

    template = library.subgroup("lu_table_template", "delay_2x2")
    assert template.value("variable_1") == "input_net_transition"
    assert template.complex_values("index_1") == ["0.02, 0.1"]

    cell = library.subgroup("cell", "shade33_inv_1")
    assert cell.value("area") == "4.32"
    assert [pin.name for pin in cell.subgroups("pin")] == ["A", "Y"]
    output = cell.subgroup("pin", "Y")
    assert output.attributes == {"direction": "output", "function": "!A"}

    timing = output.subgroup("timing")
    assert timing.arguments == []
    assert timing.value("related_pin") == "A"
    assert [group.type for group in timing.groups] == ["cell_rise", "cell_fall"]
    assert timing.table("cell_rise") == Table([0.02, 0.1], [0.005, 0.01], [[0.0311, 0.0427], [0.0398, 0.0519]], AXES)

    # cell_fall takes its indices from the template
    assert timing.table("cell_fall") == Table([0.02, 0.1], [0.005, 0.01], [[0.0254, 0.0346], [0.0330, 0.0431]], AXES)


def test_text_and_file_agree():
    assert liberty_reader.parse(INVERTER.read_text()) == liberty_reader.read(INVERTER)


def test_legal_forms():
    text = "\n".join([
        "library (forms) {",
        '  comment : "a \\"quoted\\" word, over \\',
        '  two lines" ;',
        '  wire_load ("0_1k") { slope : 7.4 ; }',
        "  cell (bus) { pin (D[3:0]) { direction : input ; } }",
        "  define (drive, cell, string) ;",
        "  define (strength, cell, float) ;",
        "}",
    ])
    library = liberty_reader.parse(text)

    assert library.value("comment") == 'a "quoted" word, over   two lines'
    assert library.subgroup("wire_load").name == "0_1k"
    assert library.subgroup("cell").subgroup("pin").name == "D[3:0]"
    assert [item.values for item in library.complex] == [["drive", "cell", "string"], ["strength", "cell", "float"]]


def test_lookups_refuse_ambiguity():
    library = liberty_reader.read(INVERTER)
    cell = library.subgroup("cell")

    with pytest.raises(LibertyError, match="has no pin Z"):
        cell.subgroup("pin", "Z")
    with pytest.raises(LibertyError, match="has pin twice"):
        cell.subgroup("pin")


# ---------------------------------------------------------------- garbled

GARBLED = {
    "brace missing":       ("values (\"0.0254, 0.0346\", \\\n                  \"0.0330, 0.0431\") ;\n        }",
                            "values (\"0.0254, 0.0346\", \\\n                  \"0.0330, 0.0431\") ;",
                            None),
    "brace extra":         ("  nom_voltage : 3.3 ;\n", "  nom_voltage : 3.3 ;\n  }\n", "lu_table_template"),
    "row too short":       ('"0.0398, 0.0519"', '"0.0398"', "values (\"0.0311"),
    "row missing":         ('"0.0311, 0.0427", \\\n                  "0.0398, 0.0519"', '"0.0311, 0.0427"',
                            "values (\"0.0311"),
    "index not a number":  ('index_1 ("0.02, 0.1") ;\n          index_2', 'index_1 ("0.02, fast") ;\n          index_2',
                            "0.02, fast"),
    "template unknown":    ("cell_rise (delay_2x2)", "cell_rise (delay_3x3)", "cell_rise"),
    "semicolon missing":   ('time_unit : "1ns" ;', 'time_unit : "1ns"', "time_unit"),
    "complex unfinished":  ("capacitive_load_unit (1, pf) ;", "capacitive_load_unit (1, pf)", "capacitive_load_unit"),
    "stray value":         ("capacitance : 0.0021 ;", "capacitance : 0.0021 0.0022 ;", "0.0022"),
    "stray word":          ("      capacitance", "      strong\n      capacitance", "strong"),
    "stray comma":         ("(1, pf)", "(1, , pf)", "capacitive_load_unit"),
    "attribute twice":     ("    area : 4.32 ;\n", "    area : 4.32 ;\n    area : 4.23 ;\n", "area : 4.23"),
    "comment unclosed":    ("every point */", "every point", "/* rise and fall"),
    "string over a line":  ('"!A" ;', '"!A ;\n" ;', "function"),
    "stray backslash":     ("nom_voltage : 3.3 ;", "nom_voltage : 3.3 \\ ;", "nom_voltage"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_library(case):
    old, new, marker = GARBLED[case]
    text = garble(old, new)
    line = line_of(text, marker) if marker else text.count("\n") + 1

    with pytest.raises(LibertyError, match=rf"line {line}:"):
        liberty_reader.parse(text)


@pytest.mark.parametrize("marker", ["cell (shade33_inv_1)", '"0.0330', "rise and fall", "negative_"])
def test_truncated_library(marker):
    text = INVERTER.read_text()
    text = text[:text.index(marker) + len(marker) // 2]
    last = text.count("\n") + 1

    with pytest.raises(LibertyError, match=rf"line {last}:"):
        liberty_reader.parse(text)


@pytest.mark.parametrize("text", ["", "/* only a comment */\n", "time_unit : 1ns ;\n", "library (a) { }\nlibrary (b) { }\n"])
def test_not_one_library(text):
    with pytest.raises(LibertyError, match=r"line \d+:"):
        liberty_reader.parse(text)

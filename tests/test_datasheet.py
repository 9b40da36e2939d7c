# ------------------------------------------------------------------------------
# test_datasheet.py: generated datasheet section from Liberty fixtures
# ------------------------------------------------------------------------------
import json
import re
import shutil
from pathlib import Path

import pytest

from sprat import datasheet, libread, passthrough, records

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "cases" / "liberty"
TT_FIXTURE = FIXTURES / "sprat_tt_fixture.lib"
SS_FIXTURE = FIXTURES / "sprat_ss_fixture.lib"
ENTRY = libread.kit_entry()

README = """# test_cell

The cell is described here.

## 1. Function

A table.

## 2. Layout

Hand-written text that must stay.
"""


def results_for(cells, liberty=TT_FIXTURE, drop=None):
    found = {}
    for record in cells:
        rows = []
        for pin in record.pass_inputs:
            for edge in passthrough.EDGES:
                for load in passthrough.LOADS_FF:
                    if (pin, edge, load) == drop:
                        continue
                    rows.append({"pin": pin, "output": record.pass_outputs[0], "side": "S=0", "edge": edge,
                                 "load_ff": load, "real_ps": 100.0 + load, "summed_ps": 80.0 + load,
                                 "ratio": round((100.0 + load) / (80.0 + load), 4)})
        found[record.name] = rows
    return {"generator": "test", "corner": "tt", "liberty": str(liberty),
            "liberty_sha256": passthrough.digest(liberty), "slew_ns": 0.3294,
            "loads_ff": list(passthrough.LOADS_FF), "cells": found}


@pytest.fixture
def tree(tmp_path):
    """Copy of the cell records and datasheets with pass-through results on the tt fixture."""
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)

    # the datasheets as they were before their first generated section
    for readme in cells.glob("*/README.md"):
        text = readme.read_text()
        if datasheet.BEGIN in text:
            start = text.index(datasheet.BEGIN)
            end = text.index(datasheet.END) + len(datasheet.END)
            readme.write_text(text[:start].rstrip("\n") + "\n" + text[end:].lstrip("\n"))
    path = tmp_path / "results.json"
    path.write_text(json.dumps(results_for([record for record in records.load_all(cells) if record.pass_outputs])))
    return cells, path


def run(tree, *extra, cell=None):
    cells, results = tree
    arguments = ["--cells", str(cells), "--tt", str(TT_FIXTURE), "--ss", str(SS_FIXTURE), "--passthrough", str(results)]
    for name in [cell] if cell else []:
        arguments += ["--cell", name]
    return datasheet.main(arguments + list(extra))


def generated(text):
    return text[text.index(datasheet.BEGIN):text.index(datasheet.END) + len(datasheet.END)]


def table_rows(text, first):
    """Rows of the markdown table whose header starts with first."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"| {first} |"))
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([word.strip() for word in line.strip("|").split("|")])
    return rows


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def render(number):
    return f"{datasheet.BEGIN}\n## {number}. Characterisation\n\nFigures.\n{datasheet.END}\n"


def test_section_added_after_the_last_section():
    text = datasheet.place(README, render, "README.md")
    assert text.startswith(README)
    assert text[len(README):] == "\n" + render(3)


def test_section_replaced_between_markers():
    once = datasheet.place(README, render, "README.md")
    with_tail = once + "\n## 4. Notes\n\nWritten after the section.\n"
    again = datasheet.place(with_tail.replace("Figures.", "Old figures."), render, "README.md")
    assert again == with_tail
    assert datasheet.place(again, render, "README.md") == again


def test_number_follows_the_sections_before_the_markers():
    text = README.replace("## 2. Layout", "## 7. Layout") + "\n" + render(1)
    assert "## 8. Characterisation" in datasheet.place(text, render, "README.md")


@pytest.mark.parametrize("text, message", [
    (README + datasheet.BEGIN + "\n", "1 begin and 0 end markers"),
    (README + datasheet.END + "\n", "0 begin and 1 end markers"),
    (README + render(3) + render(3), "2 begin and 2 end markers"),
    (README + datasheet.END + "\n" + datasheet.BEGIN + "\n",
     "the end marker of the generated section comes before its begin marker"),
    ("# test_cell\n\nNo sections.\n", "no numbered section"),
    ("# test_cell\n\n" + render(1), "no numbered section before the generated one"),
])
def test_broken_markers_fail(text, message):
    with pytest.raises(datasheet.DatasheetError, match=f"README.md: {message}"):
        datasheet.place(text, render, "README.md")


def test_broken_markers_write_nothing(tree, capsys):
    cells, _ = tree
    before = {path: path.read_text() for path in cells.glob("*/README.md")}
    broken = cells / "sprat_mux2_tg_1" / "README.md"
    broken.write_text(broken.read_text() + datasheet.BEGIN + "\n")
    before[broken] = broken.read_text()
    assert run(tree) == 1
    assert "sprat_mux2_tg_1/README.md: 1 begin and 0 end markers" in capsys.readouterr().err
    assert {path: path.read_text() for path in cells.glob("*/README.md")} == before


def test_missing_readme_fails(tree, capsys):
    cells, _ = tree
    (cells / "sprat_ha_1" / "README.md").unlink()
    assert run(tree) == 1
    assert "cannot read" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_every_datasheet_keeps_its_text(tree):
    cells, _ = tree
    before = {path: path.read_text() for path in cells.glob("*/README.md")}
    assert run(tree) == 0
    for path, text in before.items():
        after = path.read_text()
        assert after.startswith(text.rstrip("\n") + "\n\n" + datasheet.BEGIN)
        last = max(int(number) for number in re.findall(r"^## (\d+)\. ", text, re.M))
        assert f"\n## {last + 1}. Characterisation\n" in generated(after)
    once = {path: path.read_text() for path in before}
    assert run(tree) == 0
    assert {path: path.read_text() for path in before} == once


def test_capacitances_and_leakage(tree):
    cells, _ = tree
    assert run(tree, cell="sprat_ha_1") == 0
    text = generated((cells / "sprat_ha_1" / "README.md").read_text())
    # fixture: pin n has 1.5 + 0.5 n fF at both corners; leakage 100 + 10 state + cell number (2), 25 times at ss
    assert table_rows(text, "Pin") == [["A", "1.50", "1.50"], ["B", "2.00", "2.00"]]
    assert table_rows(text, "A | B | tt (pW)") == [["0", "0", "102.0", "2550.0"], ["0", "1", "112.0", "2800.0"],
                                     ["1", "0", "122.0", "3050.0"], ["1", "1", "132.0", "3300.0"]]
    assert "sprat_tt_fixture (1.20 V, 25 C) and sprat_ss_fixture (1.08 V, 125 C)" in text


def test_arcs_by_hand(tree):
    cells, _ = tree
    assert run(tree, cell="sprat_ha_1") == 0
    rows = table_rows(generated((cells / "sprat_ha_1" / "README.md").read_text()), "Arc")
    assert [row[:2] for row in rows] == [[arc, edge] for arc in ("A to S", "B to S", "A to CO", "B to CO")
                                         for edge in ("rise", "fall")]

    # fixture: delay = base + 0.2 slew + 4 load + 0.5 slew load, transition 0.03 + 0.1 slew + 5 load; ss 1.6 times
    slew, load = ENTRY.slew, ENTRY.load
    transition = (0.03 + 0.1 * slew + 5 * load) * 1000
    for number, row in enumerate(rows):
        base = 0.02 * (number // 2 + 1) + (0.01 if row[1] == "fall" else 0)
        delay = (base + 0.2 * slew + 4 * load + 0.5 * slew * load) * 1000
        assert [float(word) for word in row[2:]] == pytest.approx([delay, transition, 1.6 * delay, 1.6 * transition],
                                                                  abs=0.051)
    assert "329.4 ps input transition and 11.47 fF load" in (cells / "sprat_ha_1" / "README.md").read_text()


def test_pass_through_table_only_on_pass_through_cells(tree):
    cells, _ = tree
    assert run(tree) == 0
    for record in records.load_all(cells):
        text = generated((cells / record.name / "README.md").read_text())
        assert ("| Pin | Side state |" in text) == bool(record.pass_outputs)
    rows = table_rows(generated((cells / "sprat_fa_hyb_1" / "README.md").read_text()), "Pin | Side state")
    assert [row[0] for row in rows] == ["A"] * 6 + ["CI"] * 6
    assert rows[0] == ["A", "S=0", "rise", "10", "110.0", "90.0", "1.22"]


def test_pass_through_results_of_another_liberty_fail(tree, capsys):
    cells, path = tree
    path.write_text(json.dumps(results_for(records.load_all(cells), liberty=SS_FIXTURE)))
    assert run(tree) == 1
    assert "summed on another version of" in capsys.readouterr().err


def test_missing_pass_through_row_fails(tree, capsys):
    cells, path = tree
    chosen = [record for record in records.load_all(cells) if record.pass_outputs]
    path.write_text(json.dumps(results_for(chosen, drop=("CI", "fall", 300))))
    assert run(tree) == 1
    assert "sprat_fa_hyb_1: rows missing or repeated (CI fall 300 fF)" in capsys.readouterr().err


def test_results_without_a_cell_fail(tree, capsys):
    cells, path = tree
    chosen = [record for record in records.load_all(cells) if record.pass_outputs and record.name != "sprat_mux2_tg_1"]
    path.write_text(json.dumps(results_for(chosen)))
    assert run(tree) == 1
    assert "pass-through results hold no sprat_mux2_tg_1" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [(None, "cannot read pass-through results"),
                                           ("{", "results.json: Expecting"),
                                           ('{"corner": "tt"}', "results.json: no 'liberty_sha256'")])
def test_missing_or_garbled_results_fail(tree, capsys, text, message):
    _, path = tree
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    assert run(tree) == 1
    assert message in capsys.readouterr().err


def test_restoring_cell_needs_no_results(tree):
    _, path = tree
    path.unlink()
    assert run(tree, cell="sprat_fa_mirror_1") == 0


# ------------------------------------------------------------------------------
# Liberty faults
# ------------------------------------------------------------------------------

def faulty(tmp_path, old, new):
    text = TT_FIXTURE.read_text()
    assert old in text
    path = tmp_path / "faulty.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_missing_cell_fails(tree, tmp_path, capsys):
    cells, _ = tree
    path = faulty(tmp_path, "cell (sprat_ha_1)", "cell (sprat_ha_2)")
    assert datasheet.main(["--cells", str(cells), "--cell", "sprat_ha_1", "--tt", str(path),
                           "--ss", str(SS_FIXTURE)]) == 1
    assert "faulty.lib: no cell sprat_ha_1" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ('value : 100;\n      when : "!A&!B&!CI";', 'value : 100;\n      when : "!A&!B";',
     r"cell sprat_fa_hyb_1: input state A=0 B=0 CI=1 matches 2 leakage groups \(!A&!B, !A&!B&CI\)"),
    ('when : "!A&!B&!CI";', 'when : "A&B&CI";',
     r"cell sprat_fa_hyb_1: input state A=0 B=0 CI=0 matches 0 leakage groups \(none\)"),
    ('when : "!A&!B&!CI";', 'when : "!A&!D&!CI";', r"cell sprat_fa_hyb_1: leakage when '!A&!D&!CI' reads D"),
    ('when : "!A&!B&!CI";', 'when : "!A&&!CI";', r"cell sprat_fa_hyb_1: leakage when"),
    ("capacitance : 0.0015;", "", r"cell sprat_fa_hyb_1: pin A has no capacitance"),
])
def test_liberty_faults_fail(tree, tmp_path, capsys, old, new, message):
    cells, results = tree
    path = faulty(tmp_path, old, new)
    chosen = [record for record in records.load_all(cells) if record.pass_outputs]
    results.write_text(json.dumps(results_for(chosen, liberty=path)))
    before = (cells / "sprat_fa_hyb_1" / "README.md").read_text()
    assert datasheet.main(["--cells", str(cells), "--cell", "sprat_fa_hyb_1", "--tt", str(path),
                           "--ss", str(SS_FIXTURE), "--passthrough", str(results)]) == 1
    assert re.search("faulty.lib: " + message, capsys.readouterr().err)
    assert (cells / "sprat_fa_hyb_1" / "README.md").read_text() == before


def test_leakage_with_kit_operators():
    record = records.load("sprat_ha_1", ROOT / "cells")
    text = TT_FIXTURE.read_text()
    for old, new in (('"!A&!B"', '"!A*!B"'), ('"!A&B"', '"(!A) * B"'), ('"A&!B"', '"A&!B&!CO"'), ('"A&B"', '"CO"')):
        start = text.index("cell (sprat_ha_1)")
        text = text[:start] + text[start:].replace(old, new, 1)
    states = datasheet.leakage_states(record, libread.parse(text, "kit_style.lib"))
    assert states == {(0, 0): 102.0, (0, 1): 112.0, (1, 0): 122.0, (1, 1): 132.0}

# ==============================================================================
# test_sizing_table.py
# Tests of the tables of named sizings
# ==============================================================================

from pathlib import Path

import pytest

from redportsizer import bounds, sizing_table

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
HEADER = "name,pd_w,pd_l,pu_w,pu_l,ax_w,ax_l\n"


def table(tmp_path, text):
    path = tmp_path / "sizings.csv"
    path.write_text(text)
    return path


def test_committed_tables_load_inside_the_bounds():
    entries = sizing_table.load_bounded(CASES / "accuracy_sizings.csv")
    assert len(entries) == 30 and entries[0].name == "s00"
    assert entries[0].sizing.pd.w == 1.335 and entries[0].line == 3


def test_drawing_again_gives_the_committed_table(tmp_path):
    script = CASES / "accuracy_sizings.py"
    namespace = {"__file__": str(script), "__name__": "drawn"}
    exec(compile(script.read_text(), str(script), "exec"), namespace)
    out = tmp_path / "drawn.csv"
    assert namespace["main"](["--out", str(out)]) == 0
    assert out.read_text() == (CASES / "accuracy_sizings.csv").read_text()


@pytest.mark.parametrize("text, message", [
    ("", r"sizings.csv: holds no header and no sizing"),
    ("name,pd_w\n", r"sizings.csv:1: header 'name,pd_w' is not"),
    (HEADER, r"sizings.csv: holds a header but no sizing"),
    (HEADER + "s00,1.0,0.15,0.42,0.15,0.42\n", r"sizings.csv:2: 6 fields where the header names 7"),
    (HEADER + "s00,1.0,0.15,0.42,0.15,0.42,wide\n", r"sizings.csv:2: ax_l 'wide' is not a number"),
    (HEADER + "s00,1.0,0.15,0.42,0.15,0.42,-0.15\n", r"sizings.csv:2: ax_l '-0.15' is not a positive size"),
    (HEADER + "s00,1.0,0.15,0.42,0.152,0.42,0.15\n", r"sizings.csv:2: pu_l 0.152 um is off the 0.005 um grid"),
    (HEADER + "s00,2.005,0.15,0.42,0.15,0.42,0.15\n",
     r"sizings.csv:2: pd_w 2.005 um is outside 0.42 to 2 um of .*dp8t_bounds.toml"),
    (HEADER + "s00,1.0,0.15,0.42,0.15,0.42,0.15\ns00,1.0,0.15,0.42,0.15,0.42,0.15\n",
     r"sizings.csv:3: sizing name 's00' is empty or repeated")])
def test_garbled_table_is_refused_with_file_line_and_value(tmp_path, text, message):
    with pytest.raises(sizing_table.TableError, match=message):
        sizing_table.load(table(tmp_path, text), bounds.load())


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(sizing_table.TableError, match=r"missing.csv: can't be read"):
        sizing_table.load(tmp_path / "missing.csv")

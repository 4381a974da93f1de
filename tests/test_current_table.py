# ======================================================================
# test_current_table.py: known-answer tests of the core current table
# ======================================================================

import pytest

from measure import current_table, runlog

HEADER = "dc  path         element       layer narrowest  sites\n"

# 2.8 mA: 1 um of m2 at 1.568 mA/um carries 1.4 mA over two sites, 89%;
# four via2 cuts at 0.2688 mA each carry 2.8 mA over eight sites, 33%;
# 0.5 um of m4 at 3.808 mA/um carries 2.8 mA alone, 147.1%.
LAYOUT = HEADER + """\
dc  node_b_cs    track         m2    1.000 um   2
dc  node_b_cs    stub landing  via2  4 cuts     8
dc  node_b_quad  track         m4    0.500 um   1
"""

CURRENTS = """\
held_vss_cs_ma      =  2.80000e+00
held_node_b_quad_ma =  2.80000e+00
"""


def rows_by_layer(rows):
    return {row[2]: row for row in rows}


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_loads_known():
    rows = rows_by_layer(current_table.loads(LAYOUT, CURRENTS))
    assert rows["m2"][6] == pytest.approx(1.4)
    assert rows["m2"][7] == pytest.approx(1.4 / 1.568)
    assert rows["via2"][7] == pytest.approx(0.35 / (4 * 0.2688))
    assert rows["m4"][7] == pytest.approx(2.8 / (0.5 * 3.808))


def test_metal_and_cut_limits():
    assert current_table.limit("m1", 1.0) == pytest.approx(1.568)
    assert current_table.limit("m3", 1.0) == pytest.approx(3.808)
    assert current_table.limit("mcon", 1) == pytest.approx(0.2016)
    assert current_table.limit("via1", 1) == pytest.approx(0.1624)
    assert current_table.limit("via3", 2) == pytest.approx(0.5376)


def test_worst_either_order():
    forward = current_table.table(current_table.loads(LAYOUT, CURRENTS))
    lines = LAYOUT.splitlines()
    backward = current_table.table(current_table.loads("\n".join([lines[0]] + lines[:0:-1]), CURRENTS))
    for text in (forward, backward):
        assert text.splitlines()[-1] == "worst node_b_quad track m4 147.1%"


def test_table_text():
    text = current_table.table(current_table.loads(LAYOUT, CURRENTS))
    assert "node_b_cs    stub landing  via2   4 cuts   8      0.350  33%" in text
    assert "1.00 um" in text


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

def test_garbled_dc_line():
    with pytest.raises(runlog.MeasureError, match="unread dc line"):
        current_table.loads(HEADER + "dc  node_b_cs  track  m2  wide  2\n", CURRENTS)


def test_cut_count_on_metal():
    with pytest.raises(runlog.MeasureError, match="cuts on m2"):
        current_table.loads(HEADER + "dc  node_b_cs  track  m2  4 cuts  2\n", CURRENTS)


def test_no_dc_lines():
    with pytest.raises(runlog.MeasureError, match="no dc lines"):
        current_table.loads("algmix_core: 118.50 x 70.34 um\n", CURRENTS)


def test_missing_current():
    with pytest.raises(runlog.MeasureError, match="held_node_b_quad_ma"):
        current_table.loads(LAYOUT, "held_vss_cs_ma = 2.8\n")


def test_unknown_path():
    with pytest.raises(runlog.MeasureError, match="no current known"):
        current_table.loads(HEADER + "dc  lo_p  line  m2  0.600 um  1\n", CURRENTS)


def test_missing_files(tmp_path, capsys):
    status = current_table.main([str(tmp_path / "none.log"), str(tmp_path / "run.log")])
    assert status == 1
    assert "no log at" in capsys.readouterr().err

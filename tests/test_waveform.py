# ------------------------------------------------------------------------------
# test_waveform.py  wrdata reader
# ------------------------------------------------------------------------------

import pytest

from measure.waveform import MeasureError, read_table


def test_reads_columns_by_name(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time v(a) i(vs)\n 0 1 -2\n 1e-9 3 -4\n")
    table = read_table(str(path), ["v(a)", "I(VS)"])
    assert list(table["v(a)"]) == [1.0, 3.0]
    assert list(table["i(vs)"]) == [-2.0, -4.0]
    assert list(table["scale"]) == [0.0, 1e-9]


@pytest.mark.parametrize("text, reason", [
    (" time v(a)\n 0 1\n 1e-9\n", "fields"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", "finite"),
    (" time v(a)\n 0 1\n 1e-9 x\n", "number"),
    (" time v(a)\n 0 1\n", "rows"),
    (" time v(a)\n 1 1\n 0 2\n", "rise"),
    (" time v(b)\n 0 1\n 1 2\n", "column"),
])
def test_garbled_tables_fail(tmp_path, text, reason):
    path = tmp_path / "a.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_table(str(path), ["v(a)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(str(tmp_path / "none.dat"))


def test_operating_point_has_exactly_its_rows(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" v(a) i(vs)\n 2 -1\n")
    table = read_table(str(path), ["v(a)"], rows=1)
    assert list(table["v(a)"]) == [2.0] and list(table["i(vs)"]) == [-1.0]

    for text in (" v(a) i(vs)\n", " v(a) i(vs)\n 2 -1\n 3 -1\n", ""):
        path.write_text(text)
        with pytest.raises(MeasureError, match="data rows, not 1"):
            read_table(str(path), ["v(a)"], rows=1)

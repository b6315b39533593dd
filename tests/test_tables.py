"""The results tables' reading of a run's values and their choice of the worst corner."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import tables  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


def test_rows_are_read(tmp_path):
    rows = tables.read_values(write(tmp_path, HEADER + "s21_hg,tt,16.25,dB,extracted\ns21_hg,ss_hot,13.86,dB,extracted\n"))
    assert [value for _, value, _, _ in rows["s21_hg"]] == [16.25, 13.86]


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "row,where,value\ns21_hg,tt,16.25\n",
    HEADER + "s21_hg,tt,sixteen,dB,extracted\n",
    HEADER + "s21_hg,tt,nan,dB,extracted\n",
    HEADER + ",tt,1.0,dB,extracted\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(tables.TableError):
        tables.read_values(write(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(str(tmp_path / "none.csv"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    entries = [("tt", 16.25, "dB", ""), ("ss_hot", 13.86, "dB", ""), ("ff_cold", 17.1, "dB", "")][::order]
    assert tables.summary(entries, True) == (16.25, (13.86, "ss_hot"))
    assert tables.summary(entries, False) == (16.25, (17.1, "ff_cold"))


def test_tt_is_the_worst_of_its_samples():
    entries = [("tt sample 1", 14.0, "dB", ""), ("tt sample 2", 13.1, "dB", ""), ("ss_hot sample 1", 12.9, "dB", "")]
    assert tables.summary(entries, True) == (13.1, (12.9, "ss_hot sample 1"))


def test_unknown_corner_fails():
    with pytest.raises(tables.TableError):
        tables.summary([("nokit_hot", 1.0, "dB", "")], True)


def test_a_row_that_the_run_lacks_fails():
    with pytest.raises(tables.TableError):
        tables.cells({}, ("siewake", "s21_hg", "S21", "", True, 2, "dB"))


def test_markers_must_be_there_once():
    text = "a\n<!-- results start -->\nold\n<!-- results end -->\nb\n"
    assert tables.replace_between(text, "<!-- results start -->", "<!-- results end -->", "new", "x") == \
        "a\n<!-- results start -->\nnew\n<!-- results end -->\nb\n"
    with pytest.raises(tables.TableError):
        tables.replace_between("no markers", "<!-- results start -->", "<!-- results end -->", "new", "x")


def test_every_row_is_a_row_of_its_configuration():
    import tomllib

    root = pathlib.Path(__file__).resolve().parents[1] / "signoff"
    names = {}
    for config in {entry[0] for entry in tables.SIEWAKE + tables.BLOCKS}:
        rows = set()
        for path in (root / f"{config}.toml", root / f"{config}.limits.toml"):
            rows |= {spec["name"] for spec in tomllib.loads(path.read_text()).get("spec", [])}
        names[config] = rows
    missing = [(config, row) for config, row, *_ in tables.SIEWAKE + tables.BLOCKS if row not in names[config]]
    assert missing == []

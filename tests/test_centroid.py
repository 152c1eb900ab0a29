import os
import re
import subprocess
import sys
from fractions import Fraction

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import centroid  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "centroid")
BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "centroid.py")

# the synthetic row: units of two fingers at a pitch of 1000, dummies at -1 and 8
ROW = {1: "a+", 2: "b-", 3: "c+", 4: "b+", 5: "a-", 6: "c-"}


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def moved(ext, instances, moves):
    """The row with the units of some columns put in others."""
    def finger(match):
        x = int(match.group(2))
        column = round(x / 1000)
        x += 1000 * (moves.get(column, column) - column)
        return "%s%d -4000 %d -3999" % (match.group(1), x, x + 1)

    def box(match):
        column = int(match.group(1))
        target = moves.get(column, column)
        return "unit%d %d -4100 %d 4100" % (column, 1000 * target - 173, 1000 * target + 173)

    ext = re.sub(r"(pfet_01v8 )(-?\d+) -4000 -?\d+ -3999", finger, ext)
    instances = re.sub(r"unit(-?\d+) -?\d+ -4100 -?\d+ 4100", box, instances)
    return ext, instances


def expected(row):
    """Offsets in pitches worked out from a column table."""
    centre = Fraction(min(row) + max(row), 2)
    values = {}
    for path in "abc":
        columns = [column for column, label in row.items() if label[0] == path]
        values["path_" + path] = Fraction(sum(columns), len(columns)) - centre
        for side, sign in (("p", "+"), ("n", "-")):
            columns = [column for column, label in row.items() if label == path + sign]
            values["side_%s_%s" % (path, side)] = Fraction(sum(columns), len(columns)) - centre
    return values


def run(ext, instances, netlist=None):
    return dict(centroid.figures(ext, instances, netlist))


def test_known_answer():
    values = run(case("row.ext"), case("row.instances"), case("row.spice"))
    assert values == {
        "path_a": Fraction(-1, 2), "side_a_p": Fraction(-5, 2), "side_a_n": Fraction(3, 2),
        "path_b": Fraction(-1, 2), "side_b_p": Fraction(1, 2), "side_b_n": Fraction(-3, 2),
        "path_c": Fraction(1), "side_c_p": Fraction(-1, 2), "side_c_n": Fraction(5, 2),
        "string_a": Fraction(0), "string_b": Fraction(-1, 2), "string_c": Fraction(1, 2),
        "worst_pitch": Fraction(5, 2), "excess_pitch": Fraction(12, 5)}


def test_device_order_does_not_matter():
    lines = case("row.ext").splitlines()
    assert run("\n".join(reversed(lines)), case("row.instances")) == run(case("row.ext"), case("row.instances"))


@pytest.mark.parametrize("moves", [{1: 2, 2: 1}, {2: 1, 1: 2}])
def test_two_units_swapped(moves):
    values = run(*moved(case("row.ext"), case("row.instances"), moves))
    before = run(case("row.ext"), case("row.instances"))
    assert values["side_a_p"] - before["side_a_p"] == 1
    assert values["side_b_n"] - before["side_b_n"] == -1
    assert values["path_a"] - before["path_a"] == Fraction(1, 2)
    assert values["path_b"] - before["path_b"] == Fraction(-1, 2)
    swapped = dict(ROW)
    swapped[1], swapped[2] = ROW[2], ROW[1]
    assert {name: values[name] for name in expected(swapped)} == expected(swapped)


@pytest.mark.parametrize("source, target", [(6, 7), (1, 0)])
def test_unit_moved(source, target):
    values = run(*moved(case("row.ext"), case("row.instances"), {source: target}))
    row = dict(ROW)
    row[target] = row.pop(source)
    assert {name: values[name] for name in expected(row)} == expected(row)
    assert values["worst_pitch"] == max(abs(value) for value in expected(row).values())


def test_netlist_of_another_layout_fails():
    netlist = case("row.spice").replace("X3 ", "* X3 ", 1)
    with pytest.raises(centroid.CentroidError, match="not the extracted netlist"):
        run(case("row.ext"), case("row.instances"), netlist)


def test_unit_reaching_no_quad_fails():
    ext = "\n".join(line for line in case("row.ext").splitlines() if '"lob1"' not in line and '"lo1"' not in line)
    with pytest.raises(centroid.CentroidError, match="reaches no single quad"):
        run(ext, case("row.instances"))


def test_empty_group_fails():
    ext = case("row.ext").replace('"inp" 100 0 "a_150_20#"', '"inn" 100 0 "a_150_20#"')
    ext = ext.replace('"inp" 100 0 "a_250_n10#"', '"inn" 100 0 "a_250_n10#"')
    with pytest.raises(centroid.CentroidError, match="side_c_p is empty"):
        run(ext, case("row.instances"))


@pytest.mark.parametrize("end, message", [("a_9_9#", "open end"), ("sump", "no single path"),
                                          ("a_150_20#", "two paths")])
def test_string_not_reaching_one_path_fails(end, message):
    ext = case("row.ext").replace('"a_6200_9750#" 138 30240,1004 "a_120_20#"', '"a_6200_9750#" 138 30240,1004 "%s"' % end)
    with pytest.raises(centroid.CentroidError, match=message):
        run(ext, case("row.instances"))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace('"inp" 100 0 "a_110_20#" 8000', '"inp" 100', 1),
    lambda text: text.replace("device msubckt sky130_fd_pr__pfet_01v8 921 -4000", "device msubckt sky130_fd_pr__pfet_01v8 x -4000", 1),
    lambda text: text.replace('equiv "vdd" "vdd!"', 'equiv "vdd"'),
])
def test_garbled_ext_fails(damage):
    with pytest.raises(centroid.CentroidError):
        run(damage(case("row.ext")), case("row.instances"))


@pytest.mark.parametrize("instances", ["", "unit1 827 -4100 x 4100\n", "sw0 0 0 10 10\n"])
def test_missing_or_garbled_instances_fail(instances):
    with pytest.raises(centroid.CentroidError):
        run(case("row.ext"), instances)


def bench(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=os.path.join(CASES, "row.spice"))
    return subprocess.run([sys.executable, os.path.abspath(BENCH)], cwd=folder, env=environment,
                          capture_output=True, text=True)


def test_missing_layout_prints_no_figure(tmp_path):
    result = bench(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no layout" in result.stderr


def test_failed_extraction_prints_no_figure(tmp_path):
    os.makedirs(tmp_path / "build" / "layout")
    (tmp_path / "build" / "layout" / "hrd_core.gds").write_text("not a layout\n")
    result = bench(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "did not extract" in result.stderr

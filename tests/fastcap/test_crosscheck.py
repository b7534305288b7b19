import json
import math
import sys
import types

import pytest

import crosscheck
from crosscheck import CheckError

MAXWELL = [
    [10.0, -3.0, -4.0, -1.0],
    [-3.0, 10.0, -1.0, -4.0],
    [-4.0, -1.0, 10.0, -3.0],
    [-1.0, -4.0, -3.0, 10.0],
]
NAMES = ["a", "b", "a_image", "b_image"]


# image reduction

def test_single_line_and_image():
    assert crosscheck.image_reduction([[5.0, -2.0], [-2.0, 5.0]], 1) == [[7.0]]


def test_pair_and_images():
    reduced = crosscheck.image_reduction(MAXWELL, 2)
    assert reduced == [[14.0, -2.0], [-2.0, 14.0]]

    ground, coupling = crosscheck.ground_and_coupling(reduced)
    assert ground == [12.0, 12.0]
    assert coupling == [[0.0, 2.0], [2.0, 0.0]]


def test_reduction_refuses_odd_size():
    with pytest.raises(CheckError):
        crosscheck.image_reduction([[1.0, 0.0, 0.0]] * 3, 2)


# per unit length

def test_difference_removes_end_effects():
    per_length = 3.5
    ends = 11.0
    short = [[per_length * 20.0 + ends]]
    long = [[per_length * 40.0 + ends]]
    assert crosscheck.per_unit_length(short, long, (20.0, 40.0)) == [[pytest.approx(per_length)]]
    assert crosscheck.per_unit_length(short, long, (20.0, 40.0), 1e12) == [[pytest.approx(3.5e12)]]


def test_difference_refuses_equal_lengths():
    with pytest.raises(CheckError):
        crosscheck.per_unit_length([[1.0]], [[2.0]], (20.0, 20.0))


def test_difference_refuses_sizes_that_differ():
    with pytest.raises(CheckError):
        crosscheck.per_unit_length([[1.0]], [[1.0, 0.0], [0.0, 1.0]], (20.0, 40.0))


def test_lengths_share_end_mesh():
    short = crosscheck.length_nodes(20.0, 6)
    long = crosscheck.length_nodes(40.0, 6)
    zone = [z for z in short if z <= crosscheck.END_ZONE]
    assert long[:len(zone)] == zone
    assert [40.0 - z for z in reversed(long[-len(zone):])] == pytest.approx(zone)


# garbled fastcap2 results

def test_maxwell_reordered_by_name():
    scrambled = [[MAXWELL[row][column] for column in (2, 0, 3, 1)] for row in (2, 0, 3, 1)]
    conductors = ["a_image%GROUP3", "a%GROUP1", "b_image%GROUP4", "b%GROUP2"]
    assert crosscheck.checked_maxwell(scrambled, conductors, NAMES) == MAXWELL


@pytest.mark.parametrize("matrix, conductors, fault", [
    (None, NAMES, "no matrix"),
    ([], NAMES, "0 x 0"),
    ([[1.0, -0.5], [-0.5, 1.0]], NAMES[:2], "2 x 2"),
    (MAXWELL[:3], NAMES, "3 x 4"),
    (MAXWELL[:3] + [[1.0, 2.0]], NAMES, "2/4"),
    (MAXWELL, None, "no conductor list"),
    (MAXWELL, ["a", "b", "c", "d"], "differ"),
    (MAXWELL, ["a", "a", "a_image", "b_image"], "differ"),
    ([[math.nan] * 4] * 4, NAMES, "nan"),
    ([row[:3] + [math.inf] for row in MAXWELL], NAMES, "inf"),
    ([row[:3] + ["x"] for row in MAXWELL], NAMES, "'x'"),
    ([[0.0] * 4] * 4, NAMES, "not positive"),
    (3.0, NAMES, "not a matrix"),
])
def test_garbled_maxwell_raises(matrix, conductors, fault):
    with pytest.raises(CheckError, match=fault):
        crosscheck.checked_maxwell(matrix, conductors, NAMES)


def fake_fastcap(monkeypatch, solve):
    class Surface:
        def __init__(self, name=None, title=None):
            self.name = name

        def add_quad(self, *points):
            pass

    class Problem:
        def __init__(self, title=None):
            self.names = []

        def add(self, surface, **options):
            self.names.append(f"{surface.name}%GROUP{len(self.names) + 1}")

        def solve(self):
            return solve(len(self.names))

        def conductors(self):
            return self.names

    module = types.SimpleNamespace(Problem=Problem, Surface=Surface)
    monkeypatch.setitem(sys.modules, "fastcap2", module)


def test_fastcap_raising_fails(monkeypatch):
    def solve(size):
        raise RuntimeError("no convergence")

    fake_fastcap(monkeypatch, solve)
    with pytest.raises(CheckError, match="no convergence"):
        crosscheck.fastcap_case(["a"], 2)


@pytest.mark.parametrize("solve", [
    lambda size: None,
    lambda size: [],
    lambda size: [[math.nan] * size] * size,
    lambda size: [[1.0] * (size - 1)] * size,
])
def test_fastcap_garbled_fails(monkeypatch, solve):
    fake_fastcap(monkeypatch, solve)
    with pytest.raises(CheckError):
        crosscheck.fastcap_case(["a", "b"], 2)


def test_fastcap_sound_result_passes(monkeypatch):
    fake_fastcap(monkeypatch, lambda size: [[2.0 if row == column else -0.5 for column in range(size)]
                                            for row in range(size)])
    matrix, panels = crosscheck.fastcap_case(["a"], 2)
    assert matrix == [[0.0]]
    assert panels > 0


# anrc output

def anrc_line(corner="tt", **changes):
    record = {"corner": corner, "names": ["a", "b"], "total": [160.0, 160.0],
              "ground": [105.0, 105.0], "coupling": [[0.0, 57.0], [57.0, 0.0]]}
    record.update(changes)
    return json.dumps(record)


def test_anrc_json_read():
    text = anrc_line("ss") + "\n" + anrc_line() + "\n"
    assert crosscheck.read_anrc_json(text, ["a", "b"]) == ([105.0, 105.0], [[0.0, 57.0], [57.0, 0.0]])


@pytest.mark.parametrize("text, fault", [
    ("", "0 records"),
    (anrc_line("ss"), "0 records"),
    (anrc_line() + "\n" + anrc_line(), "2 records"),
    ("a  b\n" + anrc_line(), "not JSON"),
    ("[1, 2]", "not a JSON object"),
    (anrc_line(names=["b", "a"]), "names"),
    (anrc_line(ground=[105.0]), "ground"),
    (anrc_line(ground=[105.0, math.nan]), "nan"),
    (anrc_line(coupling=[[0.0, 57.0]]), "2 x 2"),
    (anrc_line(coupling=[[0.0, None], [57.0, 0.0]]), "None"),
    (json.dumps({"corner": "tt", "names": ["a", "b"], "ground": [1.0, 1.0], "coupling": [[0, 1], [1, 0]]}), "total"),
])
def test_garbled_anrc_json_raises(text, fault):
    with pytest.raises(CheckError, match=fault):
        crosscheck.read_anrc_json(text, ["a", "b"])


def test_section_text():
    text = crosscheck.section_text(["a", "b"])
    assert text.startswith("dielectric = 3.9\n")
    assert text.count("[[conductor]]") == 2
    assert 'name = "b"\nleft = 2.0\n' in text


# tolerance and tally

@pytest.mark.parametrize("anrc, fastcap, passes", [
    (101.9, 100.0, True),
    (98.1, 100.0, True),
    (102.1, 100.0, False),
    (math.nan, 100.0, False),
    (100.0, math.nan, False),
    (100.0, 0.0, False),
])
def test_tolerance(anrc, fastcap, passes):
    assert crosscheck.within(crosscheck.error_pct(anrc, fastcap)) is passes


def fake_cases(monkeypatch, fastcap, anrc):
    monkeypatch.setattr(crosscheck, "fastcap_case", fastcap)
    monkeypatch.setattr(crosscheck, "anrc_case", anrc)


def reference(names, divisions):
    size = len(names)
    return [[3.0 if row == column else -1.0 for column in range(size)] for row in range(size)], 1


def agreeing(names, folder, case):
    return crosscheck.ground_and_coupling(reference(names, 0)[0])


def test_tally_all_agree(monkeypatch, capsys):
    fake_cases(monkeypatch, reference, agreeing)
    assert crosscheck.main() == 0
    assert capsys.readouterr().out.splitlines()[-1] == "6 passed, 0 failed"


def test_tally_garbled_fastcap_fails(monkeypatch, capsys):
    def garbled(names, divisions):
        raise CheckError("fastcap2 matrix is 0 x 0, expected 2 x 2")

    fake_cases(monkeypatch, garbled, agreeing)
    assert crosscheck.main() == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "0 passed, 6 failed"
    assert any(line.startswith("miss: pair_cc: fastcap2 matrix is 0 x 0") for line in lines)


def test_tally_counts_a_miss(monkeypatch, capsys):
    def off(names, folder, case):
        ground, coupling = agreeing(names, folder, case)
        return [value * 1.03 for value in ground], coupling

    fake_cases(monkeypatch, reference, off)
    assert crosscheck.main() == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "3 passed, 3 failed"
    assert "single_cg_error_pct = 3.000" in lines


def test_tally_fastcap_missing_fails(monkeypatch, capsys):
    def missing(names, divisions):
        raise ImportError("No module named 'fastcap2'")

    fake_cases(monkeypatch, missing, agreeing)
    assert crosscheck.main() == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "0 passed, 6 failed"
    assert "fastcap2 single: ImportError: No module named 'fastcap2'" in lines

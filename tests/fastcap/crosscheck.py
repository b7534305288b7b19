#!/usr/bin/env python3
import contextlib
import json
import math
import os
import subprocess
import sys
import tempfile
import time

PERMITTIVITY = 3.9
WIDTH = 1.0
THICKNESS = 1.0
HEIGHT = 1.0
SPACING = 1.0
LENGTHS = (20.0, 40.0)
END_ZONE = 4.0
COARSE_DIVISIONS = 6
FINE_DIVISIONS = 12
EXPANSION_ORDER = 4
TOLERANCE_PCT = 2.0
CORNER = "tt"
ANRC = os.path.join("target", "release", "anrc")

# fastcap2 reads coordinates as metres, and the geometry is in um
ATTOFARAD_PER_UM = 1e12

CASES = {
    "single": ["a"],
    "pair": ["a", "b"],
    "array": ["a", "b", "c"],
}

# point name, case, kind, row, column
POINTS = [
    ("single_cg", "single", "cg", 0, 0),
    ("pair_cg", "pair", "cg", 0, 0),
    ("pair_cc", "pair", "cc", 0, 1),
    ("array_cg", "array", "cg", 1, 1),
    ("array_cc_left", "array", "cc", 1, 0),
    ("array_cc_right", "array", "cc", 1, 2),
]


class CheckError(Exception):
    pass


def lefts(names):
    return [index * (WIDTH + SPACING) for index in range(len(names))]


def image_name(name):
    return name + "_image"


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# maxwell matrix checks

def checked_maxwell(matrix, conductors, expected):
    size = len(expected)
    if matrix is None:
        raise CheckError("fastcap2 returned no matrix")
    if conductors is None:
        raise CheckError("fastcap2 returned no conductor list")
    if not isinstance(matrix, (list, tuple)):
        raise CheckError(f"fastcap2 returned {type(matrix).__name__}, not a matrix")
    widths = {len(row) if isinstance(row, (list, tuple)) else -1 for row in matrix}
    if len(matrix) != size or widths != {size}:
        shape = f"{len(matrix)} x {'/'.join(str(width) for width in sorted(widths)) or 0}"
        raise CheckError(f"fastcap2 matrix is {shape}, expected {size} x {size}")
    conductors = [str(name).split("%")[0] for name in conductors]
    if sorted(conductors) != sorted(expected):
        raise CheckError(f"fastcap2 conductors {conductors} differ from {expected}")
    for row, values in enumerate(matrix):
        for column, value in enumerate(values):
            if not finite(value):
                raise CheckError(f"fastcap2 entry ({conductors[row]}, {conductors[column]}) is {value!r}")
    for index, name in enumerate(conductors):
        if matrix[index][index] <= 0.0:
            raise CheckError(f"fastcap2 diagonal entry of {name} is {matrix[index][index]!r}, not positive")

    position = {name: index for index, name in enumerate(conductors)}
    return [[matrix[position[row]][position[column]] for column in expected] for row in expected]


def image_reduction(maxwell, count):
    # each image holds the opposite potential, so C_ij = C'_ij - C'_i,image(j)
    if len(maxwell) != 2 * count or any(len(row) != 2 * count for row in maxwell):
        raise CheckError(f"image matrix is not {2 * count} x {2 * count}")
    return [[maxwell[row][column] - maxwell[row][column + count] for column in range(count)]
            for row in range(count)]


def per_unit_length(short, long, lengths, scale=1.0):
    first, second = lengths
    if not second > first:
        raise CheckError(f"lengths {lengths} must increase")
    if len(short) != len(long) or any(len(a) != len(b) for a, b in zip(short, long)):
        raise CheckError("matrices of the two lengths differ in size")
    return [[scale * (b - a) / (second - first) for a, b in zip(row_short, row_long)]
            for row_short, row_long in zip(short, long)]


def ground_and_coupling(matrix):
    size = len(matrix)
    ground = [sum(row) for row in matrix]
    coupling = [[0.0 if row == column else -matrix[row][column] for column in range(size)]
                for row in range(size)]
    return ground, coupling


# fastcap2 side

def cosine_nodes(start, length, count):
    return [start + length * (1.0 - math.cos(math.pi * step / count)) / 2.0 for step in range(count + 1)]


def length_nodes(length, divisions):
    # graded toward both ends, so both lengths share the end meshes and the difference cancels them
    zone = [END_ZONE * (1.0 - math.cos(math.pi / 2.0 * step / divisions)) for step in range(divisions + 1)]
    middle = length - 2.0 * END_ZONE
    if middle <= 0.0:
        raise CheckError(f"length {length} is shorter than both end zones")
    count = max(1, round(middle * divisions / END_ZONE))
    inner = [END_ZONE + middle * step / count for step in range(1, count)]
    return zone + inner + [length - z for z in reversed(zone)]


def box_panels(left, bottom, length, divisions):
    xs = cosine_nodes(left, WIDTH, divisions)
    ys = cosine_nodes(bottom, THICKNESS, divisions)
    zs = length_nodes(length, divisions)
    quads = []

    # long faces
    for z0, z1 in zip(zs, zs[1:]):
        for x0, x1 in zip(xs, xs[1:]):
            for y in (ys[0], ys[-1]):
                quads.append(((x0, y, z0), (x1, y, z0), (x1, y, z1), (x0, y, z1)))
        for y0, y1 in zip(ys, ys[1:]):
            for x in (xs[0], xs[-1]):
                quads.append(((x, y0, z0), (x, y1, z0), (x, y1, z1), (x, y0, z1)))

    # end caps
    for z in (zs[0], zs[-1]):
        for x0, x1 in zip(xs, xs[1:]):
            for y0, y1 in zip(ys, ys[1:]):
                quads.append(((x0, y0, z), (x1, y0, z), (x1, y1, z), (x0, y1, z)))
    return quads


def fastcap_solve(names, length, divisions):
    import fastcap2

    problem = fastcap2.Problem(title=f"{len(names)} lines, length {length}")
    problem.expansion_order = EXPANSION_ORDER
    expected = names + [image_name(name) for name in names]
    panels = 0
    for name, left in zip(names, lefts(names)):
        for conductor, bottom in ((name, HEIGHT), (image_name(name), -HEIGHT - THICKNESS)):
            surface = fastcap2.Surface(name=conductor)
            for quad in box_panels(left, bottom, length, divisions):
                surface.add_quad(*quad)
                panels += 1
            problem.add(surface, outside_perm=PERMITTIVITY)

    try:
        matrix = problem.solve()
        conductors = problem.conductors()
    except Exception as error:
        raise CheckError(f"fastcap2 raised on {len(names)} lines of length {length}: {error}") from error
    return checked_maxwell(matrix, conductors, expected), panels


def fastcap_case(names, divisions):
    reduced = []
    for length in LENGTHS:
        maxwell, panels = fastcap_solve(names, length, divisions)
        reduced.append(image_reduction(maxwell, len(names)))
    return per_unit_length(reduced[0], reduced[1], LENGTHS, ATTOFARAD_PER_UM), panels


# anrc side

def section_text(names):
    lines = [f"dielectric = {PERMITTIVITY!r}"]
    for name, left in zip(names, lefts(names)):
        lines += [
            "",
            "[[conductor]]",
            f'name = "{name}"',
            f"left = {left!r}",
            f"width = {WIDTH!r}",
            f"bottom = {HEIGHT!r}",
            f"thickness = {THICKNESS!r}",
        ]
    return "\n".join(lines) + "\n"


def read_anrc_json(text, names, corner=CORNER):
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise CheckError(f"anrc output line {number} is not JSON: {error}") from error
        if not isinstance(record, dict):
            raise CheckError(f"anrc output line {number} is not a JSON object")
        if record.get("corner") == corner:
            found.append(record)
    if len(found) != 1:
        raise CheckError(f"anrc output holds {len(found)} records for corner {corner}, expected 1")
    record = found[0]

    for key in ("corner", "names", "total", "ground", "coupling"):
        if key not in record:
            raise CheckError(f"anrc output lacks key {key!r}")
    if record["names"] != names:
        raise CheckError(f"anrc names {record['names']!r} differ from {names!r}")
    size = len(names)
    ground = record["ground"]
    coupling = record["coupling"]
    if not isinstance(ground, list) or len(ground) != size:
        raise CheckError(f"anrc ground {ground!r} is not a list of {size}")
    if not isinstance(coupling, list) or len(coupling) != size or any(
            not isinstance(row, list) or len(row) != size for row in coupling):
        raise CheckError(f"anrc coupling is not a {size} x {size} matrix")
    for row, value in enumerate(ground):
        if not finite(value):
            raise CheckError(f"anrc ground of {names[row]} is {value!r}")
    for row in range(size):
        for column in range(size):
            if row != column and not finite(coupling[row][column]):
                raise CheckError(f"anrc coupling ({names[row]}, {names[column]}) is {coupling[row][column]!r}")
    return ground, coupling


def anrc_case(names, folder, case):
    path = os.path.join(folder, f"{case}.toml")
    with open(path, "w") as file:
        file.write(section_text(names))
    if not os.path.exists(ANRC):
        raise CheckError(f"{ANRC} does not exist, run from the repository root after cargo build --release")

    environment = dict(os.environ, RAYON_NUM_THREADS="1")
    command = [ANRC, "cap", path, "--corner", CORNER, "--json"]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        message = [line.strip() for line in result.stderr.splitlines() if line.strip()][:2]
        raise CheckError(f"{' '.join(command)} exited with {result.returncode}: {' | '.join(message)}")
    return read_anrc_json(result.stdout, names)


# comparison

def point_value(ground, coupling, kind, row, column):
    value = ground[row] if kind == "cg" else coupling[row][column]
    if not finite(value) or value <= 0.0:
        raise CheckError(f"{kind} ({row}, {column}) is {value!r}, not a positive number")
    return value


def error_pct(anrc, fastcap):
    if not finite(anrc) or not finite(fastcap) or fastcap == 0.0:
        return math.nan
    return 100.0 * (anrc - fastcap) / fastcap


def within(error):
    return finite(error) and abs(error) <= TOLERANCE_PCT


@contextlib.contextmanager
def one_core():
    if not hasattr(os, "sched_setaffinity"):
        yield
        return
    cores = os.sched_getaffinity(0)
    os.sched_setaffinity(0, {min(cores)})
    try:
        yield
    finally:
        os.sched_setaffinity(0, cores)


def describe(error):
    return str(error) if isinstance(error, CheckError) else f"{type(error).__name__}: {error}"


def figure(name, value):
    if not isinstance(value, float) or not finite(value):
        text = str(value)
    elif name.endswith("_pct"):
        text = f"{value:.3f}"
    else:
        text = f"{value:.6g}"
    print(f"{name} = {text}", flush=True)


def main():
    start = time.perf_counter()
    fastcap = {}
    anrc = {}
    faults = {}
    seconds = {}

    with tempfile.TemporaryDirectory(prefix="anrc-fastcap-") as folder:
        for case, names in CASES.items():
            try:
                coarse, coarse_panels = fastcap_case(names, COARSE_DIVISIONS)
                with one_core():
                    begin = time.perf_counter()
                    fine, fine_panels = fastcap_case(names, FINE_DIVISIONS)
                    seconds[("fastcap", case)] = time.perf_counter() - begin
                figure(f"{case}_fastcap_coarse_panels", coarse_panels)
                figure(f"{case}_fastcap_fine_panels", fine_panels)
                fastcap[case] = (ground_and_coupling(coarse), ground_and_coupling(fine))
            except Exception as error:
                faults[("fastcap", case)] = describe(error)
                print(f"fastcap2 {case}: {describe(error)}", flush=True)

            try:
                with one_core():
                    begin = time.perf_counter()
                    anrc[case] = anrc_case(names, folder, case)
                    seconds[("anrc", case)] = time.perf_counter() - begin
            except Exception as error:
                faults[("anrc", case)] = describe(error)
                print(f"anrc {case}: {describe(error)}", flush=True)

    passed = 0
    misses = []
    for name, case, kind, row, column in POINTS:
        reasons = [faults[(side, case)] for side in ("fastcap", "anrc") if (side, case) in faults]
        reference = measured = math.nan
        try:
            if case in fastcap:
                (coarse_ground, coarse_coupling), (ground, coupling) = fastcap[case]
                reference = point_value(ground, coupling, kind, row, column)
                coarse = point_value(coarse_ground, coarse_coupling, kind, row, column)
                figure(f"{name}_fastcap", reference)
                figure(f"{name}_fastcap_refine_pct", 100.0 * (reference - coarse) / reference)
        except CheckError as error:
            reasons.append(f"fastcap2 {error}")
        try:
            if case in anrc:
                measured = point_value(*anrc[case], kind, row, column)
                figure(f"{name}_anrc", measured)
        except CheckError as error:
            reasons.append(f"anrc {error}")

        error = error_pct(measured, reference)
        figure(f"{name}_error_pct", error)
        if not reasons and within(error):
            passed += 1
        else:
            misses.append((name, error, reasons))

    # reported figure, not gated
    if ("fastcap", "pair") in seconds and ("anrc", "pair") in seconds:
        figure("reported_pair_fastcap_seconds", seconds[("fastcap", "pair")])
        figure("reported_pair_anrc_seconds", seconds[("anrc", "pair")])
        figure("reported_pair_time_ratio", seconds[("fastcap", "pair")] / seconds[("anrc", "pair")])
    figure("crosscheck_seconds", time.perf_counter() - start)

    for name, error, reasons in misses:
        detail = "; ".join(reasons) if reasons else f"error {error:.2f}% beyond {TOLERANCE_PCT}%"
        print(f"miss: {name}: {detail}")
    print(f"{passed} passed, {len(misses)} failed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

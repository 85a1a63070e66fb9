"""Sensitive-pair spacing check tests."""

import os
import re
import shutil
import subprocess
import sys
import time

import klayout.db as db
import pytest

from belas import ROOT, lvs, netlist, spacing

CASES = ROOT / "tests" / "cases"
CELL = "spacing_pairs"
GENERATOR = CASES / f"{CELL}.py"
NETLIST = CASES / f"{CELL}.spice"
SECOND = CASES / "spacing_second.py"
PAIR_LINE = re.compile(r"^spacing: \S+ pair (\S+)/(\S+) ([0-9.]+) um (ok|TOO CLOSE)$", re.M)
SECOND_LINE = re.compile(r"^spacing_second: (\S+)/(\S+) ([0-9.]+) um$", re.M)
AGREEMENT_UM = 0.005


def python_exe():
    """KLayout's Python, or this one when PYTHON_EXE is not exported, since both hold klayout."""
    return os.environ.get("PYTHON_EXE") or sys.executable


def run_check(*args):
    command = [sys.executable, "-m", "belas.spacing", *map(str, args)]
    print(f"  running {' '.join(command[1:])}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=300)
    for line in (result.stdout + result.stderr).strip().splitlines():
        print(f"  | {line}")
    return result


def pair_lines(result):
    return {(first, second): (float(distance), verdict)
            for first, second, distance, verdict in PAIR_LINE.findall(result.stdout)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Test row drawn with the kit's PCells and its cross-reference from the kit's LVS."""
    folder = tmp_path_factory.mktemp("spacing")
    gds = folder / f"{CELL}.gds"
    print(f"drawing {CELL} into {gds}")
    result = subprocess.run([python_exe(), str(GENERATOR), str(gds)], capture_output=True,
                            text=True, cwd=ROOT, timeout=600)
    print((result.stdout + result.stderr).strip()[-2000:])
    assert result.returncode == 0, f"{GENERATOR.name} exited {result.returncode}"

    print(f"running the kit's LVS on {CELL}")
    report = lvs.run(CELL, gds, NETLIST, folder / "run")
    assert report.verdict and report.status in lvs.MATCHED
    database = folder / "run" / f"{CELL}.lvsdb"
    assert database.is_file(), f"the LVS run left no {database.name}"
    return gds, database


def check_case(built, case, *extra):
    gds, database = built
    return run_check(CELL, "--gds", gds, "--lvsdb", database, "--pairs", CASES / case, *extra)


# limit

def test_pair_at_limit_passes(built):
    print("checking a pair exactly 2.00 um apart")
    result = check_case(built, "spacing_at_limit.toml")
    assert result.returncode == 0, result.stderr
    assert pair_lines(result) == {("x1", "x2"): (2.0, "ok")}
    assert f"spacing: {CELL} clean" in result.stdout


def test_pair_below_limit_fails(built):
    print("checking a pair 1.99 um apart")
    result = check_case(built, "spacing_below_limit.toml")
    assert result.returncode == 1
    assert pair_lines(result) == {("x2", "x3"): (1.99, "TOO CLOSE")}
    assert f"FAIL {CELL}: pair x2/x3 lies 1.990 um apart, closer than 2.00 um" in result.stderr


# closest of two pairs, in both orders

@pytest.mark.parametrize("case", ["spacing_near_far.toml", "spacing_far_near.toml"])
def test_closer_passing_pair_reported(built, case):
    print(f"checking pairs at 2.00 and 3.00 um from {case}")
    result = check_case(built, case)
    assert result.returncode == 0, result.stderr
    assert pair_lines(result) == {("x1", "x2"): (2.0, "ok"), ("x1", "x4"): (3.0, "ok")}
    assert f"spacing: {CELL} closest pair x1/x2 at 2.000 um" in result.stdout


@pytest.mark.parametrize("case", ["spacing_close_closer.toml", "spacing_closer_close.toml"])
def test_closer_failing_pair_reported(built, case):
    print(f"checking pairs at 1.50 and 1.99 um from {case}")
    result = check_case(built, case)
    assert result.returncode == 1
    assert pair_lines(result) == {("x3", "x4"): (1.5, "TOO CLOSE"),
                                  ("x2", "x3"): (1.99, "TOO CLOSE")}
    assert f"spacing: {CELL} closest pair x3/x4 at 1.500 um" in result.stdout
    assert "pair x3/x4 lies 1.500 um apart" in result.stderr
    assert "pair x2/x3 lies 1.990 um apart" in result.stderr


def test_every_device_of_a_node_counts(built):
    print("checking x1/x4, whose near x1 diffusion is the second device of x1")
    result = check_case(built, "spacing_every_pair.toml")
    distances = pair_lines(result)
    assert distances[("x1", "x4")] == (3.0, "ok")
    assert distances[("x1", "x3")] == (4.8, "ok")


# inputs that must fail

def test_missing_gds_fails(built, tmp_path):
    _, database = built
    print("checking with a GDS that does not exist")
    result = run_check(CELL, "--gds", tmp_path / "none.gds", "--lvsdb", database,
                       "--pairs", CASES / "spacing_at_limit.toml")
    assert result.returncode == 1
    assert "none.gds not found" in result.stderr


def test_missing_cross_reference_fails(built, tmp_path):
    gds, _ = built
    print("checking with a cross-reference that does not exist")
    result = run_check(CELL, "--gds", gds, "--lvsdb", tmp_path / "none.lvsdb",
                       "--pairs", CASES / "spacing_at_limit.toml")
    assert result.returncode == 1
    assert "cross-reference" in result.stderr and "not found" in result.stderr


def test_no_lvs_run_fails(tmp_path):
    print(f"looking for the newest LVS run of {CELL} in the empty folder {tmp_path}")
    with pytest.raises(spacing.SpacingError, match="no cross-reference") as error:
        spacing.latest_database(CELL, tmp_path)
    print(f"  {error.value}")


def test_newest_lvs_run_taken(built, tmp_path):
    _, database = built
    older, newer = tmp_path / CELL / "run-a", tmp_path / CELL / "run-b"
    for folder in (newer, older):
        folder.mkdir(parents=True)
        shutil.copy(database, folder / database.name)
        time.sleep(0.05)
    print(f"copied {database.name} into {newer.name}, then into {older.name}")
    assert spacing.latest_database(CELL, tmp_path) == older / database.name


def test_garbled_cross_reference_fails(built, tmp_path):
    gds, database = built
    garbled = tmp_path / database.name
    garbled.write_bytes(database.read_bytes()[: database.stat().st_size // 2])
    print(f"checking with half of {database.name}")
    result = run_check(CELL, "--gds", gds, "--lvsdb", garbled,
                       "--pairs", CASES / "spacing_at_limit.toml")
    assert result.returncode == 1
    assert "FAIL" in result.stderr


def test_stale_cross_reference_fails(built, tmp_path):
    gds, database = built
    newer = tmp_path / gds.name
    shutil.copy(gds, newer)
    print(f"checking with a GDS written after {database.name}")
    result = run_check(CELL, "--gds", newer, "--lvsdb", database,
                       "--pairs", CASES / "spacing_at_limit.toml")
    assert result.returncode == 1
    assert "is newer than" in result.stderr


def test_cross_reference_of_another_layout_fails(built, tmp_path):
    gds, database = built
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell(CELL).transform(db.Trans(500, 0))
    moved = tmp_path / gds.name
    layout.write(str(moved))
    copy = tmp_path / database.name
    shutil.copy(database, copy)
    print("checking with the layout moved 0.5 um right after its LVS run")
    result = run_check(CELL, "--gds", moved, "--lvsdb", copy,
                       "--pairs", CASES / "spacing_at_limit.toml")
    assert result.returncode == 1
    assert "lies off the Activ" in result.stderr


def test_unknown_node_fails(built):
    print("checking a pair with a node that the cross-reference does not hold")
    result = check_case(built, "spacing_unknown_node.toml")
    assert result.returncode == 1
    assert "holds no schematic net x9" in result.stderr


def test_node_without_diffusion_fails(built):
    print("checking a pair with a node that only gates devices")
    result = check_case(built, "spacing_gate_node.toml")
    assert result.returncode == 1
    assert "node G has no source or drain diffusion" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("spacing_garbled_syntax.toml", "cannot read it"),
    ("spacing_garbled_nodes.toml", "needs nodes"),
    ("spacing_garbled_table.toml", "array of tables"),
    ("spacing_garbled_field.toml", "needs nodes"),
    ("spacing_no_pairs.toml", "lists no [[pair]]"),
    ("spacing_wrong_cell.toml", "holds the pairs of belas_diceff_1"),
])
def test_bad_pair_list_fails(built, case, message):
    print(f"checking with {case}")
    result = check_case(built, case)
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_pair_list_fails(built, tmp_path):
    print("checking with a pair list that does not exist")
    result = check_case(built, tmp_path / "pairs.toml")
    assert result.returncode == 1
    assert "pairs.toml not found" in result.stderr


def test_limit_is_the_specification_figure():
    limit = spacing.limit_um()
    print(f"the specification's least spacing is {limit} um")
    assert limit == 2.0


def test_specification_without_the_rule_fails(built, tmp_path):
    text = spacing.SPEC.read_text(encoding="utf-8")
    assert "must lie at least 2.0 um apart" in text
    spec = tmp_path / "belas.md"
    spec.write_text(text.replace("must lie at least 2.0 um apart", "must lie well apart"))
    print("checking against a specification that states no spacing")
    result = check_case(built, "spacing_at_limit.toml", "--spec", spec)
    assert result.returncode == 1
    assert "states the least spacing 0 times" in result.stderr


# exact distance against a separation check on drawn shapes

def region(*boxes):
    return db.Region([db.Box(*box) for box in boxes]).merged()


def separation(first, second):
    pairs = first.separation_check(second, 100000, metrics=db.Metrics.Euclidian, shielded=False)
    return min(pair.distance() for pair in pairs.each())


@pytest.mark.parametrize("first, second, expected", [
    ((0, 0, 1000, 500), (3000, 0, 4000, 500), 2000),
    ((0, 0, 1000, 500), (2990, 0, 4000, 500), 1990),
    ((0, 0, 1000, 500), (2200, 2100, 3000, 3000), 2000),
    ((0, 0, 1000, 500), (2200, 2095, 3000, 3000), 1996.0),
    ((0, 0, 1000, 500), (500, 2500, 900, 3000), 2000),
])
def test_exact_distance_matches_separation_check(first, second, expected):
    exact = spacing.distance_squared(region(first), region(second)) ** 0.5
    measured = separation(region(first), region(second))
    print(f"boxes {first} and {second}: exact {float(exact):.2f}, separation check {measured}")
    assert float(exact) == pytest.approx(expected, abs=0.05)
    assert abs(float(exact) - measured) <= 1


def test_diagonal_at_limit_is_exact():
    first, second = region((0, 0, 1000, 500)), region((2200, 2100, 3000, 3000))
    squared = spacing.distance_squared(first, second)
    print(f"corner to corner 1200 x 1600 nm gives {squared} nm2")
    assert squared == 2000 ** 2


@pytest.mark.parametrize("second", [(500, 200, 1500, 300), (1000, 0, 2000, 500),
                                    (200, 100, 300, 200)])
def test_touching_or_overlapping_is_zero(second):
    print(f"box (0, 0, 1000, 500) against {second}")
    assert spacing.distance_squared(region((0, 0, 1000, 500)), region(second)) == 0


def test_ring_around_a_box_is_measured_inside():
    ring = region((0, 0, 5000, 1000), (0, 4000, 5000, 5000), (0, 0, 1000, 5000),
                  (4000, 0, 5000, 5000))
    inner = region((2000, 2000, 3000, 3000))
    squared = spacing.distance_squared(ring, inner)
    print(f"box inside a ring: {squared ** 0.5} nm")
    assert squared == 1000 ** 2


# second calculation from the generator's own boxes

def second_distance(generator, first, second):
    command = [python_exe(), str(SECOND), str(generator), first, second]
    print(f"  running {' '.join(command[1:])}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=300)
    print((result.stdout + result.stderr).strip())
    assert result.returncode == 0, result.stderr
    found = SECOND_LINE.findall(result.stdout)
    assert len(found) == 1 and found[0][:2] == (first, second), result.stdout
    return float(found[0][2])


def test_second_calculation_agrees(built):
    print("measuring every pair of the test row with the check and with spacing_second.py")
    result = check_case(built, "spacing_every_pair.toml")
    distances = pair_lines(result)
    assert len(distances) == 6, result.stdout
    for (first, second), (distance, _) in distances.items():
        other = second_distance(GENERATOR, first, second)
        print(f"  {first}/{second}: check {distance:.3f} um, second {other:.4f} um")
        assert abs(distance - other) <= AGREEMENT_UM


def test_make_spacing_without_pair_lists_fails():
    print("running make spacing with no cell that has a pairs.toml")
    result = subprocess.run(["make", "--no-print-directory", "spacing", "SPACED="],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    print((result.stdout + result.stderr).strip())
    assert result.returncode != 0
    assert "make spacing: no cell has a pairs.toml" in result.stdout


# second calculation on belas_dicelat_1

DICE = "belas_dicelat_1"
DICE_GENERATOR = ROOT / "cells" / DICE / "layout.py"


@pytest.fixture(scope="module")
def dice_built(tmp_path_factory):
    """belas_dicelat_1 drawn by its generator, netlisted and run through the kit's LVS."""
    folder = tmp_path_factory.mktemp("dice")
    print(f"drawing {DICE} into {folder}")
    result = subprocess.run([python_exe(), str(DICE_GENERATOR), "--out", str(folder)],
                            capture_output=True, text=True, cwd=ROOT, timeout=600)
    print((result.stdout + result.stderr).strip()[-2000:])
    assert result.returncode == 0, f"{DICE_GENERATOR.name} exited {result.returncode}"
    gds = folder / f"{DICE}.gds"

    print(f"netlisting {DICE} and running the kit's LVS")
    schematic = netlist.write_netlists(DICE, out_dir=folder)[1]
    report = lvs.run(DICE, gds, schematic, folder / "run")
    assert report.verdict and report.status in lvs.MATCHED
    return gds, folder / "run" / f"{DICE}.lvsdb"


def test_second_calculation_agrees_on_the_dice_latch(dice_built):
    gds, database = dice_built
    print(f"measuring every pair of storage nodes of {DICE} both ways")
    result = run_check(DICE, "--gds", gds, "--lvsdb", database,
                       "--pairs", CASES / "spacing_every_pair.toml")
    distances = pair_lines(result)
    assert len(distances) == 6, result.stdout
    for (first, second), (distance, _) in distances.items():
        other = second_distance(DICE_GENERATOR, first, second)
        print(f"  {first}/{second}: check {distance:.3f} um, second {other:.4f} um")
        assert abs(distance - other) <= AGREEMENT_UM

"""The layout scripts draw the same shapes in every run.

Python orders the members of a set of strings by a hash that changes from one
process to the next, so a drawing that walks such a set gives a different
layout, and different extracted wiring, in each run. Each script is run here in
a copy of its folder under two hash seeds, and the shapes are compared.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("energize_comparator", "zero_current_comparator")


def shapes(path):
    """Every polygon and label of every cell, in an order that does not depend on the file's."""
    library = gdstk.read_gds(str(path))
    drawn = []
    for cell in library.cells:
        polygons = sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist())))
                          for p in cell.polygons)
        labels = sorted((l.layer, l.texttype, l.text, tuple(round(v, 4) for v in l.origin))
                        for l in cell.labels)
        drawn.append((cell.name, polygons, labels))
    return sorted(drawn)


def draw(block, tree, seed):
    """Runs layout/BLOCK.py in tree under PYTHONHASHSEED=seed and returns its shapes."""
    environment = dict(os.environ, PYTHONHASHSEED=str(seed))
    subprocess.run([sys.executable, str(tree / "layout" / f"{block}.py")], env=environment,
                   check=True, capture_output=True, text=True)
    return shapes(tree / "build/gds" / f"{block}.gds")


@pytest.mark.parametrize("block", BLOCKS)
def test_same_shapes_under_two_hash_seeds(block, tmp_path):
    tree = tmp_path / "tree"
    (tree / "layout").mkdir(parents=True)
    (tree / "spice").mkdir()
    shutil.copy(ROOT / "layout" / f"{block}.py", tree / "layout")
    shutil.copy(ROOT / "spice" / f"{block}.spice", tree / "spice")
    first = draw(block, tree, 1)
    second = draw(block, tree, 2)
    assert first, f"{block}: nothing was drawn"
    assert first == second, f"{block}: the shapes depend on the hash seed"


def test_shapes_tell_a_moved_box(tmp_path):
    """The comparison itself sees a box moved by one grid step."""
    paths = []
    for name, x in (("one", 0.0), ("two", 0.005)):
        library = gdstk.Library()
        library.new_cell("top").add(gdstk.rectangle((x, 0), (x + 1, 1), layer=68, datatype=20))
        paths.append(tmp_path / f"{name}.gds")
        library.write_gds(str(paths[-1]))
    assert shapes(paths[0]) != shapes(paths[1])
    assert shapes(paths[0]) == shapes(paths[0])

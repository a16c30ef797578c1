import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import tsense as macro  # noqa: E402

db = macro.db


def write_block(folder, name, width):
    """A block whose one child is a plain cell named nmos, as a block script writes a kit PCell."""
    layout = db.Layout()
    top = layout.create_cell(name)
    child = layout.create_cell("nmos")
    child.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, width, 1))
    for k in range(3):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(5 * k, 0))))
    layout.write(str(folder / f"{name}.gds"))


@pytest.fixture
def folder(tmp_path):
    write_block(tmp_path, "tsense_bias", 2.0)
    write_block(tmp_path, "tsense_core", 3.0)
    return tmp_path


def test_blocks_keep_their_own_cells(folder):
    layout = db.Layout()
    blocks = macro.read_blocks(layout, folder)
    assert macro.leaf_signatures(blocks["tsense_bias"]) == {("nmos", 2.0, 1.0): 3}
    assert macro.leaf_signatures(blocks["tsense_core"]) == {("nmos", 3.0, 1.0): 3}
    macro.check_blocks(blocks, folder)


def test_cells_joined_by_name_are_caught(folder):
    layout = db.Layout()
    for name in macro.BLOCKS:
        layout.read(str(folder / f"{name}.gds"))
    blocks = {name: layout.cell(name) for name in macro.BLOCKS}
    with pytest.raises(SystemExit, match="tsense_bias holds other kit cells"):
        macro.check_blocks(blocks, folder)


def test_missing_block_fails(folder):
    (folder / "tsense_core.gds").unlink()
    with pytest.raises(RuntimeError):
        macro.read_blocks(db.Layout(), folder)

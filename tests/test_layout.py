"""Layout core: grid, errors and the Tcl writer"""

import pytest

from outline_cells import Layout, LayoutError, tcl
from outline_cells.layout import nm, on_grid


def test_grid_accepts_multiples_of_five():
    assert on_grid(2505, "x") == 2505
    assert nm(0.5, "L") == 500
    assert nm(2.005, "W") == 2005


@pytest.mark.parametrize("value", [2503, 1, -7])
def test_grid_refuses_off_grid_nm(value):
    with pytest.raises(LayoutError, match=rf"{value} nm is off the 5 nm grid"):
        on_grid(value, "x")


def test_grid_refuses_fraction_of_nm():
    with pytest.raises(LayoutError, match=r"0\.5023 um is not a whole number"):
        nm(0.5023, "W")


def test_grid_refuses_non_numbers():
    with pytest.raises(LayoutError, match="'2'"):
        nm("2", "W")
    with pytest.raises(LayoutError, match="not an integer"):
        on_grid(2.5, "x")


def test_add_refuses_off_grid_rectangle():
    layout = Layout("cell")
    with pytest.raises(LayoutError, match="metal1 x1 = 1002 nm is off"):
        layout.add("metal1", 0, 0, 1002, 500)
    assert layout.rects == []


def test_add_refuses_unknown_layer():
    with pytest.raises(LayoutError, match="'metal9'"):
        Layout("cell").add("metal9", 0, 0, 100, 100)


def test_add_refuses_empty_rectangle():
    with pytest.raises(LayoutError, match="is empty"):
        Layout("cell").add("metal1", 100, 0, 100, 100)


def test_layout_refuses_other_kit():
    with pytest.raises(LayoutError, match="'nokit'"):
        Layout("cell", kit="nokit")


@pytest.mark.parametrize("name", ["", "9cell", "a cell", "cell;quit"])
def test_layout_refuses_bad_cell_name(name):
    with pytest.raises(LayoutError, match="cell name"):
        Layout(name)


def test_port_must_be_on_metal_and_unique():
    layout = Layout("cell")
    layout.label("A", "metal2", 0, 0, 300, 300)
    with pytest.raises(LayoutError, match="labelled twice"):
        layout.label("A", "metal1", 0, 0, 300, 300)
    with pytest.raises(LayoutError, match="must sit on metal"):
        layout.label("B", "poly", 0, 0, 300, 300)


def test_bbox_of_empty_layout_fails():
    with pytest.raises(LayoutError, match="no shapes"):
        Layout("cell").bbox()


def test_tcl_paints_labels_and_writes():
    layout = Layout("cell")
    layout.add("metal1", 0, 0, 1500, 500)
    layout.label("VSS", "metal1", 0, 0, 200, 200, use="ground")
    text = tcl.script(layout, "cell", "cell.gds")
    print(text)
    assert "box 0.000um 0.000um 1.500um 0.500um\npaint metal1" in text
    assert "label VSS c metal1\nport make 1" in text
    assert "port use ground" in text
    assert text.index("save cell") < text.index("gds write cell.gds")

from collections import Counter
from dataclasses import replace

import pytest

from iguana_tick.circuits.netlist import dac_sizes
from iguana_tick.circuits.trim_dac import PORTS
from iguana_tick.design import DesignError, Size, load
from iguana_tick.layout import kit
from iguana_tick.layout.trim_dac import centroid_order, check_grid, draw, nesting, string_heads
from iguana_tick.sizing.dac import Pieces

TAPS = [f"tap{index}" for index in range(9)]


@pytest.mark.parametrize("resistors, count", [(8, 2), (8, 4), (8, 6), (3, 2)])
def test_centroid_order(resistors, count):
    order = centroid_order(resistors, count)
    assert len(order) == resistors * count
    assert Counter(resistor for resistor, _ in order) == {resistor: count for resistor in range(resistors)}
    assert [resistor for resistor, _ in order] == [resistor for resistor, _ in reversed(order)]
    assert all(sorted(unit for other, unit in order if other == resistor) == list(range(count))
               for resistor in range(resistors))
    middle = (len(order) - 1) / 2
    for resistor in range(resistors):
        positions = [index for index, (other, _) in enumerate(order) if other == resistor]
        assert sum(positions) / count == pytest.approx(middle)


def test_eight_segments_of_two_units_are_mirrored():
    assert [resistor for resistor, _ in centroid_order(8, 2)] == [*range(8), *reversed(range(8))]


@pytest.mark.parametrize("resistors, count", [(8, 1), (8, 3), (8, 0), (0, 2)])
def test_centroid_order_refuses(resistors, count):
    with pytest.raises(DesignError, match="even number"):
        centroid_order(resistors, count)


@pytest.mark.parametrize("count", [2, 4])
def test_taps_on_the_near_side(count):
    heads = string_heads(TAPS, "rseg", count)
    near = Counter(net for net, _ in heads)
    far = Counter(net for _, net in heads)
    assert near == {"tap0": 1, "tap8": 1, **{tap: 2 for tap in TAPS[1:-1]}, **{
        f"rseg{segment}_{node}": 2 for segment in range(8) for node in range(2, count, 2)}}
    assert far == {f"rseg{segment}_{node}": 2 for segment in range(8) for node in range(1, count, 2)}


def levels(heads, side):
    positions = {}
    for index, nets in enumerate(heads):
        positions.setdefault(nets[side], []).append(index)
    return nesting({net: (min(found), max(found)) for net, found in positions.items()})


def test_links_of_two_unit_segments_nest():
    heads = string_heads(TAPS, "rseg", 2)
    assert levels(heads, 0) == {"tap0": 1, "tap8": 1, **{f"tap{index}": 9 - index for index in range(1, 8)}}
    assert levels(heads, 1) == {f"rseg{index}_1": 8 - index for index in range(8)}


def test_links_of_four_unit_segments_nest():
    heads = string_heads(TAPS, "rseg", 4)
    assert max(levels(heads, 0).values()) == 15
    assert max(levels(heads, 1).values()) == 8


def test_crossing_links_are_refused():
    with pytest.raises(DesignError, match="cross"):
        nesting({"a": (0, 4), "b": (2, 6)})


def sizes():
    return dac_sizes(load())


def labels(cell):
    layout = cell.layout()
    found = set()
    for metal in ("Metal1", "Metal2"):
        found |= {shape.text.string for shape in cell.shapes(kit.layer(layout, f"{metal}.text")).each()}
    return found


def test_ports_are_labelled():
    layout = kit.new_layout()
    assert labels(draw(layout, sizes())) == set(PORTS)


def test_longer_strings_stretch_the_block():
    base = sizes()
    longer = replace(base, segment=Pieces(base.segment.piece, 4), fine=Pieces(base.fine.piece, 4),
                     top=Pieces(base.top.piece, 3), bottom=Pieces(base.bottom.piece, 2))
    layout = kit.new_layout()
    assert draw(layout, longer).dbbox().height() > draw(layout, base).dbbox().height()


def test_odd_segment_is_refused():
    base = sizes()
    with pytest.raises(DesignError, match="even number"):
        draw(kit.new_layout(), replace(base, segment=Pieces(Size(base.segment.piece.w, 7.0), 1)))


def test_sizes_off_the_grid_are_refused():
    sizes = dac_sizes(load())
    check_grid(sizes)
    off = replace(sizes, fine=replace(sizes.fine, piece=replace(sizes.fine.piece, l=60.727)))
    with pytest.raises(DesignError, match="fine size"):
        check_grid(off)

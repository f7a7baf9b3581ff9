# =============================================================================
# test_slice_row0.py      Slice netlist with row 1 as loads
# =============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import slice_row0  # noqa: E402


def slice_text():
    with open(os.path.join(ROOT, "cells", "safrix_slice.spice"), encoding="utf-8") as handle:
        return handle.read()


def instances(text):
    return [line.split()[0] for line in text.split("\n") if line[:1] in ("X", "R")]


def test_row1_chain_replaced_and_order_kept():
    full = slice_text()
    reduced = slice_row0.reduce(full)
    kept = instances(reduced)

    for name in ("Xconv1", "Xdds1", "Xbpaz1", "Xbpr1", "Xbps1"):
        assert name not in kept
    assert "Rrail1" in kept and "Rx1" in kept

    # every row-0 device keeps its place ahead of the loads
    before = [name for name in instances(full) if name not in ("Xconv1", "Xdds1", "Xbpaz1", "Xbpr1", "Xbps1")]
    assert [name for name in kept if not name.startswith("R")] == [name for name in before if not name.startswith("R")]
    assert kept.index("Xdds0") < kept.index("Rrail1")


def test_missing_marker_fails():
    text = slice_text().replace(slice_row0.END + "\n", "")
    with pytest.raises(ValueError):
        slice_row0.reduce(text)


def test_markers_in_wrong_order_fail():
    text = slice_text()
    text = text.replace(slice_row0.START, "@@").replace(slice_row0.END, slice_row0.START).replace("@@", slice_row0.END)
    with pytest.raises(ValueError):
        slice_row0.reduce(text)

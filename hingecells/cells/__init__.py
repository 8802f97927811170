"""The Release 0.1 primitives."""

from hingecells.cells.base import Cell, CellError
from hingecells.cells.guard_ring import GuardRing
from hingecells.cells.matched_pair import MatchedPair
from hingecells.cells.mirror_class_ab import MirrorClassAB
from hingecells.cells.mirror_simple import MirrorSimple
from hingecells.cells.res_string import ResString
from hingecells.cells.triode_tile import TriodeTile
from hingecells.cells.triode_unit import TriodeUnit
from hingecells.cells.unit_array import Group, UnitArray

__all__ = ["Cell", "CellError", "GuardRing", "Group", "MatchedPair", "MirrorClassAB", "MirrorSimple", "ResString", "TriodeTile", "TriodeUnit", "UnitArray"]

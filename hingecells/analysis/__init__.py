"""Sympy budget of the multiplier and the device data it reads."""

from __future__ import annotations

from hingecells.analysis.data import (ArrayFigures, ConveyorFigures, DataError, DeviceData, load, load_array,
                                      load_conveyors)


def check_figures(corner: str, data: DeviceData | None = None, amplifier: dict | None = None) -> dict:
    """The budget's figures for the chosen conveyor that studies/conveyor compares with transistor level.

    amplifier (gain, capacitance) stands for the study's behavioural OTA A and OTA C in the THD.
    """
    from hingecells.analysis.budget import Budget
    from hingecells.blocks.sizing import chosen

    budget = Budget(data or load(), chosen())
    return budget.check_figures(corner, amplifier)


__all__ = ["ArrayFigures", "ConveyorFigures", "DataError", "DeviceData", "check_figures", "load", "load_array",
           "load_conveyors"]

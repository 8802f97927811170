"""Print the multiplier budget: every row at every corner for each candidate topology."""

from __future__ import annotations

import argparse
import math
import sys

from hingecells.analysis.budget import CORNERS, Budget, BudgetError, Row, budget_for
from hingecells.analysis.data import ARRAY, DEFAULT, DataError, load, load_array
from hingecells.blocks.sizing import CANDIDATES, CHOSEN

PROGRAM = "python -m hingecells.analysis"
TREATMENTS = {"simulated": "resistors as simulated (combined models, no temperature coefficient)",
              "silicon": "resistors with the kit's tc1 and tc2 applied once"}
DETAILED = ("noise", "slope_error", "thd", "thd_mismatch", "offset", "quiescent_current", "vlo_window", "gate_swing")


def figure(value: float) -> str:
    if math.isinf(value):
        return "inf" if value > 0 else "-inf"
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1000 or magnitude < 0.01:
        return f"{value:.3g}"
    return f"{value:.4g}"


def limit_text(row: Row) -> str:
    if row.limit.information:
        return "info" + (f" {row.limit.unit}" if row.limit.unit else "")
    parts = []
    if row.limit.minimum is not None:
        parts.append(f">= {figure(row.limit.minimum)}")
    if row.limit.maximum is not None:
        parts.append(f"<= {figure(row.limit.maximum)}")
    return " ".join(parts) + (f" {row.limit.unit}" if row.limit.unit else "")


def table(tables: dict[str, dict[str, Row]]) -> list[str]:
    """One line a row: its limit, its figure at each corner, the worst margin and the verdict."""
    names = list(next(iter(tables.values())))
    header = f"{'row':<20} {'limit':<14}" + "".join(f"{corner:>16}" for corner in tables) + f"{'worst margin':>15}  verdict"
    lines = [header, "-" * len(header)]
    for name in names:
        rows = [tables[corner][name] for corner in tables]
        worst = min(rows, key=lambda row: row.margin)
        where = next(corner for corner in tables if tables[corner][name] is worst)
        if worst.limit.information:
            worst = max(rows, key=lambda row: row.value)
            where = next(corner for corner in tables if tables[corner][name] is worst)
            lines.append(f"{name:<20} {limit_text(rows[0]):<14}" + "".join(f"{figure(row.value):>16}" for row in rows)
                         + f"{'':>15}  largest at {where}")
            continue
        verdict = "met" if worst.met else (f"missed at {where} (stretch)" if worst.limit.stretch else f"MISSED at {where}")
        lines.append(f"{name:<20} {limit_text(rows[0]):<14}" + "".join(f"{figure(row.value):>16}" for row in rows)
                     + f"{figure(worst.margin):>15}  {verdict}")
    return lines


def terms(tables: dict[str, dict[str, Row]]) -> list[str]:
    """The terms of the rows that have them, at each corner."""
    lines = []
    for name in DETAILED:
        rows = [tables[corner][name] for corner in tables]
        if not rows[0].terms:
            continue
        lines.append(f"  {name}" + (f" ({rows[0].note})" if rows[0].note else ""))
        for term in rows[0].terms:
            values = "".join(f"{figure(row.terms[term]) if term in row.terms else '-':>16}" for row in rows)
            lines.append(f"    {term:<48}{values}")
    return lines


def evaluate(budget: Budget) -> dict[str, dict[str, dict[str, Row]]]:
    return {treatment: {corner: budget.rows(corner, treatment) for corner in CORNERS} for treatment in TREATMENTS}


def report(budgets: dict[str, Budget], chosen: str) -> tuple[list[str], dict[str, list[str]]]:
    """The printed budget and, for each candidate, the rows it misses."""
    lines = []
    misses = {}
    summary = {}
    for name, budget in budgets.items():
        print(f"evaluating candidate {name}", file=sys.stderr, flush=True)
        results = evaluate(budget)
        mark = " (chosen)" if name == chosen else ""
        lines += ["", f"== candidate {name}{mark}: {budget.sizes.about}"]
        missed = []
        for treatment, about in TREATMENTS.items():
            lines += ["", f"-- {about}"]
            lines += table(results[treatment])
            lines += ["", "  terms"]
            lines += terms(results[treatment])
            for row_name in results[treatment][CORNERS[0]]:
                rows = [results[treatment][corner][row_name] for corner in CORNERS]
                if not all(row.met for row in rows) and not rows[0].limit.stretch and row_name not in missed:
                    missed.append(row_name)
        misses[name] = missed
        summary[name] = {row_name: min((results[treatment][corner][row_name] for treatment in TREATMENTS
                                        for corner in CORNERS), key=lambda row: (row.margin, -row.value))
                         for row_name in results["simulated"][CORNERS[0]]}

    # Compare the candidates on their worst figures
    names = list(budgets)
    lines += ["", "== candidates side by side: each row's worst figure over corners and both resistor treatments"]
    width = max(16, max(len(name) for name in names) + 2)
    header = f"{'row':<20} {'limit':<14}" + "".join(f"{name:>{width}}" for name in names)
    lines += [header, "-" * len(header)]
    for row_name in summary[names[0]]:
        rows = [summary[name][row_name] for name in names]
        cells = "".join(f"{figure(row.value) + ('' if row.met else ' x'):>{width}}" for row in rows)
        stretch = " (stretch)" if rows[0].limit.stretch else ""
        lines.append(f"{row_name + stretch:<20} {limit_text(rows[0]):<14}{cells}")
    lines.append("x marks a miss; a stretch row gates nothing")
    return lines, misses


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Print the multiplier budget for each candidate "
                                     "topology at every corner of signoff/multiplier.toml, with limits and margins. "
                                     "Exits with 1 when the device data or the array figures are missing or garbled "
                                     "or a row cannot be evaluated; unmet rows are printed, not an error.")
    parser.add_argument("--data", default=str(DEFAULT), help="the device data file (default: the committed one)")
    parser.add_argument("--array", default=str(ARRAY), help="the array bench's figures (default: the committed ones)")
    parser.add_argument("--candidate", action="append", choices=sorted(CANDIDATES),
                        help="evaluate only this candidate (repeatable)")
    arguments = parser.parse_args(argv)
    try:
        data = load(arguments.data)
        array = load_array(arguments.array)
        names = arguments.candidate or list(CANDIDATES)
        budgets = {name: budget_for(data, CANDIDATES[name], array) for name in names}
        lines, misses = report(budgets, CHOSEN)
    except (DataError, BudgetError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("")
    for name, missed in misses.items():
        mark = " (chosen)" if name == CHOSEN else ""
        print(f"candidate {name}{mark}: " + (f"misses {', '.join(missed)}" if missed else "meets every row"))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

"""Damaged copies of the built cells, each judged by its layout check."""

import importlib.util
from pathlib import Path

import pytest

from hingecells import check
from hingecells.layout import heads, rings
from hingecells.layout.built import LayoutCheckError

CASES_FOLDER = Path(__file__).resolve().parent / "cases"


def load_maker():
    spec = importlib.util.spec_from_file_location("make_cases", CASES_FOLDER / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


maker = load_maker()
TABLE = maker.load_table()


@pytest.fixture(scope="session")
def cases(built, tmp_path_factory):
    """Write every case of the table once, from the built GDS."""
    gds_folder = Path(built["guard_ring"]["gds"]).parent
    return maker.make_cases(gds_folder, tmp_path_factory.mktemp("cases"))


def judge(case, path, kit):
    """Run the case's check and return its verdict and message."""
    try:
        if case["check"] == "rings":
            message = rings.judge(kit, str(path), case["net"], "1")
        elif case["check"] == "layout":
            report = check.check_layout(path, kit, case.get("dummies", False))
            message = f"{report.devices} devices in {report.rings} rings" + (
                ", every active gate flanked by dummies" if report.dummies else "")
        else:
            message = heads.judge(kit, str(path))
    except LayoutCheckError as error:
        return "fail", str(error)
    return "pass", message


def table_entry(case):
    marks = [pytest.mark.xfail(reason=case["miss"], strict=True)] if "miss" in case else []
    return pytest.param(case, id=case["name"], marks=marks)


def test_table_is_well_formed():
    names = [case["name"] for case in TABLE]
    assert len(names) == len(set(names))
    for case in TABLE:
        print(f"checking the entry of {case['name']}", flush=True)
        assert case["check"] in ("rings", "heads", "layout")
        assert case["verdict"] in ("pass", "fail")
        assert case["damage"] in maker.DAMAGE
        assert ("net" in case) == (case["check"] == "rings")


@pytest.mark.parametrize("case", [table_entry(case) for case in TABLE])
def test_case(cases, kit, case):
    verdict, message = judge(case, cases[case["name"]], kit)
    print(f"{case['name']}: {verdict.upper()} {message}", flush=True)
    assert verdict == case["verdict"]
    assert case["message"] in message


def test_command_judges_every_file(cases, built, capsys):
    paths = [cases["ring_cell_without_contacts"], cases["ring_cell"], built["guard_ring"]["gds"]]
    arguments = [argument for path in paths for argument in (str(path), "ring", "1")]
    assert rings.main(arguments) == 1
    verdicts = capsys.readouterr().out.splitlines()
    print("\n".join(verdicts))
    assert [line.split()[0] for line in verdicts] == ["FAIL", "PASS", "PASS"]

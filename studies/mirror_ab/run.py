"""mirror_class_ab at transistor level: rows, bias window and operating points at the corners."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import netlist  # noqa: E402
import thd_post  # noqa: E402

RESULTS = HERE / "results.md"
BENCH = HERE.parent.parent / "benches" / "mirror_ab.sp"
SEED = 1
WORKERS = 4
MINUTES = 10
GAIN = 1e4
GAINS = (1e3, 1e4, 1e5)
CLOOP_PER_GAIN = 0.5e-12
POINTS_PER_PERIOD = 1024
PEAK = 30e-6
CN_GRID = [round(0.575 + 0.025 * step, 3) for step in range(16)]
CP_GRID = [round(0.1 * step, 3) for step in range(8)]
WINDOW_STEP = "4m"
BRANCHES = {0: "straight", 1: "inverting"}
LIMITS = {"ratio": 1.0, "thd": -60.0, "small": 1.0, "thd_low": -80.0}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|unknown subckt|could not find|too (few|many) parameters|"
                    r"singular matrix|no convergence|no such vector|out of interval")
VALUE = re.compile(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typical"

    def describe(self) -> str:
        passives = "" if self.passives == "typical" else f", {self.passives} resistors and capacitors"
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C{passives}"

    @property
    def thermal_voltage(self) -> float:
        return 8.617333e-5 * (self.temp + 273.15)


CORNERS = (
    Corner("tt", "tt", 1.8, 27),
    Corner("ss_hot", "ss", 1.62, 85, "high"),
    Corner("ff_cold", "ff", 1.98, -40, "low"),
    Corner("ss_cold", "ss", 1.62, -40),
)
TT = CORNERS[0]
CROSSING = "ss_cold"


# Kit models and the deck header that signoff writes

def kit_library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise StudyError("the combined SKY130 library is not under PDK_ROOT")
    return library


def model_lines(corner: Corner) -> str:
    library = kit_library()
    found = re.search(rf"^\.lib {corner.process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise StudyError(f"section {corner.process} is missing from the combined library")
    lines = []
    for line in found[1].splitlines():
        if line.startswith(".include"):
            lines.append(f".include {library.parent / line.split()[1].strip(chr(34))}")
        elif line.startswith(".lib"):
            raise StudyError(f"section {corner.process} calls another section, which this driver does not expand")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)

    # Swap the passive corner, which the kit only pairs with typical transistors
    if corner.passives != "typical":
        short = corner.passives
        for typical, chosen in (("parameters_res_nom", f"parameters_res_{short}"),
                                ("parameters_cap_nom", f"parameters_cap_{short}"),
                                ("res_typical__cap_typical", f"res_{short}__cap_{short}")):
            if typical not in text:
                raise StudyError(f"section {corner.process} names no {typical} to replace")
            text = text.replace(typical, chosen)
    return text


def assemble(deck: str, corner: Corner) -> str:
    """The deck as signoff runs it: title, models, seed, temperature, vdd, cells, then the deck's body."""
    title, _, body = deck.partition("\n")
    return "\n".join([title, model_lines(corner), f".option seed={SEED}", f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}", ".include cells.spice", body])


# Pieces of the draft bench that the study decks share

def bench_section(label: str) -> str:
    lines = BENCH.read_text().splitlines()
    for start, line in enumerate(lines):
        if line.startswith(f"* {label}"):
            end = start
            while end < len(lines) and lines[end].strip():
                end += 1
            return "\n".join(lines[start:end])
    raise StudyError(f"mirror_ab.sp has no section '{label}'")


def bias(cn: float | None = None, cp: float | None = None) -> str:
    parts = [bench_section("Bias cn") if cn is None else f"* Ideal cn\nVcn cn 0 {cn:g}",
             bench_section("Bias cp") if cp is None else f"* Ideal cp\nVcp cp 0 {cp:g}"]
    return "\n\n".join(parts)


def held_cell() -> str:
    """The cell with both branch nodes brought out, so that a deck can hold the unselected one."""
    text = netlist.text().replace(f".subckt mirror_class_ab {netlist.PORTS}",
                                  f".subckt mirror_class_ab_held {netlist.PORTS} oinv ostr")
    return text.replace(".ends mirror_class_ab", ".ends mirror_class_ab_held")


def dut(held_branch: int | None) -> tuple[str, str]:
    """The dut line and the expression of the unselected branch node."""
    if held_branch is None:
        return "Xdut in gn gp out sel cn cp vddcell 0 mirror_class_ab", ""
    unselected = "ostr" if held_branch == 1 else "oinv"
    return (f"Xdut in gn gp out sel cn cp vddcell 0 park_oinv park_ostr mirror_class_ab_held\n"
            f"Vpark park_{unselected} 0 0.3", f"i(vpark)")


def unselected_node(branch: int) -> str:
    return "v(xdut.ostr)" if branch == 1 else "v(xdut.oinv)"


# Running ngspice

def run_deck(template: str, corner: Corner, tokens: dict[str, str], label: str,
             wanted_files: tuple[str, ...] = (), cell: str | None = None) -> tuple[dict[str, float], dict[str, str], float]:
    text = template if "\n" in template else (HERE / template).read_text()
    for key, value in tokens.items():
        text = text.replace(f"%{key}%", value)
    left = re.findall(r"%[A-Z_0-9]+%", text)
    if left:
        raise StudyError(f"{label}: no value for {', '.join(sorted(set(left)))}")

    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="mirror_ab_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "cells.spice").write_text(netlist.NETLIST.read_text() + (cell or ""))
        (folder / "run.sp").write_text(assemble(text, corner))
        environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                  text=True, timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{label}: ngspice ran longer than {MINUTES} minutes") from None
        files = {}
        for name in wanted_files:
            path = folder / name
            if not path.is_file():
                raise StudyError(f"{label}: ngspice wrote no {name}\n{(done.stdout + done.stderr)[-2000:]}")
            files[name] = path.read_text()
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise StudyError(f"{label}: ngspice ended with code {done.returncode}\n{log[-2000:]}")
    problems = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if problems:
        raise StudyError(f"{label}: ngspice reported\n  " + "\n  ".join(problems[:10]))
    figures = {}
    for name, value in VALUE.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            raise StudyError(f"{label}: {name} = {value} is not a number") from None
    elapsed = time.monotonic() - started
    return figures, files, elapsed


def table(text: str) -> np.ndarray:
    """Values of a wrdata file, without its repeated scale columns."""
    data = np.loadtxt(text.splitlines(), ndmin=2)
    return np.column_stack([data[:, 0]] + [data[:, column] for column in range(1, data.shape[1], 2)])


# Transfer: ratio rows and operating points

OPERATING_DEVICES = [device for device in netlist.DEVICES if device[0][-1].isdigit()]
NODES = {"gn": "v(gn)", "gp": "v(gp)", "in": "v(in)", "cn": "v(cn)", "cp": "v(cp)", "vgn0": "v(rn)",
         "vgp0": "v(rp)", "oinv": "v(xdut.oinv)", "ostr": "v(xdut.ostr)", "pgate": "v(xdut.pgate)",
         "ngate": "v(xdut.ngate)", "cell_current": "i(vcell)", "input_current": "-i(bin)"}


def operating_prints(tag: str) -> str:
    lines = []
    for name, kind, _, _, _, _, _ in OPERATING_DEVICES:
        instance = f"@m.xdut.x{name.lower()}_1.m{netlist.MODELS[kind]}"
        for quantity in ("id", "vds", "vdsat", "vgs"):
            lines += [f"  let value = {instance}[{quantity}]", f'  echo "{tag}_{name}_{quantity} = $&value"']
    for name, expression in NODES.items():
        lines += [f"  let value = {expression}", f'  echo "{tag}_{name} = $&value"']
    return "\n".join(lines)


def ratio_error(iin: np.ndarray, iout: np.ndarray, sign: int) -> tuple[float, float]:
    """Worst |iout/iin - sign| in % for |iin| from 1 uA to 30 uA, with the ends interpolated, and where."""
    order = np.argsort(iin)
    iin, iout = iin[order], iout[order]
    if iin[-1] < PEAK or iin[0] > -PEAK:
        return math.inf, math.nan
    band = (np.abs(iin) >= 1e-6) & (np.abs(iin) <= PEAK)
    points = list(iin[band]) + [1e-6, -1e-6, PEAK, -PEAK]
    errors = [100 * abs(np.interp(point, iin, iout) / point - sign) for point in points]
    worst = int(np.argmax(errors))
    return float(errors[worst]), float(points[worst])


def small_error(iin: np.ndarray, iout: np.ndarray, sign: int) -> float:
    order = np.argsort(iin)
    return max(100 * abs(np.interp(point, iin[order], iout[order]) / point - sign) for point in (1e-8, -1e-8))


def transfer(corner: Corner, branch: int, cn: float | None = None, cp: float | None = None, gain: float = GAIN,
             detail: bool = True, held: bool = False, step: str = "2m") -> dict:
    line, _ = dut(branch if held else None)
    tokens = {"SEL": str(branch), "BIAS": bias(cn, cp), "REFERENCES": bench_section("Set vgn0"),
              "GAIN": f"{gain:g}", "DUT": line, "LOW": "-0.35", "HIGH": "0.3", "STEP": step,
              "DETAIL": "1" if detail else "0", "PRINTS_REST": operating_prints("rest") if detail else "",
              "PRINTS_POSITIVE": operating_prints("positive") if detail else "",
              "PRINTS_NEGATIVE": operating_prints("negative") if detail else ""}
    label = f"transfer.sp at {corner.name}, {BRANCHES[branch]}"
    files = ("coarse.txt", "fine.txt") if detail else ("coarse.txt",)
    figures, written, elapsed = run_deck("transfer.sp", corner, tokens, label, files,
                                         held_cell() if held else None)
    coarse = table(written["coarse.txt"])
    iin, iout, gn, gp = coarse[:, 1], coarse[:, 2], coarse[:, 3], coarse[:, 4]
    sign = 1 - 2 * branch
    worst, where = ratio_error(iin, iout, sign)
    order = np.argsort(iin)
    result = {"worst": worst, "where": where, "reach": (float(iin.max()), float(iin.min())),
              "gn_peak": float(np.interp(PEAK, iin[order], gn[order])),
              "gp_peak": float(np.interp(-PEAK, iin[order], gp[order])), "figures": figures, "elapsed": elapsed}
    phase = 2 * np.pi * np.arange(POINTS_PER_PERIOD) / POINTS_PER_PERIOD
    result["static"] = thd_post.thd_db(np.interp(PEAK * np.sin(phase), iin[order], iout[order]), 1)[0]
    if detail:
        fine = table(written["fine.txt"])
        result["small"] = small_error(fine[:, 1], fine[:, 2], sign)
    return result


# Distortion

def distortion(corner: Corner, branch: int, cn: float | None = None, cp: float | None = None,
               gain: float = GAIN, held: bool = False) -> dict:
    line, held_expression = dut(branch if held else None)
    unselected = held_expression if held else unselected_node(branch)
    tokens = {"SEL": str(branch), "BIAS": bias(cn, cp), "REFERENCES": bench_section("Set vgn0"),
              "GAIN": f"{gain:g}", "CLOOP": f"{gain * CLOOP_PER_GAIN:g}", "DUT": line,
              "TSTEP": f"{1e-3 / POINTS_PER_PERIOD:.10g}", "UNSELECTED": unselected}
    label = f"thd.sp at {corner.name}, {BRANCHES[branch]}"
    _, written, elapsed = run_deck("thd.sp", corner, tokens, label, ("wave.txt",), held_cell() if held else None)
    data = table(written["wave.txt"])[:-1]
    periods = 2
    if len(data) != periods * POINTS_PER_PERIOD:
        raise StudyError(f"{label}: {len(data)} points, not {periods} whole periods of {POINTS_PER_PERIOD}")
    iout, iport, node = data[:, 1], data[:, 2], data[:, 3]
    sign = 1 - 2 * branch
    thd_out, fundamental = thd_post.thd_db(iout, periods)
    thd_port, _ = thd_post.thd_db(iport, periods)
    own = thd_post.spectrum(iout - sign * iport)
    thd_own = 20 * math.log10(math.sqrt(float(np.sum(own[[periods * order for order in thd_post.HARMONICS]] ** 2)))
                              / fundamental)
    return {"thd": thd_out, "own": thd_own, "port": thd_port, "gain": fundamental / PEAK,
            "node": (float(node.min()), float(node.max())), "elapsed": elapsed}


def window_transfer(*arguments) -> dict:
    """A transfer for the window tables, where a bias far outside the window may stop ngspice."""
    try:
        return transfer(*arguments)
    except StudyError as error:
        print(f"  no solution: {str(error).splitlines()[0]}", flush=True)
        return {"worst": math.inf, "where": math.nan, "elapsed": 0.0}


def window_distortion(*arguments) -> dict:
    try:
        return distortion(*arguments)
    except StudyError as error:
        print(f"  no solution: {str(error).splitlines()[0]}", flush=True)
        return {"thd": math.inf, "elapsed": 0.0}


# The draft bench as signoff would run it

def draft_bench(corner: Corner) -> dict:
    label = f"mirror_ab.sp at {corner.name}"
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="mirror_ab_bench_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "cells.spice").write_text(netlist.NETLIST.read_text())
        (folder / "run.sp").write_text(assemble(BENCH.read_text(), corner))
        environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                  text=True, timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{label}: ngspice ran longer than {MINUTES} minutes") from None
        log = done.stdout + done.stderr
        problems = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
        if done.returncode != 0 or problems:
            raise StudyError(f"{label}: ngspice failed\n  " + "\n  ".join(problems[:10] or [log[-2000:]]))
        post = subprocess.run([sys.executable, str(HERE / "thd_post.py"), str(folder)], capture_output=True,
                              text=True)
        if post.returncode != 0:
            raise StudyError(f"{label}: thd_post.py failed: {post.stderr.strip()}")
    figures = {name: float(value) for name, value in VALUE.findall(log + "\n" + post.stdout)}
    for name in ("ratio_error_pct", "ratio_error_10na_pct", "thd_db"):
        if name not in figures:
            raise StudyError(f"{label}: no {name} printed")
    figures["elapsed"] = time.monotonic() - started
    return figures


# Jobs

def run_all(jobs: dict[tuple, tuple]) -> dict[tuple, dict]:
    """Run (function, arguments) jobs, four ngspice runs at once, and report each as it ends."""
    results = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in jobs.items()}
        for key, future in futures.items():
            results[key] = future.result()
            print(f"  {' '.join(str(part) for part in key)}: {summary(results[key])}", flush=True)
    return results


def summary(result: dict) -> str:
    parts = []
    if "worst" in result:
        parts.append(f"ratio {result['worst']:.3f} %")
    if "small" in result:
        parts.append(f"10 nA {result['small']:.2f} %")
    if "thd" in result and math.isfinite(result["thd"]):
        parts.append(f"THD {result['thd']:.1f} dB")
    if "ratio_error_pct" in result:
        parts.append(f"ratio {result['ratio_error_pct']:.3f} %, THD {result['thd_db']:.1f} dB")
    return ", ".join(parts) + f" ({result['elapsed']:.0f} s)"


# Report

def fmt(value: float, digits: int = 3, unit: str = "%") -> str:
    return "30 uA not reached" if not math.isfinite(value) else f"{value:.{digits}f} {unit}"


def device_section() -> list[str]:
    rows = ["## Devices", "",
            "Every device is k parallel instances of one w/l, named X<device>_1 to X<device>_k in "
            "mirror_class_ab.spice. Bodies are vss for nfets and vdd for pfets.", "",
            "| device | type | k | w (um) | l (um) | d | g | s | role |", "|---|---|---|---|---|---|---|---|---|"]
    for name, kind, (count, width, length), drain, gate, source, role in netlist.DEVICES:
        rows.append(f"| {name} | {kind}_01v8 | {count} | {width:g} | {length:g} | {drain} | {gate} | {source} | {role} |")
    gate_area = {kind: sum(count * width * length for _, device_kind, (count, width, length), *_ in netlist.DEVICES
                           if device_kind == kind) for kind in ("nfet", "pfet")}
    rows += ["", f"Gate area: {gate_area['nfet']:.0f} um2 of nfet and {gate_area['pfet']:.0f} um2 of pfet.", ""]
    return rows


def verdict(value: float, limit: float) -> str:
    return "meets" if value <= limit else "misses"


def rows_section(main: dict) -> list[str]:
    names = [corner.name for corner in CORNERS]
    worst = {}
    for corner in names:
        worst[corner] = {
            "ratio": max(main[("transfer", corner, branch)]["worst"] for branch in BRANCHES),
            "small": max(main[("transfer", corner, branch)]["small"] for branch in BRANCHES),
            "thd": max(main[("thd", corner, branch)]["thd"] for branch in BRANCHES),
        }
    rows = ["## Rows", "",
            "Replica bias, OTA A ideal with A = 1e4, out held at 0.3 V, in at vdd/2. Each figure is the worse of "
            "the straight and the inverting branch. ss_cold is the crossing ss, -40 C, 1.62 V.", "",
            "| row | limit | " + " | ".join(names) + " | verdict |", "|---|---|" + "---|" * len(names) + "---|"]
    for row, key, limit, unit, digits in (("mirror_ab_ratio", "ratio", LIMITS["ratio"], "%", 3),
                                          ("mirror_ab_thd", "thd", LIMITS["thd"], "dB", 1),
                                          ("mirror_ab_small (stretch)", "small", LIMITS["small"], "%", 2),
                                          ("mirror_ab_thd_low (stretch)", "thd", LIMITS["thd_low"], "dB", 1)):
        values = [worst[corner][key] for corner in names]
        met = all(value <= limit for value in values)
        rows.append(f"| {row} | {limit:g} {unit} | " + " | ".join(fmt(value, digits, unit) for value in values)
                    + f" | {'meets at every corner' if met else 'misses'} |")
    rows.append("")
    return rows


def branch_section(main: dict) -> list[str]:
    rows = ["## Figures of each branch", "",
            "The ratio error is the worst |iout/iin -+ 1| from 1 uA to 30 uA of both signs, and where it falls. "
            "THD is the output current's, harmonics 2 to 9 over two whole periods after one of settling, 1024 "
            "points a period. The cell's own THD takes the harmonics of iout -+ i(in), which removes what the "
            "bench's loop capacitor takes from the input, and the input THD is that of the current that reaches in. "
            "The static THD is that of the DC transfer sampled along the same sine, so the gap to the THD is what "
            "the 1 kHz run adds. The gate voltages are those OTA A must reach at +30 uA (gn) and -30 uA (gp), and "
            "the reach is how far the sweep carried the input current.", "",
            "| corner | branch | ratio error | at | 10 nA | THD | own THD | static THD | input THD | gain at 1 kHz | "
            "gn at +30 uA | gp at -30 uA | reach |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for branch, name in BRANCHES.items():
            ratio = main[("transfer", corner.name, branch)]
            sine = main[("thd", corner.name, branch)]
            rows.append(f"| {corner.name} | {name} | {fmt(ratio['worst'])} | {1e6 * ratio['where']:+.1f} uA | "
                        f"{ratio['small']:.2f} % | {sine['thd']:.1f} dB | {sine['own']:.1f} dB | "
                        f"{ratio['static']:.1f} dB | {sine['port']:.1f} dB | {sine['gain']:.5f} | {ratio['gn_peak']:.3f} V | "
                        f"{ratio['gp_peak']:.3f} V | {1e6 * ratio['reach'][0]:+.0f} / {1e6 * ratio['reach'][1]:+.0f} uA |")
    rows.append("")
    return rows


def bias_section(main: dict) -> list[str]:
    rows = ["## Bias and current", "",
            "cn and cp from the replicas of mirror_ab.sp, vgn0 and vgp0 from the replica diodes at 0.5 uA, the "
            "input pair's currents at rest, and the current the cell draws from vdd (the bias replicas excluded) "
            "with the inverting branch selected, at rest and at both peaks. At -30 uA, Mp1, Mp2 and Mp3 each "
            "carry the peak.", "",
            "| corner | cn | cp | vgn0 | vgp0 | In at rest | Ip at rest | cell current at rest | at +30 uA | at -30 uA |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = main[("transfer", corner.name, 1)]["figures"]
        k_n, k_p = netlist.NFET_MAIN[0], netlist.PFET_MAIN[0]
        rows.append(f"| {corner.name} | {figures['rest_cn']:.3f} V | {figures['rest_cp']:.3f} V | "
                    f"{figures['rest_vgn0']:.3f} V | {figures['rest_vgp0']:.3f} V | "
                    f"{1e6 * k_n * figures['rest_MN1_id']:.3f} uA | {1e6 * k_p * abs(figures['rest_MP1_id']):.3f} uA | "
                    f"{1e6 * figures['rest_cell_current']:.2f} uA | {1e6 * figures['positive_cell_current']:.1f} uA | "
                    f"{1e6 * figures['negative_cell_current']:.1f} uA |")
    rows.append("")
    return rows


def window_rows(results: dict, grid: list[float], what: str, replica: dict) -> list[str]:
    rows = [f"| {what} | " + " | ".join(corner.name for corner in CORNERS) + " |",
            "|---|" + "---|" * len(CORNERS)]
    for value in grid:
        cells = []
        for corner in CORNERS:
            ratio = max(results[("transfer", corner.name, branch, value)]["worst"] for branch in BRANCHES)
            thd = max(results[("thd", corner.name, branch, value)]["thd"] for branch in BRANCHES)
            mark = "" if ratio <= LIMITS["ratio"] and thd <= LIMITS["thd"] else " x"
            thd_text = f"{thd:.1f} dB" if math.isfinite(thd) else "no solution"
            cells.append(f"{fmt(ratio, 2)} / {thd_text}{mark}")
        rows.append(f"| {value:.3f} V | " + " | ".join(cells) + " |")
    rows += ["", f"| corner | {what} window | replica {what} | margin below | margin above |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        good = [value for value in grid
                if max(results[("transfer", corner.name, branch, value)]["worst"] for branch in BRANCHES) <= LIMITS["ratio"]
                and max(results[("thd", corner.name, branch, value)]["thd"] for branch in BRANCHES) <= LIMITS["thd"]]
        if not good:
            rows.append(f"| {corner.name} | none on the grid | {replica[corner.name]:.3f} V | | |")
            continue
        low, high = min(good), max(good)
        low_text = f"{low:.3f} V" if low > grid[0] else f"{low:.3f} V or lower"
        high_text = f"{high:.3f} V" if high < grid[-1] else f"{high:.3f} V or higher"
        value = replica[corner.name]
        rows.append(f"| {corner.name} | {low_text} to {high_text} | {value:.3f} V | {1e3 * (value - low):.0f} mV | "
                    f"{1e3 * (high - value):.0f} mV |")
    rows.append("")
    return rows


def window_section(cn_results: dict, cp_results: dict, main: dict) -> list[str]:
    cn_replica = {corner.name: main[("transfer", corner.name, 1)]["figures"]["rest_cn"] for corner in CORNERS}
    cp_replica = {corner.name: main[("transfer", corner.name, 1)]["figures"]["rest_cp"] for corner in CORNERS}
    rows = ["## Cascode bias window", "",
            "cn from an ideal source with cp from its replica, then cp from an ideal source with cn from its replica. "
            "Each entry is the worse branch's ratio error and THD; x marks a miss of mirror_ab_ratio or mirror_ab_thd. "
            "The window is the span of grid points that meet both rows, so its edges are known to one grid step. "
            f"These sweeps step OTA A's offset by {WINDOW_STEP}V instead of 2 mV.", ""]
    rows += window_rows(cn_results, CN_GRID, "cn", cn_replica)
    rows += window_rows(cp_results, CP_GRID, "cp", cp_replica)
    return rows


def gain_section(results: dict) -> list[str]:
    rows = ["## Gain of OTA A", "", f"At {TT.name}, replica bias, with A from 1e3 to 1e5 and the loop capacitor "
            "scaled with A.", "",
            "| A | branch | ratio error | 10 nA | THD |", "|---|---|---|---|---|"]
    for gain in GAINS:
        for branch, name in BRANCHES.items():
            ratio = results[("transfer", gain, branch)]
            sine = results[("thd", gain, branch)]
            rows.append(f"| {gain:.0e} | {name} | {fmt(ratio['worst'])} | {ratio['small']:.2f} % | "
                        f"{sine['thd']:.1f} dB |")
    rows.append("")
    return rows


def unselected_section(main: dict, held: dict) -> list[str]:
    rows = ["## The unselected branch", "",
            "The off gate leaves the other branch node without a DC path, so during the sine it swings to whichever "
            "rail its two cascoded stacks push it. The table gives its range in the floating case, and the selected "
            "branch's figures with that node floating (the cell as drawn) and held at 0.3 V by an ideal source.", "",
            "| corner | selected | unselected node | ratio, floating | ratio, held | THD, floating | THD, held | "
            "gain, floating | gain, held |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for branch, name in BRANCHES.items():
            free_ratio = main[("transfer", corner.name, branch)]
            free_sine = main[("thd", corner.name, branch)]
            held_ratio = held[("transfer", corner.name, branch)]
            held_sine = held[("thd", corner.name, branch)]
            low, high = free_sine["node"]
            rows.append(f"| {corner.name} | {name} | {low:.2f} V to {high:.2f} V | {fmt(free_ratio['worst'])} | "
                        f"{fmt(held_ratio['worst'])} | {free_sine['thd']:.2f} dB | {held_sine['thd']:.2f} dB | "
                        f"{free_sine['gain']:.6f} | {held_sine['gain']:.6f} |")
    rows.append("")
    return rows


def bench_section_report(results: dict) -> list[str]:
    rows = ["## Draft bench", "",
            "mirror_ab.sp assembled as signoff assembles a deck (models, seed, temperature, vdd, then the cells), "
            "run with signoff's ngspice settings, and thd_post.py on the files it wrote.", "",
            "| corner | ratio_error_pct | ratio_error_10na_pct | thd_db | straight | inverting | "
            "input, straight | input, inverting | time |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = results[("bench", corner.name)]
        rows.append(f"| {corner.name} | {figures['ratio_error_pct']:.3f} | {figures['ratio_error_10na_pct']:.2f} | "
                    f"{figures['thd_db']:.1f} | {figures['thd_straight_db']:.1f} | {figures['thd_inverting_db']:.1f} | "
                    f"{figures['thd_input_straight_db']:.1f} | {figures['thd_input_inverting_db']:.1f} | "
                    f"{figures['elapsed']:.0f} s |")
    rows.append("")
    return rows


def operating_section(main: dict) -> list[str]:
    rows = ["## Operating points", "",
            "Each device's total current and |Vds| against BSIM4's vdsat, at rest and at +30 uA and -30 uA into in. "
            "Devices of the straight branch are read with sel = 0 and all others with sel = 1, so every branch is "
            "read while it drives out. In weak inversion BSIM4 reports vdsat near 2 kT/q; a device there keeps "
            "98 % of its saturated current at 4 kT/q, which the heading gives for each corner.", ""]
    straight = {"MN3", "MNC3", "MP3", "MPC3", "MP4", "MPC4", "MP5", "MPC5", "MN4", "MNC4", "MN5", "MNC5"}
    for corner in CORNERS:
        rows += [f"### {corner.name} ({corner.describe()}, 4 kT/q = {1e3 * 4 * corner.thermal_voltage:.0f} mV)", "",
                 "| device | rest: I | Vds | vdsat | +30 uA: I | Vds | vdsat | -30 uA: I | Vds | vdsat |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
        for name, kind, (count, _, _), *_ in OPERATING_DEVICES:
            figures = main[("transfer", corner.name, 0 if name in straight else 1)]["figures"]
            cells = []
            for tag in ("rest", "positive", "negative"):
                current = count * abs(figures[f"{tag}_{name}_id"])
                cells += [f"{1e6 * current:.3g} uA", f"{abs(figures[f'{tag}_{name}_vds']):.3f}",
                          f"{abs(figures[f'{tag}_{name}_vdsat']):.3f}"]
            rows.append(f"| {name} | " + " | ".join(cells) + " |")
        rows.append("")
    return rows


def main() -> int:
    started = time.monotonic()
    if netlist.NETLIST.read_text() != netlist.text():
        print("FAILED: mirror_class_ab.spice differs from the table in netlist.py; run netlist.py", file=sys.stderr)
        return 1
    try:
        print("corners: transfer and sine on both branches with the replica bias", flush=True)
        main_jobs = {}
        for corner in CORNERS:
            for branch in BRANCHES:
                main_jobs[("transfer", corner.name, branch)] = (transfer, (corner, branch))
                main_jobs[("thd", corner.name, branch)] = (distortion, (corner, branch))
        main_results = run_all(main_jobs)

        print("unselected node held at 0.3 V", flush=True)
        held_jobs = {}
        for corner in CORNERS:
            for branch in BRANCHES:
                held_jobs[("transfer", corner.name, branch)] = (
                    transfer, (corner, branch, None, None, GAIN, False, True))
                held_jobs[("thd", corner.name, branch)] = (distortion, (corner, branch, None, None, GAIN, True))
        held_results = run_all(held_jobs)

        print(f"gain of OTA A at {TT.name}", flush=True)
        gain_jobs = {}
        for gain in GAINS:
            for branch in BRANCHES:
                gain_jobs[("transfer", gain, branch)] = (transfer, (TT, branch, None, None, gain))
                gain_jobs[("thd", gain, branch)] = (distortion, (TT, branch, None, None, gain))
        gain_results = run_all(gain_jobs)

        print("cn window, ideal cn", flush=True)
        cn_jobs = {}
        for corner in CORNERS:
            for branch in BRANCHES:
                for value in CN_GRID:
                    cn_jobs[("transfer", corner.name, branch, value)] = (
                        window_transfer, (corner, branch, value, None, GAIN, False, False, WINDOW_STEP))
                    cn_jobs[("thd", corner.name, branch, value)] = (window_distortion, (corner, branch, value, None))
        cn_results = run_all(cn_jobs)

        print("cp window, ideal cp", flush=True)
        cp_jobs = {}
        for corner in CORNERS:
            for branch in BRANCHES:
                for value in CP_GRID:
                    cp_jobs[("transfer", corner.name, branch, value)] = (
                        window_transfer, (corner, branch, None, value, GAIN, False, False, WINDOW_STEP))
                    cp_jobs[("thd", corner.name, branch, value)] = (window_distortion, (corner, branch, None, value))
        cp_results = run_all(cp_jobs)

        print("draft bench mirror_ab.sp", flush=True)
        bench_results = run_all({("bench", corner.name): (draft_bench, (corner,)) for corner in CORNERS})
    except StudyError as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1

    lines = [
        "Generated by `python3 studies/mirror_ab/run.py`. Do not edit it by hand.",
        "",
        "# mirror_class_ab at transistor level: simulated figures",
        "",
        "Every figure was printed by ngspice on the SKY130 combined models of PDK_ROOT, with signoff's ngspice "
        f"settings (one thread, ngbehavior=hsa) and `.option seed={SEED}`, or computed from its output with numpy. "
        "The corners are those of signoff/primitives.limits.toml, and ss_cold is the crossing ss, -40 C, 1.62 V.",
        "",
    ]
    lines += device_section()
    lines += rows_section(main_results)
    lines += branch_section(main_results)
    lines += bias_section(main_results)
    lines += window_section(cn_results, cp_results, main_results)
    lines += gain_section(gain_results)
    lines += unselected_section(main_results, held_results)
    lines += bench_section_report(bench_results)
    lines += operating_section(main_results)
    RESULTS.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {RESULTS.relative_to(HERE.parent.parent)} in {(time.monotonic() - started) / 60:.1f} min", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

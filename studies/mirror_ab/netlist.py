"""Device table of mirror_class_ab and the writer of its netlist."""

from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "mirror_class_ab.spice"
PORTS = "in gn gp out sel cn cp vdd vss"
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# Sizes of one instance; every device is k of them in parallel
NFET_MAIN = (16, 10, 2)
NFET_CASCODE = (32, 10, 1)
PFET_MAIN = (12, 10, 2)
PFET_CASCODE = (12, 10, 1)

# name, type, (k, w, l), drain, gate, source, role
DEVICES = [
    ("MN1", "nfet", NFET_MAIN, "n1", "gn", "vss", "input pair, nfet"),
    ("MNC1", "nfet", NFET_CASCODE, "in", "cn", "n1", "input pair, nfet cascode"),
    ("MP1", "pfet", PFET_MAIN, "p1", "gp", "vdd", "input pair, pfet"),
    ("MPC1", "pfet", PFET_CASCODE, "in", "cp", "p1", "input pair, pfet cascode"),
    ("MN2", "nfet", NFET_MAIN, "n2", "gn", "vss", "inverting copy, nfet"),
    ("MNC2", "nfet", NFET_CASCODE, "oinv", "cn", "n2", "inverting copy, nfet cascode"),
    ("MP2", "pfet", PFET_MAIN, "p2", "gp", "vdd", "inverting copy, pfet"),
    ("MPC2", "pfet", PFET_CASCODE, "oinv", "cp", "p2", "inverting copy, pfet cascode"),
    ("MN3", "nfet", NFET_MAIN, "n3", "gn", "vss", "straight copy of In"),
    ("MNC3", "nfet", NFET_CASCODE, "pgate", "cn", "n3", "straight copy of In, cascode"),
    ("MP3", "pfet", PFET_MAIN, "p3", "gp", "vdd", "straight copy of Ip"),
    ("MPC3", "pfet", PFET_CASCODE, "ngate", "cp", "p3", "straight copy of Ip, cascode"),
    ("MP4", "pfet", PFET_MAIN, "p4", "pgate", "vdd", "pfet mirror, diode"),
    ("MPC4", "pfet", PFET_CASCODE, "pgate", "cp", "p4", "pfet mirror, diode cascode"),
    ("MP5", "pfet", PFET_MAIN, "p5", "pgate", "vdd", "pfet mirror, copy"),
    ("MPC5", "pfet", PFET_CASCODE, "ostr", "cp", "p5", "pfet mirror, copy cascode"),
    ("MN4", "nfet", NFET_MAIN, "n4", "ngate", "vss", "nfet mirror, diode"),
    ("MNC4", "nfet", NFET_CASCODE, "ngate", "cn", "n4", "nfet mirror, diode cascode"),
    ("MN5", "nfet", NFET_MAIN, "n5", "ngate", "vss", "nfet mirror, copy"),
    ("MNC5", "nfet", NFET_CASCODE, "ostr", "cn", "n5", "nfet mirror, copy cascode"),
    ("MNI", "nfet", (1, 1, 0.15), "selb", "sel", "vss", "sel inverter"),
    ("MPI", "pfet", (1, 2, 0.15), "selb", "sel", "vdd", "sel inverter"),
    ("MNS", "nfet", (1, 10, 0.5), "ostr", "selb", "out", "straight gate, on at sel = 0"),
    ("MPS", "pfet", (1, 10, 0.5), "ostr", "sel", "out", "straight gate, on at sel = 0"),
    ("MNV", "nfet", (1, 10, 0.5), "oinv", "sel", "out", "inverting gate, on at sel = 1"),
    ("MPV", "pfet", (1, 10, 0.5), "oinv", "selb", "out", "inverting gate, on at sel = 1"),
]


def body(kind: str) -> str:
    return "vss" if kind == "nfet" else "vdd"


def text() -> str:
    lines = [
        "* mirror_class_ab: cascoded class-AB sign mirror, sel = 0 sources i at out, sel = 1 sinks it",
        f".subckt mirror_class_ab {PORTS}",
    ]
    groups = [
        ("input pair", ("MN1", "MNC1", "MP1", "MPC1")),
        ("inverting branch", ("MN2", "MNC2", "MP2", "MPC2")),
        ("straight branch, copies", ("MN3", "MNC3", "MP3", "MPC3")),
        ("straight branch, pfet mirror", ("MP4", "MPC4", "MP5", "MPC5")),
        ("straight branch, nfet mirror", ("MN4", "MNC4", "MN5", "MNC5")),
        ("select", ("MNI", "MPI", "MNS", "MPS", "MNV", "MPV")),
    ]
    table = {device[0]: device for device in DEVICES}
    for label, names in groups:
        lines.append(f"* {label}")
        for name in names:
            _, kind, (count, width, length), drain, gate, source, _ = table[name]
            for index in range(1, count + 1):
                lines.append(f"X{name}_{index} {drain} {gate} {source} {body(kind)} {MODELS[kind]} "
                             f"w={width:g} l={length:g}")
    lines.append(".ends mirror_class_ab")
    return "\n".join(lines) + "\n"


def main() -> int:
    NETLIST.write_text(text())
    print(f"wrote {NETLIST.name} with {sum(device[2][0] for device in DEVICES)} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())

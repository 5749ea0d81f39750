#!/usr/bin/env python3
import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_MODELS = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
FIRE_LOAD_PF = 0.040    # the top level's wire on each fire line, as in the controller bench

# bench: (sources, top module, figure)
BENCHES = {
    "logic": (["tests/logic/mv_ctrl_bench.sv", "tests/logic/mv_ctrl_reference.sv"], "mv_ctrl_bench", "failures"),
    "reset": (["tests/logic/mv_ctrl_reset.sv"], "mv_ctrl_reset", "unknown_outputs"),
}

spec = importlib.util.spec_from_file_location("ctrl_netlist", ROOT / "scripts" / "ctrl_netlist.py")
ctrl_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_netlist)


class BenchError(Exception):
    pass


# NETLIST
def plain_names(verilog):
    """Yosys's escaped names made plain, because Icarus splits an SDF instance name at every dot."""
    taken = set(re.findall(r"(?<![\\\w$])[A-Za-z_]\w*", verilog))
    renamed = {}
    for escaped in sorted(set(re.findall(r"\\(\S+)\s", verilog))):
        plain = ctrl_netlist.spice_name(escaped)
        if not plain or plain in taken or plain in renamed.values():
            raise BenchError(f"the escaped name {escaped} has no free plain form ({plain})")
        renamed[escaped] = plain
    return re.sub(r"\\(\S+)\s", lambda match: renamed[match.group(1)] + " ", verilog)


# SDF
INSTANCE = re.compile(r"\(INSTANCE\s*([^)\s]*)\s*\)")
IOPATH = re.compile(r"^(\s*)\(IOPATH\s+(\S+)\s+(\S+)\s+(.*)\)\s*$")
# A min:typ:max triple outside quotes, such as 0.3054::0.3317 in a delay or the header's voltage
TRIPLE = re.compile(r"(?<=[(\s])(-?[\d.]*):(-?[\d.]*):(-?[\d.]*)(?=[)\s])")
NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


def zero_arc(line):
    """The IOPATH match of a line whose delays are all zero, or None."""
    found = IOPATH.search(line)
    if found:
        numbers = [float(value) for value in NUMBER.findall(found.group(4))]
        if numbers and not any(numbers):
            return found
    return None


def zero_iopaths(sdf):
    """(instance, from, to) of each IOPATH whose delays are all zero, in the file's order."""
    zeros, instance = [], None
    for line in sdf.splitlines():
        if found := INSTANCE.search(line):
            instance = found.group(1)
        elif found := zero_arc(line):
            zeros.append((instance, found.group(2), found.group(3)))
    return zeros


def read_dcalc(report):
    """Delays by arc set from report_dcalc blocks that follow 'ARC instance from to' lines."""
    arcs, key, arc_set, edge = {}, None, None, None
    for line in report.splitlines():
        words = line.split()
        if (words[:1] == ["ARC"] or line.startswith("Arc sense:")) and edge is not None:
            raise BenchError(f"transition without its delay in the report of {' '.join(key)}")
        if words[:1] == ["ARC"]:
            if len(words) != 4:
                raise BenchError(f"garbled arc line: {line!r}")
            key = tuple(words[1:])
            if key in arcs:
                raise BenchError(f"arc {' '.join(key)} reported twice")
            arcs[key], arc_set, edge = [], None, None
        elif key is None:
            continue
        elif line.startswith("Arc sense:"):
            arc_set = {}
            arcs[key].append(arc_set)
        elif found := re.fullmatch(r"\s*\S+ [\^v] -> \S+ ([\^v])\s*", line):
            if arc_set is None or edge is not None:
                raise BenchError(f"transition without its delay in the report of {' '.join(key)}")
            edge = "rise" if found.group(1) == "^" else "fall"
        elif line.startswith("Delay ="):
            if edge is None:
                raise BenchError(f"delay without a transition in the report of {' '.join(key)}")
            try:
                arc_set[edge] = float(line.split("=", 1)[1])
            except ValueError:
                raise BenchError(f"garbled delay in the report of {' '.join(key)}: {line!r}") from None
            edge = None
    if edge is not None:
        raise BenchError(f"transition without its delay in the report of {' '.join(key)}")
    empty = [" ".join(key) for key, sets in arcs.items() if not sets or not all(sets)]
    if empty:
        raise BenchError(f"no delays reported for {', '.join(empty)}")
    return arcs


def patch_sdf(sdf, arcs):
    """Zero IOPATHs filled from the reported arcs, and every min::max triple cut to its larger value."""
    lines, instance, used = [], None, {}
    for line in sdf.splitlines():
        if found := INSTANCE.search(line):
            instance = found.group(1)
        elif found := zero_arc(line):
            key = (instance, found.group(2), found.group(3))
            sets = arcs.get(key, [])
            if used.get(key, 0) >= len(sets):
                raise BenchError(f"no reported delay for the zero arc {' '.join(key)}")
            delays = sets[used.get(key, 0)]
            used[key] = used.get(key, 0) + 1
            values = " ".join(f"({delays[edge]:.4f})" if edge in delays else "()" for edge in ("rise", "fall"))
            line = f"{found.group(1)}(IOPATH {key[1]} {key[2]} {values})"
        lines.append(TRIPLE.sub(max_value, line))
    unused = [" ".join(key) for key, sets in arcs.items() if used.get(key, 0) != len(sets)]
    if unused:
        raise BenchError(f"reported arcs that match no zero IOPATH: {', '.join(unused)}")
    text = "\n".join(lines) + "\n"
    left = zero_iopaths(text)
    if left:
        raise BenchError(f"zero delays left in the SDF: {left}")
    return text


def max_value(match):
    values = [value for value in match.groups() if value]
    if not values:
        raise BenchError(f"empty delay triple {match.group(0)}")
    return max(values, key=float)


# RESULTS
def read_count(output, figure):
    found = [line for line in output.splitlines() if re.match(rf"{figure}\s*=", line)]
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines '{figure} = N' in the simulation's output, not one")
    value = re.fullmatch(rf"{figure} = (\d+)", found[0].strip())
    if not value:
        raise BenchError(f"garbled count line: {found[0]!r}")
    return int(value.group(1))


def sdf_problems(output):
    # Icarus has no timing checks, so only their warning is expected.
    return [line for line in output.splitlines() if line.startswith("SDF ") and "TIMINGCHECK not supported" not in line]


# STEPS
def run(command, log, env=None, cwd=ROOT):
    try:
        result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = [line for line in (result.stdout + result.stderr).splitlines() if "warning:" not in line]
        tail = "\n".join(lines[-20:])
        raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {log}\n{tail}")
    return result.stdout


def build_views(out):
    # abc hangs where TMPDIR is long.
    env = dict(os.environ, TMPDIR="/tmp", CTRL_OUT=str(out / "synth"))
    (out / "synth").mkdir()
    run(["yosys", "-q", "-c", "scripts/synth_ctrl.tcl"], out / "yosys.log", env)

    netlist = out / "mv_ctrl.v"
    netlist.write_text(plain_names((out / "synth" / "mv_ctrl.v").read_text()))

    env = dict(os.environ, CTRL_LIBERTY=str(LIBERTY), CTRL_NETLIST=str(netlist),
               CTRL_WIRE_BASE_PF=str(ctrl_netlist.WIRE_BASE_F / 1000), CTRL_WIRE_PIN_PF=str(ctrl_netlist.WIRE_PIN_F / 1000),
               CTRL_FIRE_LOAD_PF=str(FIRE_LOAD_PF))
    raw = out / "mv_ctrl_sta.sdf"
    run(["sta", "-no_init", "-exit", "scripts/ctrl_sdf.tcl"], out / "sta_sdf.log", dict(env, CTRL_SDF=str(raw)))
    zeros = sorted(set(zero_iopaths(raw.read_text())))
    arcs = {}
    if zeros:
        report = run(["sta", "-no_init", "-exit", "scripts/ctrl_sdf.tcl"], out / "sta_arcs.log",
                     dict(env, CTRL_ARCS=" ".join(" ".join(arc) for arc in zeros)))
        arcs = read_dcalc(report)
    sdf = out / "mv_ctrl.sdf"
    sdf.write_text(patch_sdf(raw.read_text(), arcs))
    print(f"delays: {len(zeros)} loop-breaking arcs filled from report_dcalc")
    return netlist, sdf


def simulate(bench, out, netlist, sdf):
    sources, top, figure = BENCHES[bench]
    binary = out / f"{top}.vvp"
    run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-s", top, "-o", str(binary),
         *[str(ROOT / source) for source in sources], str(netlist), *map(str, KIT_MODELS)], out / "iverilog.log")
    output = run(["vvp", "-n", str(binary), f"+sdf={sdf}"], out / "vvp.log")
    problems = sdf_problems(output)
    print("".join(f"{line}\n" for line in output.splitlines() if not line.startswith("SDF ")), end="")
    if problems:
        raise BenchError("SDF annotation incomplete:\n" + "\n".join(problems))
    return read_count(output, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus benches of mv_ctrl on the kit's cell models with SDF delays")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--out", type=Path, help="run folder, emptied first")
    args = parser.parse_args(argv)
    if args.out:
        out = args.out
    elif "SIGNOFF_DIR" in os.environ:
        out = Path(os.environ["SIGNOFF_DIR"]) / "icarus"
    else:
        out = ROOT / "build" / "logic" / args.bench
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    try:
        netlist, sdf = build_views(out.resolve())
        simulate(args.bench, out.resolve(), netlist, sdf)
    except BenchError as error:
        sys.exit(f"{args.bench}: {error}")


if __name__ == "__main__":
    main()

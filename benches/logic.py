"""Control logic bench in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "ip" / "lna_ctrl.spice"
RTL = ROOT / "rtl" / "lna_ctrl.sv"
TESTBENCH = ROOT / "rtl" / "lna_ctrl_tb.sv"
FLOW = ROOT / "flow" / "run.sh"
MODULE = "lna_ctrl"
VECTORS = 64
RESET_CASES = 5
TIMEOUT = 300
SHOWN_MISMATCHES = 5
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class LogicError(Exception):
    pass


@dataclass
class ViewResult:
    name: str
    vectors: int
    failures: int
    reset_cases: int
    unknown_outputs: int


def log(message):
    print(message, file=sys.stderr, flush=True)


def kit_cells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicError("PDK_ROOT is not set")
    cells = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    files = {
        "spice": cells / "spice" / "sg13g2_stdcell.spice",
        "verilog": cells / "verilog" / "sg13g2_stdcell.v",
        "udp": cells / "verilog" / "sg13g2_udp.v",
    }
    for path in files.values():
        if not path.is_file():
            raise LogicError(f"no such kit file: {path}")
    return files


def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LogicError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(text, names):
    ports = {}
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] in names:
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    missing = sorted(set(names) - set(ports))
    if missing:
        raise LogicError(f"kit SPICE has no subcircuit {', '.join(missing)}")
    return ports


def module_directions(text, names):
    directions = {}
    for name in names:
        match = re.search(rf"^\s*module\s+{re.escape(name)}\s*\((.*?)^\s*endmodule", text, re.S | re.M)
        if not match:
            raise LogicError(f"kit Verilog has no module {name}")
        pins = {}
        for direction, declared in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", match.group(1), re.M):
            for pin in declared.split(","):
                pins[pin.strip()] = direction
        directions[name] = pins
    return directions


def read_subckt(text, name):
    ports = None
    instances = []
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] == name:
                ports = words[2:]
            continue
        if keyword == ".ends":
            if ports is not None:
                break
            continue
        if ports is None:
            continue
        if keyword[0] != "x":
            raise LogicError(f"{words[0]} is not a cell instance")
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise LogicError(f"{words[0]} names no cell")
        instances.append((words[0], nodes[-1], nodes[:-1]))
    if ports is None:
        raise LogicError(f"no subcircuit {name}")
    if not instances:
        raise LogicError(f"subcircuit {name} holds no instance")
    return ports, instances


def port_buses(ports):
    buses = {}
    for port in ports:
        match = re.fullmatch(r"([A-Za-z_]\w*?)(\d+)", port)
        if match:
            buses.setdefault(match.group(1), []).append(int(match.group(2)))
    for base, indices in buses.items():
        if sorted(indices) != list(range(len(indices))):
            raise LogicError(f"bus {base} has indices {sorted(indices)}")
    return buses


def transcribe(spice_text, kit_spice_text, kit_verilog_text, name=MODULE):
    """Verilog instances of the kit cells, net for net as in the SPICE subcircuit."""
    ports, instances = read_subckt(spice_text, name)
    cells = sorted({cell for _, cell, _ in instances})
    kit_ports = subckt_ports(kit_spice_text, cells)
    kit_directions = module_directions(kit_verilog_text, cells)

    # Check the supplies, which the cell models leave out
    for supply in SUPPLIES.values():
        if supply not in ports:
            raise LogicError(f"subcircuit {name} has no {supply} port")
    signals = [port for port in ports if port not in SUPPLIES.values()]

    # Map each port net to a bus bit or a scalar
    buses = port_buses(signals)
    expression = {}
    for port in signals:
        match = re.fullmatch(r"([A-Za-z_]\w*?)(\d+)", port)
        if match and match.group(1) in buses:
            expression[port] = f"{match.group(1)}[{match.group(2)}]"
        else:
            expression[port] = port

    # Connect pins by name, and find what drives each port
    driven = set()
    wires = set()
    body = []
    for instance, cell, nodes in instances:
        pins = kit_ports[cell]
        if len(nodes) != len(pins):
            raise LogicError(f"{instance} has {len(nodes)} nodes, and {cell} has {len(pins)} pins")
        connections = []
        for pin, node in zip(pins, nodes):
            if pin in SUPPLIES:
                if node != SUPPLIES[pin]:
                    raise LogicError(f"{instance} connects {pin} to {node}")
                continue
            direction = kit_directions[cell].get(pin)
            if direction is None:
                raise LogicError(f"the model of {cell} has no pin {pin}")
            if node in SUPPLIES.values():
                raise LogicError(f"{instance} ties signal pin {pin} to {node}")
            if direction == "output":
                if node in driven:
                    raise LogicError(f"net {node} has two drivers")
                driven.add(node)
            if node not in expression:
                wires.add(node)
            connections.append(f".{pin}({expression.get(node, node)})")
        body.append(f"  {cell} {instance} ({', '.join(connections)});")

    # Outputs are the ports that a cell drives
    outputs = [port for port in signals if port in driven]
    inputs = [port for port in signals if port not in driven]
    undriven = sorted(wire for wire in wires if wire not in driven)
    if undriven:
        raise LogicError(f"internal nets {', '.join(undriven)} have no driver")
    if not outputs:
        raise LogicError(f"subcircuit {name} drives no port")

    declarations = []
    listed = []
    for direction, group in (("input", inputs), ("output", outputs)):
        for port in group:
            match = re.fullmatch(r"([A-Za-z_]\w*?)(\d+)", port)
            if match and match.group(1) in buses:
                base = match.group(1)
                if base in listed:
                    continue
                width = len(buses[base])
                declarations.append(f"  {direction} [{width - 1}:0] {base};")
                listed.append(base)
            else:
                declarations.append(f"  {direction} {port};")
                listed.append(port)

    lines = [
        f"// Generated by benches/logic.py from ip/{name}.spice; edit the SPICE, not this file",
        "",
        f"module {name} ({', '.join(listed)});",
        *declarations,
        *(f"  wire {wire};" for wire in sorted(wires)),
        "",
        *body,
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def parse_testbench(text, view):
    """Counts that the testbench printed, each exactly once."""
    counts = {}
    for key in ("vectors", "failures", "reset_cases", "unknown_outputs"):
        found = re.findall(rf"^{key} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise LogicError(f"{view}: testbench printed {key} {len(found)} times")
        if not found[0].isdigit():
            raise LogicError(f"{view}: {key} is not a count: {found[0]}")
        counts[key] = int(found[0])
    if counts["vectors"] != VECTORS:
        raise LogicError(f"{view}: {counts['vectors']} vectors ran, not {VECTORS}")
    if counts["reset_cases"] != RESET_CASES:
        raise LogicError(f"{view}: {counts['reset_cases']} reset cases ran, not {RESET_CASES}")
    return ViewResult(view, **counts)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def simulate(view, sources, work):
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{view}: no such file: {source}")
    image = work / f"{view}.vvp"
    log_path = work / f"{view}.log"
    compile_command = [tool("iverilog"), "-g2012", "-s", "lna_ctrl_tb", "-o", str(image),
                       str(TESTBENCH), *map(str, sources)]
    with open(log_path, "w") as log_file:
        compiled = subprocess.run(compile_command, stdout=log_file, stderr=subprocess.STDOUT,
                                  timeout=TIMEOUT)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"{view}: iverilog failed, see {log_path}")
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         timeout=TIMEOUT)
    with open(log_path, "a") as log_file:
        log_file.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{view}: vvp exited with {run.returncode}, see {log_path}")
    mismatches = [line for line in run.stdout.splitlines() if line.startswith("mismatch")]
    for line in mismatches[:SHOWN_MISMATCHES]:
        log(f"{view}: {line}")
    if len(mismatches) > SHOWN_MISMATCHES:
        log(f"{view}: {len(mismatches) - SHOWN_MISMATCHES} more mismatches in {log_path}")
    return parse_testbench(run.stdout, view)


def synthesise(work):
    """Netlist from the flow's own synthesis of the current RTL."""
    flow_dir = work / "flow"
    log(f"synthesising {RTL.relative_to(ROOT)} with the flow into {flow_dir}")
    with open(work / "synth.log", "w") as log_file:
        done = subprocess.run([str(FLOW), "--synth", str(flow_dir)], stdout=log_file,
                              stderr=subprocess.STDOUT, timeout=TIMEOUT, cwd=ROOT)
    if done.returncode != 0:
        raise LogicError(f"synthesis failed, see {work / 'synth.log'}")
    netlists = list(flow_dir.glob("orfs/results/*/*/*/1_2_yosys.v"))
    if len(netlists) != 1:
        raise LogicError(f"synthesis left {len(netlists)} netlists in {flow_dir}")
    return netlists[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None, help="work folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    work = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        for name in ("iverilog", "vvp", "yosys", "openroad"):
            tool(name)
        kit = kit_cells()

        # Write the SPICE netlist's cells as Verilog instances
        transcription = work / "lna_ctrl_spice.v"
        transcription.write_text(transcribe(SPICE.read_text(), kit["spice"].read_text(),
                                            kit["verilog"].read_text()))
        log(f"transcribed {SPICE.relative_to(ROOT)} into {transcription}")

        netlist = synthesise(work)
        models = [kit["verilog"], kit["udp"]]
        views = [
            ("rtl", [RTL]),
            ("synthesised", [netlist, *models]),
            ("spice", [transcription, *models]),
        ]
        results = []
        for view, sources in views:
            log(f"simulating the {view} view")
            results.append(simulate(view, sources, work))
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        log(f"logic bench failed: {error}")
        return 1

    for result in results:
        print(f"{result.name} view: {result.vectors} vectors, {result.failures} failures, "
              f"{result.unknown_outputs} unknown outputs in {result.reset_cases} reset cases")
    print(f"failures = {sum(result.failures for result in results)}")
    print(f"unknown_outputs = {sum(result.unknown_outputs for result in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

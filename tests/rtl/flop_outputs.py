# ==============================================================================
# flop_outputs.py   Drivers of output ports in a synthesised netlist
# ==============================================================================
import json
import subprocess
from pathlib import Path

# Yosys's internal flip-flop cells; latches are not among them
FLOP_PREFIXES = ("$_DFF_", "$_DFFE_", "$_SDFF_", "$_SDFFE_", "$_SDFFCE_", "$_DFFSR_",
                 "$_DFFSRE_", "$_ALDFF_", "$_ALDFFE_")


class NetlistError(RuntimeError):
    pass


def synthesise(sources, top, folder):
    """Flattened generic netlist of TOP as Yosys JSON, and its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}.json"
    if netlist.exists():
        netlist.unlink()
    files = " ".join(str(path) for path in sources)
    script = f"read_slang {files}; synth -flatten -top {top}; check -assert; write_json {netlist}"
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NetlistError(f"yosys failed on {top}: {result.stderr[-2000:]}")
    return netlist


def drivers(netlist, top):
    """What drives each bit of each output port of TOP: ('flop', type), ('const', bit),
    ('gate', type) or ('input', port)."""
    path = Path(netlist)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    try:
        design = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not a Yosys JSON netlist ({error})") from error
    module = design.get("modules", {}).get(top)
    if not module or "ports" not in module or "cells" not in module:
        raise NetlistError(f"{path}: no module {top} with ports and cells")

    source = {}
    for name, cell in module["cells"].items():
        directions = cell.get("port_directions", {})
        for pin, bits in cell["connections"].items():
            if directions.get(pin) == "output":
                for bit in bits:
                    source[bit] = (cell["type"], pin)
    for name, port in module["ports"].items():
        if port["direction"] == "input":
            for bit in port["bits"]:
                source[bit] = ("input", name)

    found = {}
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        kinds = []
        for bit in port["bits"]:
            if bit in ("0", "1"):
                kinds.append(("const", bit))
            elif bit not in source:
                raise NetlistError(f"{top}.{name}: bit {bit} has no driver")
            elif source[bit][0] == "input":
                kinds.append(source[bit])
            elif source[bit][0].startswith(FLOP_PREFIXES) and source[bit][1] == "Q":
                kinds.append(("flop", source[bit][0]))
            else:
                kinds.append(("gate", source[bit][0]))
        found[name] = kinds
    return found


def unregistered(netlist, top, ports, constant=()):
    """Output bits of PORTS not driven straight from a flop's Q, with ports in
    CONSTANT allowed a tie instead. A port missing from the netlist is an error."""
    found = drivers(netlist, top)
    missing = [name for name in list(ports) + list(constant) if name not in found]
    if missing:
        raise NetlistError(f"{top}: no output ports {missing}")
    problems = []
    for name in ports:
        for index, (kind, what) in enumerate(found[name]):
            if kind != "flop":
                problems.append(f"{name}[{index}] driven by {kind} {what}")
    for name in constant:
        for index, (kind, what) in enumerate(found[name]):
            if kind != "const":
                problems.append(f"{name}[{index}] is not tied, driven by {kind} {what}")
    return problems

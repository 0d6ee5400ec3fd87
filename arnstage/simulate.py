import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)

# Same start-up settings as signoff's own deck runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class SimulationError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run this bench through signoff")
    return {name: Path(os.environ[name]) for name in names}


# DECKS
def run_deck(deck, header, netlist):
    """A bench deck with the corner's header and cells first and its own includes made absolute."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck} is empty")
    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = (Path(deck).parent / match.group(1)).resolve()
            if not target.is_file():
                raise SimulationError(f"{deck}: no file {match.group(1)} to include")
            line = f".include {target}"
        text.append(line)
    return "\n".join(text) + "\n"


def ngspice(deck, folder, header, netlist, record):
    """Run DECK in FOLDER and return the path of the RECORD that it writes."""
    folder = Path(folder)
    name = Path(deck).stem
    (folder / ".spiceinit").write_text(SPICEINIT)
    run = folder / f"{name}.sp"
    run.write_text(run_deck(deck, header, netlist))
    output = folder / record
    output.unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {run} (see {name}.log)")
    for pattern in ("Error", "error:", "simulation(s) aborted", "Transient op failed"):
        if pattern in text:
            raise SimulationError(f"ngspice reported '{pattern}' on {run} (see {name}.log)")
    if not output.is_file():
        raise SimulationError(f"{run} wrote no {record}")
    return output


# ICARUS
def icarus(top, sources, folder, parameters, arguments=()):
    """Compile TOP with its parameters set by -P, run it in FOLDER and return what it printed."""
    folder = Path(folder)
    binary = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    command += [f"-P{top}.{name}={value!r}" for name, value in parameters.items()]
    command += [str(source) for source in sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed on {top}: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "ERROR" in result.stdout or "ERROR" in result.stderr:
        raise SimulationError(f"vvp failed on {top}: {(result.stderr or result.stdout).strip()[-400:]}")
    return result.stdout

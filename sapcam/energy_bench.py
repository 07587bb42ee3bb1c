"""Energy per all-miss search: the macro's run and the routed controller's run, each integrating its own supply
over the last of three back-to-back searches."""

import os
import re
import subprocess
import sys
from pathlib import Path

DECKS = [("macro", "benches/energy.sp"), ("controller", "benches/controller_energy.sp")]
SPICEINIT = "set ng_nomodcheck\nset num_threads=1\nset ngbehavior=hsa\nset norefvalue\n"
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted", re.M)
SEARCH_ENERGY = re.compile(r"^search_pj\s*=\s*(\S+)", re.M)


class BenchError(RuntimeError):
    pass


def environment():
    env = {}
    for key, name in (("dir", "SIGNOFF_DIR"), ("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST")):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        env[key] = value
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{env[key]} is missing")
    return env


def deck(source, env, root):
    """The bench's deck behind the corner's models and the cells that signoff gives."""
    lines = source.read_text().splitlines()
    body = [line.replace("$ROOT", str(root)) for line in lines[1:]]
    return "\n".join([lines[0], f".include {env['header']}", f".include {env['netlist']}"] + body) + "\n"


def search_energy(log):
    """The one search_pj that a run printed, in pJ."""
    if FAILURE.search(log):
        raise BenchError("ngspice reported an error")
    values = SEARCH_ENERGY.findall(log)
    if len(values) != 1:
        raise BenchError(f"the run printed {len(values)} search_pj figures, not one")
    try:
        energy = float(values[0])
    except ValueError:
        raise BenchError(f"unreadable search_pj {values[0]}") from None
    if not 0.01 < energy < 1000:
        raise BenchError(f"search_pj {energy} is not an energy in pJ")
    return energy


def simulate(name, source, env, root):
    folder = Path(env["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck(source, env, root))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    try:
        return search_energy((folder / "run.log").read_text())
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {folder / 'run.log'}") from None


def figures(parts):
    """Each run's energy and their sum, as the bench prints them."""
    if [name for name, _ in DECKS] != list(parts):
        raise BenchError(f"runs {list(parts)} are not the bench's {[name for name, _ in DECKS]}")
    lines = [f"{name}_pj = {energy:.4f}" for name, energy in parts.items()]
    return lines + [f"search_pj = {sum(parts.values()):.4f}"]


def main():
    root = Path.cwd().resolve()
    try:
        env = environment()
        parts = {name: simulate(name, root / source, env, root) for name, source in DECKS}
        lines = figures(parts)
    except BenchError as error:
        print(f"energy bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

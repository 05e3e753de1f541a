# ----------------------------------------------------------------------------
# spice.py    ngspice runs for the command benches
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner from the sign-off environment
# ----------------------------------------------------------------------------

def corner():
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


def inverter(name, a, y, supply, wn, wp):
    """A kit inverter for a bench's load or code driver, with junction areas."""
    lines = []
    for kind, width, rail in (("p", wp, supply), ("n", wn, "0")):
        lines.append(f"x{name}{kind} {y} {a} {rail} {rail} sky130_fd_pr__{kind}fet_01v8 L=0.15 W={width} nf=1 "
                     f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * (width + 0.29):.4f} "
                     f"ps={2 * (width + 0.29):.4f} nrd={0.29 / width:.4f} nrs={0.29 / width:.4f} sa=0 sb=0 sd=0")
    return "\n".join(lines)


def preamble(where, levels=()):
    lines = [f'.include "{where["header"]}"', f'.include "{where["netlist"]}"']
    lines += [f'.include "{ROOT / "spice" / level}"' for level in levels]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# One ngspice run in its own folder
# ----------------------------------------------------------------------------

# tcmalloc shortens a whole lane's transient by about a quarter with the same output;
# without the library the run goes on with the system allocator.
TCMALLOC = pathlib.Path("/usr/lib/x86_64-linux-gnu/libtcmalloc_minimal.so.4")


def _environment():
    environment = dict(os.environ)
    if TCMALLOC.exists():
        environment["LD_PRELOAD"] = str(TCMALLOC)
        environment["GLIBC_TUNABLES"] = "glibc.malloc.hugetlb=1"
    return environment


def run(deck, folder, name):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=_environment(),
                                stdout=handle, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    fatal = re.search(r"(?im)^\s*(error\b.*|.*\berror:.*|.*aborted.*|.*singular matrix.*|.*timestep too small.*)$", log)
    if result.returncode != 0 or fatal:
        reason = fatal.group(0).strip() if fatal else f"exit {result.returncode}"
        raise SimulationError(f"{name}: {reason} (see {folder / (name + '.log')})")
    return log


def analysis_seconds(log):
    """Transient analysis time that ngspice's rusage prints."""
    found = re.search(r"(?m)^\s*Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    if not found:
        raise SimulationError("the log holds no transient analysis time (rusage all)")
    return float(found.group(1))


def device_count(texts, top="top"):
    """Kit device instances that a deck expands to; devices folded with m= count once."""
    cells, current = {top: []}, top
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        for line in joined.splitlines():
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                cells[current] = []
            elif head == ".ends":
                current = top
            elif head.startswith("x"):
                bare = re.sub(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"", "", line)
                names = [word for word in bare.split()[1:] if "=" not in word]
                cells[current].append(names[-1])

    def expand(cell, trail=()):
        if cell.startswith("sky130_fd_pr__"):
            return 1
        if cell not in cells or cell in trail:
            raise SimulationError(f"subcircuit {cell} is not defined")
        return sum(expand(child, trail + (cell,)) for child in cells[cell])

    return expand(top)


def measures(log):
    found = {}
    for key, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log):
        found[key.lower()] = float(value)
    return found


def waveforms(path, names):
    """Columns written by wrdata: time and value pairs, one pair per vector."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}

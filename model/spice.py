"""Running ngspice decks and reading what they leave behind."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)", re.M)
FAILED = re.compile(r"^\s*(?:Error|ERROR)\b.*$|^.*\b(?:measure.*failed|failed)\b.*$|"
                    r"^.*(?:timestep too small|singular matrix|simulation\(s\) aborted|"
                    r"could not find a valid modelname|unknown subckt|unable to find definition|"
                    r"unable to open|mismatched xspice|failed to load|cannot open|can.t open|no such file).*$",
                    re.M | re.I)


class SpiceError(RuntimeError):
    pass


def corner_files():
    """Header and netlist that the sign-off command hands a bench, from the environment."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SpiceError(f"{missing.args[0]} is not set: run the bench through signoff, "
                         "or set it to a header and a netlist of the cells") from None


def compose(body, params=None, includes=(), header=None, netlist=None):
    """A runnable deck: the body's title line, the corner's models, the cells, then the body.

    The body is a plain deck without models or cells. $ROOT in it is the project's root.
    Parameters go last, because the last .param of a name wins."""
    if header is None or netlist is None:
        header, netlist = corner_files()
    lines = body.replace("$ROOT", str(ROOT)).split("\n")
    title, rest = lines[0], lines[1:]
    parts = [title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    parts += [f".include {Path(path).resolve()}" for path in includes]
    parts += [line for line in rest if line.strip().lower() != ".end"]
    parts += [f".param {name}={value}" for name, value in (params or {}).items()]
    parts.append(".end")
    return "\n".join(parts) + "\n"


def run(text, folder, name):
    """Run one deck in batch mode in its own folder; return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    # The child is reaped with wait4 for its own CPU time, which stays right when several
    # decks run at once from threads of one process.
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        printed = out.read() + err.read()
    seconds = usage.ru_utime + usage.ru_stime
    (folder / f"{name}.log").write_text(printed + f"ngspice cpu seconds: {seconds:.2f}\n")
    problems = [line for line in FAILED.findall(printed) if "warning" not in line.lower()]
    if process.returncode != 0 or problems:
        why = problems[0].strip() if problems else f"exit status {process.returncode}"
        raise SpiceError(f"{deck}: {why}")
    return printed


def figures(printed):
    """Every 'name = number' line that ngspice printed, the last value of a name winning."""
    return {name.lower(): float(value) for name, value in FIGURE.findall(printed)}


def read_raw(path):
    """Vectors of a binary or ASCII ngspice raw file, by lower-case name."""
    data = Path(path).read_bytes()
    names, count, points, offset = [], 0, 0, None
    position = 0
    while position < len(data):
        end = data.index(b"\n", position)
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            for _ in range(count):
                end = data.index(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            offset = (key, position)
            break
    if not names or offset is None:
        raise SpiceError(f"{path}: not an ngspice raw file")
    kind, position = offset
    if kind == "binary":
        if len(data) - position < 8 * count * points:
            raise SpiceError(f"{path}: holds {(len(data) - position) // 8} values, "
                             f"the header promises {count * points}")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
        table = values.reshape(points, count)
    else:
        words = data[position:].decode("latin-1").split()
        table = np.array([float(word) for index, word in enumerate(words) if index % (count + 1)])
        if table.size != count * points:
            raise SpiceError(f"{path}: holds {table.size} values, the header promises {count * points}")
        table = table.reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}

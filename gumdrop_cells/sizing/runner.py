"""One ngspice run of a bench deck on the generated schematics, in a folder of its own."""

import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gumdrop_cells.kit import pdk_root

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "residue_stage.limits.toml"
CONFIG = ROOT / "signoff" / "residue_stage.toml"
TIMEOUT_S = 300

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    cap: str
    vdd: float


def corners(limits=LIMITS):
    """The specification's corners; a corner without cap uses the typical capacitors"""
    data = tomllib.loads(Path(limits).read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], entry.get("cap", "typ"), entry["vdd"])
            for entry in data.get("corner", [])}


def header(corner, temp, seed=None):
    """Model lines of one corner and temperature; a seed selects the mismatch models"""
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    mismatch = "" if seed is None else "_mismatch"
    lines = [f"* {corner.name} at {temp} C",
             f".lib {models}/cornerMOSlv.lib mos_{corner.process}{mismatch}",
             f".lib {models}/cornerCAP.lib cap_{corner.cap}",
             f".lib {models}/cornerRES.lib res_typ",
             f".temp {temp}",
             f".param vdd={corner.vdd}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    # ngspice runs two OpenMP threads unless told otherwise, whatever OMP_NUM_THREADS says
    lines += [".control", "set num_threads=1", ".endc"]
    return "\n".join(lines) + "\n"


def spice_cells(cdl):
    """CDL subcircuits as ngspice reads them: the kit's devices and taps are subcircuits there"""
    lines = []
    for line in cdl.splitlines():
        if re.match(r"^[MCR]\S*\s", line) and re.search(r"\s(sg13_lv_[np]mos|cap_cmim|ptap1|ntap1)\s", line):
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(bench, corner, temp, cells, seed=None):
    """A bench deck's text with its title line replaced by the corner's models and the cells"""
    body = bench.split("\n", 1)[1]
    return f"{header(corner, temp, seed)}{spice_cells(cells)}{body}"


def with_probes(text, probes):
    """A bench that also prints operating-point quantities, name = vector, right after its operating point"""
    lines = "".join(f'let {name} = {vector}\necho "{name} = ${"&"}{name}"\n' for name, vector in probes.items())
    if "\n.control\nop\n" not in text:
        raise RunError("the bench has no operating point at the start of its control block")
    return text.replace("\n.control\nop\n", "\n.control\nop\n" + lines, 1)


def figures(output):
    """name = number lines; a name printed with no number stops the run"""
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise RunError(f"{match.group(1)} = {match.group(2)} is not a number")
        values[match.group(1)] = value
    return values


def bench_post(name, config=CONFIG):
    """The post command of a [[bench]] of the sign-off configuration, or None"""
    data = tomllib.loads(Path(config).read_text())
    for bench in data.get("bench", []):
        if bench["name"] == name:
            return bench.get("post")
    raise RunError(f"{config}: no [[bench]] named {name}")


def _post(command, folder, environment, timeout):
    # signoff finds python3 on PATH, which make sets to the project's environment; here it is this interpreter
    words = shlex.split(command)
    if words[0] == "python3":
        words[0] = sys.executable
    try:
        result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=timeout,
                                env=dict(environment, SIGNOFF_DIR=str(folder.resolve())))
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder}: {command} did not finish in {timeout} s") from None
    return result.returncode, result.stdout + result.stderr


def run(text, folder, want=(), timeout=TIMEOUT_S, post=None):
    """Figures of one deck; a crash, a time-out, a wrong operating point or a missing figure raises RunError.

    post is a bench's post command (as in signoff's configuration), run from the project's root with
    SIGNOFF_DIR set to the run's folder; what it prints is read like the deck's own output.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    shutil.copyfile(pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder}: ngspice did not finish in {timeout} s") from None
    output = result.stdout + result.stderr
    if post and not result.returncode:
        failed, printed = _post(post, folder, environment, timeout)
        output += printed
        if failed:
            (folder / "run.log").write_text(output)
            last = printed.strip().splitlines()[-1] if printed.strip() else "nothing printed"
            raise RunError(f"{folder}: {post} failed: {last}")
    (folder / "run.log").write_text(output)
    wrong = [line for line in output.splitlines() if "wrong operating point" in line]
    if wrong:
        raise RunError(f"{folder}: {wrong[0].strip()}")
    if result.returncode or re.search(r"^Error|Simulation interrupted", output, flags=re.M):
        raise RunError(f"{folder}: ngspice failed; see run.log")
    values = figures(output)
    missing = [name for name in want if name not in values]
    if missing:
        raise RunError(f"{folder}: no figure {missing[0]}; see run.log")
    return values

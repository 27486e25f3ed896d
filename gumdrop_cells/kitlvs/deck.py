"""Run the kit's KLayout LVS deck on one cell in deep mode."""

import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

from gumdrop_cells.kit import KitError, pdk_root
from gumdrop_cells.kitlvs.report import ERROR, Verdict, read_run

# a primitive takes seconds, so only a hung run reaches this
DECK_TIMEOUT_S = 1800

DECK_OUTPUT = "deck.out"


def deck_script():
    return pdk_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"


def deck_python():
    # the deck imports klayout.db, so any interpreter with the klayout module will do
    return os.environ.get("KIT_LVS_PYTHON") or sys.executable


def output_stem(gds):
    # run_lvs.py names its outputs after the GDS file name up to the first dot
    return Path(gds).name.split(".")[0]


def deck_command(gds, netlist, cell, run_dir, script, python):
    return [
        python,
        str(script),
        f"--layout={gds}",
        f"--netlist={netlist}",
        f"--topcell={cell}",
        f"--run_dir={run_dir}",
        "--run_mode=deep",
    ]


def clear_outputs(run_dir, stem):
    # a report left by an earlier run must never be read as this run's result
    for name in (f"{stem}.lvsdb", f"{stem}.log", f"{stem}_extracted.cir", DECK_OUTPUT):
        (run_dir / name).unlink(missing_ok=True)
    for old_log in run_dir.glob("lvs_run_*.log"):
        old_log.unlink()


def run_deck(gds, netlist, cell, run_dir, script=None, timeout=DECK_TIMEOUT_S):
    """Run the deck on cell of gds against netlist and read its verdict."""
    gds = Path(gds).resolve()
    netlist = Path(netlist).resolve()
    run_dir = Path(run_dir).resolve()

    # inputs and tools
    if not gds.is_file():
        return Verdict(ERROR, f"no GDS at {gds}")
    if not netlist.is_file():
        return Verdict(ERROR, f"no netlist at {netlist}")
    if script is None:
        try:
            script = deck_script()
        except KitError as error:
            return Verdict(ERROR, str(error))
    if not Path(script).is_file():
        return Verdict(ERROR, f"no LVS deck at {script}")
    if shutil.which("klayout") is None:
        return Verdict(ERROR, "klayout is not on PATH")

    run_dir.mkdir(parents=True, exist_ok=True)
    stem = output_stem(gds)
    clear_outputs(run_dir, stem)

    # run in its own session so a time-out can stop klayout as well
    command = deck_command(gds, netlist, cell, run_dir, script, deck_python())
    with open(run_dir / DECK_OUTPUT, "w") as output:
        # the kit's PCell library keeps fixed file names in the temporary folder, so each run has its own
        process = subprocess.Popen(
            command, stdout=output, stderr=subprocess.STDOUT, cwd=run_dir, start_new_session=True,
            env=dict(os.environ, TMPDIR=str(run_dir.resolve())))
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.wait()
            return Verdict(ERROR, f"deck ran past its {timeout} s time-out, see {run_dir / DECK_OUTPUT}")

    if returncode != 0:
        return Verdict(ERROR, f"deck exited with status {returncode}, see {run_dir / DECK_OUTPUT}")
    return read_run(run_dir, stem, cell)

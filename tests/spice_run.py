import re
import subprocess
from pathlib import Path

from lna.bench import SPICEINIT

ROOT = Path(__file__).resolve().parent.parent


def deck(title, circuit, commands):
    lines = [title, *circuit, ".control", "set num_threads=1", "set wr_vecnames",
             "set wr_singlescale", *commands, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, folder, name="deck.cir"):
    # the testbench runner's init file is written next to the deck because
    # hsa mode can change how instance parameters are read
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    log = result.stdout + result.stderr
    (folder / f"{Path(name).stem}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(Error|error:|Fatal)", line)
              or "simulation(s) aborted" in line
              or "Simulation interrupted" in line
              or "Too many parameters" in line]
    if result.returncode != 0 or errors:
        raise AssertionError(f"ngspice failed on {name}: " + "; ".join(errors[:5] or [log[-500:]]))
    return log

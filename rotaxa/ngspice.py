"""ngspice batch runs"""
import os
import shutil
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def run(deck, folder, hang_seconds=600):
    """Run one deck in its own folder on one thread; any error voids the run"""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([executable, "-b", Path(deck).name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=hang_seconds)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice did not finish") from None
    log = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    errors = [line for line in log.splitlines()
              if line.lower().lstrip().startswith(("error", "fatal")) or "aborted" in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({detail})")
    return log

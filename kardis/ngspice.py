# One batch run of ngspice in its own folder

import subprocess
from pathlib import Path


class NgspiceError(RuntimeError):
    pass


def run_batch(deck, folder, limit, log_name):
    """Run ngspice -b on deck inside folder, write its output to log_name and return it.

    A missing ngspice, a run past limit seconds or a non-zero exit is an error.
    """
    folder = Path(folder)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=limit)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{folder / deck} ran past {limit} s") from None
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        raise NgspiceError(f"{folder / deck}: ngspice exited with {result.returncode}, see {folder / log_name}")
    return output

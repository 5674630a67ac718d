import os
import re
import shutil
import subprocess
from concurrent.futures import Future
from pathlib import Path

SPICEINIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def ngspice(deck, folder, timeout=120):
    """A test's own deck in its own folder, apart from the product's runners: one thread and the kit's
    set-up. Returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    return log


def printed(log, names):
    """The named figures of a log's 'name = value' lines, each of which must be there."""
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
        assert match, f"no {name}:\n{log}"
        values[name] = float(match.group(1))
    return values


class InlinePool:
    """Runs each task as it is submitted, in this process."""

    def __init__(self, max_workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def submit(self, function, *arguments):
        future = Future()
        future.set_result(function(*arguments))
        return future

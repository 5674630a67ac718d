import argparse
import json
import os
import sys
from pathlib import Path

from peral import bench, block_leakage, block_timing
from peral.bench import BenchError
from peral.block_leakage import LeakageError
from peral.block_timing import TimingError

ROOT = Path(__file__).resolve().parent.parent
CELL = "peral_dlhq_1"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.regfile_bench")
    parser.add_argument("--corner", choices=block_timing.CORNERS, help="tt or ss; SIGNOFF_CORNER when not given")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, or build/block/bench_CORNER)")
    options = parser.parse_args(arguments)
    try:
        corner = block_timing.choose_corner(options.corner)
        block_leakage.choose_corner(corner)
        folder = Path(options.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "block" / f"bench_{corner}")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "figures.json").unlink(missing_ok=True)
        figures = block_timing.read_log(block_timing.run(corner, folder / "timing"))

        # Under signoff the latch comes from its own extraction, and the other cells from build/extracted.
        netlists = {}
        if os.environ.get("SIGNOFF_NETLIST"):
            netlists[CELL] = os.environ["SIGNOFF_NETLIST"]
        header = os.environ.get("SIGNOFF_HEADER") or bench.own_header(corner, folder / "leakage")
        leakage = block_leakage.measure(corner, header, folder / "leakage", netlists)
    except (TimingError, LeakageError, BenchError, OSError, ValueError) as error:
        sys.exit(f"regfile_bench: {error}")
    (folder / "figures.json").write_text(json.dumps({"corner": corner, **figures, **leakage}, indent=1) + "\n")

    # Slacks keep six decimals, so that one just below zero is never printed in exponent form.
    print(block_timing.printed(figures))
    print(block_leakage.printed(leakage))


if __name__ == "__main__":
    main(sys.argv[1:])

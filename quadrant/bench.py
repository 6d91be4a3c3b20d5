import argparse
import os
import sys

from . import blocks, drift, loop, model, tuning
from .measure import MeasureError
from .run import Run, prepared, report
from .spice import SimulationError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quadrant.bench")
    parser.add_argument("bench", choices=("blocks", "drift", "loop", "loop_n10", "tuning"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--plot", help="PNG of the tuning curves (blocks) or of the lock transient (loop)")
    args = parser.parse_args(argv)
    run = Run(*prepared(args, args.bench), args.corner)
    try:
        if args.bench == "tuning":
            figures = tuning.tuning_bench(run)
        elif args.bench == "blocks":
            figures = blocks.blocks(run, plot=args.plot)
        elif args.bench == "drift":
            figures = drift.drift(run)
        elif args.bench == "loop_n10":
            figures = loop.loop_n10(run)
        else:
            figures = loop.loop(run, plot=args.plot)
    except (SimulationError, MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures, run.seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())

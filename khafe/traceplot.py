# ---------------------------------------------------------------------------
# traceplot.py    training trace PNG from a model or lane run
# ---------------------------------------------------------------------------

import argparse
import sys

from khafe import plots, train


def main(argv=None):
    parser = argparse.ArgumentParser(description="training trace from a training result")
    parser.add_argument("result", help="result.json of the training run")
    parser.add_argument("png")
    parser.add_argument("--title", default="training on the model")
    args = parser.parse_args(argv)
    result = train.read_result(args.result)
    plots.training_png(result.trace, args.png, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_run.py    logic bench: khafe_core trained against the model
# ---------------------------------------------------------------------------

import argparse
import resource
import shutil
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic import loop_cases  # noqa: E402
from khafe import train  # noqa: E402

RUN_FOLDER = ROOT / "build" / "loop"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Khafe logic bench against the link model")
    parser.add_argument("--folder", default=str(RUN_FOLDER / "logic"))
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--strict", action="store_true", help="exit 1 when a case fails")
    args = parser.parse_args(argv)

    folder = Path(args.folder).resolve()
    build_dir = folder / "sim_build"
    # A bench run builds its own model and shares it only between its cases
    if build_dir.exists():
        shutil.rmtree(build_dir)
    folder.mkdir(parents=True, exist_ok=True)

    broken = False
    lines = []
    flagged = 0
    nominal = None
    try:
        train.build(build_dir)
        cases = loop_cases.all_cases(args.seed)
    except Exception:
        traceback.print_exc()
        print("failures = 1")
        print(f"cpu_minutes = {cpu_seconds() / 60:.3f}")
        return 2

    for case in cases:
        if args.case and case.name not in args.case:
            continue
        try:
            result = train.train(case.tables, folder / case.name, case.spec, seed=args.seed,
                                 build_dir=build_dir)
            outcome = case.check(case, result)
        except Exception as error:
            traceback.print_exc()
            broken = True
            outcome = [(case.name, False, f"could not run: {error}".replace("\n", " "))]
            result = None
        lines += outcome
        if case.name == "unreachable_offset":
            flagged = int(bool(case.data.get("flagged")))
        if case.name == "nominal" and result is not None:
            nominal = result

    failures = sum(not passed for _, passed, _ in lines)
    print(f"failures = {failures}")
    print(f"unreachable_offset_flagged = {flagged}")
    print(f"cases = {len(lines)}")
    for name, passed, reason in lines:
        print(f"case {name} {'pass' if passed else 'fail'} {reason}")
    if nominal is not None:
        codes = nominal.codes
        print(f"nominal_bringup_words = {nominal.bringup_words}")
        print(f"nominal_cpu_minutes = {nominal.cpu_seconds / 60:.3f}")
        steps = " ".join(f"{name} {words}" for name, words in nominal.last.step_words.items())
        print(f"# nominal word clocks by step: {steps}")
        print(f"# nominal codes: delay {codes['delay']} taps {codes['taps']} trims "
              f"{codes['trim_even']} {codes['trim_odd']} {codes['trim_mon']} data phase "
              f"{codes['phase_data']} select {codes['sel_data']} monitor phase "
              f"{codes['phase_mon']} select {codes['sel_mon']}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.3f}")
    if broken:
        return 2
    return 1 if args.strict and failures else 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import json
import os
import resource
import sys
from pathlib import Path
from xml.etree import ElementTree

from lethe import harness

ROOT = Path(__file__).resolve().parent.parent
CASES = "lethe.logic_cases"


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def case_outcomes(xml_path):
    """(case, passed) for every test case in a cocotb results file."""
    path = Path(xml_path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    outcomes = []
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcomes.append((case.get("name"), not failed))
    if not outcomes:
        raise BenchError(f"no test case in {path}")
    return outcomes


def run(workdir, testcase=None):
    """Run the cases; returns (outcomes, results) and refuses a run whose counts disagree."""
    tests, failed, results = harness.run_cases(workdir, CASES, testcase)
    outcomes = case_outcomes(Path(workdir) / "results.xml")
    misses = sum(1 for _, passed in outcomes if not passed)
    if (tests, failed) != (len(outcomes), misses):
        raise BenchError(f"the results file lists {len(outcomes)} cases and {misses} misses, "
                         f"cocotb counted {tests} and {failed}")
    return outcomes, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lethe logic",
                                     description="lethe_ctrl's RTL in Icarus against the sampled loop model")
    parser.add_argument("cases", nargs="*", help="run only these cases")
    parser.add_argument("--workdir", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")))
    args = parser.parse_args(argv)

    start_cpu = cpu_seconds()
    try:
        outcomes, results = run(args.workdir.resolve(), args.cases or None)
    except (harness.HarnessError, BenchError, RuntimeError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    width = max(len(name) for name, _ in outcomes)
    for name, passed in outcomes:
        print(f"{name:<{width}}  {'pass' if passed else 'MISS'}")
    (args.workdir / "figures.json").write_text(json.dumps(results, indent=1))
    print(f"figures of each case in {args.workdir / 'figures.json'}")

    print(f"failures = {sum(1 for _, passed in outcomes if not passed)}")
    print(f"tests = {len(outcomes)}")
    print(f"logic_cpu_s = {cpu_seconds() - start_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# synthesis.py : every ABC run of a Yosys log checked
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

START    = re.compile(r"^Running ABC (?:command|script): ")
FAILED   = re.compile(r"^Warning: ABC: execution of command .* failed: return code (?P<code>-?\d+)")
ABORTED  = re.compile(r"^ABC: .*(?:Assertion .* failed|\bAborted\b|Segmentation fault|\bError\b)")
BOXES    = re.compile(r"^ABC: .* box =\s*(?P<boxes>\d+)\b")
VERIFY   = re.compile(r"^ABC: \+ &verify\b")
EQUAL    = re.compile(r"^ABC: Networks are equivalent\.")

# The classic abc pass ends its script with the first mark, abc9 with the
# second, which its time command prints
FINISHED = re.compile(r"^ABC: (?:YOSYS_ABC_DONE|elapse: )")


class SynthesisError(Exception):
    pass


@dataclass
class Run:
    line:     int
    boxes:    int  = 0
    verified: int  = 0
    checks:   int  = 0
    finished: bool = False
    failure:  str  = None


# ---------------------------------------------------------------- log

def runs(text):
    """Each ABC run of a Yosys log with its boxes, equivalence checks and failure."""
    found = []
    pending = False
    for number, line in enumerate(text.splitlines(), start=1):
        if START.match(line):
            found.append(Run(number))
            pending = False
            continue
        if not found:
            if FAILED.match(line) or ABORTED.match(line):
                raise SynthesisError(f"line {number} reports an ABC failure before any ABC run starts")
            continue
        run = found[-1]

        failed = FAILED.match(line) or ABORTED.match(line)
        if failed and run.failure is None:
            run.failure = f"line {number}: {line.strip()}"
        boxes = BOXES.match(line)
        if boxes:
            run.boxes = max(run.boxes, int(boxes.group("boxes")))
        if VERIFY.match(line):
            run.checks += 1
            pending = True
        elif pending and EQUAL.match(line):
            run.verified += 1
            pending = False
        if FINISHED.match(line):
            run.finished = True
    if not found:
        raise SynthesisError("the log holds no ABC run, which Yosys prints only with the whole log "
                             "(YOSYS_FLAGS empty)")
    return found


def failures(found):
    """A sentence for each run that failed, did not finish or left an equivalence check unproved."""
    problems = []
    for run in found:
        if run.failure is not None:
            problems.append(f"the ABC run from line {run.line} failed at {run.failure}")
        elif not run.finished:
            problems.append(f"the ABC run from line {run.line} did not finish")
        elif run.verified != run.checks:
            problems.append(f"the ABC run from line {run.line} proved {run.verified} of its "
                            f"{run.checks} equivalence checks")
    return problems


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shade.block.synthesis")
    parser.add_argument("logs", nargs="+", type=Path, help="Yosys logs of the flow's synthesis step")
    args = parser.parse_args(argv)

    failed = False
    for log in args.logs:
        try:
            found = runs(log.read_text())
        except (OSError, SynthesisError) as error:
            print(f"synthesis: {log}: {error}", file=sys.stderr)
            return 1
        problems = failures(found)
        for problem in problems:
            print(f"synthesis: {log}: {problem}", file=sys.stderr)
        failed = failed or bool(problems)
        checks = sum(run.checks for run in found)
        verified = sum(run.verified for run in found)
        print(f"{log}: {len(found)} ABC runs, {len(found) - len(problems)} clean, "
              f"{verified} of {checks} equivalence checks proved, largest box count {max(run.boxes for run in found)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

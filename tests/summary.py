# ----------------------------------------------------------------------
# summary.py  Adds up the counts of every test part into one line
# ----------------------------------------------------------------------

import os
import sys


def read_count(path):
    """(passed, failed, missed) of one part; a missing or garbled file
    is one failure, never a zero."""
    if not os.path.isfile(path):
        return 0, 1, 0, f"{path}: missing, so the part did not finish"
    with open(path) as fh:
        fields = fh.read().split()
    if len(fields) not in (2, 3) or not all(f.isdigit() for f in fields):
        return 0, 1, 0, f"{path}: unreadable count '{' '.join(fields)}'"
    numbers = [int(f) for f in fields] + [0]
    return numbers[0], numbers[1], numbers[2], None


def main(argv):
    if len(argv) < 2:
        print("usage: summary.py FOLDER PART...", file=sys.stderr)
        return 2
    folder, parts = argv[0], argv[1:]
    passed = failed = missed = 0
    for part in parts:
        p, f, m, problem = read_count(os.path.join(folder, part + ".count"))
        if problem:
            print(f"FAILED {part}: {problem}")
        passed, failed, missed = passed + p, failed + f, missed + m
    if missed:
        print(f"{missed} known misses (tests/misses)")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

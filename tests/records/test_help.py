#!/usr/bin/env python3
"""Review G13: `make help` names every target of the Makefile.

Usage: tests/records/test_help.py [MAKEFILE]   (default: the project's; the planted case passes a copy)
Reads each rule's targets (the names before a rule's first colon; variables, special targets such as
.PHONY and file targets under $(...) left out) and checks that each appears as a word in the output of
`make -s -f MAKEFILE help`; a pattern target's % matches an upper-case word (sim-% as sim-BENCH-CORNER).
A Makefile with no target, a help target that fails or prints nothing, or a target not named fails.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def targets(path):
    out, cont = [], False
    for line in open(path):
        was, cont = cont, line.rstrip("\n").endswith("\\")
        if was or line.startswith(("\t", "#", " ", ".")) or not line.strip():
            continue
        m = re.match(r"^([^:=#]+?)\s*:(?![=:])", line)
        if not m or re.search(r"[?+]$", m.group(1)):
            continue
        for t in m.group(1).split():
            if "$(" not in t and "$" not in t:
                out.append(t)
    return sorted(set(out))


def main(argv):
    mk = argv[1] if len(argv) > 1 else os.path.join(ROOT, "Makefile")
    names = targets(mk)
    if not names:
        sys.exit(f"help: no target read from {mk}")
    r = subprocess.run(["make", "-s", "--no-print-directory", "-C", os.path.dirname(os.path.abspath(mk)),
                        "-f", os.path.abspath(mk), "help"], capture_output=True, text=True)
    if r.returncode != 0 or not r.stdout.strip():
        sys.exit(f"help: `make help` failed or printed nothing ({r.stderr.strip()[:200]})")
    missing = []
    for t in names:
        pat = re.escape(t).replace("%", "[A-Z][A-Z_]*(?:-[A-Z][A-Z_]*)*")
        if not re.search(rf"(?<![\w-]){pat}(?![\w-])", r.stdout):
            missing.append(t)
    for t in missing:
        print(f"FAIL: target {t} is not named in make help")
    print(f"help: {len(names)} targets, {len(missing)} not named")
    sys.exit(1 if missing else 0)


if __name__ == "__main__":
    main(sys.argv)

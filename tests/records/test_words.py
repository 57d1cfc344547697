#!/usr/bin/env python3
"""Review G13: no project file names who did the work or how it was split, holds a machine's absolute
path, names a branch as a figure's source, or calls what a command did manual work (the patterns:
tests/records/words.txt).

Usage: tests/records/test_words.py [FILE ...]
  with no FILE: every file git tracks or would track (git ls-files --cached --others
  --exclude-standard), text files only, each line against every pattern of tests/records/words.txt;
  with FILEs: those files only (the planted cases use this).
Leaves out words.txt itself and tests/records/planted/ (the planted cases carry the words on purpose).
A hit listed in tests/records/misses.txt (file, the start of the line, reason) is printed as a listed
miss and does not fail; any other hit fails (exit 1). A missing or unreadable pattern list fails.
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
SKIP = ("tests/records/words.txt", "tests/records/misses.txt")
SKIP_DIRS = ("tests/records/planted/",)


def patterns():
    path = os.path.join(HERE, "words.txt")
    out = []
    for n, line in enumerate(open(path), 1):
        if not line.strip() or line.startswith("#"):
            continue
        if "\t" not in line:
            sys.exit(f"words: {path}:{n}: no tab between the pattern and its meaning")
        pat, what = line.rstrip("\n").split("\t", 1)
        try:
            out.append((re.compile(pat, re.I), what))
        except re.error as e:
            sys.exit(f"words: {path}:{n}: {e}")
    if len(out) < 5:
        sys.exit(f"words: {path} holds {len(out)} patterns, fewer than its five kinds of word")
    return out


def misses():
    path = os.path.join(HERE, "misses.txt")
    out = []
    for n, line in enumerate(open(path), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.rstrip("\n").split("\t")
        if len(parts) != 3 or not all(parts):
            sys.exit(f"words: {path}:{n}: expected file<TAB>line start<TAB>reason")
        out.append(parts)
    return out


def tracked():
    r = subprocess.run(["git", "-C", ROOT, "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                       capture_output=True, check=True)
    return sorted({f for f in r.stdout.decode().split("\0") if f})


def scan(files, pats, listed):
    hits, seen = [], set()
    for f in files:
        if f in SKIP or f.startswith(SKIP_DIRS):
            continue
        path = f if os.path.isabs(f) else os.path.join(ROOT, f)
        if not os.path.isfile(path):
            continue
        data = open(path, "rb").read()
        if b"\0" in data[:8192]:
            continue                       # binary (PNG, images)
        for n, line in enumerate(data.decode("utf-8", "replace").splitlines(), 1):
            for pat, what in pats:
                m = pat.search(line)
                if not m:
                    continue
                miss = [x for x in listed if x[0] == f and line.strip().startswith(x[1])]
                if miss:
                    seen.add(tuple(miss[0]))
                    print(f"listed miss: {f}:{n}: {what}: {m.group(0)!r} ({miss[0][2]})")
                else:
                    hits.append(f"{f}:{n}: {what}: {m.group(0)!r} in: {line.strip()[:120]}")
                break
    return hits, seen


def main(argv):
    pats, listed = patterns(), misses()
    files = argv[1:] or tracked()
    if not files:
        sys.exit("words: no file to read")
    hits, seen = scan(files, pats, listed)
    if len(argv) == 1:
        for x in listed:
            if tuple(x) not in seen:
                print(f"listed miss no longer found: {x[0]}: {x[1]!r}")
    for h in hits:
        print(h)
    print(f"words: {len(files)} files read, {len(hits)} hits, {len(seen)} listed misses")
    sys.exit(1 if hits else 0)


if __name__ == "__main__":
    main(sys.argv)

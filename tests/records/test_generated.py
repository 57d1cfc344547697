#!/usr/bin/env python3
"""Review G13: each generated file names the commit of its sources, or the whole run it was made from.

For each file of tools/records.py's GENERATED:
  kind "block" (made from block runs): its stamp "sources at commit C" must name a commit of this
    history, and none of its sources may have changed since (git diff --quiet C HEAD -- SOURCES);
    a changed source fails, naming the files (regenerate: make osc-datasheet, make tuning, make sizing);
  kind "run" (made from the whole sign-off run: results, CI time table, the loop's plots): its stamp
    "run of DATE at commit C" must name a commit of this history and a date. Such a file is
    regenerated after each whole run, so it always trails HEAD by at least its own regeneration
    commit: how many commits touched the design's sources since C is printed, never failed on.
A missing file, a file with no stamp, a garbled PNG or a commit git doesn't know fails.
benches/lock_codes.inc is left out: the model bench's compare checks it against its run.

Usage: tests/records/test_generated.py [--root DIR]   (DIR: a copy of the tree, for the planted cases)
"""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "tools"))
import records  # noqa: E402


def git(root, *args):
    return subprocess.run(["git", "-C", root, *args], capture_output=True, text=True)


def main(argv):
    root = records.ROOT
    if len(argv) == 3 and argv[1] == "--root":
        root = argv[2]
    elif len(argv) != 1:
        sys.exit("usage: tests/records/test_generated.py [--root DIR]")
    bad = []
    for path, kind, sources in records.GENERATED:
        full = os.path.join(root, path)
        if not os.path.isfile(full):
            bad.append(f"{path}: missing")
            continue
        try:
            text = records.stamp(full)
        except ValueError as e:
            bad.append(f"{path}: unreadable ({e})")
            continue
        m = (records.RUN_STAMP if kind == "run" else records.BLOCK_STAMP).search(text or "")
        if not m:
            want = "run of DATE at commit C" if kind == "run" else "sources at commit C"
            bad.append(f"{path}: no stamp '{want}' (found: {text!r})")
            continue
        commit = m.group(m.lastindex)
        if git(root, "cat-file", "-e", f"{commit}^{{commit}}").returncode != 0:
            bad.append(f"{path}: its commit {commit} is not in this history")
            continue
        if kind == "block":
            r = git(root, "diff", "--name-only", commit, "HEAD", "--", *sources)
            if r.returncode != 0:
                bad.append(f"{path}: git diff failed ({r.stderr.strip()})")
            elif r.stdout.strip():
                bad.append(f"{path}: sources changed since {commit}: " + ", ".join(r.stdout.split()))
            else:
                print(f"ok: {path}: sources at commit {commit}, unchanged since")
        else:
            r = git(root, "rev-list", "--count", f"{commit}..HEAD", "--", *sources)
            if r.returncode != 0:
                bad.append(f"{path}: git rev-list failed ({r.stderr.strip()})")
                continue
            print(f"ok: {path}: run of {m.group(1)} at commit {commit}; {r.stdout.strip()} commits of the "
                  "design's sources since (printed, not judged)")
    for b in bad:
        print(f"FAIL: {b}")
    print(f"generated: {len(records.GENERATED)} files, {len(bad)} failed")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main(sys.argv)

#!/usr/bin/env python3
"""Counts the transistors of each block in spice/ (subcircuits expanded), for the README's block table.

Usage: tools/devcount.py spice/pfd.sp spice/cp1.sp ...   prints "block devices" for each file's
top subcircuit (the one named after the file). Lines starting with N or M are transistors; X lines
instantiate a subcircuit of the same file (or of another file given); continuation lines (+) are
joined. A subcircuit that is instantiated but defined nowhere stops the count (exit 1).
"""
import os
import sys


def read(paths):
    subs = {}
    for p in paths:
        cur, lines = None, []
        for raw in open(p):
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
                continue
            lines.append(line)
        for line in lines:
            toks = line.split()
            if not toks:
                continue
            key = toks[0].lower()
            if key == ".subckt":
                cur = toks[1].lower()
                subs[cur] = {"n": 0, "x": []}
            elif key.startswith(".ends"):
                cur = None
            elif cur is not None and key[0] in "nm":
                subs[cur]["n"] += 1
            elif cur is not None and key[0] == "x":
                # the subcircuit's name is the last token that is not a parameter assignment
                names = [t for t in toks[1:] if "=" not in t]
                subs[cur]["x"].append(names[-1].lower())
    return subs


def count(subs, name, seen=()):
    if name not in subs:
        sys.exit(f"devcount: subcircuit {name} is defined nowhere")
    if name in seen:
        sys.exit(f"devcount: subcircuit {name} instantiates itself")
    return subs[name]["n"] + sum(count(subs, x, seen + (name,)) for x in subs[name]["x"])


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: tools/devcount.py spice/BLOCK.sp ...")
    subs = read(argv[1:])
    for p in argv[1:]:
        name = os.path.splitext(os.path.basename(p))[0].lower()
        print(f"{name} {count(subs, name)}")


if __name__ == "__main__":
    main(sys.argv)

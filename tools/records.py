#!/usr/bin/env python3
"""The project's generated files and the runs they name: stamps, and the commit of a sign-off run.

Every generated file carries a stamp:
  - a file made from block runs (datasheet, tuning plots, sizing tables): "sources at commit C", the
    commit its sources were at when the runs were made; tests/records/test_generated.py fails when
    any of its SOURCES changed since C (git diff C HEAD -- SOURCES);
  - a file made from the whole sign-off run (results, CI time table, the loop's plots) or from one
    loop bench's run (the settle, agree and model plots): "run of DATE at commit C"; such a file is regenerated after each whole run and so always trails the commit it
    describes by its own regeneration commit: the test checks that it names its run and prints, without
    failing, how many commits of the design's sources lie between that run and HEAD.
In a Markdown file the stamp is a line of its first 15; in a PNG it is a tEXt chunk "Stamp" (written
by `tools/records.py stamp-png`, read by `tools/records.py show`).

Usage:
  tools/records.py stamp-png PNG TEXT     add (or replace) the PNG's stamp
  tools/records.py show FILE              print a file's stamp (exit 1 if it has none)
  tools/records.py run-commit RUN_DIR     the commit a signoff run folder was made on (below); exit 1
                                          if no commit matches
  tools/records.py run-date RUN_DIR       the run's date (UTC) from its report.json

The commit of a run: signoff's RUN_DIR/report.json lists each input file of the run with its sha256
("inputs"). The run's commit is the newest commit, from HEAD back, at which every one of those files
that git tracks has that content (a later commit that changed none of them names the same design). A run made on a tree with uncommitted changes to an input matches no commit, and is
never stamped with one (HEAD at the time `make results` runs is not the run's commit).
"""
import datetime
import hashlib
import json
import os
import re
import struct
import subprocess
import sys
import zlib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The design's sources: what a whole run's figures rest on (for "how far behind").
DESIGN = ["spice", "benches", "rtl", "model", "signoff/alpcap.toml", "signoff/alpcap.limits.toml"]
OSC = ["spice/vco.sp", "spice/buf.sp", "spice/div.sp", "benches/osc.sp", "benches/osc.inc"]
# A block file's sources are the design files its runs read (the generator scripts are not among
# them: a file is regenerated from its kept run folder when only its script changes).

# Each generated file: (path, kind, sources). kind "block": made from block runs at one commit, and
# stale when a source changed since; kind "run": made from a whole sign-off run.
GENERATED = [
    ("doc/vco-datasheet.md", "block", OSC),
    ("plots/tuning_tt.png", "block", OSC + ["benches/osc_tuning.sp"]),
    ("plots/tuning_ss.png", "block", OSC + ["benches/osc_tuning.sp"]),
    ("plots/tuning_ff.png", "block", OSC + ["benches/osc_tuning.sp"]),
    ("doc/sizing/tables.md", "block", ["benches/sizing/sizing.sp"]),
    ("doc/results.md", "run", DESIGN),
    ("doc/ci-time.md", "run", DESIGN),
    ("plots/lock_tt.png", "run", DESIGN),
    ("plots/agree_tt.png", "run", DESIGN),
    ("plots/model_step_tt.png", "run", DESIGN),
    ("plots/model_step_plan.png", "run", ["model", "tests/cases/params_plan.txt", "benches/model/plot_step.py"]),
    ("plots/settle_tt.png", "run", DESIGN),
    ("plots/settle_ss.png", "run", DESIGN),
    ("plots/settle_ff.png", "run", DESIGN),
]

BLOCK_STAMP = re.compile(r"sources at commit ([0-9a-f]{7,40})", re.I)
RUN_STAMP = re.compile(r"\bof (\d{4}-\d{2}-\d{2}) at commit ([0-9a-f]{7,40})")
PNG_SIG = b"\x89PNG\r\n\x1a\n"


def fail(msg):
    sys.exit(f"records: {msg}")


def read_bytes(path):
    with open(path, "rb") as f:
        return f.read()


def png_chunks(data):
    if not data.startswith(PNG_SIG):
        raise ValueError("not a PNG")
    i, out = len(PNG_SIG), []
    while i < len(data):
        if i + 8 > len(data):
            raise ValueError("truncated PNG")
        n, kind = struct.unpack(">I4s", data[i:i + 8])
        if i + 12 + n > len(data):
            raise ValueError("truncated PNG")
        body = data[i + 8:i + 8 + n]
        crc, = struct.unpack(">I", data[i + 8 + n:i + 12 + n])
        if crc != zlib.crc32(kind + body) & 0xffffffff:
            raise ValueError(f"bad CRC in chunk {kind!r}")
        out.append((kind, body))
        i += 12 + n
    if not out or out[-1][0] != b"IEND":
        raise ValueError("PNG without IEND")
    return out


def png_write_stamp(path, text):
    data = read_bytes(path)
    chunks = [c for c in png_chunks(data) if not (c[0] == b"tEXt" and c[1].startswith(b"Stamp\0"))]
    body = b"Stamp\0" + text.encode("latin-1")
    stamp = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xffffffff)
    out = bytearray(PNG_SIG)
    for kind, b in chunks:
        if kind == b"IEND":
            out += stamp
        out += struct.pack(">I", len(b)) + kind + b + struct.pack(">I", zlib.crc32(kind + b) & 0xffffffff)
    with open(path, "wb") as f:
        f.write(bytes(out))


def stamp(path):
    """The file's stamp text, or None if it has none. Raises ValueError on a garbled PNG."""
    if path.endswith(".png"):
        for kind, body in png_chunks(read_bytes(path)):
            if kind == b"tEXt" and body.startswith(b"Stamp\0"):
                return body[6:].decode("latin-1")
        return None
    with open(path, errors="replace") as f:
        head = [next(f, "") for _ in range(15)]
    text = " ".join(" ".join(head).split())   # a stamp may be wrapped over two lines
    m = RUN_STAMP.search(text) or BLOCK_STAMP.search(text)
    return m.group(0) if m else None


def git(*args, binary=False):
    r = subprocess.run(["git", "-C", ROOT, *args], capture_output=True)
    if r.returncode != 0:
        raise RuntimeError(f"git {' '.join(args)}: {r.stderr.decode(errors='replace').strip()}")
    return r.stdout if binary else r.stdout.decode()


def report(run_dir):
    path = os.path.join(run_dir, "report.json")
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    try:
        rep = json.load(open(path))
    except ValueError as e:
        fail(f"{path} is not JSON ({e})")
    if not isinstance(rep.get("inputs"), dict) or not rep["inputs"]:
        fail(f"{path} lists no inputs")
    return path, rep


def run_commit(run_dir, depth=400):
    """The newest commit from HEAD back at which every input of the run has the run's content."""
    path, rep = report(run_dir)
    # inputs that git doesn't track (build/ products such as the kit cells or the Icarus images) are
    # made from tracked ones and not compared
    tracked = set(git("ls-files").split("\n"))
    inputs = {os.path.normpath(k): v for k, v in rep["inputs"].items() if os.path.normpath(k) in tracked}
    if not inputs:
        fail(f"{path}: none of its inputs is a file git tracks")
    for commit in git("rev-list", f"--max-count={depth}", "HEAD").split():
        ok = True
        for name, sha in inputs.items():
            r = subprocess.run(["git", "-C", ROOT, "show", f"{commit}:{name}"], capture_output=True)
            if r.returncode != 0 or hashlib.sha256(r.stdout).hexdigest() != sha:
                ok = False
                break
        if ok:
            return git("rev-parse", "--short", commit).strip()
    fail(f"no commit of the last {depth} holds every input of {path} as the run saw it "
         "(a run on uncommitted changes names no commit)")


def run_date(run_dir):
    path, _ = report(run_dir)
    return datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime("%Y-%m-%d")


def main(argv):
    if len(argv) >= 4 and argv[1] == "stamp-png":
        png_write_stamp(argv[2], " ".join(argv[3:]))
    elif len(argv) == 3 and argv[1] == "show":
        s = stamp(argv[2])
        if s is None:
            fail(f"{argv[2]} has no stamp")
        print(s)
    elif len(argv) == 3 and argv[1] == "run-commit":
        print(run_commit(argv[2]))
    elif len(argv) == 3 and argv[1] == "run-date":
        print(run_date(argv[2]))
    else:
        sys.exit(__doc__.split("Usage:")[1].split("The commit of a run")[0])


if __name__ == "__main__":
    main(sys.argv)

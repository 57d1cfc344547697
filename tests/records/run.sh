#!/usr/bin/env bash
# The records' tests (reviews G13, G14), run by make test's own tests and make own-tests:
#   test_words.py      no project file names who did the work, a machine path, a branch as a source,
#                      or manual work for a command's (patterns: tests/records/words.txt)
#   test_generated.py  each generated file names its run, or the commit of its sources unchanged since
#   test_help.py       make help names every target of the Makefile
#   test_ci_table.py   tools/ci_table.py on tests/cases/ci_run
#   test_tools.py      tools/records.py, review.py and failures_index.py on inputs with known answers
#   the records that `make records` writes equal the committed ones (review table, README's results
#   table, failure index)
# and the planted cases (tests/records/planted/, each a patch on a copy): each must make its test fail.
# Any failure fails the script; a check that can't run fails too.
set -u
cd "$(dirname "$0")/../.."
fail=0
step() { local name=$1; shift; if "$@"; then echo "records: $name passed"; else echo "records: FAIL: $name"; fail=1; fi; }

step words python3 tests/records/test_words.py
step generated python3 tests/records/test_generated.py
step help python3 tests/records/test_help.py
step ci_table python3 -m unittest discover -s tests/records -p 'test_ci_table.py'
step tools python3 -m unittest discover -s tests/records -p 'test_tools.py'
step "review table is make records' output" bash -c 'set -o pipefail; python3 tools/review.py doc/review.src.md doc/results.md | cmp -s - doc/review.md'
step "README's results table is make records' output" python3 tools/results.py readme README.md doc/results.md doc/ci-time.md --check
step "failure index is make records' output" bash -c 'set -o pipefail; python3 tools/failures_index.py doc/failures | cmp -s - doc/failures/README.md'

tmp=$(mktemp -d) || { echo "records: FAIL: no temporary folder"; exit 1; }
trap 'rm -rf "$tmp"' EXIT
planted() {   # planted NAME: the command after it must fail
  local name=$1; shift
  if "$@" > "$tmp/$name.log" 2>&1; then
    echo "records: FAIL: planted case $name passed its test"; fail=1
  else
    echo "records: planted case $name caught: $(tail -n 2 "$tmp/$name.log" | head -n 1)"
  fi
}
if cp README.md "$tmp/README.md" && patch -s "$tmp/README.md" tests/records/planted/words.patch; then
  planted words python3 tests/records/test_words.py "$tmp/README.md"
else
  echo "records: FAIL: the planted words patch does not apply"; fail=1
fi
if cp Makefile "$tmp/Makefile" && patch -s "$tmp/Makefile" tests/records/planted/help.patch; then
  planted help python3 tests/records/test_help.py "$tmp/Makefile"
else
  echo "records: FAIL: the planted help patch does not apply"; fail=1
fi
# the generated-file case in a clone of the committed tree (git history needed)
if git clone -q --no-hardlinks "$PWD" "$tmp/clone" 2>"$tmp/clone.err" \
   && patch -s "$tmp/clone/spice/vco.sp" tests/records/planted/generated.patch \
   && git -C "$tmp/clone" -c user.name=test -c user.email=test@localhost commit -q -am "planted test bug" \
   && python3 tests/records/test_generated.py --root "$tmp/clone" > "$tmp/clone-before.log" 2>&1; then
  echo "records: FAIL: planted case generated passed its test"; fail=1
elif grep -q "doc/vco-datasheet.md: sources changed" "$tmp/clone-before.log" 2>/dev/null; then
  echo "records: planted case generated caught: $(grep -m1 'vco-datasheet.md: sources changed' "$tmp/clone-before.log")"
else
  echo "records: FAIL: the planted generated case did not run or failed for another reason:"
  cat "$tmp/clone.err" "$tmp/clone-before.log" 2>/dev/null | tail -n 5; fail=1
fi
exit $fail

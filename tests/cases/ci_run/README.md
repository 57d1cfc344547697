A run folder's shape for tests/records/test_ci_table.py (written for that test, not a run's output):
alpcap.cpu beside the run folder (bash's `times` after `signoff run`), and three bench folders under
alpcap/spec: a command bench that prints bench_cpu_s (cycles), a deck bench (lock_tt) and a command
bench without it (logic). The test copies it and sets each file's time, so that the wall minutes are
known.

# CI failed on an open verdict

`make check` compared the last line of the `signoff run` log with the bare words SIGNOFF PASS or
SIGNOFF OPEN. The line that `signoff` prints goes on after those words, for example
`SIGNOFF OPEN pll (not signed off): 0 passed; open: spec; ...`, so a run whose every failure
stood in `signoff/pending` was still reported as a failure and CI exited with 2. The target now
takes the first two words of that line, and still fails on any other verdict, on an empty log and
on a non-zero exit of `signoff`. This was tried with a stand-in `signoff` that replays a saved log
with an open verdict (make exits 0), the same log ending in a failed verdict (exit 2), and the open
log with exit status 1 (exit 2).

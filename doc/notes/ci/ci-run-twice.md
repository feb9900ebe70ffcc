# .ci/run called make check twice

The edit that made `.ci/run` print the wall time of `make check` also replaced the end of the
file's title comment with the new lines, so the script ran `make check` once at its top, before
`set -euo pipefail`, the tool checks and the home fix-up, and then again at its end. CI therefore
took the time of two full sign-off runs, and the first run's exit status was not looked at. The
run of commit e4f5691 on a clean clone showed it: its first `make check` ended SIGNOFF OPEN after
about 48 minutes, its timing line printed the clock itself (no start time was set), and a second
`make check` began. The duplicate lines are removed, and `make check` now runs once, after the
set-up, with its wall time printed.

# FSM bench gave no figure under the planted logic fault

In the sign-off run of 2026-12-25 (commit 4c44f1d), the planted fault that
releases the FSM after the fifth bit was not caught. The `fsm` command exited
with an error, so signoff had no value for `fsm_bench` rather than a failing
one. The FSM's own Icarus test stops with `$stop` when a check fails, which
makes `vvp` exit non-zero, and the script took any non-zero status as a run
that did not finish. Its output also ended in Tcl's "child process exited
abnormally", so the end line "N passed, N failed" was not found.

The script now writes each bench's output to a log and judges only the end
line there. Run by hand on a patched copy, it printed `failures = 2016`.

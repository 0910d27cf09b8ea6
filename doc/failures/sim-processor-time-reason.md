# bench runner: the processor time hid a failed bench's reason

## Cause

The runner first printed each bench's processor time as the last line of the bench's output. When a bench fails, signoff gives as its reason the first line of the output that holds the word error, or else the last line. A model bench run in a scratch copy without its Python environment stopped with `fit: no Python environment`, and signoff reported `exited with 1: sim: processor time 0.01 s` instead (`signoff sim signoff/aarphi.toml model --corner tt` in a copy of the working tree before commit 1fa8bfd).

## Fix

The runner writes the processor time to `processor_time.log` in the run folder and leaves the bench's output as it was, so a failed bench's last line is its own again. `lib/cpu_time.tcl` reads that file, and a short test holds a failing bench whose output carries no processor time.

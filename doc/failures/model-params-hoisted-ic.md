# model tests: the fitted netlists' digest missed after the canceller's `.ic`

## Cause

After the line stage's offset canceller was merged, `make model-params` (commit f9040c7) wrote parameters whose netlist digest did not match the one that the model tests take from `analog/`, so the test "the committed parameters were fitted on the netlists in analog/" failed. The sign-off's copy of a netlist moves a subcircuit's `.ic` line to the top of the subcircuit, and the digest keeps the order of the lines, while the stage had its `.ic` in the canceller's section near the end.

## Fix

The `.ic` line sits right after the `.subckt` line of `dl_stage`, where the copy puts it, and the digests match (`make test` at the commit of this note).

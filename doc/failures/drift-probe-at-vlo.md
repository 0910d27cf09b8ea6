# Drift: a band chosen at -40 C loses lock on the way to 125 C

The model bench's drift cases (`build/venv/bin/python bench/logic/run.py model --params tests/cases/model_tt.json`, RTL and typical model parameters of commit cb3cae6) calibrate at one temperature extreme, drift to the other over 10 us and come back. The three cases that start at 125 C hold lock. Of the three that start at -40 C, the one at 600 MHz holds, but those at 700 and 800 MHz raise `FALSE_LOCK`, with a worst phase error of 58.0 ps at 700 MHz and 52.7 ps at 800 MHz, so `drift_holds` is 0.

The fit gives no probe voltage (`vprobe_v` is null), so `ctl_reset` clamps `vctl` to just above `vlo` and the search probes there. At -40 C and 700 MHz it picks band 7, which locks at 0.605 V with `vlo` at 0.451 V. As the line warms, the loop lowers `vctl` to hold half a period while `vlo`, which follows the bias, rises. Near 50 C the two meet at about 0.50 V, `at_lo` rises and the lock detector flags the rail. The case at 800 MHz (band 5, locked at 0.611 V) fails the same way near 50 C. These figures come from the model stepped alone with the band that the search picks, at the same parameters.

This is the drift that the plan reserves with an inner probe voltage (DR-11). The logic has no part in the fix: it probes wherever `ctl_reset` clamps. The case stands until the bias and the fit give a probe voltage that leaves room for the drift both ways, and `temperature-drift` stays on the pending list until then.

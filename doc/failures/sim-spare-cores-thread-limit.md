# sim: a bench run through signoff saw one core

`sim::run_many` starts a second deck only while `sim::spare_cores` finds a core that no running process holds, and it counted the cores with `nproc`. signoff sets `OMP_NUM_THREADS=1` for every bench, and GNU `nproc` prints that limit in place of the machine's count. Under signoff every bench therefore saw one core and ran its decks one after another, whatever `SIM_WORKERS` allowed. A run of the loop bench at tt and 800 MHz before this fix (`SIM_WORKERS=3 signoff sim signoff/aarphi.toml loop --corner tt --at fin=800e6`) started its fit's pump run only after the 12-minute closed loop had ended, with five cores spare, and `nproc` printed 1 in the bench's environment and 8 outside it.

`sim::spare_cores` now runs `nproc` without `OMP_NUM_THREADS` and `OMP_THREAD_LIMIT`, so it still follows the process's CPU affinity. Test `spare-thread-limit` of `tests/test_sim.tcl` checks that the count is the same with `OMP_NUM_THREADS=1` as without it. The CI times recorded before this fix were made with decks one after another.

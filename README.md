# aarphi

aarphi is the transmit-clock DLL of a SKY130 1.8 V SerDes lane. It takes the lane PLL's differential CML clock at 600 to 800 MHz and locks a line of four CML stages to half a period, which gives eight phases 45 degrees apart. A 64-step current-steering interpolator mixes two adjacent phases into the transmit clock, and a CML-to-CMOS buffer drives it into four flip-flop clock pins. Every analog block is a transistor-level SPICE subcircuit on the kit's devices, simulated in ngspice 45.

```
 ref_p/ref_n ─► S0 ──► S1 ──► S2 ──► S3 ──► S4 ──► dummy stage
                │tap0  │tap1  │tap2  │tap3  │tap4
                ▼      ▼      ▼      ▼      ▼
              tap buffers (identical, one a tap, equal loads)
                │                           │
                ├──► dual sampler ◄─────────┘ tap 4 inverted
                │        │ held values
                │        ▼
                │   gated transconductor ──► vctl ── 3.2 pF loop capacitor to VDD
                │                             ├──► PMOS loads of S0 to S4
                │                             └──► vctl monitor (window edges)
                ├──► c2c ──► TSPC ÷8 ──► clk_logic
                └──► c2c ──► tap flops ◄── c2c ◄── buffers 1 to 4 (harmonic, short)
 taps 0-4 ─► interpolator muxes and mixer ─► c2c ─► driver ─► tx_clk ─► four dfxtp_1 clock pins
```

## Results

Every figure below comes from ngspice on the transistor netlists, or from the phase-domain model fitted to block runs on those netlists. The line stage and its bias are drawn, and every bench simulates them as their capacitance-only extraction (with parallel fingers merged, see Getting started), while the other blocks are their schematics in `analog/` with estimated wire loads. A figure marked schematic comes from a run before the layout, with every block a schematic. Each comes from a `signoff sim` run at the commit that the table names, all with the same circuits as this release except where a note says otherwise. CI's whole sign-off run judges every row at tt, ss and ff. The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high resistors and capacitors) and ff (1.89 V, -40 C, low resistors and capacitors). Nothing is signed off yet: `signoff/pending` lists what is still open.

### Closed loop

Every figure in this table is from the transistor netlists with the drawn line extracted, except the model's settling, which comes from the model fitted in the same run. All come from CI of commit 27d9ac7 (`.ci/run` on a clean clone with an empty HOME), whose sign-off runs the loop bench at every corner at 800 and 600 MHz. The design review's section on the extraction sets the loop's figures before and after it side by side. The loop starts 10% of a period from lock where the band allows it and runs 140 reference cycles at 800 MHz and 120 at 600 MHz.

The start, the settling time and the overshoot count from the first cycle that the loop produced. The loop gain `a` is fitted by running the sampled loop e(n+1) = e(n) - a (g0 e(n) + g1 e(n-1) + ...) with the pump's late-charge shares `g_k` against the cycles that lie within the pump's linear span and above the settled scatter, and the bandwidth is the -3 dB point of a G(z) / (z - 1 + a G(z)). The shares and the span come from the fit's pump levels at the run's own corner and frequency, interpolated to `vctl` at lock. The decay ratio is the dominant root of z - 1 + a G(z), and the waveform's own ratio beside it is read over the same cycles from the errors alone.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| locked at 800 and 600 MHz | 1 | 1, 1 | 1, 1 | 1, 1 |
| tap flop flags raised over the last 20 cycles at 800 and 600 MHz | project rows: 0 | 0, 0 | 0, 0 | 0, 0 |
| static phase error at 800 MHz, nominal loop plus worst detector offset of 16 seeds (ps) | at most 25 (stretch 10) | 19.02 (3.15 + 15.87) | 20.44 (2.62 + 17.82) | 16.49 (0.94 + 15.55) |
| deterministic jitter of `tx_clk`, code 32 (ps pp) | at most 10 | 0.03 | 0.04 | 0.07 |
| power of every analog block in lock at 800 MHz (mW) | at most 18 at tt | 16.76 | 13.60 | 20.35 |
| band, `vctl` at lock and the window `vlo` to `vhi` at 800 MHz (V) | inside the window | 3, 0.759 (0.478 to 0.917) | 0, 0.825 (0.430 to 0.854) | 6, 0.837 (0.543 to 0.991) |
| start error at 800 and 600 MHz (ps) | 10% of the period | -124.9, 138.4 | -125.3, 133.9 | -124.3, -166.4 |
| late-charge shares g0 to g5 at lock, 800 MHz |  | 0.044, 0.561, 0.276, 0.087, 0.025, 0.007 | 0.014, 0.420, 0.355, 0.144, 0.051, 0.017 | 0.126, 0.618, 0.199, 0.046, 0.010, 0.002 |
| late-charge shares g0 to g5 at lock, 600 MHz |  | 0.159, 0.619, 0.178, 0.036, 0.006, 0.003 | 0.050, 0.576, 0.272, 0.076, 0.020, 0.007 | 0.304, 0.580, 0.095, 0.018, 0.005, -0.002 |
| pump's linear span at 800 and 600 MHz (ps) |  | 60, 25 | 60, 25 | 25, 60 |
| loop gain at 800 and 600 MHz | plan: 0.05 up to the gain of 40 MHz | 0.088, 0.098 | 0.063, 0.072 | 0.114, 0.180 |
| decay ratio a cycle at 800 and 600 MHz (waveform's own) |  | 0.895 (0.882), 0.888 (0.891) | 0.928 (0.921), 0.918 (0.919) | 0.863 (0.858), 0.774 (0.763) |
| bandwidth of the sampled loop at 800 and 600 MHz (MHz) | at most 40 | 13.9, 11.3 | 9.5, 8.1 | 18.4, 23.2 |
| overshoot at 800 and 600 MHz (%) | at most 5 | 0, 0 | 0, 0 | 0, 0 |
| settling time at 800 MHz, transistors and model (ns) |  | 36.02, 37.33 | 47.73, 50.35 | 31.27, 32.61 |
| model against transistors on the settling time at 800 MHz (%) | at most 20 | 3.6 | 5.5 | 4.3 |
| model's first error against the transistors' at 800 MHz (% of the step) | project row: at most 5 | 1.2 | 1.3 | 1.2 |

The tap flops read the taps through paths matched to the reference's, so no flag rises in lock (see the failure note on the tap flops' reference path). Against CI of commit 59de694, before that repair, the static error moved by -1.20 to +0.32 ps, the power at tt rose by 0.37 mW with the flops' own reference converter, and the gains and bandwidths moved by at most 0.002 and 0.3 MHz.

The static error row does not count the line's own mismatch yet. The detector nulls tap 4's falling crossing, so the 180 degree tap's rising crossing carries tap 4's duty error: 30.79 ps worst of 16 samples at tt, sample 5 the only one over 25 ps, and the falling crossing within 4.62 ps (`signoff sim signoff/aarphi.toml mismatch --samples 16`, commit ba77d49, extraction of the drawn line, figures `static_rise_error_ps` and `static_fall_error_ps`). The row will count it with the detector that samples on both edges, and it stands in `signoff/pending` (static-error-line-mismatch).

Every loop starts its own cycles at its first cycle, 10% of a period from lock, at 600 MHz too. At 600 MHz at tt and ss the chosen band does not reach 0.4 of a period inside the window, so the loop starts long of half a period. Against the schematic (CI of commit ae52518) the static error of the nominal loop moved by -1.79 to +0.53 ps on the extraction, and the worst detector offset of 16 seeds by up to 1.35 ps, partly because each seed's draws fall on other devices in a netlist with other instances. The line gain at the cold slow end is no lower than before: at ss, -40 C, 1.71 V, high RC the lock points lie in the fast half of the window, where the swing clamp does not act, and the line's gain there follows the pfet's threshold (failure note on the line's gain at ss and -40 C). The crossings' loops are in the crossing record.

On the circuits of commit 14044f0, at tt 700 MHz (`make loop FIN=700e6` with `SIM_WORKERS=1`, schematic), the loop locked in band 4 with a static error of 2.46 ps, a gain of 0.114, a decay of 0.860 a cycle (the waveform's own 0.868) and a bandwidth of 16.4 MHz, from a first own cycle 116.3 ps above lock, and `make loop` ends with a zero status. The worst detector offset of 16 seeds moves by about 5 ps when the mismatch draws fall on other devices, so the static error row at ss has less margin than its figure suggests (see the failure note on the band search and drift).

### Model and logic

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| highest loop bandwidth over the bands, 600 to 800 MHz, with the late charge (MHz) | at most 40 | 41.52 (pending) | 26.78 | 33.19 | CI of commit 27d9ac7 (bench `model`, fitted on the extraction) |
| loop gain over the same lock points | | 0.031 to 0.219 | 0.034 to 0.180 | 0.022 to 0.181 | same |
| lock time from reset release, worst of 16 presets, APB clock at 12 and at 100 MHz (us) | at most 4 | 3.50, 2.52 | 3.50, 2.52 | 3.50, 2.52 | CI of commit 27d9ac7 (bench `model`, the logic's model cases on the model fitted at each corner) |
| the loop's own lock time, release of `ctl_reset` to the lock detector's lock (us) | | 0.47 | 0.45 | 0.48 | same |
| false locks, presets that lock (of 16) | 0, 16 | 0, 16 | 0, 16 | 0, 16 | same |
| largest line delay that a preset, band, frequency and temperature gives (of a period) | | 0.777 | 0.776 | 0.748 | the parameter files of `make model CORNER=C` at commits 45660f6 and 44d818b, on the schematic stage before the swing clamp, read at 16 presets from 0 V to VDD, every band and fitted temperature, 600 to 800 MHz in 10 MHz steps; not read again |
| drift cases, calibrated at one temperature extreme and held across a drift to the other (of 6) | | 3 | 5 | 4 | same |
| logic cases, failures, unknown outputs after reset | | 27, 0, 0 | | | CI of commit 27d9ac7 (bench `logic`, on the typical parameters refitted at commit 63c0cf4) |

The driver takes APB clocks from 12 to 100 MHz. The bias wait is timed from `PCLK_FREQ`, and the range verdict falls on the last edge of its window, so the lock time holds at both ends at every corner (see the register map's Lock time). The drift cases stand in `signoff/pending` under row `drift_cases_held`, which needs all 6 held at every corner.

The model lets the line see each cycle's pump charge in the late-charge shares and uses the pump and loop capacitance of each temperature. Both raise its bandwidth, and at tt the highest point, band 2 at 750 MHz searched at 125 C and locked at -40 C with a gain of 0.209, misses the row (see the failure note on the model's bandwidth with late charge). Lock is judged on the unfolded delay, and at the corner's temperature the line table runs past `vhi` to where the line stops passing the clock. The line then still stays short of a period from every preset, so no preset can reach three half periods at 600 to 800 MHz.

### Blocks

| Figure | Limit | Value | Run |
|---|---|---|---|
| highest frequency of the fastest band at the probe voltage, with an 80 ps skew, ss (MHz) | at least 800 | 943.8 (1023.3 on the schematic, CI of commit ae52518) | CI of commit 27d9ac7 (bench `line`) |
| lowest frequency of the slowest band, ff (MHz) | at most 600 | 531.0 (561.0 on the schematic) | same |
| band span, ss (slowest band at `vhi` over the fastest at `vlo`) | project row: at least 3.1 | 4.267 | same |
| smallest overlap of adjacent bands, ss (%) | at least 10 | 31.8 | same |
| one drawn stage in the fastest band at 1.25 V gate-source, 800 MHz, tt, ss and ff (ps) | at most 131 | 89.02, 115.13, 67.02 | CI of commit 27d9ac7 (`signoff/dl_drawn.toml`, bench `stage`, extraction) |
| one drawn stage in the slowest band at 0.9 V gate-source, 600 MHz, tt, ss and ff (ps) | at least 208 | 264.00, 291.24, 224.62 | same |
| drawn bias, end of a 1 us supply ramp to `vbn` within 1%, tt, ss and ff (ns) | at most 1000 | 316.6, 302.8, 229.9 | CI of commit 27d9ac7 (bench `bias`, extraction) |
| DRC (Magic and KLayout decks), LVS of the drawn stage and bias | clean | clean, clean | CI of commit 27d9ac7 (`signoff run signoff/dl_drawn.toml`) |
| area of the drawn stage and bias (um2) | | 1752.9, 10188 | same |
| extracted capacitance of each stage output to every other net (fF) | | 38.77 (`outp`), 38.72 (`outn`) | `build/extracted/dl_stage.spice` of `signoff extract`, commit 414df2e (failure note on the drawn outputs' load) |
| smallest Vds - Vdsat of the devices that must stay saturated, tt, ss and ff (mV) | project row: at least 50 | 65.2, 56.9, 57.2 | CI of commit 27d9ac7 (bench `headroom`, which reads the drawn stage and bias on their schematics) |
| pump gain in band 0 and band 7 over band 0, ss (mV a cycle per ps) | | 0.1492, 0.585 | `signoff sim signoff/aarphi.toml pump --corner ss`, commit 6b0dc61, whose gain runs are now in `pump_response`; not run again on the circuits of this release |
| pump compliance window, ss (V) | VDD - 1.4 to VDD - 0.8 V | 0.27 to 1.15 | `signoff sim signoff/aarphi.toml pump --corner tt,ss,ff -j 3`, commit 32d5138 |
| window monitor thresholds inside `vlo` and `vhi`, ss (mV) | 0 to 40 | 12.3, 12.6 | CI of commit 27d9ac7 (bench `pump`) |
| converter duty cycle at 800 MHz, ss and ff (%) | 45 to 55 | 49.63, 49.25 | CI of commit 27d9ac7 (bench `c2c`) |
| sampler's remaining clock delay, tt, ss and ff (ps) | project row: at most 50 | 6.0, 24.2, 13.4, with the right sign at every corner | CI of commit 27d9ac7 (bench `sampler`) |
| interpolator INL over 64 codes, tt, ss and ff (ps) | at most 19.5 | 3.31, 3.20, 4.08 | CI of commit 27d9ac7 (bench `pi`) |
| added timing ripple at the 180 degree tap, ss (ps pp) | at most 5 | 0.12 (0.60 on the schematic) | CI of commit 27d9ac7 (bench `ripple`) |
| adjacent phase spacing under mismatch, worst of 16 (ps) | at most 10 | 28.62, 6 of 16 over (pending; 27.0 on the schematic) | CI of commit 27d9ac7 (bench `mismatch`) |
| tap 1's request behind the reference request in lock, 800 and 600 MHz, tt, ss and ff (ps) | an eighth of a period, 156.25 and 208.3 | 155.1, 155.0, 154.2 and 207.0, 207.0, 205.8 | CI of commit 27d9ac7 (bench `detector`) |
| short flop skew at 800 MHz, tt, ss and ff (ps) | plan: 40 to 80 | 60.3, 71.6, 47.2 | same |

The runs at the crossings of the ranges have their own record, Crossings, in the doc folder.

## What sets it apart

The line's delay is set by res_high_po loads in parallel with PMOS triode devices whose gate is `vctl`. The loop capacitor returns `vctl` to VDD, so the PMOS gate-source voltage, and with it the load, holds still when the supply moves. The tail current comes from a supply-rejection bias (see "Supply-Rejection Biasing" in the lecture slides High-Speed CMOS Circuit Techniques for Broadband Communications): its slope against VDD is set to cancel what remains of the stage's own supply dependence, so the line delay barely moves with supply. The `line_trim` bench steps the supply by 1% with `vctl` held at its VDD-referred lock value: the line's delay moves by -0.286 ps at tt, -0.294 ps at ss and -0.575 ps at ff (schematic, `signoff sim signoff/aarphi.toml line_trim --corner C`, commit b41315f), against a half period of 625 ps at 800 MHz.

## Getting started

You need ngspice 45, Tcl 8.6 with tcllib, GNU Make, Python 3 with its venv module, Icarus Verilog and the SKY130A kit under `$PDK_ROOT`. The Python packages (NumPy, SciPy, cocotb and cocotbext-apb, pinned in `requirements.txt`) are installed into `build/venv` by the first make target that needs them. The project also needs `signoff`, the sign-off command installed on this machine, which runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | draws and extracts the line stage and its bias if `build/layout/` does not hold them yet, then runs the block fit, the closed loop on transistors, the detector offset runs and the model's settling at `CORNER=tt FIN=800e6`, and prints their figures and the rows they judge |
| `make test` | builds the Python environment in `build/venv` and runs the tests of the measurements, the model, the logic harness and the C driver |

On a fresh clone of commit 8960557 with an empty HOME, `make loop` built the venv, drew and extracted both cells and ran the loop at tt and 800 MHz in 5.4 minutes and 7.9 CPU-minutes, on the machine of CI of commit 27d9ac7, with a zero status and the same loop figures as that CI, and `make test` in that CI ran 399 tests with no failure. `make loop` ends with a zero status when the loop has run, and lists any row that it could not judge as not measured. At other frequencies (`make loop FIN=600e6`) only the fit's pump levels at that frequency run beside the loop, for the late charge, and the rest of the fit, the offset runs and the model comparison are left out, so the rows `model_agreement` and `model_start_pct` are listed as not measured there.

| Target | Bench | Runs |
|---|---|---|
| `make line`, `pi`, `detector`, `divider`, `sampler`, `pump`, `c2c`, `offset` | the block benches | at `CORNER`, tt unless you set it |
| `make headroom` | the smallest Vds - Vdsat of the devices that must stay saturated in each block, at the loop's bias with `vctl` swept from `vlo` to `vhi`, at the corner and at 1.71 V at -40 and 125 C (bench `headroom`) | at `CORNER`; the drawn line stage and bias are read on their schematics, because their extraction renames the devices (it adds capacitance only, but it reads the stage's load resistors with the kit's 1.41 um model, 1.3% higher at tt) |
| `make offset-shares` | the offset bench, then the detector offset's share of each device, moving one device at a time by its one-sigma mismatch (`bench/offset_shares.py`) | at `CORNER` |
| `make model` | block fit, the fitted model's bandwidth and the RTL cases on Icarus around it | at `CORNER` |
| `make model-params` | the fit at tt, written to `tests/cases/model_tt.json` for the logic bench | tt |
| `make bringup` | the C driver and the register block on Icarus, around the typical model (bench `logic`) | tt |
| `make mismatch` | the line trimmed to half a period in 16 fixed mismatch samples | tt |
| `make ripple` | 18 mV of 50 MHz ripple on the DLL supply | ss unless you set `CORNER` |
| `make line-trim`, `pump-response`, `divider-margin` | block figures that no row reads (benches `line_trim`, `pump_response` and `divider_margin`) | at `CORNER` |
| `make crossings` | each block's shortest bench and the closed loop at 600 and 800 MHz at the four crossings of the ranges, outside CI | crossings |
| `make signoff` | the whole sign-off of every configuration | tt, ss, ff |
| `make cpu-time` | the processor time of every run in a sign-off folder and each bench's share (`RUNS=build/signoff/aarphi` unless you set it) | |

The line stage and its bias are drawn. `make layout` draws both cells with Magic from the scripts in `layout/` into `build/layout/`, extracts them with `signoff extract` (capacitance only), merges each group of parallel fingers into one instance with `m` (`layout/merge_fingers.py`, which keeps every net, size and capacitor), and then writes the picture `doc/plots/layout.png` with KLayout's Python module (`$PYTHON_EXE`, which has it on this machine). `make layout-cells` stops before the picture, and `make layout-draw` only draws. Every bench simulates the two drawn cells as their capacitance-only extraction, which `signoff` makes from `build/layout/`. Every bench target depends on the two extraction files, so the first bench that you run on a fresh clone draws and extracts both cells, and again whenever a layout script is newer than its extraction. The other blocks are still simulated as their schematics with estimated wire loads. The drawn line's own configuration, `signoff/dl_drawn.toml`, checks both cells for DRC and LVS and holds the stage's delay in its fastest and slowest band and the bias's start-up to their rows, each on a bench of that cell alone (`signoff sim signoff/dl_drawn.toml stage` and `bias`). You also need Magic and Netgen for these.

The target `datasheet` belongs to a part that is not built yet, and it stops with a message. `signoff/pending` lists every row and part that is not met yet, with its reason.

The line, pump and divider benches run only what their rows read. The block figures that no row reads, but that this README, the design review or a failure note cites, come from three benches of their own. `signoff run` skips a bench that no row reads, so you run these with their make targets:

| Bench | Figures |
|---|---|
| `line_trim` | the band sweep of `line`, then the line trimmed to half a period at 800 MHz: trim band and `vsg`, nominal phase spacings, gain (`kdl_ps_per_v`), swings at the band edges and at lock, buffer swing, line current, the delay step for a 1% supply step, and at tt the drift of band 4 from -40 to 125 C |
| `pump_response` | the pump's gain at 800 and 600 MHz and in every band, offset and slew, charge for a held difference, imbalance, loop capacitance, pumping time, clamp and step test |
| `divider_margin` | `max_ok_mhz`, the highest of 1200 and 1600 MHz at which the divider still divides by eight |

A figure in this README or the design review that names an earlier `line` or `pump` run, other than the band figures, the pump's compliance window and the monitor margins, now comes from `line_trim` or `pump_response`.

## CI time

CI (`.ci/run`) runs `make test`, draws and extracts the layout with `make layout`, and then runs `signoff run` on every configuration. signoff gives each bench a run of its own for every corner, `at` point and mismatch sample, keeps one run on each core, and starts the runs in the order of the rows. The rows of the specification's limits file come before the project's own rows, so the runs that only project rows ask for start last: the sampler, the closed loop at 600 MHz, the converter and the pump. The faults check starts once the spec check has ended, and reruns each fault's row at every corner of that row. A bench whose decks do not depend on each other runs them side by side, but it starts a second deck only while a core is spare, so it takes no more than its share of a busy machine. Set `SIM_WORKERS=1` to run such decks one at a time, for example when you run several benches by hand.

| Bench | Decks that can run side by side |
|---|---|
| loop at 800 MHz | the closed loop and its settling fit, then the 16 detector offset seeds |
| model | the fit's pump runs (one for each temperature), its six line runs (one for each frequency and temperature), the skew and the window monitor |
| sampler | 800 and 600 MHz |
| pump | the compliance sweeps and the window monitor |

The loop bench fits only what the model's settling needs, which is the line at 800 MHz and the corner's temperature in band 0 and the chosen band, while the model bench fits every band, frequency and temperature. The closed loop runs 140 reference cycles at 800 MHz and 120 at 600 MHz. Cut at those counts, CI's loop waveforms give the static error and the jitter within 0.01 ps of their values at 160 cycles at every corner.

Every run appends the processor time of its bench script, and of the simulations and tools that the script started, to `processor_time.log` in its run folder. `make cpu-time` sums these files for each bench and gives its share of the spec check and of the faults. It reads `build/signoff/aarphi` after a sign-off, or the folder of a `signoff sim` run with `RUNS=build/runs/NAME`, and it fails on a run folder whose file is missing or unreadable.

### Processor time of each bench

The table below is from CI of commit 27d9ac7, on a clean clone with an empty HOME and nothing else running, which took 14.7 minutes on 8 cores and 97.6 CPU-minutes in its benches (`time` gave user 97.7 and system 1.0 minutes for the whole of `.ci/run`). The spec check of `signoff/aarphi.toml` took 802 s and its faults check 48 s, and `signoff/dl_drawn.toml` took under a minute. That machine is faster than the one of the earlier runs: one closed loop at 800 MHz at tt took 6.9 CPU-minutes there, against 18.1 in CI of commit 59de694, which took 32.4 minutes and 218.6 CPU-minutes. CI of commit 2043931 took 210.7 CPU-minutes on the slower machine, with loop 85.8 (six runs), model 27.6, sampler 22.4, pi 21.7, mismatch 14.0, line 13.5 and detector 6.9. The cut to about 170 CPU-minutes on that machine, which the sampler and interpolator benches are to give by running only the decks that their rows read, has not landed, and stands in `signoff/pending` (ci-time). The table comes from `make cpu-time` on the run's `build/signoff/aarphi`, which sums the processor time of each bench script and the simulations that it started, with the line stage and bias extracted. The extraction with every finger a transistor of its own took 48.7 minutes and 328 CPU-minutes on the slower machine (CI of commit 23525d4), which is why `make layout` merges the parallel fingers (failure note on the extraction's CPU time).

| Bench | Runs in CI | CPU minutes a run at tt, ss, ff | CPU minutes in CI | Share |
|---|---|---|---|---|
| loop at 800 MHz | 3 | 6.9, 6.7, 7.5 | 21.1 | 22 % |
| loop at 600 MHz | 3 | 4.5, 4.3, 4.7 | 13.5 | 14 % |
| model | 3 | 5.3, 4.0, 4.3 | 13.7 | 14 % |
| sampler | 3 | 4.4, 4.1, 4.3 | 12.8 | 13 % |
| detector at 800 and 600 MHz | 6 | 1.8, 1.7, 1.9 and 2.2, 2.1, 2.3 | 12.0 | 12 % |
| pi | 3 | 2.3, 2.1, 2.6 | 7.0 | 7 % |
| mismatch | 16 samples at tt | 0.3 a sample | 5.1 | 5 % |
| line | 3 | 1.6, 1.6, 1.7 | 4.9 | 5 % |
| pump, with the pump fault's 3 runs | 6 | 0.5, 0.5, 0.5 | 2.9 | 3 % |
| divider at 600 and 800 MHz, with the divider fault's 6 runs | 12 | 0.1 | 1.1 | 1 % |
| headroom, with the headroom fault's 3 runs | 6 | 0.1 to 0.2 | 1.0 | 1 % |
| logic, with the logic fault's run | 2 | 0.5 | 1.0 | 1 % |
| ripple | 1 at ss | 0.7 | 0.7 | 1 % |
| c2c | 3 | 0.2, 0.2, 0.2 | 0.7 | 1 % |

The detector bench now carries the sampler, the pump and the divider beside the flops, and a project row runs it at 600 MHz as well, so it takes about four times its earlier share.

The line, pump and divider benches run only the decks that their rows read. Before that cut one run at tt took 6.30, 14.98 and 0.66 to 0.75 CPU-minutes, against 4.16, 1.27 and 0.20 after it (`/usr/bin/time` around `SIM_WORKERS=1 signoff sim signoff/aarphi.toml BENCH --corner tt`, the benches of commits 6b0dc61 and b41315f, on a shared machine where the same deck varied by about a quarter). Every row's figure of a cut bench is the same at tt, ss and ff as before the cut, to the digits printed. The figures that no row reads moved to the benches `line_trim`, `pump_response` and `divider_margin` (`make line-trim`, `make pump-response`, `make divider-margin`), which signoff does not run.

The planted circuit fault that moves the model's row is the pump's tails drawn as whole reference devices. It moves the model's loop bandwidth at tt from 28.31 to 14.78 MHz (`signoff sim signoff/aarphi.toml model --corner tt` without and with the patch, the model bench and circuits of commit 6b0dc61), and the pump bench's compliance row catches it at ss (window 0.47 to 0.87 V), so the fault reruns the pump bench, not the model bench. The loop-capacitor slip that it replaced was caught by no short bench: with it the ripple row at ss read 0.81 ps against 0.52 ps.

The planted bias fault draws the tap buffer's tail with the line stage's fourteen reference devices in place of four, which takes the tap buffer's smallest margin from 222.5 to -201.4 mV at tt (`signoff sim signoff/aarphi.toml headroom --corner tt` without and with the patch, commit a65dcc6), and the faults check of CI of commit 59de694 found it through row `headroom`. The planted layout fault leaves every band capacitor's top plate in the drawn stage floating, by a sign slip in the end point of the strap to the output bus, and the faults check of `signoff/dl_drawn.toml` in the same CI found it through LVS.

The longest runs start last, because signoff starts runs in the order of the rows and the project's own rows, which alone ask for the sampler, the closed loop at 600 MHz, the converter and the pump, come after the specification's limits file. In CI of commit 53ce5e8 the closed loops at 600 MHz ended the spec check nearly 7 minutes after every other run had ended.

## Folders

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block; `analog/top/` holds the parents `dl_line` and `dll_core` |
| `layout/` | the Magic scripts that draw the line stage and its bias, and the script of the layout picture |
| `bench/` | the bench decks and Tcl bench scripts |
| `lib/` | the simulation runner and the measurements, in Tcl |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | block interfaces, the design review table, the design failure notes and the plots |

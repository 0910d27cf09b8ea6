# aarphi

aarphi is the transmit-clock DLL of a SKY130 1.8 V SerDes lane. It takes the lane PLL's differential CML clock at 600 to 800 MHz and locks a line of four CML stages to half a period, which gives eight phases 45 degrees apart. A 64-step current-steering interpolator mixes two adjacent phases into the transmit clock, and a CML-to-CMOS buffer drives it into four flip-flop clock pins. Every analog block is a transistor-level SPICE subcircuit on the kit's devices, simulated in ngspice 45.

```
 ref_p/ref_n ─► S0 ──► S1 ──► S2 ──► S3 ──► S4 ──► dummy stage
                │tap0  │tap1  │tap2  │tap3  │tap4
                ▼      ▼      ▼      ▼      ▼
              tap buffers (identical, one a tap)
                │                           │
                ├──► dual sampler ◄─────────┘ tap 4 inverted
                │        │ held values
                │        ▼
                │   gated transconductor ──► vctl ── 3.2 pF loop capacitor to VDD
                │                             ├──► PMOS loads of S0 to S4
                │                             └──► vctl monitor (window edges)
                ├──► c2c ──► TSPC ÷8 ──► clk_logic
                └──► c2c ──► tap flops (harmonic, short)
 taps 0-4 ─► interpolator muxes and mixer ─► c2c ─► driver ─► tx_clk ─► four dfxtp_1 clock pins
```

## Results

Every figure below is from the schematic (transistor netlists of `analog/`, no layout yet); none is from a model, which is not built yet. Unless a row says otherwise, the figures come from CI's whole sign-off run, `signoff run signoff/aarphi.toml`, on a clean clone of commit a69abdc (2026-12-20). That run ends SIGNOFF OPEN: every row that fails is on `signoff/pending`, so nothing is signed off yet. The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high resistors and capacitors) and ff (1.89 V, -40 C, low resistors and capacitors).

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| closed loop locked at 800 MHz | 1 | 1 | 1 | 1 | `loop` |
| static phase error, tap 0 to tap 4 less half a period (ps) | at most 25 (stretch 10) | 0.83 | 0.28 | 0.81 | `loop` |
| deterministic jitter of `tx_clk` against S0's input, code 32 (ps pp) | at most 10 | 0.03 | 0.17 | 0.04 | `loop` |
| power of every analog block in lock (mW) | at most 18 at tt | 16.00 | 12.69 | 19.72 | `loop` |
| `vctl` at lock, with the window `vlo` to `vhi` (V) | inside the window | 0.723 (0.490 to 0.919) | 0.705 (0.447 to 0.860) | 0.807 (0.553 to 0.991) | `loop` |
| correction per cycle, from the settling | plan: 0.05 to 0.2 | 0.135 | 0.046 | 0.208 | `loop` |
| lowest frequency of the slowest band (MHz) | at most 600 | 374.7 | 278.8 | 539.6 | `line` |
| highest frequency of the fastest band, with an 80 ps short-flop skew (MHz) | at least 800 | 1169.3 | 879.1 | 1574.1 | `line` |
| smallest overlap of adjacent bands (%) | at least 10 | 52.6 | 40.1 | 61.2 | `line` |
| band span, slowest delay at `vhi` over fastest at `vlo` | project row: at least 3.1 | 3.839 | 3.669 | 3.899 | `line` |
| smallest tuning ratio of a band inside the window | plan: 1.5 | 1.727 | 1.603 | 1.808 | `line` |
| nominal spacing error of the line trimmed to half a period (ps) | mismatch row pending | 2.81 | 2.80 | 2.63 | `line` |
| interpolator monotonic over 64 codes | 1 | 1 | 1 | 1 | `pi` |
| interpolator INL at 800 MHz (ps) | at most 19.5 | 3.48 | 2.55 | 5.00 | `pi` |
| tap flops: harmonic flag, short flag, false flags | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | `detector` |
| short-flop skew (ps) | plan: 40 to 80 | 61.6 | 72.2 | 49.7 | `detector` |
| divider ratio at 600 and 800 MHz | 8 | 8 | 8 | 8 | `divider` |
| sampler sign from -0.4 to 0.4 of a period, 600 and 800 MHz | project row: 1 | 1 | 1 | 1 | `sampler` |
| sampler's remaining clock delay (ps) | project row: at most 50 | 17.4 | 42.5 | 24.2 | `sampler` |
| converter delay and duty cycle at 800 MHz | | 241.7 ps, 50.3% | | | `c2c`, `make c2c` at tt only |
| pump gain at 800 MHz (mV a cycle per ps), compliance window (V) | | 0.177, 0.22 to 1.22 | | | `pump`, `make pump` at tt only |

The converter and pump benches were run at tt alone with `signoff sim` on the same schematics (commit a69abdc); no row of the configuration uses them yet, so `signoff run` does not run them. The closed-loop transient runs 130 reference cycles at 200 steps a cycle and took 14.6 to 15.2 minutes of ngspice analysis time a corner in that run.

## What sets it apart

The line's delay is set by res_high_po loads in parallel with PMOS triode devices whose gate is `vctl`. The loop capacitor returns `vctl` to VDD, so the PMOS gate-source voltage, and with it the load, holds still when the supply moves. The tail current comes from a supply-rejection bias (see "Supply-Rejection Biasing" in the lecture slides High-Speed CMOS Circuit Techniques for Broadband Communications): its slope against VDD is set to cancel what remains of the stage's own supply dependence, so the line delay barely moves with supply. The line bench steps the supply by 1% with `vctl` held at its VDD-referred lock value: the line's delay moves by -0.287 ps at tt, -0.294 ps at ss and -0.575 ps at ff (schematic, CI's sign-off run of commit a69abdc), against a half period of 625 ps at 800 MHz.

## Getting started

You need ngspice 45, Tcl 8.6 with tcllib, GNU Make, Python 3 with its venv module, Icarus Verilog and the SKY130A kit under `$PDK_ROOT`. The Python packages (NumPy, SciPy, cocotb and cocotbext-apb, pinned in `requirements.txt`) are installed into `build/venv` by the first make target that needs them. The project also needs `signoff`, the sign-off command installed on this machine, which runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | runs the block fit, the closed loop on transistors, the detector offset runs and the model's settling at `CORNER=tt FIN=800e6`, and prints their figures and the rows they judge |
| `make test` | builds the Python environment in `build/venv` and runs the tests of the measurements, the model, the logic harness and the C driver |

`make loop` ends with a zero status when the loop has run, and lists any row that it could not judge as not measured. At other frequencies (`make loop FIN=600e6`) the fit, the offset runs and the model comparison are left out, so the rows on `model_error_pct` are listed as not measured there.

| Target | Bench | Runs |
|---|---|---|
| `make line`, `pi`, `detector`, `divider`, `sampler`, `pump`, `c2c`, `offset` | the block benches | at `CORNER`, tt unless you set it |
| `make model` | block fit, the fitted model's bandwidth and the RTL cases on Icarus around it | at `CORNER` |
| `make model-params` | the fit at tt, written to `tests/cases/model_tt.json` for the logic bench | tt |
| `make bringup` | the C driver and the register block on Icarus, around the typical model (bench `logic`) | tt |
| `make mismatch` | the line trimmed to half a period in 16 fixed mismatch samples | tt |
| `make ripple` | 18 mV of 50 MHz ripple on the DLL supply | ss unless you set `CORNER` |
| `make crossings` | each block's shortest bench and the closed loop at 600 and 800 MHz at the four crossings of the ranges, outside CI | crossings |
| `make signoff` | the whole sign-off of every configuration | tt, ss, ff |

The targets `layout` and `datasheet` belong to parts that are not built yet, and they stop with a message. `signoff/pending` lists every row and part that is not met yet, with its reason.

## Folders

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block; `analog/top/` holds the parents `dl_line` and `dll_core` |
| `bench/` | the bench decks and Tcl bench scripts |
| `lib/` | the simulation runner and the measurements, in Tcl |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | block interfaces, the design review table and the design failure notes |

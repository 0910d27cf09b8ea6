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
                │   gated transconductor ──► vctl ── 3 pF loop capacitor to VDD
                │                             ├──► PMOS loads of S0 to S4
                │                             └──► vctl monitor (window edges)
                ├──► c2c ──► TSPC ÷8 ──► clk_logic
                └──► c2c ──► tap flops (harmonic, short)
 taps 0-4 ─► interpolator muxes and mixer ─► c2c ─► driver ─► tx_clk ─► four dfxtp_1 clock pins
```

## Results

RESULTS_TABLE

## What sets it apart

The line's delay is set by res_high_po loads in parallel with PMOS triode devices whose gate is `vctl`. The loop capacitor returns `vctl` to VDD, so the PMOS gate-source voltage, and with it the load, holds still when the supply moves. The tail current comes from a supply-rejection bias (see "Supply-Rejection Biasing" in the lecture slides High-Speed CMOS Circuit Techniques for Broadband Communications): its slope against VDD is set to cancel what remains of the stage's own supply dependence, so the line delay barely moves with supply. SUPPLY_STEP

## Getting started

You need ngspice 45, Tcl 8.6 with tcllib, GNU Make and the SKY130A kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on this machine, which runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | runs the closed loop on transistors at `CORNER=tt FIN=800e6` and prints its figures |
| `make test` | runs the tests of the measurement library |

Other targets run the block benches (`make line`, `make pi`, `make detector`, `make divider`, `make sampler`, `make pump`, `make c2c`, each at `CORNER=tt` unless you set it) and the whole sign-off (`make signoff`). The targets `mismatch`, `ripple`, `layout`, `model`, `bringup` and `datasheet` belong to parts that are not built yet, and they stop with a message. `signoff/pending` lists every row and part that is not met yet, with its reason.

## Folders

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block; `analog/top/` holds the parents `dl_line` and `dll_core` |
| `bench/` | the bench decks and Tcl bench scripts |
| `lib/` | the simulation runner and the measurements, in Tcl |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | block interfaces, the design review table and the design failure notes |

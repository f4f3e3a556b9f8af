# Figtide

Figtide is a 1024 x 32 synchronous single-port SRAM macro for SKY130 at 1.8 V, made for the
instruction and data memory of a small RISC-V processor. Its read access from CLK to Q is 2.5 ns
at typical. The macro times its own sense-enable. A replica bitline, started by the wordline
enable, fires the sense amplifiers through an NMOS-starved delay with 3 trim bits. After a reset
request a calibration controller searches for the shortest trim code at which every sense
amplifier reads correctly while a signed margin unbalances it by 90 mV against the expected bit,
adds one code of guard, and only then raises RDY. A passing code therefore proves a real bitline
split on the macro's own worst cells.

One slice of 16 rows by 16 columns, carrying data bits 0 and 1, is built on transistors. Every
line that crosses the full macro carries its full-macro load in the slice, so the slice is the
macro's worst path.

## 1. Block diagram

```
 CLK CEn WEn A D ─┬──────────────────────────────────────────────┐
                  │                                              │
           ┌──────▼──────┐  A D WEn CEn   ┌────────────────┐      │
           │ calib_ctrl  ├───────────────►│ input_register ├─ clk_gated, a_reg, d_reg, write
           │ (falling    │ trim margin    └───────┬────────┘
           │  edge)      ├──────────┐             │
           └──────▲──────┘          │     ┌───────▼────────┐ pd_enable  ┌─────────────┐
                  │ q_int           │     │ timing_control ├───────────►│ row_decoder ├─ wl[15:0]
                  │                 │     └─┬──────┬───────┘ wl_enable  └──────┬──────┘
                  │                 │       │      │ replica_start             │ wordline_load
                  │                 │       │ ┌────▼────┐  ┌────────────┐ ┌────▼──────────┐
                  │                 └───────┼►│ replica ├─►│ trim_delay │ │ bitcell_array │
                  │                         │ └─────────┘  └─────┬──────┘ └────┬──────────┘
                  │                 pre_b,  │               sae  │             │ column_load
                  │                 write_  │ ┌──────────────────▼─┐   ┌───────▼───────┐
                  └─────────────────pulse───┴►│ sense_amp (margin) │◄──┤ column_mux,   │
                                              └─────────┬──────────┘   │ precharge,    │
                                               q_int    │              │ write_driver  │
                                              ┌─────────▼──────────┐   └───────────────┘
                                  CEn OEn ───►│ output_driver      ├─► Q[1:0], RDY
                                              └────────────────────┘
```

## 2. Results

Every figure below is from the schematic slice (no part is drawn or extracted yet), simulated
in ngspice with the SKY130A device models, by `make check` (the whole `signoff run` of
`signoff/figtide.toml`) on a fresh clone with an empty HOME, at the commit that recorded these
results, which ended SIGNOFF OPEN with every failing item in `signoff/pending`. The fs slice run
there took 1508 s of analysis, close to its 30 minute time-out. The trim sweep is
`make trim-sweep CORNER=tt`. Limits are the specification's.

| Figure | tt | ss | ff | sf | fs | Limit | Source |
|---|---|---|---|---|---|---|---|
| Read access CLK to Q (ns) | 1.70 | 2.53 | 1.38 | 2.05 | 2.07 | 2.5 at tt (stretch 2.0), 4.0 | schematic |
| Bitline split at SAE, worst column (mV) | 133 | 156 | 193 | 134 | 125 | at least 120 | schematic |
| Read errors, checkerboard and inverse (bits) | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| RDY after reset release (cycles) | 15 | 15 | 15 | 15 | 15 | at most 24 | schematic with the controller in Icarus |
| Calibrated trim code | 1 | 1 | 2 | 1 | 1 | | schematic with the controller in Icarus |
| Supply current over the pattern (mA) | 0.885 | | | | | at most 0.6 at tt, **not met** | schematic |
| Write flip after wordline rise (ns) | 0.25 | 0.35 | 0.19 | 0.26 | 0.32 | at most 1.0 | schematic |
| Read static noise margin (mV) | 416.5 | 418.8 | 384.7 | 310.9 | 448.9 | at least 120 | schematic array, not extracted |
| Sense offset, mean plus 3 sigma of 30 seeded samples (mV) | 42.1 | | | | | at most 60 | schematic |
| Standby, CEn high, clock running (uA) | | | 40.6 | | | stretch 5 at ff, **not met** | schematic |
| Trim sweep, split at codes 0 / 1 / 6 (mV) | 112 / 182 / 656 | | | | | code 0 under 90, code 6 over 250 | schematic |

The supply current splits by block group at tt as array 0.23, decoder 0.18, timing 0.32, mux,
write and sense 0.09, registers and pins 0.04 and controller output buffers 0.005 mA, in the
first whole-slice run. The controller's own logic runs in Icarus and draws nothing in the figure.
One slice run takes about 17 minutes of CPU at tt (1038 s of analysis in the first run above),
against a budget of 12 minutes. The whole sign-off took 21 to 27 minutes on 8 cores with six runs at
once; each transistor bench holds about 2.5 GB in ngspice, which sets that limit.

### 2.1 Not met or not built

Every item that is not met or not built stands in `signoff/pending`, which `make check` prints at
its end. Among them are the supply row, the model, the logic bench and reset test of the sign-off,
the controller through the stock flow, the drawn and extracted array, the calibration at one
condition with reads at another, and the range of the trim code.

## 3. Use

The project needs the sign-off command `signoff` (it is installed on the machine image, read
`signoff help`), ngspice 45 with XSPICE d_cosim and Icarus Verilog 13, the SKY130A PDK under
`$PDK_ROOT`, and Python 3 with pytest. Only a last line of `SIGNOFF PASS` from `signoff run` is a
sign-off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Run the whole slice at typical (the main job):

    make slice

Run the tests, then the whole sign-off, and print what is still pending (the command that CI
runs through `.ci/run`):

    make check

`make trim-sweep CORNER=tt` sweeps the trim code outside CI.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, `slice.spice` at the top |
| bench/ | ngspice decks of the benches and the controller's cosimulation wrapper |
| rtl/ | `calib_ctrl.sv`, the only logic |
| tb/ | the controller's self-checking Icarus testbench |
| signoff/ | the configuration, the locked limits and `pending` |
| scripts/ | generators of regular netlists and decks, and measurement scripts |
| tests/ | unit tests of the scripts, planted faults |
| doc/ | design review table, design failure notes |

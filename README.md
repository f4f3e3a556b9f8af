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

RESULTS_TABLE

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

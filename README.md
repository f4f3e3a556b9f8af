# Figtide

Figtide is a 1024 x 32 synchronous single-port SRAM macro for SKY130 at 1.8 V, made for the
instruction and data memory of a small RISC-V processor. The specification asks for a read access
from CLK to Q of 2.5 ns at typical; the slice measures 1.704 ns (section 3). The macro times its
own sense-enable. A replica bitline, started by the wordline enable, fires the sense amplifiers
through an NMOS-starved delay with 3 trim bits. After a reset request a calibration controller
searches for the shortest trim code at which every sense amplifier reads correctly while a
signed margin takes at least 90 mV off the split against the expected bit, adds one code of
guard, and only then raises RDY. A passing code therefore proves a real bitline split.

One slice of 16 rows by 16 columns, carrying data bits 0 and 1, is built on transistors, with
the 16 x 16 array drawn in Magic and simulated as its extraction. Every line that crosses the
full macro carries its full-macro load in the slice, so the slice is the macro's worst path.

The datasheet (*Figtide 1024 x 32 SRAM macro datasheet*, in `doc/`) describes the pins, the
function, the reset request and calibration sequence, and the figures at each corner with the
source and run of each.

## 1. Block diagram

```
 CLK CEn WEn A D ─┬──────────────────────────────────────────────┐
                  │                                              │
           ┌──────▼──────┐  A D WEn CEn   ┌────────────────┐      │
           │ calib_ctrl  ├───────────────►│ input_register ├─ clk_gated, a_reg, d_reg, write, read, data_write
           │ (falling    │                └───────┬────────┘
           │  edge)      ├─ trim[2:0] ──┐         │
           └──────▲──────┘              │ ┌───────▼────────┐ pd_enable, ┌─────────────┐
                  │ q_int   margin_en,  │ │ timing_control ├───────────►│ row_decoder ├─ wl[15:0]
                  │         margin_sign │ └─┬──────┬───────┘ stop_b     └──────┬──────┘
                  │              │      │   │      │ wl_enable_b               │ wordline_load
                  │              │      │   │ ┌────▼────┐  ┌──▼─────────┐ ┌────▼──────────┐
                  │              │      │   │ │ replica ├─►│ trim_delay │ │ bitcell_array │
                  │              │      │   │ └─────────┘  └─────┬──────┘ └────┬──────────┘
                  │              │      │   │ pre_b,    sae      │             │ column_load
                  │              │      │   │                    │             │
                  │              │   ┌──▼───▼────────────────────▼─┐   ┌───────▼───────┐
                  └──────────────┴──►│ sense_amp (charge margin)   │◄──┤ column_mux,   │
                                     └─────────┬───────────────────┘   │ precharge,    │
                                      q_int    │                       │ write_driver  │
                                     ┌─────────▼──────────┐            └───────────────┘
                         CEn OEn ───►│ output_driver      ├─► Q[1:0], RDY
                                     └────────────────────┘
```

The trim bits go to the starved stage of `trim_delay`, and the margin controls to the sense
amplifiers, whose injection capacitors lower the sense node that should stay high. The row
decoder takes the read or write end on the stop line (stop_b), which only the selected row
group's local enable follows; wl_enable_b stays inside the sense timing.

## 2. Operation

### 2.1 Reset request and calibration

RDY and the trim code are undefined after power-up, so the host gives one reset request:

| Step | Pins | Cycles |
|---|---|---|
| request | CEn high, WEn low, A alternating 2AA and 155 (hex) at each rising CLK edge | 32 consecutive edges |
| release | CEn low at a rising edge | 1 |
| calibration | host pins ignored; words 1023 and 1015 saved, probed and restored | RDY within 24 cycles of the release (15 measured) |

A bus makes the request only where it holds CEn high and WEn low at 32 consecutive rising
edges while A alternates between 2AA and 155; a shared bus that leaves the macro deselected with
WEn low while it drives exactly those two addresses in turn would make one. WEn low alone is
ignored while CEn is high. During calibration Q is held at zero. Words 1023 (row 127, position 7) and 1015 (row 126,
position 7) hold their data again when RDY rises.

### 2.2 RDY and Q

The calibration-done flag is internal. The RDY pin shows it only while CEn is low, and is low
in every deselected cycle. Q is zero while CEn or OEn is high or the flag is low. A deselected
cycle keeps the trim code and the flag.

## 3. Results

Every figure below is from the slice on transistors: the schematic blocks with the drawn array's
capacitance-only extraction, simulated in ngspice with the SKY130A device models, on the circuit
of commit 5cb6740. The slice and write figures come from `signoff sim signoff/figtide.toml slice
write --corner tt,sf,fs` and `--corner ss,ff` runs of that circuit, the sense margins and the
model from `signoff sim` runs of the sense and model benches, the standby figure from the
standby bench at ff, and the read SNM, whose deck holds only the array, from the SNM bench at tt
(the array is unchanged, and the other corners keep the figures of the earlier `make check` run
at commit b594740). The split and the trim code at fs are the exception: they come from runs of
the same slice with a maximum time step of 50 ps, made outside the project's commands (see below
the table). Limits are the specification's, and the project's own rows are marked. The
CI run of `.ci/run` at the last commit runs every bench again. The datasheet, section 7, gives
these figures with the source of each.

| Figure | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Read access CLK to Q (ns) | 1.704 | 2.622 | 1.313 | 2.099 | 2.208 | 2.5 at tt (stretch 2.0), 4.0 |
| Bitline split at SAE, worst column (mV) | 172.2 | 153.7 | 203.5 | 172.9 | under 120, **not met** | at least 120 |
| Read errors, checkerboard and inverse (bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| RDY after reset release (cycles) | 15 | 15 | 15 | 15 | 15 | at most 24 |
| Supply current over the pattern (mA) | 0.610 | | | | | at most 0.6 at tt, **not met** |
| Write flip after wordline rise (ns) | 0.205 | 0.319 | 0.146 | 0.212 | 0.323 | at most 1.0 |
| Read static noise margin, extracted array (mV) | 416.5 | 418.8 | 384.7 | 310.9 | 426.0 | at least 120 |
| Sense offset, 3 sigma of 30 seeded samples (mV) | -34.3 / +33.1 | | | | | -60 to 60 |
| Standby, CEn high, clock running (uA) | | | 45.2 | | | stretch 5 at ff, **not met** |
| Calibrated trim code (own row) | 5 | 5 | 6 | 6 | 4 | at least 2 |
| Margin expecting 1 / 0, sense bench (mV, own rows) | 99.2 / -97.7 | 97.9 / -97.9 | 100.7 / -96.1 | 91.8 / -90.2 | 93.3 / -91.7 | 75 to 105 |
| Largest bitline swing in a read (mV, own row) | 358.5 | 347.2 | 389.8 | 311.2 | 292.8 | at most 400 |
| Lowest half-selected bitline in a write (V, own row) | 1.463 | 1.330 | 1.546 | 1.281 | 1.384 | at least 1.2 |
| Bitline or sense node below VDD at the next edge (mV, own row) | 2.3 | 48.3 | 0.2 | 11.7 | 3.6 | at most 10, **not met** at ss and sf |
| Write select in reads / SAE in writes (% of VDD, own rows) | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | at most 10 |
| Slice CPU time in those runs, three to ten runs at once (s) | 685 | 901 | 806 | 636 | 639 | 720 at tt, 1200 |

At fs the first probe, at code 3, is decided by a few millivolts. With a maximum time step of 50 ps
or less it passes, calibration keeps code 4 and the worst column reads under 120 mV. The sign-off
slice run, whose step may reach 0.5 ns, fails that probe and keeps code 5.

Access and split are also held separately over reads after reads and after writes (own rows,
all met; access after a write is the larger by at most 17 ps). Every storage node of the slice,
write, standby and sense benches starts and ends outside 20% to 80% of VDD, and every cell but
the measured one lies outside that band at the SNM bench's operating point. The model calibrates
to code 5 at tt with a split of 183.9 mV, and its access is within 0.35% of the slice read at
its code. The array configuration (`signoff/array.toml`) signed off with SIGNOFF PASS in the last
`make check` run, and its drawn array is unchanged. The planted faults of `signoff/figtide.toml`
are the sense input width (offset row), the reversed trim bus (model's split row) and an RDY
flag that is never cleared (reset test); the CI run judges them again.

The supply current splits by block group at tt as array 0.071, decoder 0.177, timing 0.202,
mux, write and sense 0.104, registers and pins 0.050 and controller output buffers 0.006 mA,
against 0.065, 0.218, 0.273, 0.115, 0.043 and 0.006 mA before the supply work. The supply note
records the attempts, and the supply budget note splits the charge by line before and after
(`make line-charge`, section 3.1) and scales it to the macro. The slice's CPU time is the sum of
its three phases (reset request, calibration up to RDY, pattern); at tt they took 118, 156 and
412 s with three runs at once.

### 3.1 Runs outside CI

The runs below were made outside CI, each on the slice with the extracted array, and are kept
in `doc/` where they have a note of their own. The crossing of ff devices with high wire R and C
and the second line charge run were made on the circuit of commit 5cb6740, after the supply work.
The others were made on the circuit of commit 78dac10, before the write pass gates were widened
and before the supply work, and were not repeated; the crossings at ss 1.62 V 85 C and ff 1.62 V
85 C were not run on the circuit of commit 5cb6740.

| Run | Result |
|---|---|
| `make trim-sweep-all` | code 0 under 90 mV at every corner, code 6 at 166 to 229 mV against the planned 250 mV, steps 29 to 55 mV from code 2 upward with six under 35 mV; table in the trim sweep note |
| `make calibrate-then-move` | calibration at 1.62 V -40 C and reads at 1.98 V -40 C, and the other way, at each process corner: nine of ten met (split 124.2 to 299.6 mV, access at most 2.70 ns, no error); ff calibrated at 1.98 V and read at 1.62 V gives 114.7 mV at code 6, **not met** |
| `make slice-mismatch` | the slice at tt with mismatch seeds 1 to 5: codes 5, 5, 5, 6, 6, splits 101.6, 145.7, 152.0, 152.2, 143.2 mV, no error, access at most 1.80 ns; seed 1 is under 120 mV, **not met** |
| `make slice-bridge` | the slice at tt with the controller's bridge delays at 1 ns instead of 50 and 100 ps: code 5, split 158.4 mV, access 1.755 ns, no error, RDY after 15 cycles, the same as with the usual delays |
| `make crossings` | the slice and the short benches at ss 1.62 V 85 C and ff 1.62 V 85 C: access 2.720 and 1.804 ns, split 161.6 and 143.5 mV, no error, codes 5 and 6, read SNM 403.7 and 348.5 mV, margins 103.8 / -102.3 and 82.7 / -81.2 mV, bitline swing 316.2 and 291.9 mV; every row that holds at every corner is met at both |
| `make line-charge` | the pattern at tt with code 5 held and the controller-side pins delayed by its bridges, on the circuit of commit fd33f7c, run at commit 969e91d: 7.16 pC a cycle (0.716 mA without the controller buffers), the meters closed on every block supply to under 0.01%; wordlines 0.92, bitline restore 0.80, pre_b 0.68, predecode lines 0.62, wl_enable_b 0.46, write selects 0.40 pC; table in the supply budget note |
| `make crossings` (ff_rc_high) | the slice in plain ngspice at ff devices, 1.98 V, 85 C with high wire R and C, `scripts/crossings.py --crossings ff_rc_high --benches slice` at commit 5cb6740: code 7, RDY after 15 cycles, no error, access 1.425 ns, split 179.8 mV, bitline swing 318.5 mV, lowest half-selected bitline 1.706 V (1.474 ns, 171.5 mV, 347.7 mV and 1.737 V before the supply work); before the write pass gates were widened, writes were lost there (crossing note) |
| `make line-charge` (after) | the same run at commit 5cb6740: 6.06 pC a cycle (0.606 mA without the controller buffers), meters closed to under 0.01%; bitline restore 0.86, wordlines 0.83, pre_b 0.74, write selects 0.40, wle_local and its group gate 0.36, predecode lines 0.32, stop_b 0.26 pC, and the macro's charge per read (16.8 pC) and per write (28.4 pC) scaled from it; table in the supply budget note, section 3 |

### 3.2 Not met or not built

The items that are not met or not built include the supply row (0.610 mA at tt, supply note), the
restore row at ss and sf (written bitlines, read bitline restore note), the trim range, the split
after calibrate-then-move at ff and with mismatch seed 1 (both traded against the bitline swing,
calibration read swing note), the standby stretch row (standby note) and the split at fs (section
3). Each but the split at fs stands in `signoff/pending`, which `make check` prints at its end; the
sign-off slice run meets the split at fs, so it has no pending row. The crossing of ff devices with
high wire R and C holds.

### 3.3 Model

`model/figtide_model.sv` is a real-number model of the full macro around the controller
(`rtl/calib_ctrl.sv`, WIDTH 32), which does the real calibration. The SAE delay after the
wordline enable is a fixed part plus one weight for each trim bit. The split at SAE is a slope
times the time from the far-end wordline to SAE, and a margin read returns the expected bit only
where that split beats the margin and the sense offset. The access time is the sum of the
slice's stages from CLK to the wordline enable, to SAE at the code, through the sense amplifier
and latch, and through the Q gate and driver into 20 fF.

The model bench (`bench/model_bench.py`, bench `model`) takes these parameters at each corner
from two fixtures built of the slice's schematic blocks, one from CLK to Q with its bitlines held
by sources and one of a drawn column's cells and loads, and from the sense amplifier alone. It
writes them to a file, calibrates the model in Icarus, and then reads the slice, with the drawn
array's extraction, once at the model's code. The files of the five corners are kept in
`model/params/`, taken from the `make check` run of section 3. The table below gives the figures
of that run.

| Figure | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Model's calibrated code | 5 | 5 | 5 | 6 | 5 | |
| Model's split at its code (mV, own row) | 167.6 | 170.9 | 153.6 | 174.2 | 151.9 | at least 120 |
| Model access (ns) | 1.747 | 2.684 | 1.305 | 2.161 | 2.245 | |
| Slice read at the model's code, access (ns) | 1.760 | 2.696 | 1.317 | 2.179 | 2.247 | |
| Slice read at the model's code, split (mV) | 168.9 | 182.9 | 157.3 | 164.5 | 150.9 | |
| Model access error against the slice (%) | 0.74 | 0.45 | 0.91 | 0.83 | 0.09 | at most 10 |
| Model bench CPU time, seven runs at once (s) | 211 | 219 | 191 | 194 | 196 | |

The model calibrates to the code of the slice run of section 3 at tt, ss and sf, one code lower at
ff (5 against 6) and one code higher at fs (5 against 4). Its testbench (`tb/figtide_tb.sv`, run by
`make test-model` with the tt parameters) checks deselected cycles, reads, writes, write-through,
OEn and CEn gating, calibration to RDY within 24 cycles, the restored words P and R, and that reads
fail at a forced code 0.

### 3.4 Controller logic and flow

The controller is checked in Icarus and taken through the stock OpenROAD flow for sky130hd at
100 MHz, both at WIDTH 32. The reset test gives the reset request from unknown registers and from
128 random register states, on the RTL and on a Yosys gate netlist, and counts every output bit
that is unknown after the request. The flow figures are from the routed controller with its own
OpenRCX extraction, timed with one library at a time and a 5% derate. The table below gives the
figures of `make reset-test` and `signoff sim signoff/figtide.toml flow --corner tt` at the commit
that recorded them.

| Figure | Result | Limit |
|---|---|---|
| Unknown outputs after the request, RTL and netlist | 0 | 0 |
| Failed checks of the reset test, RTL and netlist | 0 | 0, within the logic bench's failures |
| DRC and antenna violations of the routed controller | 0 | 0 |
| Setup / hold slack, ss_n40C_1v60 (ns) | 0.2095 / 0.4219 | at least 0 |
| Setup / hold slack, ff_100C_1v95 (ns) | 1.8537 / 0.1465 | at least 0 |

The worst setup path at ss_n40C_1v60 runs from the output latch (q_int) to the P decision register
in the half cycle before the falling edge, and the worst hold path at ff_100C_1v95 lies between
two bits of the request key's shift register. The controller's outputs are timed against the slice registers'
rising edge, half a cycle after the falling edge that launches them. The flow's own
`make lvs` fails as installed and is not run, so the routed controller has no LVS.

## 4. Use

The project needs the sign-off command `signoff` (it is installed on the machine image, read
`signoff help`), ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Magic, Yosys with its built-in
slang front end, OpenROAD, OpenSTA, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130A
PDK under `$PDK_ROOT`, and Debian's Python 3, `/usr/bin/python3`, with pytest and matplotlib from
apt (`python3-pytest`, `python3-matplotlib`). The Makefile runs that Python by its path, whatever
`python3` the path gives; `PYTHON=` names another. The scripts that `signoff` runs take the
`python3` of the path and need only the standard library of Python 3.11 or newer. Only a last
line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing
item is listed in `signoff/pending`.

Run the whole slice at typical (the main job):

    make slice

Run the tests, then the whole sign-off of both configurations, and print what is still pending
(the command that CI runs through `.ci/run`):

    make check

`make check` and the runs outside CI start as many ngspice runs at once as the free memory
holds, because memory runs out before cores: each kit transistor instance costs about 0.85 MB in
ngspice, whatever is saved. `scripts/run_jobs.py` counts 2.8 GB for each run (a slice run with
room to grow) beside 1 GB for the rest, at most one run a core, prints the free memory it saw and
the count, and stops with a message where not even one slice run fits. `JOBS=N` sets the count
by hand. The table below gives the peak resident memory of one run of each bench, from
`/usr/bin/time -v signoff sim signoff/figtide.toml BENCH --corner tt` at commit 5cb6740 (standby
at ff, its only corner). Repeated loads are already lumped on kit devices with m=; the array,
the replica cells and the trim units stay separate devices, because their mismatch matters.

| Bench | Peak memory (GB) | Wall time, one run (min:s) |
|---|---|---|
| slice | 2.64 | 10:52 |
| write | 2.55 | 1:40 |
| standby | 2.55 | 2:07 |
| model | 2.55 | 5:27 |
| snm | 1.34 | 1:07 |
| sense (31 runs of the amplifier, the largest) | 0.10 | 4:11 |
| logic | 0.10 | 0:07 |
| flow | 0.68 | 2:55 |

The controller's runs write under `build/`. `signoff sim` exits non-zero when a row is missed, so
the two bench targets fail on a missed row.

| Target | Run |
|---|---|
| `make reset-test` | reset test on the RTL and the Yosys netlist, printing `unknown_outputs` and `failures` |
| `make logic-bench` | the logic bench of the sign-off, which needs the model's testbench |
| `make flow` | the controller through the stock flow (`build/flow/`, about 3 minutes on 2 cores) |
| `make flow-bench` | the flow and its figures, as the sign-off runs them |

Runs outside CI, each writing its results under `build/`:

| Target | Run |
|---|---|
| `make layout` | draw the array in Magic (`build/layout/bitcell_array.gds`) |
| `make extract` | extract the drawn array for the runs below (`build/extracted/`) |
| `make trim-sweep CORNER=tt` | split and access at each trim code, one corner or `trim-sweep-all` |
| `make crossings` | the slice and short benches at ss 1.62 V 85 C and ff 1.62 V 85 C, and the slice at ff devices with high wire R and C |
| `make calibrate-then-move` | calibration at one supply and temperature extreme, reads at the other |
| `make slice-mismatch` | the slice at tt over five seeded mismatch samples |
| `make slice-bridge` | the slice at tt with the usual and with 1 ns controller bridge delays |
| `make access-curves` | model access at tt over supply and Q load, slice reads at three points (`build/access_curves/access.csv`) |
| `make line-charge` | charge per cycle of each line over the slice pattern at tt, trim code 5 held, closed against the block supplies (`build/line_charge/line_charge.txt`) |

`make plots` draws the datasheet's plots into `doc/` from the results under `build/`, with
Debian's Python, as the tests do. `SWEEP_DIR` and `ACCESS_CSV` point it at results kept
elsewhere.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, `slice.spice` at the top, the generated array |
| bench/ | ngspice decks of the benches, the controller's cosimulation wrapper, the model, logic and flow bench scripts |
| rtl/ | `calib_ctrl.sv`, the only logic |
| model/ | the real-number model of the macro and its parameter files, one for each corner |
| tb/ | the self-checking Icarus testbenches of the controller and of the model, and the reset test |
| flow/ | the stock flow's configuration, SDC, run script and slack script of the controller |
| layout/ | the Magic script that draws the array, its make fragment and picture script |
| signoff/ | the configurations, the locked limits and `pending` |
| scripts/ | generators of regular netlists and decks, measurement scripts, runs outside CI and plots |
| tests/ | unit tests of the scripts, own test inputs, planted faults |
| doc/ | datasheet and its plots, design review table, supply budget, trim sweep, design failure notes, array picture |

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_blocks.py  block fixtures and parameters of the macro model
# ---------------------------------------------------------------------------
"""Decks of the model bench's block fixtures, and the model parameters taken from their waves."""

import math
import pathlib
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_slice_bench as bench  # noqa: E402
import slice_checks as checks  # noqa: E402

NS = 1e-9
MV = 1e-3

SPLIT_MV          = 150.0          # split that the timing fixture's bitlines give the sense amplifiers
SPLIT_START_NS    = 0.2            # after each rising edge, over 200 ps
ROW_WIRE_FF       = 0.756          # bitline wiring of one drawn row, as the array's extraction gives it
COLUMN_WIRE_FF    = 0.947          # wordline wiring of one drawn column, as the array's extraction gives it
WORD_P            = 1023           # row 127, slice row 15, position 7, holds ones
WORD_R            = 1015           # row 126, slice row 14, position 7, holds zeros
OUTSIDE_WORD      = 7              # row 0 at position 7, which raises no slice wordline
READ_ROWS         = {WORD_P: 15, WORD_R: 14}
TRIM_CODES        = (0, 1, 2, 4)
STORAGE_SAMPLES   = 10

# offset ramp of the sense amplifier alone
OFFSET_PERIOD_NS  = 2.5
OFFSET_SAE_NS     = 0.8            # sense-enable rises this far into each period, for 1.2 ns
OFFSET_RANGE_MV   = 12.0
OFFSET_STEP_MV    = 0.2

# every parameter of the model's file, in its order, with its unit in the name
PARAMETERS = ("clk_to_wle_ns", "wle_to_wordline_ns", "sae_fixed_ns", "trim_weight0_ns", "trim_weight1_ns",
              "trim_weight2_ns", "bitline_slope_mv_per_ns", "bitline_delay_ns", "margin_one_mv",
              "margin_zero_mv", "offset_mv", "sense_rise_ns", "sense_fall_ns", "out_rise_ns", "out_fall_ns",
              "write_through_ns")


class BlockError(Exception):
    """A block run whose waves do not give a parameter."""


# ---------------------------------------------------------------------------
# plan of the timing and bitline fixtures, one entry for each rising edge
# ---------------------------------------------------------------------------

def cycle(kind, code, address, split=0, margin=None, d=0):
    """split: the bit that the timing fixture's bitlines favour; margin: None or the expected bit."""
    return dict(kind=kind, code=code, a=address, split=split, margin=margin, d=d,
                cen=int(kind == "deselect"), wen=int(kind != "write"))


def blocks_plan():
    """Margin reads first, on rested bitlines, then reads at the trim codes, long reads and a write.

    Word R is read at every trim code and words P and R at codes 4 and 7, so
    that each row's split is taken at two codes, each read after a read of the
    other word's data as in the slice's read-back. The timing fixture's split
    changes side in every read, so that the output latch moves each time, and
    the write takes it back.
    """
    reads = [("margin", 7, OUTSIDE_WORD, None), ("margin", 7, OUTSIDE_WORD, 1), ("margin", 7, OUTSIDE_WORD, 0)]
    reads += [("trim", code, WORD_R, None) for code in TRIM_CODES[:-1]]
    reads += [("split", 4, WORD_P, None), ("trim", 4, WORD_R, None)]
    reads += [("split", 7, WORD_P, None), ("split", 7, WORD_R, None)]
    plan = [cycle(kind, code, address, split=(index + 1) % 2, margin=margin)
            for index, (kind, code, address, margin) in enumerate(reads)]
    plan.append(cycle("write", 7, OUTSIDE_WORD, d=3 * (1 - plan[-1]["split"])))
    plan.append(cycle("deselect", 7, OUTSIDE_WORD))
    return plan


def blocks_end_ns(plan):
    return bench.rise_ns(len(plan) - 1) + 1.0


# ---------------------------------------------------------------------------
# deck sections
# ---------------------------------------------------------------------------

def split_pwl(plan, low_bit):
    """A selected bitline of the timing fixture, low by the split in the reads of low_bit."""
    low = f"{{vdd-{SPLIT_MV * MV:.4f}}}"
    points = ["0n {vdd}"]
    for index, step in enumerate(plan):
        if step["kind"] in ("write", "deselect") or step["split"] != low_bit:
            continue
        start = bench.rise_ns(index) + SPLIT_START_NS
        stop = bench.rise_ns(index) + bench.PERIOD_NS / 2
        points += [f"{start:.3f}n {{vdd}}", f"{start + 0.2:.3f}n {low}", f"{stop:.3f}n {low}", f"{stop + 0.2:.3f}n {{vdd}}"]
    return f"pwl({' '.join(points)})"


def bitline_ports(selected, idle):
    """The 16 bitline ports of precharge or mux, each column named in selected or tied to idle."""
    return " ".join(selected.get(column, idle) for column in range(bench.COLUMNS))


def pin(lines, name, levels):
    lines.append(f"v{name:<14s} {name}_source 0 {bench.pwl(levels)}")
    lines.append(f"r{name:<14s} {name}_source {name} 100")


def timing_fixture(plan, lines, q_load_ff):
    add = lines.append
    add("* ---------------------------------------------------------------------------")
    add("* Timing fixture, the slice's blocks from CLK to Q with bitlines held by sources")
    add("* ---------------------------------------------------------------------------")
    add("")
    add("* pins through 100 ohm with 100 ps edges, trim as the controller sets it")
    add("vclk           clk_source 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)")
    add("rclk           clk_source clk 100")
    pin(lines, "cen", [step["cen"] for step in plan])
    pin(lines, "wen", [step["wen"] for step in plan])
    for bit in range(10):
        pin(lines, f"a{bit}", [(step["a"] >> bit) & 1 for step in plan])
    for bit in range(2):
        pin(lines, f"d{bit}", [(step["d"] >> bit) & 1 for step in plan])
    for bit in range(3):
        pin(lines, f"trim{bit}", [(step["code"] >> bit) & 1 for step in plan])
    add("vlow           low_source 0 0")
    add("vhigh          high_source 0 {vdd}")
    for name, source in (("oen", "low"), ("margin_en", "low"), ("margin_sign", "low"), ("ready", "high")):
        add(f"r{name:<14s} {source}_source {name} 100")
    add("")

    add(f"* The selected bitlines are sources that give the sense amplifiers {SPLIT_MV:.0f} mV")
    add("* early in each read. The other bitlines sit at vdd.")
    for column in (7, 15):
        add(f"vbl{column:<11d} bl{column} 0 {split_pwl(plan, 0)}")
        add(f"vblb{column:<10d} blb{column} 0 {split_pwl(plan, 1)}")
    add("")

    add("* blocks, connected as in the slice")
    add("xinput clk cen wen " + " ".join(f"a{bit}" for bit in range(10)) + " d0 d1 clk_gated")
    add("+ " + " ".join(f"a_reg{bit}" for bit in range(10)) + " d_reg0 d_reg1 write read data_write vdd 0 input_register")
    add("xtiming clk_gated write sense_fire sae pd_enable wl_enable_b pre_b stop_b vdd 0 timing_control")
    add("xreplica wl_enable_b write pre_b sae clk_gated replica_fired vdd 0 replica")
    add("xtrim replica_fired trim0 trim1 trim2 clk_gated wl_enable_b sense_fire sae vdd 0 trim_delay")
    add("xdecoder " + " ".join(f"a_reg{bit}" for bit in range(3, 10)) + " pd_enable stop_b")
    add("+ " + " ".join(f"wl_drive{row}" for row in range(bench.ROWS)) + " vdd 0 row_decoder")
    bl = bitline_ports({7: "bl7", 15: "bl15"}, "vdd")
    blb = bitline_ports({7: "blb7", 15: "blb15"}, "vdd")
    add(f"xprecharge pre_b {bl}")
    add(f"+ {blb}")
    add("+ sense_p0 sense_n0 sense_p1 sense_n1 vdd 0 precharge")
    add(f"xmux a_reg0 a_reg1 a_reg2 pd_enable read write {bl}")
    add(f"+ {blb}")
    add("+ sense_p0 sense_n0 sense_p1 sense_n1 bl_write0 blb_write0 bl_write1 blb_write1 vdd 0 column_mux")
    for bit in range(2):
        add(f"xwrite{bit} d_reg{bit} data_write pre_b bl_write{bit} blb_write{bit} write_one{bit} write_zero{bit}"
            " vdd 0 write_driver")
    for bit in range(2):
        add(f"xsense{bit} sense_p{bit} sense_n{bit} sae margin_en margin_sign pre_b write_one{bit} write_zero{bit}"
            f" q_int{bit} vdd 0 sense_amp")
    for bit in range(2):
        add(f"xout{bit} q_int{bit} cen oen ready q{bit} vdd 0 output_driver")
        add(f"cq{bit} q{bit} 0 {q_load_ff:g}f")
    add("")

    add("* Rows 14 and 15 with their wordline loads and the drawn columns' cells, whose")
    add(f"* bitlines sit at vdd. Wire estimate: {COLUMN_WIRE_FF} fF for each of the 16 drawn columns.")
    for row in READ_ROWS.values():
        add(f"xwlload{row} wl_drive{row} wl{row} 0 wordline_load")
        add(f"cwire_wl{row} wl{row} 0 {{{bench.COLUMNS * COLUMN_WIRE_FF:.2f}f*cvpp_cor}}")
        for column in range(bench.COLUMNS):
            add(f"xrow{row}_c{column:<2d} vdd vdd wl{row} vdd 0 bitcell")
    add("")


def bitline_fixture(plan, lines):
    add = lines.append
    add("* ---------------------------------------------------------------------------")
    add("* Bitline fixture, the column of bit 0 at position 7 with its load, mux and")
    add("* sense node, driven by unloaded copies of the timing fixture's wordlines and controls")
    add("* ---------------------------------------------------------------------------")
    add("")
    copies = [(f"c_wl{row}", f"wl{row}") for row in READ_ROWS.values()]
    copies += [("c_pre_b", "pre_b"), ("c_pd_enable", "pd_enable"), ("c_read", "read"), ("c_write", "write")]
    copies += [(f"c_a{bit}", f"a_reg{bit}") for bit in range(3)]
    for copy, node in copies:
        add(f"e{copy:<13s} {copy:<12s} 0 {node} 0 1")
    pin(lines, "c_margin_en", [int(step["margin"] is not None) for step in plan])
    pin(lines, "c_margin_sign", [int(step["margin"] == 1) for step in plan])
    add("")
    add("* the 16 drawn cells of the column, rows 14 and 15 read")
    for row in range(bench.ROWS):
        wordline = f"c_wl{row}" if row in READ_ROWS.values() else "0"
        add(f"xc_cell{row:<2d} c_bl_array c_blb_array {wordline:<7s} vdd 0 bitcell")
    add(f"* Wire estimate: {ROW_WIRE_FF} fF of bitline for each of the 16 drawn rows.")
    add(f"cc_wire_bl     c_bl_array  0 {{{bench.ROWS * ROW_WIRE_FF:.2f}f*cvpp_cor}}")
    add(f"cc_wire_blb    c_blb_array 0 {{{bench.ROWS * ROW_WIRE_FF:.2f}f*cvpp_cor}}")
    add("xc_colload c_bl_array c_blb_array c_bl c_blb vdd 0 column_load")
    bl = bitline_ports({7: "c_bl"}, "vdd")
    blb = bitline_ports({7: "c_blb"}, "vdd")
    add(f"xc_precharge c_pre_b {bl}")
    add(f"+ {blb}")
    add("+ c_sense_p c_sense_n c_sense_p1 c_sense_n1 vdd 0 precharge")
    add(f"xc_mux c_a0 c_a1 c_a2 c_pd_enable c_read c_write {bl}")
    add(f"+ {blb}")
    add("+ c_sense_p c_sense_n c_sense_p1 c_sense_n1 vdd vdd vdd vdd vdd 0 column_mux")
    add("* The amplifier never fires here, so that the split and the margin are read")
    add("* on the sense nodes without its kick.")
    add("xc_sense c_sense_p c_sense_n 0 c_margin_en c_margin_sign c_pre_b 0 0 c_q_int vdd 0 sense_amp")
    add("")


def blocks_initial_conditions(lines):
    add = lines.append
    add("* initial conditions of every storage node")
    for flop in bench.FLOPS:
        add(f".ic v(xinput.xflop_{flop}.m1)=0 v(xinput.xflop_{flop}.s1)={{vdd}}")
    add(".ic v(xinput.enable_latched_b)={vdd} v(xinput.enable_latched)=0")
    add(".ic v(xinput.write_latched_b)={vdd} v(xinput.write_latched)=0")
    for bit in range(2):
        add(f".ic v(q_int{bit})=0 v(xsense{bit}.q_int_b)={{vdd}}")
    add(".ic v(c_q_int)=0 v(xc_sense.q_int_b)={vdd}")
    cells = [(f"xrow{row}_c{column}", bench.cell_background(row, column))
             for row in READ_ROWS.values() for column in range(bench.COLUMNS)]
    cells += [(f"xc_cell{row}", bench.cell_background(row, 7)) for row in range(bench.ROWS)]
    for instance, high in cells:
        add(f".ic v({instance}.q)={'{vdd}' if high else '0'} v({instance}.qb)={'0' if high else '{vdd}'}")
    add("")


def blocks_storage_nodes():
    nodes = [f"xinput.xflop_{flop}.s1" for flop in bench.FLOPS]
    nodes += ["xinput.enable_latched", "xinput.write_latched", "q_int0", "q_int1", "c_q_int"]
    nodes += [f"xrow{row}_c{column}.q" for row in READ_ROWS.values() for column in range(bench.COLUMNS)]
    nodes += [f"xc_cell{row}.q" for row in range(bench.ROWS)]
    return nodes


BLOCK_WAVES = ["clk", "wl_enable_b", "wl14", "wl15", "sae", "q_int0", "q_int1", "q0", "q1",
               "c_bl", "c_blb", "c_sense_p", "c_sense_n"]


def control(lines, waves, storage=(), end=None):
    """Run, then write the waves at full resolution and the storage nodes at the window's ends."""
    add = lines.append
    add(".control")
    add("set wr_singlescale")
    add("set wr_vecnames")
    add("set numdgt=7")
    add("run")
    add("wrdata waves.txt " + " ".join(f"v({name})" for name in waves))
    if storage:
        first, last = bench.STORAGE_EDGE_NS, end - bench.STORAGE_EDGE_NS
        add(f"compose lin-tstart values {first:.1f}n")
        add(f"compose lin-tstop values {last:.1f}n")
        add(f"compose lin-tstep values {(last - first) / STORAGE_SAMPLES:.6f}n")
        add("linearize " + " ".join(f"v({node})" for node in storage))
        add("wrdata storage.txt " + " ".join(f"v({node})" for node in storage))
    add(".endc")


def head(title, header, netlist):
    return [title, "* Generated by scripts/model_blocks.py.", "",
            f".include {header}", f".include {netlist}", "", "vdd vdd 0 {vdd}", ""]


def blocks_deck(header, netlist, q_load_ff=20.0):
    plan = blocks_plan()
    end = blocks_end_ns(plan)
    lines = head("Figtide model bench: timing and bitline fixtures", header, netlist)
    timing_fixture(plan, lines, q_load_ff)
    bitline_fixture(plan, lines)
    blocks_initial_conditions(lines)
    storage = blocks_storage_nodes()
    lines.append("* save only what is measured")
    lines.extend(bench.grouped(".save ", [f"v({name})" for name in BLOCK_WAVES + storage]))
    lines += ["", ".option klu", f".tran 0.2n {end:.1f}n", ""]
    control(lines, BLOCK_WAVES, storage, end)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def offset_levels():
    count = int(round(2 * OFFSET_RANGE_MV / OFFSET_STEP_MV)) + 1
    return [round(-OFFSET_RANGE_MV + index * OFFSET_STEP_MV, 6) for index in range(count)]


def offset_deck(header, netlist):
    """The sense amplifier alone, its split stepped once for each sense-enable pulse."""
    levels = offset_levels()
    end = len(levels) * OFFSET_PERIOD_NS
    points = {"p": ["0n {vdd}"], "n": ["0n {vdd}"]}
    for index, split in enumerate(levels):
        start = index * OFFSET_PERIOD_NS + 0.1
        for side, low in (("p", max(0.0, -split)), ("n", max(0.0, split))):
            level = f"{{vdd-{low * MV:.5f}}}"
            points[side] += [f"{start:.3f}n {level}", f"{start + OFFSET_PERIOD_NS - 0.2:.3f}n {level}"]
    lines = head("Figtide model bench: sense amplifier offset", header, netlist)
    lines += ["* The split steps while sense-enable is low, and the higher line stays at vdd.",
              f"vsense_p sense_p 0 pwl({' '.join(points['p'])})",
              f"vsense_n sense_n 0 pwl({' '.join(points['n'])})",
              f"vsae     sae     0 pulse(0 {{vdd}} {OFFSET_SAE_NS}n 60p 60p 1.2n {OFFSET_PERIOD_NS}n)",
              "xsense sense_p sense_n sae 0 0 vdd 0 0 q_int vdd 0 sense_amp",
              "", ".ic v(q_int)=0 v(xsense.q_int_b)={vdd}",
              ".save v(sae) v(q_int)", ".option klu", f".tran 0.1n {end:.1f}n", ""]
    control(lines, ["sae", "q_int"])
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# parameters from the waves
# ---------------------------------------------------------------------------

def first_crossing(waves, name, level, start, stop, direction, what):
    found = [moment for moment, sense in checks.crossings(waves, name, level, start, stop) if sense == direction]
    if not found:
        edge = "rises" if direction > 0 else "falls"
        raise BlockError(f"{what}: {name} never {edge} through {level:.3f} V between"
                         f" {start / NS:.3f} and {stop / NS:.3f} ns")
    return found[0]


class Cycle:
    """Edges of one cycle of the timing fixture, each at 50% of VDD."""

    def __init__(self, waves, vdd, index, step):
        self.index, self.step = index, step
        half = vdd / 2
        nominal = bench.rise_ns(index) * NS
        what = f"cycle {index} ({step['kind']})"
        self.clk = first_crossing(waves, "v(clk)", half, nominal - NS, nominal + NS, 1, what)
        stop = self.clk + bench.PERIOD_NS * NS / 2
        self.wle = first_crossing(waves, "v(wl_enable_b)", half, self.clk, stop, -1, what)
        if step["kind"] == "write":
            self.sae = None
        else:
            self.sae = first_crossing(waves, "v(sae)", half, self.clk, stop, 1, what)
        direction = 1 if (step["d"] if step["kind"] == "write" else step["split"]) else -1
        start = self.sae if self.sae is not None else self.clk
        self.direction = direction
        self.latch = [first_crossing(waves, f"v(q_int{bit})", half, start, stop, direction, what) for bit in range(2)]
        self.pin = [first_crossing(waves, f"v(q{bit})", half, self.latch[bit], stop, direction, what)
                    for bit in range(2)]


def read_cycles(waves, plan):
    vdd = checks.value_at(waves, "v(clk)", waves.start())
    if not 0.5 < vdd < 5.0:
        raise BlockError(f"the clock starts at {vdd:.3f} V, not at vdd")
    return vdd, [Cycle(waves, vdd, index, step) for index, step in enumerate(plan) if step["kind"] != "deselect"]


def sense_and_out(cycles, direction):
    chosen = [cycle for cycle in cycles if cycle.sae is not None and cycle.direction == direction]
    if not chosen:
        raise BlockError("no read moves the output latch " + ("up" if direction > 0 else "down"))
    sense = statistics.mean(max(cycle.latch) - cycle.sae for cycle in chosen)
    out = statistics.mean(max(pin - latch for pin, latch in zip(cycle.pin, cycle.latch)) for cycle in chosen)
    return sense / NS, out / NS


def trim_delays(cycles):
    """Wordline enable to SAE at each trim code, and the fixed part and bit weights from codes 0, 1, 2, 4."""
    delays = {cycle.step["code"]: (cycle.sae - cycle.wle) / NS for cycle in cycles if cycle.step["kind"] == "trim"}
    missing = [code for code in TRIM_CODES if code not in delays]
    if missing:
        raise BlockError(f"no read at trim code {missing[0]}")
    fixed = delays[0]
    return dict(sae_fixed_ns=fixed, trim_weight0_ns=delays[1] - fixed, trim_weight1_ns=delays[2] - fixed,
                trim_weight2_ns=delays[4] - fixed)


def split_at_sae(waves, cycle):
    """Split of the bitline fixture at the cycle's SAE, signed by the bit that its row holds."""
    sign = 1 if cycle.step["a"] == WORD_P else -1
    return sign * (checks.value_at(waves, "v(c_bl)", cycle.sae) - checks.value_at(waves, "v(c_blb)", cycle.sae)) / MV


def split_line(waves, cycles, vdd, address):
    """One row's far-end wordline, and the slope and delay of the line through its splits at codes 4 and 7.

    The wordline starts falling before SAE, so the split at SAE grows with the
    code more steeply than the bitlines do early in the read. The line is taken
    through the splits at SAE, where the calibrated codes lie.
    """
    row = READ_ROWS[address]
    chosen = {cycle.step["code"]: cycle for cycle in cycles
              if cycle.step["a"] == address and cycle.step["kind"] in ("trim", "split")}
    if 4 not in chosen or 7 not in chosen:
        raise BlockError(f"row {row} is not read at codes 4 and 7")
    low, high = chosen[4], chosen[7]

    # The wordline rises alike at every code, and only code 7 is sure to fire SAE after it.
    wordline = first_crossing(waves, f"v(wl{row})", vdd / 2, high.wle, high.sae, 1, f"cycle {high.index} (row {row})")
    splits = [split_at_sae(waves, cycle) for cycle in (low, high)]
    delays = [(cycle.sae - cycle.wle) / NS for cycle in (low, high)]
    if not (splits[1] > splits[0] and delays[1] > delays[0]):
        raise BlockError(f"row {row}: the split at SAE is {splits[0]:.1f} mV at code 4 and {splits[1]:.1f} mV"
                         " at code 7, so it does not grow with the code")
    slope = (splits[1] - splits[0]) / (delays[1] - delays[0])
    to_wordline = (wordline - high.wle) / NS
    return dict(wle_to_wordline_ns=to_wordline, bitline_slope_mv_per_ns=slope,
                bitline_delay_ns=delays[0] - to_wordline - splits[0] / slope, mean_mv=sum(splits) / 2)


def margins(waves, cycles):
    """Drop of the expected side at SAE, against the margin-free read on the same rested bitlines."""
    def difference(cycle):
        return (checks.value_at(waves, "v(c_sense_p)", cycle.sae)
                - checks.value_at(waves, "v(c_sense_n)", cycle.sae)) / MV

    reference = [cycle for cycle in cycles if cycle.step["kind"] == "margin" and cycle.step["margin"] is None]
    one = [cycle for cycle in cycles if cycle.step["margin"] == 1]
    zero = [cycle for cycle in cycles if cycle.step["margin"] == 0]
    if not (reference and one and zero):
        raise BlockError("the plan lacks a margin read")
    result = dict(margin_one_mv=difference(reference[0]) - difference(one[0]),
                  margin_zero_mv=difference(zero[0]) - difference(reference[0]))
    for name, value in result.items():
        if not value > 0:
            raise BlockError(f"{name}: the margin read moved the sense nodes by {value:.1f} mV, the wrong way")
    return result


def block_parameters(waves, plan=None):
    """Every parameter but the offset, from the timing and bitline fixtures."""
    plan = blocks_plan() if plan is None else plan
    vdd, cycles = read_cycles(waves, plan)
    reads = [cycle for cycle in cycles if cycle.sae is not None]
    result = dict(clk_to_wle_ns=statistics.mean(cycle.wle - cycle.clk for cycle in reads) / NS)
    result.update(trim_delays(cycles))

    # the row with the smaller splits sets the line
    lines = [split_line(waves, cycles, vdd, address) for address in READ_ROWS]
    worst = min(lines, key=lambda line: line["mean_mv"])
    result.update((name, value) for name, value in worst.items() if name != "mean_mv")

    result.update(margins(waves, cycles))
    result["sense_rise_ns"], result["out_rise_ns"] = sense_and_out(reads, 1)
    result["sense_fall_ns"], result["out_fall_ns"] = sense_and_out(reads, -1)
    writes = [cycle for cycle in cycles if cycle.step["kind"] == "write"]
    if not writes:
        raise BlockError("the plan lacks a write")
    result["write_through_ns"] = (max(writes[0].latch) - writes[0].clk) / NS
    return result


def offset_mv(waves):
    """Split at which the amplifier first reads 1, half a step back; it must read 1 from there on."""
    vdd = checks.extremes(waves, "v(sae)", waves.start(), waves.stop())[1]
    if not 0.5 < vdd < 5.0:
        raise BlockError(f"sense-enable reaches only {vdd:.3f} V")
    decisions = []
    for index in range(len(offset_levels())):
        moment = (index * OFFSET_PERIOD_NS + OFFSET_SAE_NS + 1.5) * NS
        level = checks.value_at(waves, "v(q_int)", moment)
        if checks.is_midrail(level, vdd):
            raise BlockError(f"the output latch sits at {level:.3f} V at {moment / NS:.2f} ns")
        decisions.append(level > vdd / 2)
    if decisions[0] or not decisions[-1]:
        raise BlockError(f"the offset lies outside -{OFFSET_RANGE_MV:.0f} to {OFFSET_RANGE_MV:.0f} mV")
    first = decisions.index(True)
    if not all(decisions[first:]):
        raise BlockError("the amplifier's decision changes more than once over the ramp")
    return offset_levels()[first] - OFFSET_STEP_MV / 2


def storage_midrail(storage, vdd, plan=None):
    """Storage nodes of the block fixtures between 20% and 80% of VDD at the first or last sample."""
    plan = blocks_plan() if plan is None else plan
    first, last = bench.STORAGE_EDGE_NS * NS, (blocks_end_ns(plan) - bench.STORAGE_EDGE_NS) * NS
    for moment, taken in ((first, storage.start()), (last, storage.stop())):
        if abs(taken - moment) > checks.STORAGE_SLACK:
            raise BlockError(f"{storage.path.name} runs from {storage.start() / NS:.4f} to {storage.stop() / NS:.4f} ns,"
                             f" not from {first / NS:.4f} to {last / NS:.4f} ns")
    count = 0
    for node in blocks_storage_nodes():
        values = storage.column(f"v({node})")
        count += checks.is_midrail(values[0], vdd) or checks.is_midrail(values[-1], vdd)
    return count


# ---------------------------------------------------------------------------
# parameter file
# ---------------------------------------------------------------------------

def params_text(values, origin):
    """The model's parameter file: one header line, then one name and value a line."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BlockError(f"no value for {missing[0]}")
    width = max(map(len, PARAMETERS))
    lines = [f"# {origin}"]
    lines += [f"{name:<{width}s}  {values[name]:.6f}" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


def read_params(path):
    """The values of a parameter file; a missing, unknown, repeated or garbled line raises."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise BlockError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BlockError(f"{path} cannot be read: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in PARAMETERS or fields[0] in values:
            raise BlockError(f"{path} line {number} is not a known parameter and one value")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise BlockError(f"{path} line {number} holds a value that is not a number") from None
        if not math.isfinite(values[fields[0]]):
            raise BlockError(f"{path} line {number} holds a value that is not finite")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BlockError(f"{path} has no {missing[0]}")
    return values

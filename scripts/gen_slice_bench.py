#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_slice_bench.py  types out the whole-slice bench deck
# ---------------------------------------------------------------------------
"""Write the slice, write and standby bench decks."""

import argparse
import sys

PERIOD_NS = 10.0
FIRST_RISE_NS = 10.0
ROWS = 16
COLUMNS = 16
KEY_WORDS = (0x2AA, 0x155)
REQUEST_EDGES = 32
WAIT_CYCLES = 17

GROUPS = ("array", "decoder", "timing", "column", "io")
FLOPS = [f"a{bit}" for bit in range(10)] + ["d0", "d1", "we"]

# pattern words: slice row (A[6:3]) and mux position (A[2:0])
PATTERN = [(0, 0), (15, 0), (15, 7), (2, 7), (4, 0), (6, 7), (11, 7), (13, 0)]


def address(row, position):
    return ((112 + row) << 3) | position


def checkerboard(row, position):
    """Both bits of a word share the column parity, so a word is 00 or 11."""
    bit = (row + position) & 1
    return bit | (bit << 1)


def cycles():
    """Host pin values per rising edge, and the expected Q of each pattern cycle."""
    plan = []
    for edge in range(REQUEST_EDGES):
        plan.append(dict(cen=1, wen=0, oen=1, a=KEY_WORDS[edge % 2], d=0, kind="request"))
    plan.append(dict(cen=0, wen=1, oen=1, a=0, d=0, kind="release"))
    for _ in range(WAIT_CYCLES):
        plan.append(dict(cen=0, wen=1, oen=1, a=0, d=0, kind="wait"))
    for inverse in (0, 3):
        for row, position in PATTERN:
            word = checkerboard(row, position) ^ inverse
            plan.append(dict(cen=0, wen=0, oen=0, a=address(row, position), d=word,
                             kind="write", expect=word))
        for row, position in PATTERN:
            word = checkerboard(row, position) ^ inverse
            plan.append(dict(cen=0, wen=1, oen=0, a=address(row, position), d=0,
                             kind="read", expect=word, row=row, position=position))
    plan.append(dict(cen=1, wen=1, oen=0, a=0, d=0, kind="idle"))
    return plan


def rise_ns(index):
    return FIRST_RISE_NS + PERIOD_NS * index


def pwl(levels, edge_ps=100):
    """PWL of a pin that takes levels[k] half a period before rising edge k."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = rise_ns(index) - PERIOD_NS / 2
            points.append((start, levels[index - 1]))
            points.append((start + edge_ps / 1000.0, levels[index]))
    text = " ".join(f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"pwl({text})"


def cell_background(row, column):
    """Every cell starts opposite to the checkerboard, so the first writes flip it."""
    return 1 - ((row + column) & 1)


def deck(plan):
    lines = []
    add = lines.append
    common_head("Figtide slice: reset request, calibration, checkerboard and inverse", lines)
    add("vdd_ctrl     vdd_ctrl     0 {vdd}")
    add("")
    add("* The clock starts high so that the controller settles at its first falling")
    add("* edge before the first rising edge reaches the slice registers.")
    pin_sources(plan, lines, ["cen", "wen", "oen"] + [f"a{bit}" for bit in range(10)] + ["d0", "d1"])

    add("* calibration controller in Icarus, explicit bridge delays")
    host = ["clk", "cen", "wen"] + [f"a{bit}" for bit in range(9, -1, -1)] + ["d1", "d0", "q_int1", "q_int0"]
    outputs = (["cen", "wen"] + [f"a{bit}" for bit in range(9, -1, -1)] + ["d1", "d0"]
               + ["trim2", "trim1", "trim0", "margin_en", "margin_sign", "ready"])
    add(".model to_bits  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p")
    add(".model to_volts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f"
        " t_rise=100p t_fall=100p")
    add('.model ctrl     d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/calib_cosim.vvp"] delay=100p')
    add(f"a_in  [{' '.join(host)}]")
    add(f"+     [{' '.join('dig_' + name for name in host)}] to_bits")
    add(f"a_ctl [{' '.join('dig_' + name for name in host)}]")
    add(f"+     [{' '.join('out_' + name for name in outputs)}] ctrl")
    add(f"a_out [{' '.join('out_' + name for name in outputs)}]")
    add(f"+     [{' '.join('drive_' + name for name in outputs)}] to_volts")
    add("")
    add("* every controller output is buffered on transistors before the slice")
    add(".subckt ctrl_buffer in out vdd vss")
    add("xn1  mid in  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42")
    add("xp1  mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26")
    add("xn2  out mid vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58")
    add("xp2  out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58")
    add(".ends ctrl_buffer")
    for name in outputs:
        add(f"xbuf_{name:<12s} drive_{name:<12s} slice_{name:<12s} vdd_ctrl 0 ctrl_buffer")
    add("")

    names = ["cen", "wen"] + [f"a{bit}" for bit in range(10)] + ["d0", "d1",
             "trim0", "trim1", "trim2", "margin_en", "margin_sign", "ready"]
    slice_instance(lines, {name: f"slice_{name}" for name in names})
    initial_conditions(lines, cell_background)

    end_ns = rise_ns(len(plan) - 1) + PERIOD_NS / 2
    saved = ["clk", "q0", "q1", "rdy", "xslice.sae", "slice_trim0", "slice_trim1", "slice_trim2"]
    for column in sorted({8 * bit + position for _, position in PATTERN for bit in range(2)}):
        saved += [f"xslice.bl{column}", f"xslice.blb{column}"]
    save_lines(lines, saved)
    add(".save i(vdd_ctrl)")
    add(".option klu")
    add(f".tran 0.5n {end_ns:.1f}n")
    add("")

    add("* ready and trim code")
    release = next(index for index, step in enumerate(plan) if step["kind"] == "release")
    add(f".meas tran t_ready when v(rdy)='vdd/2' rise=1 td={rise_ns(release):.1f}n")
    add(f".meas tran ready_cycles param='ceil((t_ready-{rise_ns(release):.1f}e-9)/{PERIOD_NS:.1f}e-9)'")
    for bit in range(3):
        add(f".meas tran code_bit{bit} find v(slice_trim{bit}) at={end_ns - 1:.1f}n")
    add(".meas tran trim_code param='(code_bit0>vdd/2)+2*(code_bit1>vdd/2)+4*(code_bit2>vdd/2)'")
    add("* the last cycle is deselected, and RDY must then be low")
    add(f".meas tran rdy_last find v(rdy) at={end_ns - 1:.1f}n")
    add(".meas tran rdy_while_deselected param='rdy_last>vdd/2'")
    add("")
    midrail_check(lines, 0.5, end_ns - 0.5)

    add("* pattern: errors, access and split")
    read_checks(lines, plan)

    add("* supply current over the pattern, each group and total")
    first = next(index for index, step in enumerate(plan) if step["kind"] == "write")
    last = max(index for index, step in enumerate(plan) if step["kind"] in ("write", "read"))
    start_ns = rise_ns(first) - PERIOD_NS / 2
    stop_ns = rise_ns(last) + PERIOD_NS / 2
    add(f".meas tran i_ctrl avg i(vdd_ctrl) from={start_ns:.1f}n to={stop_ns:.1f}n")
    add(".meas tran supply_ctrl_ma param='-1e3*i_ctrl'")
    supply_measures(lines, start_ns, stop_ns, "1e3", "ma", "supply_slice_ma")
    add(".meas tran supply_ma param='supply_slice_ma+supply_ctrl_ma'")
    add("")
    add(".end")
    return "\n".join(lines) + "\n"


WRITE_STEPS = [
    # back-to-back writes of each polarity, two rows and both outer positions
    dict(cen=0, wen=0, a=address(15, 7), d=3, kind="write", row=15, position=7, expect=3),
    dict(cen=0, wen=0, a=address(14, 0), d=0, kind="write", row=14, position=0, expect=0),
    # read back both words and the two half-selected words
    dict(cen=0, wen=1, a=address(15, 7), d=0, kind="read", expect=3),
    dict(cen=0, wen=1, a=address(14, 0), d=0, kind="read", expect=0),
    dict(cen=0, wen=1, a=address(15, 0), d=0, kind="read", expect=3),
    dict(cen=0, wen=1, a=address(14, 7), d=0, kind="read", expect=0),
    dict(cen=1, wen=1, a=0, d=0, kind="idle"),
]


def write_background(row, column):
    """Each written cell starts opposite to its data, each half-selected word opposite to the race."""
    position = column % 8
    if row == 15:
        return 0 if position == 7 else 1
    if row == 14:
        return 1 if position == 0 else 0
    return cell_background(row, column)


def common_head(title, lines):
    add = lines.append
    add(title)
    add("* Generated by scripts/gen_slice_bench.py; edit the script, not this deck.")
    add("")
    add(".include $ROOT/circuit/slice.spice")
    add("")
    add("* supplies, one source for each block group")
    for group in GROUPS:
        add(f"vdd_{group:<8s} vdd_{group:<8s} 0 {{vdd}}")
    add("")


def pin_sources(plan, lines, names):
    add = lines.append
    add("* pins through 100 ohm with 100 ps edges")
    add("vclk     clk_source 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)")
    add("rclk     clk_source clk 100")
    for name in names:
        if name in ("cen", "wen", "oen"):
            levels = [step.get(name, 0) for step in plan]
        elif name.startswith("a"):
            levels = [(step["a"] >> int(name[1:])) & 1 for step in plan]
        else:
            levels = [(step["d"] >> int(name[1:])) & 1 for step in plan]
        add(f"v{name:<7s} {name}_source 0 {pwl(levels)}")
        add(f"r{name:<7s} {name}_source {name} 100")
    add("")


def static_pins(lines, levels):
    add = lines.append
    add("* static controller-side pins through 100 ohm")
    for name, level in levels.items():
        add(f"v{name:<12s} {name}_source 0 {'{vdd}' if level else '0'}")
        add(f"r{name:<12s} {name}_source {name} 100")
    add("")


def slice_instance(lines, inputs):
    add = lines.append
    add("* slice, Q loaded by 20 fF")
    add(f"xslice clk cen oen {inputs['cen']} {inputs['wen']} " + " ".join(inputs[f"a{bit}"] for bit in range(10))
        + f" {inputs['d0']} {inputs['d1']}")
    add(f"+ {inputs['trim0']} {inputs['trim1']} {inputs['trim2']} {inputs['margin_en']} {inputs['margin_sign']} {inputs['ready']}")
    add("+ q0 q1 rdy q_int0 q_int1")
    add("+ vdd_array vdd_decoder vdd_timing vdd_column vdd_io 0 slice")
    add("cq0  q0  0 20f")
    add("cq1  q1  0 20f")
    add("crdy rdy 0 20f")
    add("")


def initial_conditions(lines, background, wen_start=1):
    add = lines.append
    add("* initial conditions of every storage node")
    for row in range(ROWS):
        for column in range(COLUMNS):
            high = background(row, column)
            cell = f"xslice.xarray.x_r{row}_c{column}"
            add(f".ic v({cell}.q)={'{vdd}' if high else '0'} v({cell}.qb)={'0' if high else '{vdd}'}")
    for flop in FLOPS:
        start = wen_start if flop == "we" else 0
        node = f"xslice.xinput.xflop_{flop}"
        add(f".ic v({node}.m1)={'{vdd}' if start else '0'} v({node}.s1)={'0' if start else '{vdd}'}")
    add(".ic v(xslice.xinput.enable_latched_b)={vdd} v(xslice.xinput.enable_latched)=0")
    for bit in range(2):
        add(f".ic v(q_int{bit})=0 v(xslice.xsense{bit}.q_int_b)={{vdd}}")
    add("")


def storage_nodes():
    nodes = [f"xslice.xarray.x_r{row}_c{column}.q" for row in range(ROWS) for column in range(COLUMNS)]
    nodes += [f"xslice.xinput.xflop_{flop}.s1" for flop in FLOPS]
    nodes += ["xslice.xinput.enable_latched"] + [f"q_int{bit}" for bit in range(2)]
    return nodes


def save_lines(lines, saved, currents=True):
    add = lines.append
    add("* save only what is measured")
    add(".save " + " ".join(f"v({node})" for node in saved))
    nodes = storage_nodes()
    for start in range(0, len(nodes), 8):
        add(".save " + " ".join(f"v({node})" for node in nodes[start:start + 8]))
    if currents:
        add(".save " + " ".join(f"i(vdd_{group})" for group in GROUPS))


def midrail_check(lines, start_ns, end_ns):
    """A storage node between 20% and 80% of VDD at either end of the window counts."""
    add = lines.append
    add("* storage nodes at the start and end of the window")
    checks = []
    for moment, at_ns in (("start", start_ns), ("end", end_ns)):
        for index, node in enumerate(storage_nodes()):
            name = f"s_{moment}_{index}"
            add(f".meas tran {name} find v({node}) at={at_ns:.1f}n")
            checks.append(f"((({name})>0.2*vdd)*(({name})<0.8*vdd))")
    partial = []
    for start in range(0, len(checks), 16):
        name = f"midrail_part{start // 16}"
        add(f".meas tran {name} param='{'+'.join(checks[start:start + 16])}'")
        partial.append(name)
    add(f".meas tran midrail_nodes param='{'+'.join(partial)}'")
    add("")


def supply_measures(lines, start_ns, stop_ns, scale, unit, total):
    add = lines.append
    for group in GROUPS:
        add(f".meas tran i_{group} avg i(vdd_{group}) from={start_ns:.1f}n to={stop_ns:.1f}n")
        add(f".meas tran supply_{group}_{unit} param='-{scale}*i_{group}'")
    add(f".meas tran {total} param='" + "+".join(f"supply_{group}_{unit}" for group in GROUPS) + "'")
    add("")


def read_checks(lines, plan, access=True, split=True):
    """Q at the end of each access against the expected word, with access and split of reads."""
    add = lines.append
    errors, accesses, splits = [], [], []
    for index, step in enumerate(plan):
        if step["kind"] not in ("write", "read"):
            continue
        edge = rise_ns(index)
        for bit in range(2):
            name = f"q{bit}_c{index}"
            add(f".meas tran {name} find v(q{bit}) at={edge + 8:.1f}n")
            expected = (step["expect"] >> bit) & 1
            errors.append(f"({name}<vdd/2)" if expected else f"({name}>vdd/2)")
        if step["kind"] != "read":
            continue
        if access:
            for bit in range(2):
                name = f"access_c{index}_q{bit}"
                add(f".meas tran {name} trig v(clk) val='vdd/2' rise=1 td={edge - 1:.1f}n"
                    f" targ v(q{bit}) val='vdd/2' cross=1 td={edge:.1f}n")
                accesses.append(name)
        if split:
            for bit in range(2):
                column = 8 * bit + step["position"]
                expected = (step["expect"] >> bit) & 1
                high, low = (f"bl{column}", f"blb{column}") if expected else (f"blb{column}", f"bl{column}")
                name = f"split_c{index}_b{bit}"
                add(f".meas tran {name} find par('v(xslice.{high})-v(xslice.{low})')"
                    f" when v(xslice.sae)='vdd/2' rise=1 td={edge:.1f}n")
                splits.append(name)
    for start in range(0, len(errors), 16):
        add(f".meas tran errors_part{start // 16} param='{'+'.join(errors[start:start + 16])}'")
    add(".meas tran errors param='" + "+".join(f"errors_part{k}" for k in range((len(errors) + 15) // 16)) + "'")
    if accesses:
        fold(lines, "max", accesses, "access_ns", "1e9")
    if splits:
        fold(lines, "min", splits, "split_mv", "1e3")
    add("")


def fold(lines, function, names, result, scale):
    expression = names[0]
    for name in names[1:]:
        expression = f"{function}({expression},{name})"
    lines.append(f".meas tran {result} param='{scale}*{expression}'")


def write_deck():
    lines = []
    add = lines.append
    plan = WRITE_STEPS
    common_head("Figtide slice: back-to-back writes of each polarity, half-selected cells read back", lines)
    names = ["cen", "wen"] + [f"a{bit}" for bit in range(10)] + ["d0", "d1"]
    pin_sources([dict(step, oen=0) for step in plan], lines, names + ["oen"])
    static_pins(lines, dict(trim0=1, trim1=1, trim2=0, margin_en=0, margin_sign=0, ready=1))
    slice_instance(lines, {name: name for name in names + ["trim0", "trim1", "trim2", "margin_en", "margin_sign", "ready"]})
    initial_conditions(lines, write_background)
    end_ns = rise_ns(len(plan) - 1) + PERIOD_NS / 2
    saved = ["clk", "q0", "q1", "xslice.wl15", "xslice.wl14"]
    save_lines(lines, saved, currents=False)
    add("* The operating point of the whole slice did not converge at fs, so the run starts from")
    add("* the initial conditions. The storage check at 0.5 ns shows every stored node at a rail.")
    add(".option klu")
    add(f".tran 0.2n {end_ns:.1f}n uic")
    add("")
    add("* flip time from the far-end wordline at 50% to the cell node at 50%")
    flips = []
    for step_index, (row, position, edge) in enumerate(((15, 7, "rise"), (14, 0, "fall"))):
        start = rise_ns(step_index) - 1
        for bit in range(2):
            column = 8 * bit + position
            name = f"flip_r{row}_c{column}"
            add(f".meas tran {name} trig v(xslice.wl{row}) val='vdd/2' rise=1 td={start:.1f}n"
                f" targ v(xslice.xarray.x_r{row}_c{column}.q) val='vdd/2' {edge}=1 td={start:.1f}n")
            flips.append(name)
    fold(lines, "max", flips, "flip_ns", "1e9")
    add("")
    read_checks(lines, plan, access=False, split=False)
    midrail_check(lines, 0.5, end_ns - 0.5)
    add(".end")
    return "\n".join(lines) + "\n"


def standby_deck():
    lines = []
    add = lines.append
    plan = [dict(cen=1, wen=0, oen=0, a=address(15, 7), d=3, kind="idle") for _ in range(12)]
    common_head("Figtide slice: standby with CEn high, WEn low and the clock running", lines)
    names = ["cen", "wen"] + [f"a{bit}" for bit in range(10)] + ["d0", "d1"]
    pin_sources(plan, lines, names + ["oen"])
    static_pins(lines, dict(trim0=1, trim1=1, trim2=0, margin_en=0, margin_sign=0, ready=1))
    slice_instance(lines, {name: name for name in names + ["trim0", "trim1", "trim2", "margin_en", "margin_sign", "ready"]})
    initial_conditions(lines, cell_background, wen_start=0)
    end_ns = rise_ns(len(plan) - 1) + PERIOD_NS / 2
    save_lines(lines, ["clk"])
    add(".option klu")
    add(f".tran 0.5n {end_ns:.1f}n")
    add("")
    add("* mean supply over eight clock periods after two to settle")
    supply_measures(lines, rise_ns(2) - PERIOD_NS / 2, rise_ns(10) - PERIOD_NS / 2, "1e6", "ua", "current_ua")
    midrail_check(lines, 0.5, end_ns - 0.5)
    add(".end")
    return "\n".join(lines) + "\n"


DECKS = {"slice": lambda: deck(cycles()), "write": write_deck, "standby": standby_deck}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(DECKS), help="which deck to type out")
    parser.add_argument("output", help="deck to write, normally bench/BENCH.spice")
    args = parser.parse_args(argv)
    text = DECKS[args.bench]()
    try:
        with open(args.output, "w", encoding="ascii") as handle:
            handle.write(text)
    except OSError as error:
        sys.exit(f"gen_slice_bench: cannot write {args.output}: {error.strerror}")


if __name__ == "__main__":
    main(sys.argv[1:])

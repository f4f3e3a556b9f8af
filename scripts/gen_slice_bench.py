#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_slice_bench.py  types out the decks that run the slice
# ---------------------------------------------------------------------------
"""Write the slice, write, standby, read and calibration decks of the slice."""

import argparse
import sys

PERIOD_NS       = 10.0
FIRST_RISE_NS   = 10.0
SAMPLE_NS       = 4.5     # Q sample after each rising edge, before the pins move at 5 ns
STORAGE_EDGE_NS = 0.5     # storage window, this far inside the start and end of the run
HOLD_NS         = 2.0     # run on after RDY in the calibration deck, so the trim pins settle
ROWS            = 16
COLUMNS         = 16
POSITIONS       = 8
KEY_WORDS       = (0x2AA, 0x155)
ARRAY_INCLUDE   = ".include $ROOT/circuit/bitcell_array.spice"
REQUEST_EDGES   = 32
WAIT_CYCLES     = 17

GROUPS = ("array", "decoder", "timing", "column", "io")
FLOPS  = [f"a{bit}" for bit in range(10)] + ["d0", "d1", "write"]

# pattern words: slice row (A[6:3]) and mux position (A[2:0])
PATTERN = [(0, 0), (15, 0), (15, 7), (2, 7), (4, 0), (6, 7), (11, 7), (13, 0)]

# calibration words P and R, and the word the host reads while it waits
WORD_P    = (15, 7)
WORD_R    = (14, 7)
IDLE_WORD = (0, 1)


# ---------------------------------------------------------------------------
# words and backgrounds
# ---------------------------------------------------------------------------

def address(row, position):
    return ((112 + row) << 3) | position


def checkerboard(row, position):
    """Both bits of a word share the column parity, so a word is 00 or 11."""
    bit = (row + position) & 1
    return bit | (bit << 1)


def cell_background(row, column):
    """Every cell starts opposite to the checkerboard, so the first writes flip it."""
    return 1 - ((row + column) & 1)


def stored_word(background, row, position):
    return background(row, position) | (background(row, 8 + position) << 1)


# ---------------------------------------------------------------------------
# plans, one entry for each rising edge
# ---------------------------------------------------------------------------

def step(kind, cen=0, wen=1, oen=0, word=IDLE_WORD, d=0, expect=None, a=None):
    row, position = word
    return dict(kind=kind, cen=cen, wen=wen, oen=oen, d=d, expect=expect, row=row,
                position=position, a=address(row, position) if a is None else a)


def read(word, expect):
    return step("read", word=word, expect=expect)


def write(word, data):
    return step("write", wen=0, word=word, d=data, expect=data)


def request_steps():
    return [step("request", cen=1, wen=0, oen=1, a=KEY_WORDS[edge % 2])
            for edge in range(REQUEST_EDGES)]


def calibration_steps():
    steps = [step("release", oen=1)]
    steps += [step("wait", oen=1) for _ in range(WAIT_CYCLES)]
    return steps


def slice_plan(pattern=True):
    """Reset request, calibration, words P and R read back, checkerboard and inverse.

    The inverse is read one word behind its writes, so that Q moves in every
    read that follows a write, as it does in every read that follows a read.
    Without the pattern the plan ends after the read-back, for short runs.
    """
    plan = request_steps() + calibration_steps()
    plan += [read(word, stored_word(cell_background, *word)) for word in (WORD_P, WORD_R)]
    if not pattern:
        return plan + [step("deselect", cen=1)]

    words = [((row, position), checkerboard(row, position)) for row, position in PATTERN]
    plan += [write(word, data) for word, data in words]
    plan += [read(word, data) for word, data in words]

    inverse = [(word, data ^ 3) for word, data in words]
    plan.append(write(*inverse[0]))
    for previous, current in zip(inverse, inverse[1:]):
        plan.append(write(*current))
        plan.append(read(*previous))
    plan.append(read(*inverse[-1]))

    plan.append(step("deselect", cen=1))
    return plan


def read_plan():
    """Words P and R read at a fixed code with the margin off."""
    return [read(word, stored_word(cell_background, *word)) for word in (WORD_P, WORD_R)] + [
        step("deselect", cen=1)]


def calibration_plan():
    return request_steps() + calibration_steps()


def write_plan():
    """Back-to-back writes of each polarity, then all four words of both rows read back."""
    return [
        write((15, 7), 3),
        write((14, 0), 0),
        read((15, 7), 3),
        read((14, 0), 0),
        read((15, 0), 3),
        read((14, 7), 0),
        step("deselect", cen=1),
    ]


def standby_plan():
    return [step("deselect", cen=1, wen=0, word=(15, 7), d=3) for _ in range(12)]


def write_background(row, column):
    """Each written cell starts opposite to its data, each half-selected word opposite to the race."""
    position = column % 8
    if row == 15:
        return 0 if position == 7 else 1
    if row == 14:
        return 1 if position == 0 else 0
    return cell_background(row, column)


PLANS = {"slice": slice_plan, "read": read_plan, "calibration": calibration_plan,
         "write": write_plan, "standby": standby_plan}

# cells that each write of the write deck flips, with the direction of q
FLIPS = [(0, 15, 7, "rise"), (0, 15, 15, "rise"), (1, 14, 0, "fall"), (1, 14, 8, "fall")]


def rise_ns(index):
    return FIRST_RISE_NS + PERIOD_NS * index


def end_ns(plan):
    """One nanosecond past the last Q sample, so the last saved point always lies beyond it."""
    return rise_ns(len(plan) - 1) + SAMPLE_NS + 1.0


# ---------------------------------------------------------------------------
# vectors that each deck writes
# ---------------------------------------------------------------------------

# The array is simulated as its flat extraction, where the node q of cell
# x_r0_c0 is named x_r0_c0_q.
def cell_node(row, column, node):
    return f"xslice.xarray.x_r{row}_c{column}_{node}"


def storage_nodes():
    nodes = [cell_node(row, column, "q") for row in range(ROWS) for column in range(COLUMNS)]
    nodes += [f"xslice.xinput.xflop_{flop}.s1" for flop in FLOPS]
    nodes += ["xslice.xinput.enable_latched", "xslice.xinput.write_latched"]
    nodes += [f"q_int{bit}" for bit in range(2)]
    return nodes


def bitlines():
    return [f"xslice.bl{column}" for column in range(COLUMNS)] + [
        f"xslice.blb{column}" for column in range(COLUMNS)]


def sense_nodes():
    return [f"xslice.sense_{side}{bit}" for bit in range(2) for side in ("p", "n")]


def supplies(controller):
    return list(GROUPS) + (["ctrl"] if controller else [])


def waves(bench):
    """Names the checks use for the vectors of waves.txt, with the vector written for each."""
    controller = bench in ("slice", "calibration")
    side = "slice_" if controller else ""
    names = {"clk": "v(clk)", "cen": "v(cen)", "oen": "v(oen)", "vdd": "v(vdd_io)"}
    if bench in ("slice", "read", "write"):
        names.update(q0="v(q0)", q1="v(q1)", slice_cen=f"v({side}cen)", slice_wen=f"v({side}wen)")
    if bench in ("slice", "read"):
        names.update(sae="v(xslice.sae)")
        names.update({f"write_select{position}": f"v(xslice.xmux.write{position})"
                      for position in range(POSITIONS)})
        names.update({f"slice_a{bit}": f"v({side}a{bit})" for bit in range(3)})
        names.update({line: f"v({line})" for line in bitlines()})
    if bench == "slice":
        names.update({node: f"v({node})" for node in sense_nodes()})
    if controller:
        names.update(rdy="v(rdy)", ready="v(slice_ready)")
        names.update({f"trim{bit}": f"v(slice_trim{bit})" for bit in range(3)})
    if bench == "write":
        names.update({f"wl{row}": f"v(xslice.wl{row})" for row in (14, 15)})
        names.update({f"cell_r{row}_c{column}": f"v({cell_node(row, column, 'q')})"
                      for _, row, column, _ in FLIPS})
    if bench in ("slice", "standby"):
        names.update({f"supply_{group}": f"i(vdd_{group})" for group in supplies(controller)})
    return names


def written_vectors(bench):
    """Each vector once, in the order of waves(), as wrdata writes them."""
    return list(dict.fromkeys(waves(bench).values()))


def waves_start_ns(bench):
    """The slice's waves start half a cycle before the release, after the long request."""
    if bench == "slice":
        return rise_ns(REQUEST_EDGES) - PERIOD_NS / 2
    return 0.0


# ---------------------------------------------------------------------------
# deck sections
# ---------------------------------------------------------------------------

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


def common_head(title, lines):
    add = lines.append
    add(title)
    add("* Generated by scripts/gen_slice_bench.py. Edit the script, not this deck.")
    add("")
    add(".include $ROOT/circuit/slice.spice")
    add("* the array apart, so that its extraction can take its place")
    add(ARRAY_INCLUDE)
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
            levels = [step[name] for step in plan]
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


CONTROL_OUTPUTS = (["cen", "wen"] + [f"a{bit}" for bit in range(9, -1, -1)] + ["d1", "d0"]
                   + ["trim2", "trim1", "trim0", "margin_en", "margin_sign", "ready"])
HOST_PINS = ["cen", "wen"] + [f"a{bit}" for bit in range(10)] + ["d0", "d1"]


# bridge delays (ps): to bits, to volts and the cosimulation's own
BRIDGE_PS = (50, 100, 100)


def controller(lines, bridge_ps=BRIDGE_PS):
    add = lines.append
    to_bits, to_volts, cosim = bridge_ps
    add("vdd_ctrl     vdd_ctrl     0 {vdd}")
    add("vdd_half     vdd_half     0 {vdd/2}")
    add("")
    add("* calibration controller in Icarus, explicit bridge delays")
    host = ["clk", "cen", "wen"] + [f"a{bit}" for bit in range(9, -1, -1)] + ["d1", "d0", "q_int1", "q_int0"]
    add(f".model to_bits  adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={to_bits}p fall_delay={to_bits}p")
    add(".model to_volts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f"
        f" t_rise={to_volts}p t_fall={to_volts}p")
    add('.model ctrl     d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/calib_cosim.vvp"]'
        f" delay={cosim}p")
    add(f"a_in  [{' '.join(host)}]")
    add(f"+     [{' '.join('dig_' + name for name in host)}] to_bits")
    add(f"a_ctl [{' '.join('dig_' + name for name in host)}]")
    add(f"+     [{' '.join('out_' + name for name in CONTROL_OUTPUTS)}] ctrl")
    add(f"a_out [{' '.join('out_' + name for name in CONTROL_OUTPUTS)}]")
    add(f"+     [{' '.join('drive_' + name for name in CONTROL_OUTPUTS)}] to_volts")
    add("")
    add("* every controller output is buffered on transistors before the slice")
    add(".subckt ctrl_buffer in out vdd vss")
    add("xn1  mid in  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42")
    add("xp1  mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26")
    add("xn2  out mid vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58")
    add("xp2  out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58")
    add(".ends ctrl_buffer")
    for name in CONTROL_OUTPUTS:
        add(f"xbuf_{name:<12s} drive_{name:<12s} slice_{name:<12s} vdd_ctrl 0 ctrl_buffer")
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
            q, qb = cell_node(row, column, "q"), cell_node(row, column, "qb")
            add(f".ic v({q})={'{vdd}' if high else '0'} v({qb})={'0' if high else '{vdd}'}")
    for flop in FLOPS:
        node = f"xslice.xinput.xflop_{flop}"
        add(f".ic v({node}.m1)=0 v({node}.s1)={{vdd}}")
    gate = "xslice.xinput"
    add(f".ic v({gate}.enable_latched_b)={{vdd}} v({gate}.enable_latched)=0")
    high, low = ("{vdd}", "0") if wen_start else ("0", "{vdd}")
    add(f".ic v({gate}.write_latched_b)={high} v({gate}.write_latched)={low}")
    for bit in range(2):
        add(f".ic v(q_int{bit})=0 v(xslice.xsense{bit}.q_int_b)={{vdd}}")
    add("")


def grouped(prefix, items, size=8):
    return [prefix + " ".join(items[start:start + size]) for start in range(0, len(items), size)]


def save_lines(lines, bench):
    add = lines.append
    add("* save only what is measured")
    vectors = written_vectors(bench)
    if bench in ("slice", "calibration"):
        vectors.append("v(vdd_half)")
    vectors += [f"v({node})" for node in storage_nodes()]
    lines.extend(grouped(".save ", vectors))
    add("")


def control_block(lines, bench, plan):
    """Run, then write the waves, the storage nodes and the CPU time of each phase."""
    add = lines.append
    add(".control")
    add("set wr_singlescale")
    add("set wr_vecnames")
    add("set numdgt=7")
    add("* The controller's bridges would make ngspice lower trtol from 7 to 1 for the")
    add("* whole circuit and take three times the steps; keep the default.")
    add("set xtrtol=7")
    add("")

    if bench == "slice":
        add("* CPU time of the request, the calibration up to RDY and the pattern")
        add(f"stop when time > {rise_ns(REQUEST_EDGES):.1f}n")
        add("run")
        phase_record(lines, "request", ">")
        add("delete all")
        add("stop when v(rdy) > v(vdd_half)")
        add("resume")
        phase_record(lines, "calibration", ">>")
        add("delete all")
        add("resume")
        phase_record(lines, "pattern", ">>")
    elif bench == "calibration":
        add("* stop shortly after RDY")
        add("stop when v(rdy) > v(vdd_half)")
        add("run")
        add(f"let window_end = time[length(time)-1] + {HOLD_NS:.1f}e-9")
        add("delete all")
        add("stop when time > window_end")
        add("resume")
    else:
        add("run")

    add("")
    add("* waves at full resolution")
    names = written_vectors(bench)
    start = waves_start_ns(bench)
    if start > 0:
        add(f"compose cut-tstart values {start:.1f}n")
        add("cutout " + " ".join(names))
    add("wrdata waves.txt " + " ".join(names))

    add("")
    add("* storage nodes, one sample a cycle from the start to the end of the window")
    add("setplot tran1")
    add(f"compose lin-tstart values {STORAGE_EDGE_NS:.1f}n")
    if bench == "calibration":
        add(f"let sample_step = (window_end - {STORAGE_EDGE_NS:.1f}e-9) / {len(plan)}")
        add("compose lin-tstop values $&window_end")
        add("compose lin-tstep values $&sample_step")
    else:
        last = end_ns(plan) - STORAGE_EDGE_NS
        add(f"compose lin-tstop values {last:.1f}n")
        add(f"compose lin-tstep values {(last - STORAGE_EDGE_NS) / len(plan):.12f}n")
    storage = [f"v({node})" for node in storage_nodes()]
    add("linearize " + " ".join(storage))
    add("wrdata storage.txt " + " ".join(storage))
    add(".endc")
    add("")


def phase_record(lines, phase, redirect):
    lines.append("let phase_end = time[length(time)-1]")
    lines.append(f'echo "{phase} $&phase_end" {redirect} cpu.txt')
    lines.append("rusage time >> cpu.txt")


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

STATIC_DEFAULT = dict(trim0=1, trim1=1, trim2=0, margin_en=0, margin_sign=0, ready=1)


def controller_deck(bench, title, plan=None, bridge_ps=BRIDGE_PS):
    plan = PLANS[bench]() if plan is None else plan
    lines = []
    add = lines.append
    common_head(title, lines)
    add("* The clock starts high so that the controller settles at its first falling")
    add("* edge before the first rising edge reaches the slice registers.")
    pin_sources(plan, lines, ["oen"] + HOST_PINS)
    controller(lines, bridge_ps)
    names = HOST_PINS + ["trim0", "trim1", "trim2", "margin_en", "margin_sign", "ready"]
    slice_instance(lines, {name: f"slice_{name}" for name in names})
    initial_conditions(lines, cell_background)
    save_lines(lines, bench)
    add(".option klu")
    add(f".tran 0.5n {end_ns(plan):.1f}n")
    add("")
    control_block(lines, bench, plan)
    add(".end")
    return "\n".join(lines) + "\n"


def static_deck(bench, title, levels, background, transient, wen_start=1):
    plan = PLANS[bench]()
    lines = []
    add = lines.append
    common_head(title, lines)
    pin_sources(plan, lines, ["oen"] + HOST_PINS)
    static_pins(lines, levels)
    slice_instance(lines, {name: name for name in HOST_PINS + list(levels)})
    initial_conditions(lines, background, wen_start)
    save_lines(lines, bench)
    lines.extend(transient)
    add("")
    control_block(lines, bench, plan)
    add(".end")
    return "\n".join(lines) + "\n"


def slice_deck(pattern=True, bridge_ps=BRIDGE_PS):
    title = "Figtide slice: reset request, calibration, read-back" + (", checkerboard and inverse" if pattern else "")
    return controller_deck("slice", title, slice_plan(pattern), bridge_ps)


def calibration_deck():
    return controller_deck("calibration", "Figtide slice: reset request and calibration up to RDY")


def read_deck(code):
    levels = dict(STATIC_DEFAULT, trim0=code & 1, trim1=(code >> 1) & 1, trim2=(code >> 2) & 1)
    end = end_ns(read_plan())
    return static_deck("read", f"Figtide slice: words 1023 and 1015 read at trim code {code}", levels,
                       cell_background, [".option klu", f".tran 0.2n {end:.1f}n"])


def write_deck():
    end = end_ns(write_plan())
    transient = [
        "* The run starts from the operating point with every storage node held. Started from",
        "* the initial conditions alone (uic), the sense timing fired once at power-up and",
        "* flipped q_int, which sat near mid-rail at 0.5 ns.",
        ".option klu",
        f".tran 0.2n {end:.1f}n",
    ]
    return static_deck("write", "Figtide slice: back-to-back writes of each polarity, half-selected cells read back",
                       STATIC_DEFAULT, write_background, transient)


def standby_deck():
    end = end_ns(standby_plan())
    return static_deck("standby", "Figtide slice: standby with CEn high, WEn low and the clock running",
                       STATIC_DEFAULT, cell_background, [".option klu", f".tran 0.5n {end:.1f}n"], wen_start=0)


# ---------------------------------------------------------------------------
# read static noise margin of one array cell
# ---------------------------------------------------------------------------

SNM_CELL = (7, 7)


def snm_cell_node(row, column, node):
    """A cell node of the SNM deck, where the array sits at the top as xarray."""
    return f"xarray.x_r{row}_c{column}.{node}"


def snm_storage_nodes():
    return [snm_cell_node(row, column, node) for row in range(ROWS) for column in range(COLUMNS)
            if (row, column) != SNM_CELL for node in ("q", "qb")]


def snm_deck():
    row, column = SNM_CELL
    q, qb = snm_cell_node(row, column, "q"), snm_cell_node(row, column, "qb")
    lines = ["Figtide read static noise margin of one array cell",
             "* Generated by scripts/gen_slice_bench.py. Edit the script, not this deck.",
             "",
             ".include $ROOT/circuit/bitcell_array.spice",
             "",
             "* supplies",
             "vdd       vdd      0  {vdd}",
             "vss       vss      0  0",
             "",
             f"* Every bitline is held at vdd, the hardest read disturb. Row {row} is selected.",
             "vbitline  bitline  0  {vdd}",
             "vwordline wordline 0  {vdd}",
             "",
             "xarray"]
    lines += ["+ " + " ".join(["bitline"] * 8) for _ in range(4)]
    wordlines = ["wordline" if index == row else "vss" for index in range(ROWS)]
    lines += ["+ " + " ".join(wordlines[:8]), "+ " + " ".join(wordlines[8:]), "+ vdd vss bitcell_array", ""]

    lines.append(f"* Each storage node of cell x_r{row}_c{column} is driven in turn while the other is read.")
    lines.append("* A driving source reaches its node through 1 milliohm when in use and through")
    lines.append("* 1e15 ohm when not, so both half-cell curves come from the one cell in place.")
    lines += ["vforce_q   force_q   0  0", f"rforce_q   force_q   {q}   1m",
              "vforce_qb  force_qb  0  0", f"rforce_qb  force_qb  {qb}  1e15", ""]

    lines.append("* The other cells start from the slice bench's background for a short transient")
    lines.append("* after the sweeps, which shows that they hold it. A .nodeset slowed the sweeps")
    lines.append("* about tenfold, and the sweeps ignore .ic.")
    settings = []
    for node in snm_storage_nodes():
        cell_row, cell_column = (int(part[1:]) for part in node.split(".")[1].split("_")[1:])
        high = cell_background(cell_row, cell_column) == (node.endswith(".q"))
        settings.append(f"v({node})={'{vdd}' if high else '0'}")
    lines += grouped(".ic ", settings, 6)
    lines += ["", "* KLU cuts the sweep time by a fifth", ".option klu", ""]

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              "let supply = v(vdd)", 'set top = "$&supply"', "",
              "dc vforce_q 0 $top 10m", f"wrdata snm_q.txt v({q}) v({qb})", "",
              "alter rforce_q = 1e15", "alter rforce_qb = 1m",
              "dc vforce_qb 0 $top 10m", f"wrdata snm_qb.txt v({q}) v({qb})", ""]
    lines.append("* the other cells 1 ns after their release, for the storage check")
    lines += ["tran 10p 1n"]
    lines += grouped("wrdata storage.txt v(vdd) ", [f"v({node})" for node in snm_storage_nodes()], 510)
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"slice": slice_deck, "write": write_deck, "standby": standby_deck, "snm": snm_deck,
         "calibration": calibration_deck, "read": read_deck}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(DECKS), help="which deck to type out")
    parser.add_argument("output", help="deck to write, normally bench/BENCH.spice")
    parser.add_argument("--code", type=int, choices=range(8), default=3, help="trim code of the read deck")
    args = parser.parse_args(argv)
    text = read_deck(args.code) if args.bench == "read" else DECKS[args.bench]()
    try:
        with open(args.output, "w", encoding="ascii") as handle:
            handle.write(text)
    except OSError as error:
        sys.exit(f"gen_slice_bench: cannot write {args.output}: {error.strerror}")


if __name__ == "__main__":
    main(sys.argv[1:])

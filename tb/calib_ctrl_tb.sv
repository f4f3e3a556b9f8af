// ---------------------------------------------------------------------------
// calib_ctrl_tb.sv  self-checking testbench of the calibration controller
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module calib_ctrl_tb;

  localparam int         WIDTH    = 2;
  localparam real        PERIOD   = 10.0;
  localparam logic [9:0] ADDR_P   = 10'd1023;
  localparam logic [9:0] ADDR_R   = 10'd1015;
  localparam logic [9:0] KEY_HIGH = 10'h2AA;
  localparam logic [9:0] KEY_LOW  = 10'h155;

  typedef logic [WIDTH-1:0] word_t;

  // ---------------------------------------------------------------------------
  // clock, host bus and two macros sharing A, D and WEn
  // ---------------------------------------------------------------------------

  logic       clk     = 1'b0;
  bit         running = 1'b1;

  logic       host_cen   = 1'b1;
  logic       host_cen_b = 1'b1;
  logic       host_wen   = 1'b1;
  logic [9:0] host_a     = 10'd0;
  word_t      host_d     = '0;

  initial while (running) #(PERIOD / 2.0) clk = ~clk;

  logic       slice_cen,   slice_cen_b;
  logic       slice_wen,   slice_wen_b;
  logic [9:0] slice_a,     slice_a_b;
  word_t      slice_d,     slice_d_b;
  logic [2:0] trim,        trim_b;
  logic       margin_en,   margin_en_b;
  logic       margin_sign, margin_sign_b;
  logic       ready,       ready_b;
  word_t      q_int,       q_int_b;

  calib_ctrl #(.WIDTH(WIDTH)) dut (
    .clk, .host_cen, .host_wen, .host_a, .host_d, .q_int,
    .slice_cen, .slice_wen, .slice_a, .slice_d, .trim, .margin_en, .margin_sign, .ready
  );

  array_behaviour #(.WIDTH(WIDTH)) array_a (
    .clk, .cen(slice_cen), .wen(slice_wen), .a(slice_a), .d(slice_d),
    .trim, .margin_en, .margin_sign, .q_int
  );

  calib_ctrl #(.WIDTH(WIDTH)) dut_b (
    .clk, .host_cen(host_cen_b), .host_wen, .host_a, .host_d, .q_int(q_int_b),
    .slice_cen(slice_cen_b), .slice_wen(slice_wen_b), .slice_a(slice_a_b), .slice_d(slice_d_b),
    .trim(trim_b), .margin_en(margin_en_b), .margin_sign(margin_sign_b), .ready(ready_b)
  );

  array_behaviour #(.WIDTH(WIDTH)) array_b (
    .clk, .cen(slice_cen_b), .wen(slice_wen_b), .a(slice_a_b), .d(slice_d_b),
    .trim(trim_b), .margin_en(margin_en_b), .margin_sign(margin_sign_b), .q_int(q_int_b)
  );

  // RDY and Q pins as gated at the output driver, OEn low
  logic  rdy_pin, rdy_pin_b;
  word_t q_pin,   q_pin_b;

  assign rdy_pin   = ready & ~host_cen;
  assign rdy_pin_b = ready_b & ~host_cen_b;
  assign q_pin     = rdy_pin ? q_int : '0;
  assign q_pin_b   = rdy_pin_b ? q_int_b : '0;

  // ---------------------------------------------------------------------------
  // checks and monitors
  // ---------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("ok    %s", name);
    end else begin
      failed++;
      $display("FAIL  %s  (t = %0t)", name, $time);
    end
  endtask

  realtime t_release      = 0.0;
  realtime t_ready        = 0.0;
  int      ready_falls    = 0;
  int      ready_falls_b  = 0;
  int      slice_accesses = 0;

  always @(posedge ready)   t_ready = $realtime;
  always @(negedge ready)   ready_falls++;
  always @(negedge ready_b) ready_falls_b++;
  always @(posedge clk)     if (slice_cen === 1'b0) slice_accesses++;

  // unknown controller outputs at every edge while watched
  bit watch_unknown   = 1'b0;
  int unknown_outputs = 0;
  int sampled_edges   = 0;

  function automatic int unknown_count(input logic [9:0] a_bits, input word_t d_bits,
                                       input logic [2:0] trim_bits, input logic [4:0] flags);
    int n = 0;
    n += $isunknown(a_bits) ? 1 : 0;
    n += $isunknown(d_bits) ? 1 : 0;
    n += $isunknown(trim_bits) ? 1 : 0;
    for (int i = 0; i < 5; i++)
      n += $isunknown(flags[i]) ? 1 : 0;
    return n;
  endfunction

  task automatic sample_outputs;
    sampled_edges++;
    unknown_outputs += unknown_count(slice_a, slice_d, trim,
                                     {slice_cen, slice_wen, margin_en, margin_sign, ready});
  endtask

  always @(posedge clk) if (watch_unknown) sample_outputs();
  always @(negedge clk) if (watch_unknown) #1 sample_outputs();

  // slice inputs at every rising edge while traced
  typedef logic [18:0] access_t;

  bit      tracing = 1'b0;
  access_t trace[$];

  function automatic access_t access(input logic cen, input logic wen, input logic [9:0] a,
                                     input word_t d, input logic [2:0] code,
                                     input logic men, input logic msign);
    return {cen, wen, a, d, code, men, msign};
  endfunction

  always @(posedge clk)
    if (tracing)
      trace.push_back(access(slice_cen, slice_wen, slice_a, slice_d, trim, margin_en, margin_sign));

  // ---------------------------------------------------------------------------
  // host cycles, changed at the falling edge
  // ---------------------------------------------------------------------------

  int stimulus_seed = 17;

  task automatic cycle(input logic cen, input logic wen, input logic [9:0] a, input word_t d,
                       input logic cen_b = 1'b1);
    @(negedge clk);
    host_cen   <= cen;
    host_cen_b <= cen_b;
    host_wen   <= wen;
    host_a     <= a;
    host_d     <= d;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) cycle(1'b1, 1'b1, host_a, host_d);
  endtask

  task automatic write_word(input logic [9:0] a, input word_t d);
    cycle(1'b0, 1'b0, a, d);
  endtask

  // read through macro A, sampled once the output latch has settled
  task automatic read_word(input logic [9:0] a, output word_t q, output logic rdy);
    cycle(1'b0, 1'b1, a, '0);
    @(posedge clk);
    #(PERIOD * 0.3);
    q   = q_pin;
    rdy = rdy_pin;
  endtask

  task automatic request(input int edges = 32, input bit start_high = 1'b1);
    logic [9:0] key;
    key = start_high ? KEY_HIGH : KEY_LOW;
    repeat (edges) begin
      cycle(1'b1, 1'b0, key, word_t'($random(stimulus_seed)));
      key = ~key;
    end
  endtask

  task automatic release_reset(input logic cen_b = 1'b1);
    cycle(1'b0, 1'b1, 10'd0, '0, cen_b);
    @(posedge clk);
    t_release = $realtime;
  endtask

  task automatic wait_ready(input int cycles);
    for (int i = 0; i < cycles && !ready; i++)
      idle(1);
  endtask

  function automatic real ready_cycles();
    return (t_ready > t_release) ? (t_ready - t_release) / PERIOD : -1.0;
  endfunction

  // words P and R unlike the calibration pattern in at least one bit
  function automatic word_t p_word(input int seed);
    case (seed % 3)
      0:       return 2'b01;
      1:       return 2'b10;
      default: return 2'b11;
    endcase
  endfunction

  // smallest code at which every bit of macro A reads right under both margins
  function automatic int array_a_pass_code();
    int code = 0;
    for (int i = 0; i < WIDTH; i++) begin
      code = (array_a.pass_code_zero[i] > code) ? array_a.pass_code_zero[i] : code;
      code = (array_a.pass_code_one[i] > code) ? array_a.pass_code_one[i] : code;
    end
    return code;
  endfunction

  // calibrate macro A at the pass codes set beforehand and check the result
  task automatic calibrate_and_check(input string name, input int seed);
    word_t p_before, r_before, w_before, q;
    logic  rdy;
    int    pass_code;

    array_a.fill(seed);
    array_a.word[ADDR_P] = p_word(seed);
    array_a.word[ADDR_R] = ~p_word(seed);
    p_before  = array_a.word[ADDR_P];
    r_before  = array_a.word[ADDR_R];
    pass_code = array_a_pass_code();

    request();
    release_reset();
    wait_ready(30);
    idle(2);

    check({name, ": P restored"}, array_a.word[ADDR_P] === p_before);
    check({name, ": R restored"}, array_a.word[ADDR_R] === r_before);
    if (pass_code <= 6) begin
      check({name, ": ready"}, ready === 1'b1);
      check($sformatf("%s: trim = %0d", name, pass_code + 1), trim === 3'(pass_code + 1));
      check({name, ": ready within 16 cycles"}, ready_cycles() > 0.0 && ready_cycles() <= 16.0);
      read_word(ADDR_P, q, rdy);
      check({name, ": read P after ready"}, q === p_before && rdy === 1'b1);
      read_word(10'd5, q, rdy);
      check({name, ": read other word"}, q === array_a.word[5] && rdy === 1'b1);
    end else begin
      check({name, ": ready low"}, ready === 1'b0);
      check({name, ": trim stays 7"}, trim === 3'd7);
      check({name, ": slice deselected"}, slice_cen === 1'b1);
      w_before = array_a.word[9];
      write_word(10'd9, ~w_before);
      read_word(10'd9, q, rdy);
      check({name, ": RDY pin low with CEn low"}, rdy === 1'b0);
      check({name, ": Q held at zero"}, q === '0);
      check({name, ": slice deselected under host access"}, slice_cen === 1'b1);
      check({name, ": host write dropped"}, array_a.word[9] === w_before);
      check({name, ": ready still low"}, ready === 1'b0 && trim === 3'd7);
    end
  endtask

  // every register of the controller, random apart from the state encoding
  task automatic scramble(input int seed, input logic [4:0] encoding);
    int s;
    s = seed;
    @(negedge clk);
    #(PERIOD * 0.2);
    $deposit(dut.state,         encoding);
    $deposit(dut.code,          3'($random(s)));
    $deposit(dut.p_passed,      1'($random(s)));
    $deposit(dut.saved_p,       word_t'($random(s)));
    $deposit(dut.saved_r,       word_t'($random(s)));
    $deposit(dut.drive_cen,     1'($random(s)));
    $deposit(dut.drive_wen,     1'($random(s)));
    $deposit(dut.drive_a,       10'($random(s)));
    $deposit(dut.drive_d,       word_t'($random(s)));
    $deposit(dut.trim,          3'($random(s)));
    $deposit(dut.margin_en,     1'($random(s)));
    $deposit(dut.margin_sign,   1'($random(s)));
    $deposit(dut.ready,         1'($random(s)));
    $deposit(dut.last_key_edge, 1'($random(s)));
    $deposit(dut.last_phase,    1'($random(s)));
    $deposit(dut.alternation,   31'($random(s)));
    $deposit(dut.request,       1'($random(s)));
    $deposit(dut.cen_sampled,   1'($random(s)));
  endtask

  // ---------------------------------------------------------------------------
  // cases
  // ---------------------------------------------------------------------------

  initial begin
    word_t      q, p_before, r_before, w_before;
    logic       rdy;
    logic [2:0] trim_before;
    int         falls;
    int         falls_b;
    int         accesses;
    bit         ok;
    access_t    expected[$];
    access_t    got, want;

    // start from unknown state, the request beginning at the first edge
    array_a.fill(1);
    array_b.fill(2);
    array_a.word[ADDR_P] = 2'b01;
    array_a.word[ADDR_R] = 2'b10;
    array_a.set_pass_codes(3, 3);
    host_wen = 1'b0;
    host_a   = KEY_HIGH;
    request(31, 1'b0);
    @(negedge clk);
    #1;
    watch_unknown = 1'b1;
    array_a.unknown_inputs = 0;
    release_reset();
    wait_ready(30);
    for (int i = 0; i < 8; i++)
      read_word(10'(i), q, rdy);
    watch_unknown = 1'b0;
    $display("unknown_outputs = %0d", unknown_outputs);
    check("unknown start: no unknown output after the request", unknown_outputs == 0 && sampled_edges > 40);
    check("unknown start: no unknown slice input", array_a.unknown_inputs == 0);
    check("unknown start: ready and trim = 4", ready === 1'b1 && trim === 3'd4);
    check("unknown start: P and R restored", array_a.word[ADDR_P] === 2'b01 && array_a.word[ADDR_R] === 2'b10);

    // every pass code and the no-pass case
    for (int code = 0; code <= 7; code++) begin
      array_a.set_pass_codes(code, code);
      calibrate_and_check($sformatf("pass code %0d", code), 100 + code);
    end
    array_a.set_pass_codes(2, 5);
    calibrate_and_check("zero side 2, one side 5", 201);
    array_a.set_pass_codes(6, 0);
    calibrate_and_check("zero side 6, one side 0", 202);
    array_a.set_pass_codes(0, 7);
    calibrate_and_check("one side never passes", 205);
    array_a.set_pass_codes(7, 0);
    calibrate_and_check("zero side never passes", 206);

    // one bit late under both margins
    array_a.set_pass_codes(0, 0);
    array_a.pass_code_zero[1] = 4;
    array_a.pass_code_one[1]  = 4;
    calibrate_and_check("bit 1 at code 4, bit 0 at 0", 203);
    array_a.set_pass_codes(0, 0);
    array_a.pass_code_zero[0] = 1;
    array_a.pass_code_one[0]  = 1;
    calibrate_and_check("bit 0 at code 1, bit 1 at 0", 204);

    // one bit late under one margin only, so that every bit of both decisions counts
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      for (int sign = 0; sign < 2; sign++)
        for (int code = 1; code <= 7; code += 2) begin
          array_a.set_pass_codes(0, 0);
          if (sign)
            array_a.pass_code_one[bit_index] = code;
          else
            array_a.pass_code_zero[bit_index] = code;
          calibrate_and_check($sformatf("bit %0d alone at code %0d against %0d", bit_index, code, sign),
                              300 + 20 * bit_index + 10 * sign + code);
        end

    // cycle count and access sequence at code 2
    array_a.set_pass_codes(2, 2);
    array_a.word[ADDR_P] = 2'b10;
    array_a.word[ADDR_R] = 2'b01;
    request();
    trace.delete();
    cycle(1'b0, 1'b1, 10'd0, '0);
    tracing = 1'b1;
    @(posedge clk);
    t_release = $realtime;
    wait_ready(30);
    idle(1);
    tracing = 1'b0;
    $display("ready_cycles = %0.1f", ready_cycles());
    check("release to ready within 24 cycles", ready_cycles() > 0.0 && ready_cycles() <= 24.0);
    check("release to ready within 16 cycles", ready_cycles() > 0.0 && ready_cycles() <= 16.0);
    expected = '{
      access(1, 1, ADDR_P, 2'b00, 3'd7, 0, 0),
      access(1, 1, ADDR_R, 2'b00, 3'd7, 0, 0),
      access(0, 1, ADDR_P, 2'b00, 3'd7, 0, 0),
      access(0, 1, ADDR_R, 2'b00, 3'd7, 0, 0),
      access(0, 0, ADDR_P, 2'b00, 3'd7, 0, 0),
      access(0, 0, ADDR_R, 2'b11, 3'd7, 0, 0),
      access(0, 1, ADDR_P, 2'b00, 3'd3, 1, 0),
      access(0, 1, ADDR_R, 2'b00, 3'd3, 1, 1),
      access(0, 1, ADDR_P, 2'b00, 3'd1, 1, 0),
      access(0, 1, ADDR_R, 2'b00, 3'd1, 1, 1),
      access(0, 1, ADDR_P, 2'b00, 3'd2, 1, 0),
      access(0, 1, ADDR_R, 2'b00, 3'd2, 1, 1),
      access(0, 0, ADDR_P, 2'b10, 3'd7, 0, 0),
      access(0, 0, ADDR_R, 2'b01, 3'd7, 0, 0)
    };
    ok = trace.size() >= 16;
    for (int i = 0; i < 14 && ok; i++) begin
      got = trace[i + 1];
      want = expected[i];
      ok = want[18] ? got[18] === 1'b1 && got[4:0] === want[4:0] : got === want;
      if (!ok)
        $display("      edge %0d after release: %b, expected %b", i + 1, got, want);
    end
    check("access sequence at code 2", ok);
    got = trace[0];
    check("release edge deselected", got[18] === 1'b1);
    got = trace[15];
    check("first normal edge carries trim 3", got[4:2] === 3'd3);

    // deselect after ready, 1 and 20 cycles
    for (int length = 1; length <= 20; length += 19) begin
      falls = ready_falls;
      trim_before = trim;
      write_word(ADDR_P, 2'b11);
      write_word(ADDR_R, 2'b00);
      write_word(10'd300, 2'b10);
      idle(length);
      check($sformatf("deselect %0d: slice follows host", length),
            slice_cen === host_cen && slice_wen === host_wen && slice_a === host_a && slice_d === host_d);
      read_word(ADDR_P, q, rdy);
      check($sformatf("deselect %0d: word 1023 reads back", length), q === 2'b11 && rdy === 1'b1);
      read_word(ADDR_R, q, rdy);
      check($sformatf("deselect %0d: word 1015 reads back", length), q === 2'b00 && rdy === 1'b1);
      read_word(10'd300, q, rdy);
      check($sformatf("deselect %0d: word 300 reads back", length), q === 2'b10 && rdy === 1'b1);
      read_word(10'd301, q, rdy);
      check($sformatf("deselect %0d: word 301 reads back", length), q === array_a.word[301]);
      check($sformatf("deselect %0d: ready and trim kept", length),
            ready === 1'b1 && ready_falls == falls && trim === trim_before);
    end

    // request given during calibration
    array_a.set_pass_codes(5, 5);
    array_a.word[ADDR_P] = 2'b01;
    array_a.word[ADDR_R] = 2'b10;
    request();
    release_reset();
    request();
    check("request in calibration: first calibration completed", t_ready > t_release && t_ready < $realtime);
    check("request in calibration: P and R restored", array_a.word[ADDR_P] === 2'b01 && array_a.word[ADDR_R] === 2'b10);
    idle(1);
    #1;
    check("request in calibration: reset when complete", ready === 1'b0 && trim === 3'd7 && slice_cen === 1'b1);
    accesses = slice_accesses;
    idle(10);
    check("armed: no access before release", slice_accesses == accesses && ready === 1'b0);
    array_a.set_pass_codes(1, 1);
    release_reset();
    wait_ready(30);
    idle(1);
    check("request in calibration: recalibrated to trim 2", ready === 1'b1 && trim === 3'd2);
    check("request in calibration: P and R intact", array_a.word[ADDR_P] === 2'b01 && array_a.word[ADDR_R] === 2'b10);

    // host pulses and writes during calibration
    array_a.set_pass_codes(4, 4);
    w_before = array_a.word[40];
    request();
    release_reset();
    for (int i = 0; i < 3; i++) begin
      write_word(ADDR_P, 2'b11);
      idle(1);
      write_word(ADDR_R, 2'b00);
      write_word(10'd40, ~w_before);
    end
    read_word(ADDR_R, q, rdy);
    wait_ready(30);
    idle(1);
    check("host activity in calibration: trim 5 and ready", ready === 1'b1 && trim === 3'd5);
    check("host activity in calibration: P and R restored", array_a.word[ADDR_P] === 2'b01 && array_a.word[ADDR_R] === 2'b10);
    check("host activity in calibration: host writes dropped", array_a.word[40] === w_before);
    check("host activity in calibration: ready within 16 cycles", ready_cycles() > 0.0 && ready_cycles() <= 16.0);

    // two macros on one bus, 40 consecutive writes to macro B
    array_b.set_pass_codes(6, 6);
    request();
    release_reset(1'b0);
    wait_ready(30);
    idle(2);
    check("shared bus: both macros ready", ready === 1'b1 && ready_b === 1'b1 && trim === 3'd5 && trim_b === 3'd7);
    falls    = ready_falls;
    falls_b  = ready_falls_b;
    p_before = array_a.word[ADDR_P];
    w_before = array_a.word[KEY_HIGH];
    for (int i = 0; i < 8; i++)
      cycle(1'b1, 1'b0, 10'(1016 + i), word_t'(i), 1'b0);
    for (int i = 0; i < 16; i++)
      cycle(1'b1, 1'b0, i[0] ? KEY_LOW : KEY_HIGH, word_t'(i), 1'b0);
    for (int i = 0; i < 16; i++)
      cycle(1'b1, 1'b0, 10'h2A0 + 10'(i), word_t'(i + 1), 1'b0);
    idle(1);
    #1;
    check("shared bus: macro A kept ready and trim", ready === 1'b1 && ready_falls == falls && trim === 3'd5);
    check("shared bus: macro A words untouched", array_a.word[ADDR_P] === p_before && array_a.word[KEY_HIGH] === w_before);
    check("shared bus: macro B written", array_b.word[1016] === 2'd0 && array_b.word[1023] === 2'd3 &&
                                         array_b.word[KEY_LOW] === 2'd3 && array_b.word[10'h2AF] === 2'd0 &&
                                         ready_b === 1'b1 && ready_falls_b == falls_b);
    read_word(ADDR_P, q, rdy);
    check("shared bus: read of macro A after", q === p_before && rdy === 1'b1);

    // WEn low while deselected for 40 cycles
    falls = ready_falls;
    for (int i = 0; i < 40; i++)
      cycle(1'b1, 1'b0, KEY_HIGH, word_t'(i));
    for (int i = 0; i < 40; i++)
      cycle(1'b1, 1'b0, 10'(i * 37), word_t'(i));
    idle(1);
    #1;
    check("WEn low while deselected: no reset", ready === 1'b1 && ready_falls == falls && trim === 3'd5);
    read_word(ADDR_P, q, rdy);
    check("WEn low while deselected: read after", q === p_before && rdy === 1'b1);

    // One edge short of a request, and a broken alternation. Each check waits
    // past the falling edge, where the controller takes the last request bit.
    request(31);
    idle(1);
    #1;
    check("31 key edges: no reset", ready === 1'b1 && ready_falls == falls);
    request(31, 1'b0);
    request(31, 1'b0);
    idle(1);
    #1;
    check("broken alternation: no reset", ready === 1'b1 && ready_falls == falls);
    request(16);
    cycle(1'b1, 1'b0, 10'h2AB, '0);
    request(16, 1'b0);
    idle(1);
    #1;
    check("foreign address in a request: no reset", ready === 1'b1 && ready_falls == falls);
    request(32, 1'b0);
    idle(1);
    #1;
    check("request starting at the low key resets", ready === 1'b0 && trim === 3'd7);
    release_reset();
    wait_ready(30);
    idle(1);
    check("calibrated again after the low key request", ready === 1'b1 && trim === 3'd5);

    // every state encoding with random registers
    for (int encoding = 0; encoding < 32; encoding++) begin
      int  seed;
      bit  terminal;
      seed = 1000 + 7 * encoding;
      array_a.set_pass_codes(encoding % 8, encoding % 8);
      scramble(seed, 5'(encoding));
      idle(16);
      terminal = dut.state == dut.IDLE || dut.state == dut.ARMED || dut.state == dut.DONE;
      terminal = terminal && margin_en === 1'b0 && (ready === 1'b1 || slice_cen === 1'b1);
      check($sformatf("random start %0d: idle within 16 cycles", encoding), terminal);
      p_before = p_word(encoding);
      r_before = ~p_word(encoding + 1);
      array_a.word[ADDR_P] = p_before;
      array_a.word[ADDR_R] = r_before;
      request();
      release_reset();
      wait_ready(30);
      idle(2);
      if (encoding % 8 == 7)
        ok = ready === 1'b0 && trim === 3'd7 && slice_cen === 1'b1;
      else
        ok = ready === 1'b1 && trim === 3'(encoding % 8 + 1);
      check($sformatf("random start %0d: calibrates to code %0d", encoding, encoding % 8), ok);
      check($sformatf("random start %0d: P and R restored", encoding),
            array_a.word[ADDR_P] === p_before && array_a.word[ADDR_R] === r_before);
    end

    $display("%0d passed, %0d failed", passed, failed);
    running = 1'b0;
    if (failed > 0)
      $fatal(1);
    $finish(0);
  end

  // run time limit
  initial begin
    #(PERIOD * 20000);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1);
  end

endmodule

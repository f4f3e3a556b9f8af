// ---------------------------------------------------------------------------
// reset_tb.sv  reset request of the macro controller from any state
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

  localparam int         WIDTH         = 32;
  localparam real        PERIOD        = 10.0;
  localparam int         RANDOM_STARTS = 128;
  localparam logic [9:0] ADDR_P        = 10'd1023;
  localparam logic [9:0] ADDR_R        = 10'd1015;
  localparam logic [9:0] KEY_HIGH      = 10'h2AA;
  localparam logic [9:0] KEY_LOW       = 10'h155;

  typedef logic [WIDTH-1:0] word_t;

  // ---------------------------------------------------------------------------
  // clock, host bus, controller and array
  // ---------------------------------------------------------------------------

  logic       clk      = 1'b0;
  bit         running  = 1'b1;
  logic       host_cen = 1'b1;
  logic       host_wen = 1'b1;
  logic [9:0] host_a   = 10'd0;
  word_t      host_d   = '0;

  initial while (running) #(PERIOD / 2.0) clk = ~clk;

  logic       slice_cen;
  logic       slice_wen;
  logic [9:0] slice_a;
  word_t      slice_d;
  logic [2:0] trim;
  logic       margin_en;
  logic       margin_sign;
  logic       ready;
  word_t      q_int;

`ifdef NETLIST
  calib_ctrl dut (
`else
  calib_ctrl #(.WIDTH(WIDTH)) dut (
`endif
    .clk, .host_cen, .host_wen, .host_a, .host_d, .q_int,
    .slice_cen, .slice_wen, .slice_a, .slice_d, .trim, .margin_en, .margin_sign, .ready
  );

  array_behaviour #(.WIDTH(WIDTH)) array (
    .clk, .cen(slice_cen), .wen(slice_wen), .a(slice_a), .d(slice_d),
    .trim, .margin_en, .margin_sign, .q_int
  );

  // ---------------------------------------------------------------------------
  // unknown outputs and failed checks
  // ---------------------------------------------------------------------------

  localparam int OUTPUT_BITS = 3 + 10 + WIDTH + 3 + 2;

  typedef logic [OUTPUT_BITS-1:0] outputs_t;

  outputs_t outputs;
  outputs_t seen_unknown    = '0;
  bit       watching        = 1'b0;
  int       unknown_outputs = 0;
  int       failures        = 0;
  int       samples         = 0;

  assign outputs = {slice_cen, slice_wen, slice_a, slice_d, trim, margin_en, margin_sign, ready};

  task automatic sample_outputs;
    samples++;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i]))
        seen_unknown[i] = 1'b1;
  endtask

  always @(posedge clk) if (watching) sample_outputs();
  always @(negedge clk) if (watching) #1 sample_outputs();

  task automatic check(input string name, input bit ok);
    if (!ok) begin
      failures++;
      $display("FAIL  %s  (t = %0t)", name, $time);
    end
  endtask

  // ---------------------------------------------------------------------------
  // host cycles, changed at the falling edge
  // ---------------------------------------------------------------------------

  int stimulus_seed = 29;

  task automatic cycle(input logic cen, input logic wen, input logic [9:0] a, input word_t d);
    @(negedge clk);
    host_cen <= cen;
    host_wen <= wen;
    host_a   <= a;
    host_d   <= d;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) cycle(1'b1, 1'b1, 10'($random(stimulus_seed)), word_t'($random(stimulus_seed)));
  endtask

  task automatic request(input bit start_high);
    logic [9:0] key;
    key = start_high ? KEY_HIGH : KEY_LOW;
    repeat (32) begin
      cycle(1'b1, 1'b0, key, word_t'($random(stimulus_seed)));
      key = ~key;
    end
  endtask

  // every register of the controller, from the register list of the build
  task automatic scramble(input int seed);
    int s;
    s = seed;
    @(negedge clk);
    #(PERIOD * 0.2);
    `include "registers.svh"
  endtask

  // ---------------------------------------------------------------------------
  // one start, from the request to two host accesses
  // ---------------------------------------------------------------------------

  task automatic reset_and_calibrate(input string name, input int seed, input int pass_code);
    word_t p_before, r_before, word;
    int    cycles;
    int    address;

    // The last request bit reaches the controller at the falling edge after
    // the 32nd key edge, where the release is put on the pins. Every output
    // counts from just after that edge.
    request(seed % 2 == 0);
    cycle(1'b0, 1'b1, 10'd0, '0);
    #1;
    seen_unknown = '0;
    watching     = 1'b1;

    // A random start can have written any word before the request, so the
    // array is filled only now.
    array.fill(seed);
    array.set_pass_codes(pass_code, pass_code);
    p_before = array.word[ADDR_P];
    r_before = array.word[ADDR_R];
    address  = 1 + seed % 1000;
    word     = word_t'($random(stimulus_seed));

    @(posedge clk);
    cycles = 0;
    while (ready !== 1'b1 && cycles < 30) begin
      @(negedge clk);
      #1;
      cycles++;
    end
    idle(2);

    check({name, ": P restored"}, array.word[ADDR_P] === p_before);
    check({name, ": R restored"}, array.word[ADDR_R] === r_before);
    if (pass_code <= 6) begin
      check({name, ": ready within 24 cycles"}, ready === 1'b1 && cycles <= 24);
      check({name, ": trim one above the pass code"}, trim === 3'(pass_code + 1));
    end else begin
      check({name, ": ready low without a passing code"}, ready === 1'b0);
      check({name, ": trim 7 without a passing code"}, trim === 3'd7);
    end

    // a write and a read through the host pins
    cycle(1'b0, 1'b0, 10'(address), word);
    cycle(1'b0, 1'b1, 10'(address), '0);
    @(posedge clk);
    #(PERIOD * 0.3);
    if (pass_code <= 6)
      check({name, ": host word written and read"}, array.word[address] === word && q_int === word);
    else
      check({name, ": host write dropped"}, array.word[address] !== word);
    idle(2);

    watching = 1'b0;
    unknown_outputs += $countones(seen_unknown);
    if (seen_unknown != '0)
      $display("      %s: unknown output bits %b", name, seen_unknown);
  endtask

  // ---------------------------------------------------------------------------
  // starts from unknown and from random registers
  // ---------------------------------------------------------------------------

  initial begin
    // every register unknown from power-up, pins idle for three cycles
    idle(3);
    reset_and_calibrate("unknown start", 2, 3);

    for (int start = 0; start < RANDOM_STARTS; start++) begin
      scramble(5000 + start);
      idle(start % 4);
      reset_and_calibrate($sformatf("random start %0d", start), 100 + start, start % 8);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    running = 1'b0;
    if (unknown_outputs > 0 || failures > 0)
      $fatal(1);
    $finish(0);
  end

  // run time limit
  initial begin
    #(PERIOD * 100 * (RANDOM_STARTS + 1));
    $display("reset test stopped by its run time limit");
    $fatal(2);
  end

endmodule

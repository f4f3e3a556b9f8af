// ---------------------------------------------------------------------------
// figtide_tb.sv  self-checking testbench of the macro model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module figtide_tb;

  localparam real        PERIOD_NS     = 10.0;
  localparam real        SAMPLE_NS     = 4.5;
  localparam int         REQUEST_EDGES = 32;
  localparam int         READY_LIMIT   = 24;
  localparam logic [9:0] KEY_HIGH      = 10'h2AA;
  localparam logic [9:0] KEY_LOW       = 10'h155;
  localparam logic [9:0] WORD_P        = 10'd1023;
  localparam logic [9:0] WORD_R        = 10'd1015;
  localparam logic [2:0] SHORT_CODE    = 3'd0;

  // ---------------------------------------------------------------------------
  // clock, pins and model
  // ---------------------------------------------------------------------------

  logic        CLK = 1'b1;
  logic        CEn = 1'b1;
  logic        WEn = 1'b1;
  logic        OEn = 1'b1;
  logic [9:0]  A   = '0;
  logic [31:0] D   = '0;
  wire  [31:0] Q;
  wire         RDY;

  figtide_model dut (.CLK, .CEn, .WEn, .OEn, .A, .D, .Q, .RDY);

  always #(PERIOD_NS / 2) CLK = ~CLK;

  // ---------------------------------------------------------------------------
  // checks
  // ---------------------------------------------------------------------------

  int passed   = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("ok    %s", name);
    end else begin
      failures++;
      $display("FAIL  %s  (t = %0t)", name, $time);
    end
  endtask

  realtime edge_time;

  // The host's pins move at the falling edge, half a cycle before the
  // registers take them; the task returns at the rising edge.
  task automatic access(input logic cen, input logic wen, input logic oen, input logic [9:0] address,
                        input logic [31:0] data);
    @(negedge CLK);
    CEn = cen;
    WEn = wen;
    OEn = oen;
    A   = address;
    D   = data;
    @(posedge CLK);
    edge_time = $realtime;
  endtask

  // one access, then Q sampled late in the high phase
  task automatic access_sample(input logic cen, input logic wen, input logic oen, input logic [9:0] address,
                               input logic [31:0] data, output logic [31:0] sampled);
    access(cen, wen, oen, address, data);
    #(SAMPLE_NS);
    sampled = Q;
  endtask

  task automatic write_word(input logic [9:0] address, input logic [31:0] data);
    logic [31:0] sampled;
    access_sample(1'b0, 1'b0, 1'b1, address, data, sampled);
    check($sformatf("write of word %0d with OEn high leaves Q at zero", address), sampled === '0);
  endtask

  task automatic read_word(input logic [9:0] address, output logic [31:0] sampled);
    access_sample(1'b0, 1'b1, 1'b0, address, '0, sampled);
  endtask

  task automatic read_check(input logic [9:0] address, input logic [31:0] expected);
    logic [31:0] sampled;
    read_word(address, sampled);
    check($sformatf("read of word %0d gives %h", address, expected), sampled === expected);
  endtask

  // ---------------------------------------------------------------------------
  // reset request and calibration
  // ---------------------------------------------------------------------------

  realtime ready_time = -1.0;

  always @(posedge RDY)
    if (ready_time < 0.0)
      ready_time = $realtime;

  task automatic calibrate(input string label);
    realtime     release_time;
    int          waited;
    bit          quiet;
    logic [31:0] sampled;

    for (int edge_index = 0; edge_index < REQUEST_EDGES; edge_index++)
      access(1'b1, 1'b0, 1'b1, (edge_index % 2) ? KEY_LOW : KEY_HIGH, '0);
    ready_time = -1.0;

    // the host reads with OEn low while it waits, and sees zeros
    quiet = 1'b1;
    access_sample(1'b0, 1'b1, 1'b0, WORD_P, '0, sampled);
    release_time = edge_time;
    if (ready_time <= release_time)
      ready_time = -1.0;
    quiet &= (sampled === '0) && (RDY === 1'b0);
    waited = 1;
    while (ready_time < 0.0 && waited < READY_LIMIT) begin
      access_sample(1'b0, 1'b1, 1'b0, WORD_P, '0, sampled);
      if (ready_time < 0.0)
        quiet &= (sampled === '0) && (RDY === 1'b0);
      waited++;
    end
    check($sformatf("%s: Q and RDY stay low during calibration", label), quiet);
    check($sformatf("%s: RDY rises within %0d cycles of the release", label, READY_LIMIT),
          ready_time > 0.0 && ready_time - release_time <= READY_LIMIT * PERIOD_NS);
    $display("      %s: RDY after %0d cycles, trim code %0d", label,
             $rtoi($ceil((ready_time - release_time) / PERIOD_NS - 1e-9)), dut.trim);
    check($sformatf("%s: the trim code is known and above 0", label), !$isunknown(dut.trim) && dut.trim != 3'd0);
  endtask

  // ---------------------------------------------------------------------------
  // test sequence
  // ---------------------------------------------------------------------------

  logic [31:0] sampled;
  logic [31:0] sampled_zero;
  logic [2:0]  calibrated;
  int          wrong_bits;

  initial begin
    // power-up, reset request and calibration
    calibrate("first calibration");
    calibrated = dut.trim;

    // writes with OEn high, then reads
    write_word(10'd0,   32'hA5A5_0F0F);
    write_word(10'd513, 32'h1234_5678);
    write_word(WORD_P,  32'hFFFF_0000);
    write_word(WORD_R,  32'h0000_FFFF);
    read_check(10'd0,   32'hA5A5_0F0F);
    read_check(10'd513, 32'h1234_5678);
    read_check(WORD_P,  32'hFFFF_0000);
    read_check(WORD_R,  32'h0000_FFFF);

    // write-through: a write with OEn low returns the written word
    access_sample(1'b0, 1'b0, 1'b0, 10'd77, 32'hDEAD_BEEF, sampled);
    check("write with OEn low returns D on Q", sampled === 32'hDEAD_BEEF);
    read_check(10'd77, 32'hDEAD_BEEF);

    // disabled cycle: Q and RDY low at once, no write, code and flag kept
    access(1'b1, 1'b0, 1'b0, 10'd77, 32'h0BAD_F00D);
    #(1.0);
    check("CEn high sets Q to zero within the cycle", Q === '0);
    #(SAMPLE_NS - 1.0);
    check("CEn high keeps Q at zero", Q === '0);
    check("CEn high takes RDY low", RDY === 1'b0);
    check("a disabled cycle keeps the trim code", dut.trim === calibrated);
    read_check(10'd77, 32'hDEAD_BEEF);
    check("RDY is high again once CEn is low", RDY === 1'b1);

    // OEn high: Q zero, and Q follows OEn at any time in the cycle
    access_sample(1'b0, 1'b1, 1'b1, 10'd513, '0, sampled);
    check("a read with OEn high leaves Q at zero", sampled === '0);
    OEn = 1'b0;
    #(0.4);
    check("OEn falling in the cycle drives the word on Q", Q === 32'h1234_5678);
    OEn = 1'b1;
    #(0.4);
    check("OEn rising in the cycle sets Q to zero", Q === '0);

    // a code too short for the corner: reads of ones and zeros must fail
    write_word(10'd300, '1);
    write_word(10'd301, '0);
    force dut.trim = SHORT_CODE;
    read_word(10'd300, sampled);
    read_word(10'd301, sampled_zero);
    wrong_bits = $countones(~sampled) + $countones(sampled_zero);
    $display("      code %0d: %0d of 64 bits read wrong", SHORT_CODE, wrong_bits);
    check($sformatf("reads at the forced code %0d fail", SHORT_CODE), wrong_bits > 0);
    release dut.trim;
    read_check(10'd300, '1);
    read_check(10'd301, '0);

    // a second calibration restores words P and R
    write_word(WORD_P, 32'h5555_AAAA);
    write_word(WORD_R, 32'hAAAA_5555);
    calibrate("second calibration");
    read_check(WORD_P, 32'h5555_AAAA);
    read_check(WORD_R, 32'hAAAA_5555);
    read_check(10'd0,  32'hA5A5_0F0F);

    access(1'b1, 1'b1, 1'b1, '0, '0);
    $display("      %0d checks passed", passed);
    $display("failures = %0d", failures);
    $finish;
  end

  // run time limit
  initial begin
    #(PERIOD_NS * 500);
    check("the sequence ends within 500 cycles", 1'b0);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

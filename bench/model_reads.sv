// ---------------------------------------------------------------------------
// model_reads.sv  model calibration and read-back for the model bench
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module model_reads;

  localparam real        PERIOD_NS     = 10.0;
  localparam real        SAMPLE_NS     = 4.5;
  localparam int         REQUEST_EDGES = 32;
  localparam int         READY_LIMIT   = 24;
  localparam logic [9:0] KEY_HIGH      = 10'h2AA;
  localparam logic [9:0] KEY_LOW       = 10'h155;
  localparam logic [9:0] WORD_P        = 10'd1023;
  localparam logic [9:0] WORD_R        = 10'd1015;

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
  // pin events
  // ---------------------------------------------------------------------------

  realtime     changed [32];
  logic [31:0] previous_q = 'x;
  realtime     ready_time = -1.0;

  always @(Q) begin
    for (int bit_index = 0; bit_index < 32; bit_index++)
      if (Q[bit_index] !== previous_q[bit_index])
        changed[bit_index] = $realtime;
    previous_q = Q;
  end

  always @(posedge RDY)
    if (ready_time < 0.0)
      ready_time = $realtime;

  // ---------------------------------------------------------------------------
  // accesses
  // ---------------------------------------------------------------------------

  realtime edge_time;

  // The host's pins move at the falling edge, half a cycle before the slice
  // registers take them.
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

  int  errors = 0;
  real access_ns = 0.0;

  // one read: the word must come out, and every bit of Q must move
  task automatic read_back(input logic [9:0] address, input logic [31:0] expected);
    real worst;
    access(1'b0, 1'b1, 1'b0, address, '0);
    #(SAMPLE_NS);
    for (int bit_index = 0; bit_index < 32; bit_index++)
      errors += (Q[bit_index] !== expected[bit_index]);
    worst = 0.0;
    for (int bit_index = 0; bit_index < 32; bit_index++) begin
      if (changed[bit_index] <= edge_time) begin
        $display("model_reads: Q%0d does not move in the read of word %0d", bit_index, address);
        $finish;
      end
      if (changed[bit_index] - edge_time > worst)
        worst = changed[bit_index] - edge_time;
    end
    if (worst > access_ns)
      access_ns = worst;
  endtask

  // ---------------------------------------------------------------------------
  // reset request, calibration, words P and R written and read back
  // ---------------------------------------------------------------------------

  realtime release_time;
  int      waited;

  initial begin
    for (int edge_index = 0; edge_index < REQUEST_EDGES; edge_index++)
      access(1'b1, 1'b0, 1'b1, (edge_index % 2) ? KEY_LOW : KEY_HIGH, '0);
    access(1'b0, 1'b1, 1'b1, '0, '0);
    release_time = edge_time;
    if (ready_time <= release_time)
      ready_time = -1.0;

    waited = 0;
    while (ready_time < 0.0 && waited < READY_LIMIT) begin
      access(1'b0, 1'b1, 1'b1, '0, '0);
      waited++;
    end
    #(SAMPLE_NS);
    if (ready_time < 0.0) begin
      $display("model_reads: RDY never rose within %0d cycles of the release", READY_LIMIT);
      $finish;
    end

    access(1'b0, 1'b0, 1'b0, WORD_P, '1);
    access(1'b0, 1'b0, 1'b0, WORD_R, '0);
    read_back(WORD_P, '1);
    read_back(WORD_R, '0);
    access(1'b1, 1'b1, 1'b1, '0, '0);

    $display("trim_code = %0d", dut.trim);
    $display("split_mv = %.3f", dut.split_mv);
    $display("access_ns = %.4f", access_ns);
    $display("ready_cycles = %0d", $rtoi($ceil((ready_time - release_time) / PERIOD_NS - 1e-9)));
    $display("errors = %0d", errors);
    $finish;
  end

endmodule

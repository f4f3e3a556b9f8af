// ---------------------------------------------------------------------------
// array_behaviour.sv  behavioural slice array for the controller testbench
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module array_behaviour #(
  parameter WIDTH = 2
) (
  input  logic             clk,
  input  logic             cen,
  input  logic             wen,
  input  logic [9:0]       a,
  input  logic [WIDTH-1:0] d,
  input  logic [2:0]       trim,
  input  logic             margin_en,
  input  logic             margin_sign,
  output logic [WIDTH-1:0] q_int
);

  localparam real Q_DELAY = 2.0;

  logic [WIDTH-1:0] word [0:1023];

  // smallest code at which a margin read is right, per bit and margin sign
  int pass_code_zero [WIDTH];
  int pass_code_one  [WIDTH];

  int unknown_inputs = 0;

  task automatic set_pass_codes(input int zero, input int one);
    for (int i = 0; i < WIDTH; i++) begin
      pass_code_zero[i] = zero;
      pass_code_one[i]  = one;
    end
  endtask

  // A bit read under margin below its pass code comes out inverted.
  function automatic logic [WIDTH-1:0] margin_read(input logic [WIDTH-1:0] stored);
    logic [WIDTH-1:0] read;
    for (int i = 0; i < WIDTH; i++)
      read[i] = stored[i] ^ (trim < (margin_sign ? pass_code_one[i] : pass_code_zero[i]));
    return read;
  endfunction

  task automatic fill(input int seed);
    int state;
    state = seed;
    for (int i = 0; i < 1024; i++)
      word[i] = $random(state);
  endtask

  // Slice registers capture at the rising edge and the output latch follows
  // the read, or the written word in a write.
  always @(posedge clk) begin
    if ($isunknown(cen)) begin
      unknown_inputs++;
      q_int <= #Q_DELAY {WIDTH{1'bx}};
    end else if (!cen) begin
      if ($isunknown({wen, a, trim, margin_en, margin_sign}) || (!wen && $isunknown(d))) begin
        unknown_inputs++;
        q_int <= #Q_DELAY {WIDTH{1'bx}};
      end else if (!wen) begin
        word[a] = d;
        q_int <= #Q_DELAY d;
      end else if (margin_en) begin
        q_int <= #Q_DELAY margin_read(word[a]);
      end else begin
        q_int <= #Q_DELAY word[a];
      end
    end
  end

endmodule

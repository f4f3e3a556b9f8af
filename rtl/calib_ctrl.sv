// ---------------------------------------------------------------------------
// calib_ctrl.sv  calibration controller of the sense timing
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module calib_ctrl #(
  parameter WIDTH = 2
) (
  input  logic             clk,
  input  logic             host_cen,
  input  logic             host_wen,
  input  logic [9:0]       host_a,
  input  logic [WIDTH-1:0] host_d,
  input  logic [WIDTH-1:0] q_int,
  output logic             slice_cen,
  output logic             slice_wen,
  output logic [9:0]       slice_a,
  output logic [WIDTH-1:0] slice_d,
  output logic [2:0]       trim,
  output logic             margin_en,
  output logic             margin_sign,
  output logic             ready
);

  // request key and calibration words
  localparam logic [9:0] KEY_HIGH = 10'h2AA;
  localparam logic [9:0] KEY_LOW  = 10'h155;
  localparam logic [9:0] ADDR_P   = 10'd1023;
  localparam logic [9:0] ADDR_R   = 10'd1015;

  // states, calibration steps in access order with P steps even
  localparam logic [4:0] IDLE      = 5'd0;
  localparam logic [4:0] ARMED     = 5'd1;
  localparam logic [4:0] SETTLE_0  = 5'd2;
  localparam logic [4:0] SETTLE_1  = 5'd3;
  localparam logic [4:0] SAVE_P    = 5'd4;
  localparam logic [4:0] SAVE_R    = 5'd5;
  localparam logic [4:0] CLEAR_P   = 5'd6;
  localparam logic [4:0] SET_R     = 5'd7;
  localparam logic [4:0] PROBE_0_P = 5'd8;
  localparam logic [4:0] PROBE_0_R = 5'd9;
  localparam logic [4:0] PROBE_1_P = 5'd10;
  localparam logic [4:0] PROBE_1_R = 5'd11;
  localparam logic [4:0] PROBE_2_P = 5'd12;
  localparam logic [4:0] PROBE_2_R = 5'd13;
  localparam logic [4:0] RESTORE_P = 5'd14;
  localparam logic [4:0] RESTORE_R = 5'd15;
  localparam logic [4:0] DONE      = 5'd16;

  // ---------------------------------------------------------------------------
  // reset request, rising edge
  // ---------------------------------------------------------------------------

  logic        key_edge;
  logic        alternates;
  logic        last_key_edge;
  logic        last_phase;
  logic [30:0] alternation;
  logic        cen_sampled;
  logic        request;

  assign key_edge   = host_cen & ~host_wen & (host_a == KEY_HIGH || host_a == KEY_LOW);
  assign alternates = key_edge & last_key_edge & (host_a[0] ^ last_phase);

  // Each bit records one edge that alternates from the edge before it, so the
  // 31 bits cover 32 edges and a start from unknown values clears within them.
  // The request is registered beside them, which keeps their 31-input AND out
  // of the half cycle to the falling edge.
  always_ff @(posedge clk) begin
    last_key_edge <= key_edge;
    last_phase    <= host_a[0];
    alternation   <= {alternation[29:0], alternates};
    request       <= &{alternation[29:0], alternates};
    cen_sampled   <= host_cen;
  end

  // ---------------------------------------------------------------------------
  // sequence, falling edge
  // ---------------------------------------------------------------------------

  // Keep the binary state code through synthesis. Re-encoded as one-hot, the
  // netlist would hold states that no test of the RTL can start from.
  (* fsm_encoding = "none" *)
  logic [4:0]       state;
  logic [4:0]       state_next;
  logic [2:0]       code;
  logic [2:0]       code_next;
  logic [2:0]       code_pass;
  logic [2:0]       code_fail;
  logic [2:0]       trim_pass;
  logic [2:0]       trim_fail;
  logic             p_passed;
  logic             probe_passed;
  logic             r_step;
  logic             probe_step;
  logic [WIDTH-1:0] saved_p;
  logic [WIDTH-1:0] saved_r;
  logic             access_cen;
  logic             access_wen;
  logic [9:0]       access_a;
  logic [WIDTH-1:0] access_d;
  logic             drive_cen;
  logic             drive_wen;
  logic [9:0]       drive_a;
  logic [WIDTH-1:0] drive_d;

  assign probe_passed = p_passed && q_int == {WIDTH{1'b1}};
  assign r_step       = state_next[0];
  assign probe_step   = state_next >= PROBE_0_P && state_next <= PROBE_2_R;

  // next state
  always_comb begin
    case (state)
      ARMED:     state_next = cen_sampled ? ARMED : SETTLE_0;
      SETTLE_0:  state_next = SETTLE_1;
      SETTLE_1:  state_next = SAVE_P;
      SAVE_P:    state_next = SAVE_R;
      SAVE_R:    state_next = CLEAR_P;
      CLEAR_P:   state_next = SET_R;
      SET_R:     state_next = PROBE_0_P;
      PROBE_0_P: state_next = PROBE_0_R;
      PROBE_0_R: state_next = PROBE_1_P;
      PROBE_1_P: state_next = PROBE_1_R;
      PROBE_1_R: state_next = PROBE_2_P;
      PROBE_2_P: state_next = PROBE_2_R;
      PROBE_2_R: state_next = RESTORE_P;
      RESTORE_P: state_next = RESTORE_R;
      RESTORE_R: state_next = (code == 3'd7) ? IDLE : DONE;
      DONE:      state_next = DONE;
      default:   state_next = IDLE;
    endcase
    if (request)
      state_next = ARMED;
  end

  // Search code, one bit decided per probe from the top. The bit under test
  // is probed as 0 with every lower bit 1, so three probes find the smallest
  // passing code of 0 to 6 and leave 7 when none passes. The probe's result
  // comes from the output latch late in the half cycle, so code and trim are
  // formed for both outcomes ahead of it and the result only selects.
  always_comb begin
    case (state)
      SET_R:     {code_pass, code_fail} = {3'b011, 3'b011};
      PROBE_0_R: {code_pass, code_fail} = {3'b001, 3'b101};
      PROBE_1_R: {code_pass, code_fail} = {code & 3'b100, (code & 3'b100) | 3'b010};
      PROBE_2_R: {code_pass, code_fail} = {code & 3'b110, (code & 3'b110) | 3'b001};
      default:   {code_pass, code_fail} = {code, code};
    endcase
    if (request)
      {code_pass, code_fail} = {3'b011, 3'b011};
  end

  assign code_next = probe_passed ? code_pass : code_fail;

  // trim of the next cycle from the code of the next cycle
  function automatic logic [2:0] next_trim(input logic [2:0] next_code, input logic probing,
                                           input logic finishing);
    if (probing)
      return next_code;
    else if (finishing && next_code != 3'd7)
      return next_code + 3'd1;
    else
      return 3'd7;
  endfunction

  assign trim_pass = next_trim(code_pass, probe_step, state_next == DONE);
  assign trim_fail = next_trim(code_fail, probe_step, state_next == DONE);

  // calibration access of the next cycle
  always_comb begin
    access_cen = ~(state_next >= SAVE_P && state_next <= RESTORE_R);
    access_wen = ~(state_next == CLEAR_P || state_next == SET_R ||
                   state_next == RESTORE_P || state_next == RESTORE_R);
    access_a   = r_step ? ADDR_R : ADDR_P;
    case (state_next)
      SET_R:     access_d = {WIDTH{1'b1}};
      RESTORE_P: access_d = saved_p;
      RESTORE_R: access_d = saved_r;
      default:   access_d = {WIDTH{1'b0}};
    endcase
  end

  // registers
  always_ff @(negedge clk) begin
    state <= state_next;
    code  <= code_next;

    if (request) begin
      p_passed <= 1'b0;
      saved_p  <= {WIDTH{1'b0}};
      saved_r  <= {WIDTH{1'b0}};
    end else begin
      if (state == SAVE_P)
        saved_p <= q_int;
      if (state == SAVE_R)
        saved_r <= q_int;
      if (state == PROBE_0_P || state == PROBE_1_P || state == PROBE_2_P)
        p_passed <= q_int == {WIDTH{1'b0}};
    end

    drive_cen   <= access_cen;
    drive_wen   <= access_wen;
    drive_a     <= access_a;
    drive_d     <= access_d;
    margin_en   <= probe_step;
    margin_sign <= probe_step && r_step;
    ready       <= state_next == DONE;

    trim <= probe_passed ? trim_pass : trim_fail;
  end

  // ---------------------------------------------------------------------------
  // slice multiplexer
  // ---------------------------------------------------------------------------

  assign slice_cen = ready ? host_cen : drive_cen;
  assign slice_wen = ready ? host_wen : drive_wen;
  assign slice_a   = ready ? host_a   : drive_a;
  assign slice_d   = ready ? host_d   : drive_d;

endmodule

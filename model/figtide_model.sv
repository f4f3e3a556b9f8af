// ---------------------------------------------------------------------------
// figtide_model.sv  real-number model of the Figtide macro
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module figtide_model (
  input  logic        CLK,
  input  logic        CEn,
  input  logic        WEn,
  input  logic        OEn,
  input  logic [9:0]  A,
  input  logic [31:0] D,
  output logic [31:0] Q,
  output logic        RDY
);

  // ---------------------------------------------------------------------------
  // parameters of the corner, from the file named by +params=
  // ---------------------------------------------------------------------------

  localparam int COUNT = 16;

  real clk_to_wle_ns;
  real wle_to_wordline_ns;
  real sae_fixed_ns;
  real trim_weight0_ns;
  real trim_weight1_ns;
  real trim_weight2_ns;
  real bitline_slope_mv_per_ns;
  real bitline_delay_ns;
  real margin_one_mv;
  real margin_zero_mv;
  real offset_mv;
  real sense_rise_ns;
  real sense_fall_ns;
  real out_rise_ns;
  real out_fall_ns;
  real write_through_ns;

  string params_path;

  function automatic int parameter_index(input string name);
    if (name == "clk_to_wle_ns")           return 0;
    else if (name == "wle_to_wordline_ns")      return 1;
    else if (name == "sae_fixed_ns")            return 2;
    else if (name == "trim_weight0_ns")         return 3;
    else if (name == "trim_weight1_ns")         return 4;
    else if (name == "trim_weight2_ns")         return 5;
    else if (name == "bitline_slope_mv_per_ns") return 6;
    else if (name == "bitline_delay_ns")        return 7;
    else if (name == "margin_one_mv")           return 8;
    else if (name == "margin_zero_mv")          return 9;
    else if (name == "offset_mv")               return 10;
    else if (name == "sense_rise_ns")           return 11;
    else if (name == "sense_fall_ns")           return 12;
    else if (name == "out_rise_ns")             return 13;
    else if (name == "out_fall_ns")             return 14;
    else if (name == "write_through_ns")        return 15;
    return -1;
  endfunction

  task automatic set_parameter(input int index, input real value);
    case (index)
      0:  clk_to_wle_ns           = value;
      1:  wle_to_wordline_ns      = value;
      2:  sae_fixed_ns            = value;
      3:  trim_weight0_ns         = value;
      4:  trim_weight1_ns         = value;
      5:  trim_weight2_ns         = value;
      6:  bitline_slope_mv_per_ns = value;
      7:  bitline_delay_ns        = value;
      8:  margin_one_mv           = value;
      9:  margin_zero_mv          = value;
      10: offset_mv               = value;
      11: sense_rise_ns           = value;
      12: sense_fall_ns           = value;
      13: out_rise_ns             = value;
      14: out_fall_ns             = value;
      default: write_through_ns   = value;
    endcase
  endtask

  // Each line is a name and a number, and '#' starts a comment line. A file
  // that lacks a name, repeats one, or holds anything else stops the run.
  task automatic read_parameters(input string path);
    int           file;
    int           line_number;
    int           fields;
    int           index;
    string        line;
    string        name;
    string        extra;
    real          value;
    bit [COUNT-1:0] seen;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "figtide_model: cannot open the parameter file %s", path);
    seen        = '0;
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      name  = "";
      extra = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0 || name.substr(0, 0) == "#")
        continue;
      index = parameter_index(name);
      if (fields != 2 || index < 0)
        $fatal(1, "figtide_model: %s line %0d is not a known name and one number", path, line_number);
      if (seen[index])
        $fatal(1, "figtide_model: %s line %0d repeats %s", path, line_number, name);
      if (value != value || value > 1.0e30 || value < -1.0e30)
        $fatal(1, "figtide_model: %s line %0d holds a value that is not a finite number", path, line_number);
      seen[index] = 1'b1;
      set_parameter(index, value);
    end
    $fclose(file);
    if (seen != {COUNT{1'b1}})
      $fatal(1, "figtide_model: %s lacks %0d of its %0d parameters", path, COUNT - $countones(seen), COUNT);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "figtide_model: no parameter file, give +params=FILE");
    read_parameters(params_path);
  end

  // ---------------------------------------------------------------------------
  // equations of a read
  // ---------------------------------------------------------------------------

  // SAE after the wordline enable, a fixed part and one weight for each trim bit
  function automatic real sae_delay_ns(input logic [2:0] code);
    return sae_fixed_ns + code[0] * trim_weight0_ns + code[1] * trim_weight1_ns + code[2] * trim_weight2_ns;
  endfunction

  // bitline split at SAE, from the time between the far-end wordline and SAE
  function automatic real split_at_sae_mv(input logic [2:0] code);
    real open_ns;
    open_ns = sae_delay_ns(code) - wle_to_wordline_ns - bitline_delay_ns;
    return (open_ns > 0.0) ? bitline_slope_mv_per_ns * open_ns : 0.0;
  endfunction

  // A 1 needs a split above offset_mv, and a 0 one above -offset_mv.
  function automatic real offset_against_mv(input logic bit_value);
    return bit_value ? offset_mv : -offset_mv;
  endfunction

  // The margin lowers the side of the expected bit, so a margin read returns
  // the expected bit only when the cell holds it and its split beats the
  // margin and the offset. A plain read is right when the split beats the offset.
  function automatic logic sensed_bit(input logic stored, input real split_mv,
                                      input logic margin_on, input logic expected);
    real margin_mv;
    if (stored !== 1'b0 && stored !== 1'b1)
      return 1'bx;
    if (margin_on) begin
      margin_mv = expected ? margin_one_mv : margin_zero_mv;
      return (stored == expected && split_mv >= margin_mv + offset_against_mv(expected)) ? expected : ~expected;
    end
    return (split_mv > offset_against_mv(stored)) ? stored : ~stored;
  endfunction

  // ---------------------------------------------------------------------------
  // calibration controller
  // ---------------------------------------------------------------------------

  logic        array_cen;
  logic        array_wen;
  logic [9:0]  array_a;
  logic [31:0] array_d;
  logic [2:0]  controller_trim;
  logic [2:0]  trim;
  logic        margin_en;
  logic        margin_sign;
  logic        ready;
  logic [31:0] q_int;

  calib_ctrl #(.WIDTH(32)) controller (
    .clk         (CLK),
    .host_cen    (CEn),
    .host_wen    (WEn),
    .host_a      (A),
    .host_d      (D),
    .q_int       (q_int),
    .slice_cen   (array_cen),
    .slice_wen   (array_wen),
    .slice_a     (array_a),
    .slice_d     (array_d),
    .trim        (controller_trim),
    .margin_en   (margin_en),
    .margin_sign (margin_sign),
    .ready       (ready)
  );

  assign trim = controller_trim;

  // ---------------------------------------------------------------------------
  // array, sense amplifiers and output latch
  // ---------------------------------------------------------------------------

  logic [31:0] memory [0:1023];
  real         split_mv;      // split of the last read, for the benches
  real         latch_ns;
  logic        sensed;

  // The registers take the controller's outputs at the rising edge, and the
  // output latch moves when each bit's stages have passed.
  always @(posedge CLK) begin
    if (array_cen === 1'b0 && array_wen === 1'b0) begin
      memory[array_a] <= array_d;
      q_int <= #(write_through_ns) array_d;
    end else if (array_cen === 1'b0 && array_wen === 1'b1) begin
      split_mv = split_at_sae_mv(trim);
      for (int bit_index = 0; bit_index < 32; bit_index++) begin
        sensed   = sensed_bit(memory[array_a][bit_index], split_mv, margin_en, margin_sign);
        latch_ns = clk_to_wle_ns + sae_delay_ns(trim) + ((sensed === 1'b1) ? sense_rise_ns : sense_fall_ns);
        q_int[bit_index] <= #(latch_ns) sensed;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // output drivers
  // ---------------------------------------------------------------------------

  // Q is gated by the CEn and OEn pins and by the calibration flag at any time,
  // and RDY is the flag on an output driver gated by CEn alone. The delays are
  // inertial, as a driver's are, so a gate input that settles over several
  // steps of one instant leaves no pulse on the pin.
  assign #(out_rise_ns, out_fall_ns) Q   = q_int & {32{!CEn && !OEn && ready}};
  assign #(out_rise_ns, out_fall_ns) RDY = ready && !CEn;

endmodule

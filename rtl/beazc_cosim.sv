// ---------------------------------------------------------------------------
// beazc_cosim.sv   one-vector wrapper of the logic for d_cosim
// ---------------------------------------------------------------------------

// vlnggen reorders separate ports, so the simulator sees one vector each way.
// Bits are listed most significant first on the ngspice instance line.
module beazc_cosim (
  input  logic [3:0]  in_bits,         // clk, rst_n, cmp1, cmp2
  output logic [31:0] out_bits
);

  logic       s1_top, s1_track, s1_half, cmp1_en;
  logic       amp_hold, amp_preset, amp_run;
  logic       s2_top, s2_track, cmp2_en, dvalid;
  logic [3:0] s1_b;
  logic [6:0] s2_b;
  logic [9:0] dout;

  beazc_logic logic_core (
    .clk        (in_bits[3]),
    .rst_n      (in_bits[2]),
    .cmp1       (in_bits[1]),
    .cmp2       (in_bits[0]),
    .s1_top     (s1_top),
    .s1_track   (s1_track),
    .s1_b       (s1_b),
    .s1_half    (s1_half),
    .cmp1_en    (cmp1_en),
    .amp_hold   (amp_hold),
    .amp_preset (amp_preset),
    .amp_run    (amp_run),
    .s2_top     (s2_top),
    .s2_track   (s2_track),
    .s2_b       (s2_b),
    .cmp2_en    (cmp2_en),
    .dout       (dout),
    .dvalid     (dvalid)
  );

  assign out_bits = {s1_top, s1_track, s1_b, s1_half, cmp1_en, amp_hold, amp_preset, amp_run,
                     s2_top, s2_track, s2_b, cmp2_en, dout, dvalid};

endmodule

// ---------------------------------------------------------------------------
// beazc_logic.sv   conversion frame, SAR registers and output code
// ---------------------------------------------------------------------------

module beazc_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp1,
  input  logic       cmp2,
  output logic       s1_top,
  output logic       s1_track,
  output logic [3:0] s1_b,
  output logic       s1_half,
  output logic       cmp1_en,
  output logic       amp_hold,
  output logic       amp_preset,
  output logic       amp_run,
  output logic       s2_top,
  output logic       s2_track,
  output logic [6:0] s2_b,
  output logic       cmp2_en,
  output logic [9:0] dout,
  output logic       dvalid
);

  // Control word, one bit a line
  typedef struct packed {
    logic       s1_top;
    logic       s1_track;
    logic [3:0] s1_b;
    logic       s1_half;
    logic       cmp1_en;
    logic       amp_hold;
    logic       amp_preset;
    logic       amp_run;
    logic       s2_top;
    logic       s2_track;
    logic [6:0] s2_b;
    logic       cmp2_en;
  } control_t;

  // tracking, vout held, stage 2 tracking vout
  localparam control_t RESET_CONTROL = {1'b1, 1'b1, 4'd0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0,
                                        1'b1, 1'b1, 7'd0, 1'b0};

  // Frame position and decisions
  logic [3:0] cycle;                   // 0..9, counts rising edges
  logic [3:0] k1_rise, k1_fall;        // stage-1 bits, by the edge that takes them
  logic [6:0] k2_rise, k2_fall;        // stage-2 bits, likewise
  logic [3:0] k1_last;                 // k1 of the frame whose residue stage 2 converts
  logic       started;                 // a rising edge has begun frame 0

  // Controls of half-cycle h, given the decisions known at its edge
  function automatic control_t frame_controls(input logic [4:0] h, input logic [3:0] k1,
                                              input logic [6:0] k2);
    control_t c;
    c            = '0;
    c.s1_top     = h <= 3;
    c.s1_track   = h <= 3;
    // The dummy moves to VCM only with the B1 trial: at h0 the DAC is still
    // enabled for a moment, and a dummy step there would move vx and vout
    // before stage 2 has sampled.
    c.s1_half    = (h >= 4) && (h <= 7);
    c.amp_hold   = h <= 7;
    c.amp_preset = h == 8;
    c.amp_run    = h >= 9;
    c.s2_top     = h >= 7;
    c.s2_track   = h >= 8;

    // stage-1 trials at h4..h7, final code from h8
    case (h)
      4:       c.s1_b = 4'b1000;
      5:       c.s1_b = {k1[3], 3'b100};
      6:       c.s1_b = {k1[3:2], 2'b10};
      7:       c.s1_b = {k1[3:1], 1'b1};
      default: c.s1_b = k1;
    endcase
    c.cmp1_en = (h == 4) || (h == 6);

    // stage-2 trials at h0..h6, plates to VREFL from h7
    if (h <= 6)
      c.s2_b = (k2 & (7'h7f << (7 - h))) | (7'h40 >> h);
    c.cmp2_en = (h <= 6) ? !h[0] : (h == 7);
    return c;
  endfunction

  // ------------------------------------------------------------------------
  // Rising edges: h = 0, 2, .. 18
  // ------------------------------------------------------------------------
  control_t rise_word, fall_word;
  logic [3:0] next_cycle;
  logic [4:0] rise_h;
  logic [3:0] k1_now;
  logic [6:0] k2_now;

  always_comb begin
    next_cycle = (cycle == 4'd9) ? 4'd0 : cycle + 4'd1;
    rise_h     = {next_cycle, 1'b0};
    k1_now     = k1_rise ^ k1_fall;
    k2_now     = k2_rise ^ k2_fall;
    case (rise_h)
      6:       k1_now[2] = cmp1;
      8:       k1_now[0] = cmp1;
      default: ;
    endcase
    case (rise_h)
      2:       k2_now[5] = cmp2;
      4:       k2_now[3] = cmp2;
      6:       k2_now[1] = cmp2;
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle     <= 4'd9;
      started   <= 1'b0;
      rise_word <= RESET_CONTROL;
      k1_rise   <= '0;
      k2_rise   <= '0;
      k1_last   <= '0;
    end else begin
      cycle     <= next_cycle;
      started   <= 1'b1;
      rise_word <= frame_controls(rise_h, k1_now, k2_now) ^ fall_word;
      k1_rise   <= k1_now ^ k1_fall;
      k2_rise   <= k2_now ^ k2_fall;
      if (rise_h == 8)
        k1_last <= k1_now;
    end

  // ------------------------------------------------------------------------
  // Falling edges: h = 1, 3, .. 19
  // ------------------------------------------------------------------------
  logic [4:0] fall_h;
  logic [3:0] k1_fall_now;
  logic [6:0] k2_fall_now;
  logic [10:0] code_sum;

  always_comb begin
    fall_h      = {cycle, 1'b1};
    k1_fall_now = k1_rise ^ k1_fall;
    k2_fall_now = k2_rise ^ k2_fall;
    case (fall_h)
      5:       k1_fall_now[3] = cmp1;
      7:       k1_fall_now[1] = cmp1;
      default: ;
    endcase
    case (fall_h)
      1:       k2_fall_now[6] = cmp2;
      3:       k2_fall_now[4] = cmp2;
      5:       k2_fall_now[2] = cmp2;
      7:       k2_fall_now[0] = cmp2;
      default: ;
    endcase
    code_sum = {1'b0, k1_last, 6'd0} + {4'd0, k2_fall_now};
  end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      fall_word <= '0;
      k1_fall   <= '0;
      k2_fall   <= '0;
      dout      <= '0;
      dvalid    <= 1'b0;
    end else if (!started) begin
      // A falling edge can come first after reset: keep the reset word until h0
      fall_word <= '0;
    end else begin
      fall_word <= frame_controls(fall_h, k1_fall_now, k2_fall_now) ^ rise_word;
      k1_fall   <= k1_fall_now ^ k1_rise;
      k2_fall   <= k2_fall_now ^ k2_rise;

      // overlap correction: DOUT = min(1023, 64 k1 + k2)
      if (fall_h == 7) begin
        dout   <= code_sum[10] ? 10'd1023 : code_sum[9:0];
        dvalid <= 1'b1;
      end else if (fall_h == 9)
        dvalid <= 1'b0;
    end

  // Each line changes on one edge at a time, so the XOR of the two banks is glitch-free
  control_t word;
  assign word = rise_word ^ fall_word;
  assign {s1_top, s1_track, s1_b, s1_half, cmp1_en, amp_hold, amp_preset, amp_run,
          s2_top, s2_track, s2_b, cmp2_en} = word;

endmodule

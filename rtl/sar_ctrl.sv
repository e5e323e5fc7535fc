// Conversion controller of the Ancad SAR ADC.
// A conversion takes 16 clocks: the channel is sampled at rise 0 and range-shifted at rise 1, the
// decisions c1 to c10 are latched at falls 2 to 11 with one capacitor moved after each of c1 to c9,
// and the code is published at rise 12. A start with TM high runs a forced frame instead, which
// holds the DAC where a search compares at the transition FCODE and streams the comparator's raw
// decisions on CMPO until SOC or a low TM ends it. A phase counter runs whenever EN is high, idle or
// not, and the gate-boost rail is refreshed at every rise that brings it to 13 and kicked at the
// next fall, unless a conversion is about to sample. Switch and driver outputs that move on both
// clock edges are the XOR of a rising-edge and a falling-edge register, so each edge toggles one
// input of every such output and nothing glitches.

module sar_ctrl (
    input  logic        clk,
    input  logic        en,
    input  logic        soc,
    input  logic [1:0]  ch,
    input  logic        tm,
    input  logic [9:0]  fcode,
    input  logic        cmp,
    output logic [9:0]  dout,
    output logic        done,
    output logic        cmpo,
    output logic [3:0]  tp,
    output logic        pre,
    output logic [3:0]  sel,
    output logic        stg,
    output logic [39:0] up_n,
    output logic [39:0] dn,
    output logic [9:0]  xb_n,
    output logic        kick,
    output logic        refresh,
    output logic        cmp_en
);

  // switch and driver state
  typedef struct packed {
    logic [3:0]  tp;
    logic        pre;
    logic [3:0]  sel;
    logic        stg;
    logic [39:0] up_n;
    logic [39:0] dn;
    logic        refresh;
  } both_edges_t;

  typedef struct packed {
    logic [9:0] xb_n;
    logic       cmp_en;
  } fall_edge_t;

  // tp, pre, sel, stg, up_n, dn, refresh, then xb_n (U' at VREF, D' at VSS) and cmp_en
  localparam both_edges_t IDLE_BOTH = {4'b1111, 1'b1, 4'b0000, 1'b1, {40{1'b1}}, {40{1'b0}}, 1'b0};
  localparam logic [9:0] XB_N_IDLE = 10'b11111_00000;
  localparam fall_edge_t IDLE_FALL = {XB_N_IDLE, 1'b0};

  typedef struct packed {
    both_edges_t both;
    fall_edge_t  fall;
  } drive_t;

  // phase counter and conversion state
  logic [3:0] phase, phase_next;
  logic       busy, busy_next, start;
  logic [1:0] channel, channel_next;
  logic [9:0] code, code_next;
  logic       forced, forced_next;
  logic [9:0] target, target_next;
  logic       finish, hold;

  // A forced frame takes TM and FCODE at its start like CH. At fall 1 every capacitor above
  // FCODE's lowest set bit moves as FCODE's bits say, and the comparator then fires at every rise
  // from rise 2. The frame stays at phase 10 while SOC is low and TM high. A rise that finds SOC
  // high (from phase 2 on) or TM low sends it to phase 11, its last decision, and from there it
  // ends as a conversion does, without publishing a code. FCODE = 0 moves nothing and compares
  // at 512.
  assign start = soc && (!busy || phase == 4'd15);
  assign finish = busy && forced && phase <= 4'd10 && (!tm || (soc && phase >= 4'd2));
  assign hold = busy && forced && phase == 4'd10 && !finish;
  assign phase_next = start ? 4'd0 : finish ? 4'd11 : hold ? 4'd10 : phase + 4'd1;
  assign busy_next = start || (busy && phase != 4'd15);
  assign channel_next = start ? ch : channel;
  assign forced_next = start ? tm : forced;
  assign target_next = start ? fcode : target;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      phase <= 4'd0;
      busy <= 1'b0;
      channel <= 2'd0;
      forced <= 1'b0;
      target <= 10'd0;
    end else begin
      phase <= phase_next;
      busy <= busy_next;
      channel <= channel_next;
      forced <= forced_next;
      target <= target_next;
    end
  end

  // decisions, c1 into code[9] at fall 2
  always_comb begin
    code_next = code;
    if (busy && !forced && phase >= 4'd2 && phase <= 4'd11) code_next[4'd11 - phase] = !cmp;
  end

  always_ff @(negedge clk or negedge en) begin
    if (!en) code <= 10'd0;
    else code <= code_next;
  end

  // result
  logic [9:0] dout_q;
  logic       done_q;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      dout_q <= 10'd0;
      done_q <= 1'b0;
    end else if (phase_next == 4'd0) begin
      done_q <= 1'b0;
    end else if (busy && !forced && phase == 4'd11) begin
      dout_q <= code;
      done_q <= 1'b1;
    end
  end

  // Outputs for the half clock that begins at the rise (high = 1) or the fall of a phase. The
  // half-clock index t counts rise n as 2n and fall n as 2n + 1.
  function automatic drive_t drive(input logic active, input logic [3:0] count, input logic high,
                                   input logic [1:0] selected, input logic [9:0] decisions,
                                   input logic defer, input logic forced_frame,
                                   input logic [9:0] transition);
    logic [3:0]  tp_half, sel_half;
    logic        pre_half, stg_half, cmp_en_half;
    logic [39:0] up_n_half, dn_half;
    logic [9:0]  xb_n_half;
    logic [9:0]  moved, bits;
    int          t, base;

    {tp_half, pre_half, sel_half, stg_half, up_n_half, dn_half} =
        IDLE_BOTH[$bits(both_edges_t)-1:1];
    {xb_n_half, cmp_en_half} = IDLE_FALL;
    t = 2 * int'(count) + (high ? 0 : 1);
    base = 10 * int'(selected);

    // capacitors moved so far, by code bit: after each decision in a search, or at fall 1 every
    // bit above the transition's lowest set bit
    moved = '0;
    if (forced_frame) begin
      bits = transition;
      for (int n = 1; n < 10; n++)
        moved[n] = t >= 3 && (transition & ((10'd1 << n) - 10'd1)) != 10'd0;
    end else begin
      bits = decisions;
      for (int i = 0; i < 4; i++) moved[9 - i] = t >= 5 + 2 * i;
      for (int i = 0; i < 5; i++) moved[5 - i] = t >= 13 + 2 * i;
    end

    if (active) begin
      if (t < 25) begin
        tp_half[selected] = 1'b0;
        pre_half = 1'b0;
      end
      if (t >= 1 && t < 24) sel_half[selected] = 1'b1;
      if (t >= 1 && t < 26) stg_half = 1'b0;
      if (t >= 3 && t < 23) cmp_en_half = 1'b1;

      if (t >= 2 && t < 25) begin
        // range shift: U bottoms to VREF, D bottoms to VSS
        for (int j = 0; j < 5; j++) begin
          up_n_half[base + j] = 1'b0;
          dn_half[base + 5 + j] = 1'b1;
        end

        // c1..c4 move D8..D1 up or U8..U1 down
        for (int i = 0; i < 4; i++) begin
          if (moved[9 - i]) begin
            if (bits[9 - i]) begin
              up_n_half[base + 5 + i] = 1'b0;
              dn_half[base + 5 + i] = 1'b0;
            end else begin
              up_n_half[base + i] = 1'b1;
              dn_half[base + i] = 1'b1;
            end
          end
        end

        // c5..c9 move U'16..U'1 down or D'16..D'1 up
        for (int i = 0; i < 5; i++) begin
          if (moved[5 - i]) begin
            if (bits[5 - i]) xb_n_half[i] = 1'b1;
            else xb_n_half[5 + i] = 1'b0;
          end
        end
      end
    end

    return {tp_half, pre_half, sel_half, stg_half, up_n_half, dn_half,
            (high && count == 4'd13) || defer, xb_n_half, cmp_en_half};
  endfunction

  // dual-edge outputs
  drive_t after_rise, after_fall;
  both_edges_t rise_q, fall_q, both;
  fall_edge_t fall_only;

  // An idle refresh whose fall finds SOC high goes on until the next fall, which is the clock 0
  // fall of the conversion that SOC starts.
  logic defer_next, deferred;

  assign defer_next = !busy && phase == 4'd13 && soc;
  assign after_rise = drive(busy_next, phase_next, 1'b1, channel_next, code, deferred, forced_next,
                            target_next);
  assign after_fall = drive(busy, phase, 1'b0, channel, code_next, defer_next, forced, target);

  // Each register stores the wanted value XOR the other register, which holds still at its edge.
  always_ff @(posedge clk or negedge en) begin
    if (!en) rise_q <= IDLE_BOTH;
    else rise_q <= after_rise.both ^ fall_q;
  end

  always_ff @(negedge clk or negedge en) begin
    if (!en) fall_q <= '0;
    else fall_q <= after_fall.both ^ rise_q;
  end

  // Every output is forced idle while EN is low, which needs no clock edge and, for the dual-edge
  // ones, cannot glitch while the reset takes both registers at once.
  assign both = ((rise_q ^ fall_q) & {$bits(both_edges_t){en}}) |
                (IDLE_BOTH & {$bits(both_edges_t){!en}});

  always_ff @(negedge clk or negedge en) begin
    if (!en) fall_only <= IDLE_FALL;
    else fall_only <= after_fall.fall;
  end

  // CMPO takes a forced frame's raw decision (1 when P > N, the input below the transition) at the
  // fall that ends the comparator's high half and holds it for a clock, so a tester reads it at
  // the next rise. It is low outside forced frames.
  logic cmpo_q;

  always_ff @(negedge clk or negedge en) begin
    if (!en) cmpo_q <= 1'b0;
    else cmpo_q <= busy && forced && fall_only.cmp_en && cmp;
  end

  assign tp = both.tp;
  assign pre = both.pre;
  assign sel = both.sel;
  assign stg = both.stg;
  assign up_n = both.up_n;
  assign dn = both.dn;
  assign xb_n = (fall_only.xb_n & {10{en}}) | (XB_N_IDLE & {10{!en}});
  assign cmp_en = en && fall_only.cmp_en;
  assign dout = dout_q & {10{en}};
  assign done = en && done_q;
  assign cmpo = en && cmpo_q;

  // Gate boost: refresh while EN is low or for the high half of phase 13, kick otherwise. The
  // kick draws several pC from VREF through its source resistance, and held nodes still
  // recovering from that dip at a sampling edge cost a few LSB, so no kick comes in the half
  // clock before a sampling rise. After EN rises the first kick waits for a rise and then a
  // fall, which puts it after the first sampling edge whichever half of the clock EN rose in,
  // and an idle start right after a refresh keeps the refresh on until its clock 0 fall. Both
  // conversions sample with VGB held at VREF, which measured better than letting it float.
  logic seen_rise, armed;

  always_ff @(posedge clk or negedge en) begin
    if (!en) seen_rise <= 1'b0;
    else seen_rise <= 1'b1;
  end

  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      armed <= 1'b0;
      deferred <= 1'b0;
    end else begin
      armed <= seen_rise;
      deferred <= defer_next;
    end
  end

  assign refresh = !en || !armed || both.refresh;
  assign kick = en && armed && !both.refresh;

endmodule

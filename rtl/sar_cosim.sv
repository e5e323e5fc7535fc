// sar_ctrl packed into vectors for ngspice's d_cosim
`timescale 1ps / 1ps

// The Icarus shim carries each port in one 32-bit word, so the 115 output bits leave as four words,
// declared from the top so that d_cosim's output list still runs out[114] down to out[0].
module sar_cosim (
    input  logic [16:0] in,
    output logic [18:0] out3,
    output logic [31:0] out2,
    output logic [31:0] out1,
    output logic [31:0] out0
);

  logic [114:0] out;

  // The switch and driver controls leave complemented, because at the analog boundary each one
  // passes a kit inverter (two devices, where a buffer has four). DOUT, DONE and CMPO, which leave
  // the macro as they are, and the LSB lines, which pass inverters of their own, are not complemented.
  localparam logic [114:0] COMPLEMENTED = {1'b0, 3'b111, 10'b0, {90{1'b1}}, 11'b0};

  assign {out3, out2, out1, out0} = out ^ COMPLEMENTED;

  sar_ctrl ctrl (
      .clk(in[0]),
      .en(in[1]),
      .soc(in[2]),
      .ch(in[4:3]),
      .cmp(in[5]),
      .tm(in[6]),
      .fcode(in[16:7]),
      .dout(out[9:0]),
      .done(out[10]),
      .tp(out[14:11]),
      .pre(out[15]),
      .sel(out[19:16]),
      .stg(out[20]),
      .up_n(out[60:21]),
      .dn(out[100:61]),
      .xb_n(out[110:101]),
      .kick(out[111]),
      .refresh(out[112]),
      .cmp_en(out[113]),
      .cmpo(out[114])
  );

endmodule

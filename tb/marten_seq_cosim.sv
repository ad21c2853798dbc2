`timescale 1ns/1ps
// marten_seq_cosim: marten_seq for ngspice's XSPICE d_cosim on Icarus (simulation="ivlng").
//
// The d_cosim A-instance takes one digital input vector and one output vector, in this order
// (first element first):
//   in  [36]: clk rst_n req mode trim[15] .. trim[0] cnt[14] .. cnt[0] eoc
//   out [23]: go clr mode_o busy valid err ovf reading[15] .. reading[0]
// The Icarus shim hands the first element of the A-instance's vector to the most significant
// bit of the first Verilog input port, and fills the Verilog ports in declaration order. It
// carries each Verilog port in one 32-bit VPI word, so the 36 inputs are split over two ports
// of 20 and 16 bits; a single 36-bit port leaves clk, rst_n, req and mode unconnected, with no
// error message. The outputs fit one 23-bit port.
//
// Build: iverilog -g2012 -s marten_seq_cosim -o marten_seq_cosim.vvp \
//          rtl/marten_seq.sv tb/marten_seq_cosim.sv
// Model: .model seq d_cosim simulation="ivlng" sim_args=["marten_seq_cosim.vvp"] delay=200p

module marten_seq_cosim (
  input  wire [19:0] host_i,   // {clk, rst_n, req, mode, trim[15:0]}
  input  wire [15:0] core_i,   // {cnt[14:0], eoc}
  output wire [22:0] out_o     // {go, clr, mode_o, busy, valid, err, ovf, reading[15:0]}
);
  wire        clk, rst_n, req, mode, eoc;
  wire [15:0] trim;
  wire [14:0] cnt;

  assign {clk, rst_n, req, mode, trim} = host_i;
  assign {cnt, eoc}                    = core_i;

  marten_seq seq (
    .clk(clk), .rst_n(rst_n), .req(req), .mode(mode), .trim(trim), .cnt(cnt), .eoc(eoc),
    .go(out_o[22]), .clr(out_o[21]), .mode_o(out_o[20]), .busy(out_o[19]),
    .valid(out_o[18]), .err(out_o[17]), .ovf(out_o[16]), .reading(out_o[15:0]));
endmodule

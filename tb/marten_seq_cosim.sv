// -----------------------------------------------------------------------------------------
// marten_seq_cosim.sv  marten_seq for ngspice d_cosim on Icarus
// -----------------------------------------------------------------------------------------
`timescale 1ns/1ps

// The Icarus shim of d_cosim carries each Verilog port in one 32-bit VPI word, so the 36
// inputs are split over two ports of 20 and 16 bits. A single 36-bit port leaves clk, rst_n,
// req and mode unconnected with no error message. The first element of the A-instance's vector
// goes to the most significant bit of the first port, and the ports fill in declaration order.

module marten_seq_cosim (
  input  wire [19:0] host_i,   // {clk_q, rst_n, req, mode, trim[15:0]}
  input  wire [15:0] core_i,   // {cnt[14:0], eoc}
  output wire [22:0] out_o     // {go, clr, mode_o, busy, valid, err, ovf, reading[15:0]}
);
  wire        clk_q, rst_n, req, mode, eoc;
  wire [15:0] trim;
  wire [14:0] cnt;

  assign {clk_q, rst_n, req, mode, trim} = host_i;
  assign {cnt, eoc}                      = core_i;

  // Host clock
  // The clock reaches no analog block, so it runs here and makes no analog time points. The
  // deck sends one pulse whose width is a quarter of the host period; the clock's first
  // rising edge is the pulse's fall, as a pulse source delayed by a quarter period would give.
  // d_cosim sets every input from x at t = 0, a falling edge to Verilog, so the pulse is
  // timed from its rise.
  reg      clk = 1'b0;
  realtime rise_at = 0.0;
  realtime quarter = 0.0;

  initial begin
    @(posedge clk_q);
    rise_at = $realtime;
    @(negedge clk_q);
    quarter = $realtime - rise_at;
    if (quarter <= 0.0) begin
      $display("marten_seq_cosim: no clock period from clk_q");
      $finish;
    end
    clk = 1'b1;
    forever #(2.0 * quarter) clk = ~clk;
  end

  marten_seq seq (
    .clk(clk), .rst_n(rst_n), .req(req), .mode(mode), .trim(trim), .cnt(cnt), .eoc(eoc),
    .go(out_o[22]), .clr(out_o[21]), .mode_o(out_o[20]), .busy(out_o[19]),
    .valid(out_o[18]), .err(out_o[17]), .ovf(out_o[16]), .reading(out_o[15:0]));
endmodule

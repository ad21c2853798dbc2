// -----------------------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of marten_seq after reset
// -----------------------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_tb;
  localparam real TCLK     = 20.0;      // 50 MHz
  localparam int  RUN_CYC  = 200;       // go to eoc of the stand-in conversion
  localparam int  COUNT    = 4097;
  localparam int  WATCHDOG = 2000;

  logic        clk = 1'b0, rst_n, req = 1'b0, mode = 1'b1;
  logic [15:0] trim = 16'd16384;
  logic [14:0] cnt;
  logic        eoc;
  logic        go, clr, mode_o, busy, valid, err, ovf;
  logic [15:0] reading;

  always #(TCLK / 2) clk = ~clk;

  marten_seq dut (.clk, .rst_n, .req, .mode, .trim, .cnt, .eoc,
                  .go, .clr, .mode_o, .busy, .valid, .err, .ovf, .reading);

  // --- stand-in core -------------------------------------------------------------------
  // CLR held for the clearing path's delay clears the count and drops eoc; eoc rises RUN_CYC
  // cycles after go. Until then both inputs are at their worst.
  int runs = 0;
  always begin
    wait (clr === 1'b1);
    runs++;
    #300;
    if (clr) begin
      cnt = '0;
      eoc = 1'b0;
    end
    wait (clr === 1'b0);
  end
  task automatic stand_in_run();
    int run = runs;
    repeat (RUN_CYC) @(posedge clk);
    #7 if (go && run == runs) begin
      cnt = 15'(COUNT);
      eoc = 1'b1;
    end
  endtask

  always @(posedge go) fork
    stand_in_run();
  join_none

  // --- unknown output bits, every cycle ------------------------------------------------
  int  reset_x = 0, cycles = 0;
  bit  watching = 1'b0;
  wire [22:0] outputs = {go, clr, mode_o, busy, valid, err, ovf, reading};

  function automatic int unknown_bits(input logic [22:0] value);
    int n = 0;
    for (int i = 0; i < 23; i++) if (value[i] === 1'bx || value[i] === 1'bz) n++;
    return n;
  endfunction

  always @(negedge clk) if (watching) begin
    int n;
    n = unknown_bits(outputs);
    cycles++;
    if (n != 0) begin
      reset_x += n;
      $display("reset_tb: %0d unknown output bits at %0.1f ns: %b", n, $realtime, outputs);
    end
  end

  // --- one conversion from the worst inputs --------------------------------------------
  task automatic worst_inputs();
    eoc = 1'b1;
    cnt = 'x;
  endtask

  task automatic first_conversion(input string name);
    int waited = 0;
    @(negedge clk) req = 1'b1;
    @(negedge clk) req = 1'b0;
    while (!valid && !err && waited < WATCHDOG) begin @(negedge clk); waited++; end
    $display("reset_tb: %-22s valid %b err %b reading %0d after %0d cycles", name, valid, err,
             reading, waited);
    if (!(valid === 1'b1 && err === 1'b0 && reading === 16'(COUNT - 1))) begin
      $display("reset_tb: %s did not end with the stand-in's reading", name);
      reset_x += 1000;
    end
  endtask

  initial begin
    // power-up: reset from time 0, eoc high, cnt unknown
    worst_inputs();
    rst_n = 1'b0;
    watching = 1'b1;
    #1;
    if (unknown_bits(outputs) != 0) begin
      $display("reset_tb: unknown outputs in reset before any clock edge: %b", outputs);
      reset_x += unknown_bits(outputs);
    end
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    first_conversion("after power-up");

    // reset in the middle of a run, the inputs again at their worst
    watching = 1'b0;
    fork
      begin
        @(negedge clk) req = 1'b1;
        @(negedge clk) req = 1'b0;
      end
      begin
        @(posedge go);
        repeat (50) @(negedge clk);
        watching = 1'b1;
        rst_n = 1'b0;
        worst_inputs();
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
      end
    join
    repeat (3) @(negedge clk);
    first_conversion("after reset mid-run");

    $display("reset_tb: %0d cycles watched", cycles);
    $display("reset_x = %0d", reset_x);
    $finish;
  end

  initial begin
    #(20 * WATCHDOG * TCLK);
    $display("reset_tb: watchdog");
    $fatal(1);
  end
endmodule

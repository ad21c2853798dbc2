// -----------------------------------------------------------------------------------------
// latency_tb.sv  host cycles that marten_seq adds to a conversion
// -----------------------------------------------------------------------------------------
`timescale 1ns/1ps

// The row conv_time adds this latency, at the slowest host clock, to 1024 reference periods
// measured on transistors.

module latency_tb;
  localparam real T_NS     = 1000.0;   // 1 MHz host clock, the slowest specified
  localparam int  K        = 350;      // stand-in conversion: ~1024 reference periods at 3 MHz
  localparam int  CNT      = 4097;     // the count the stand-in holds after eoc
  localparam int  WATCHDOG = K + 2000; // cycles without valid before the bench gives up

  logic        clk = 1'b0, rst_n = 1'b0, req = 1'b0;
  logic [14:0] cnt = '0;
  logic        eoc = 1'b0;
  logic        go, clr, mode_o, busy, valid, err, ovf;
  logic [15:0] reading;

  marten_seq dut (.clk, .rst_n, .req, .mode(1'b1), .trim(16'd16384), .cnt, .eoc,
                  .go, .clr, .mode_o, .busy, .valid, .err, .ovf, .reading);

  always #(T_NS / 2) clk = ~clk;

  // Stand-in of ms_core: eoc rises K cycles after go and is held until clr, and the count comes
  // with eoc and is cleared by clr. eoc comes 1 ns after a clock edge and just misses it, the
  // synchroniser's worst case.
  always @(posedge go) begin : conversion
    repeat (K) @(posedge clk);
    #1 if (go) begin
      cnt = 15'(CNT);
      eoc = 1'b1;
    end
  end
  always @(posedge clr) begin
    #100;
    eoc = 1'b0;
    cnt = '0;
  end

  function automatic int expected_reading();
    return ((CNT - 1) * 16384 + 8192) / 16384;   // 1024-cycle mode: no shift
  endfunction

  task automatic convert(output int latency);
    realtime start;
    @(posedge clk);
    start = $realtime;
    #1 req = 1'b1;
    fork
      begin
        @(posedge valid);
      end
      begin
        repeat (WATCHDOG) @(posedge clk);
        $display("FAIL: valid never rose within %0d host cycles after req", WATCHDOG);
        $fatal(1);
      end
      begin
        @(posedge err);
        $display("FAIL: err rose during the conversion");
        $fatal(1);
      end
    join_any
    disable fork;
    // Edges from the one before req to the one at which valid rises, less K: every cycle left
    // is the sequencer's own. valid is a flop output, a whole number of periods after start.
    latency = int'(($realtime - start) / T_NS) - K;
    if (reading !== 16'(expected_reading())) begin
      $display("FAIL: reading %0d, expected %0d", reading, expected_reading());
      $fatal(1);
    end
    #(T_NS * 2) req = 1'b0;
  endtask

  int first, next;

  // the first conversion after reset (long CLEAR), the second from DONE with eoc still high
  initial begin
    #(T_NS * 3.3) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    convert(first);
    repeat (3) @(posedge clk);
    convert(next);
    $display("latency_first = %0d", first);
    $display("latency_next = %0d", next);
    $display("latency_cycles = %0d", (first > next) ? first : next);
    $finish;
  end
endmodule

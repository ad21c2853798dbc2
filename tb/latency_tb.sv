// latency_tb: the host cycles that marten_seq adds to a conversion, for the row conv_time.
//
// conv_time = 1024 reference periods (measured on transistors) + the sequencer's latency at the
// slowest host clock, 1 MHz. This bench runs marten_seq at 1 MHz in 1024-cycle mode around a
// behavioural stand-in of ms_core whose eoc rises exactly K host cycles after go rises (1 ns
// after that clock edge, so that it just misses it: the synchroniser's worst case), and whose
// eoc falls 100 ns after clr rises. For each conversion it counts the clock edges from the one
// before req rises to the one at which valid rises, and takes K away: every cycle left is the
// sequencer's own (CLEAR, eoc synchroniser, SETTLE, two reads, multiply, valid).
//
// Two conversions: the first after reset (CLEAR lasts CLEAR_MIN_LONG) and a second from DONE,
// with eoc still high. It prints latency_first, latency_next and latency_cycles (the worse),
// as "name = number". It exits non-zero, and prints no figure, if valid never rises, if err
// rises, or if the reading is not the one the count gives.
//
//   iverilog -g2012 -s latency_tb -o build/seq/latency.vvp rtl/marten_seq.sv tb/latency_tb.sv
//   vvp -n build/seq/latency.vvp
`timescale 1ns/1ps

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

  // Stand-in of ms_core: eoc rises K cycles after go rises and is held until clr; the count is
  // there with eoc and cleared by clr.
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
    // valid is a flop output: it rises at a clock edge, a whole number of periods after start
    latency = int'(($realtime - start) / T_NS) - K;
    if (reading !== 16'(expected_reading())) begin
      $display("FAIL: reading %0d, expected %0d", reading, expected_reading());
      $fatal(1);
    end
    #(T_NS * 2) req = 1'b0;
  endtask

  int first, next;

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

// -----------------------------------------------------------------------------------------
// seq_smoke_tb.sv  self-checking bench of marten_seq, 50 MHz host
// -----------------------------------------------------------------------------------------
`timescale 1ns/1ps

// --- stand-in for the analog core --------------------------------------------------------
// Rings as timed loops, the ripple counter bit by bit, the EOC latch and the level shifters
// as delays.
module core_stub #(
  parameter real T_LSD   = 3.0,   // ms_lsd, host to sensor rail
  parameter real T_LSH   = 4.0,   // ms_lsh, sensor rail to host
  parameter real T_CK    = 5.0,   // ring edge to counter bit 0
  parameter real T_LATCH = 0.5,   // 64th/1024th reference edge to EOC
  parameter real T_NAND  = 0.3    // EOC to RUN low
) (
  input  wire        go, clr, mode,
  output wire [14:0] cnt,
  output wire        eoc
);
  // Ring periods are whole even picoseconds, so the loops carry no rounding and the expected
  // count is exactly D = floor((N*t2 + delta)/t1).
  real       t1 = 40.0;          // sensing period, ns (0: ring dead)
  real       t2 = 160.0;         // reference period, ns (0: ring dead)
  real       t_eoc_clr = 45.0;   // CLR to EOC low: buffer, ms_lsd, TFF clear, AND tree
  real       t_stg = 8.0;        // ripple per counter stage
  reg [14:0] sb;                 // sensing counter; sb[14] set-only
  reg        eoc_l;              // EOC latch
  integer    rcount;             // reference counter
  reg        s_osc = 1'b1, r_osc = 1'b1;   // a stopped ring idles high
  reg        s_on, r_on;
  wire       go_c, clr_c, mode_c, run;

  assign #(T_LSD)  go_c   = go;
  assign #(T_LSD)  clr_c  = clr;
  assign #(T_LSD)  mode_c = mode;
  assign #(T_NAND) run    = go_c & ~eoc_l;
  assign #(T_LSH)  cnt    = sb;
  assign #(T_LSH)  eoc    = eoc_l;

  initial begin                  // power-up: counter not reset, EOC high
    sb = 15'h2abc;
    eoc_l = 1'b1;
    rcount = 0;
  end

  always @(posedge clr_c) begin sb = '0; rcount = 0; end
  always @(posedge clr_c) begin #(t_eoc_clr); if (clr_c) eoc_l = 1'b0; end

  // Sensing ring: first counted (rising) edge one own period after RUN; once RUN falls it
  // completes the cycle in flight, so the count carries one edge more than floor(t/t1).
  always @(posedge run) if (t1 > 0) begin
    s_on = 1'b1;
    while (s_on) begin
      #(t1 / 2) s_osc = 1'b0;
      #(t1 / 2) s_osc = 1'b1;
      s_on = run;
    end
  end

  always @(posedge s_osc) begin #(T_CK); if (!clr_c) sb[0] = ~sb[0]; end
  genvar i;
  for (i = 1; i < 14; i = i + 1) begin : ripple
    always @(negedge sb[i-1]) begin #(t_stg); if (!clr_c) sb[i] = ~sb[i]; end
  end
  always @(negedge sb[13]) begin #(t_stg); if (!clr_c) sb[14] = 1'b1; end

  // Reference ring: its 64th or 1024th counted edge sets the EOC latch.
  always @(posedge run) if (t2 > 0) begin
    r_on = 1'b1;
    while (r_on) begin
      #(t2 / 2) r_osc = 1'b0;
      #(t2 / 2) r_osc = 1'b1;
      if (!clr_c) begin
        if (rcount == (mode_c ? 1023 : 63)) eoc_l <= #(T_LATCH) 1'b1;
        rcount = rcount + 1;
      end
      r_on = run;
    end
  end
endmodule


// --- bench -------------------------------------------------------------------------------
module seq_smoke_tb;
  localparam int  SETTLE = 32;
  localparam real TCLK   = 20.0;           // 50 MHz
  localparam int  LIMIT  = 70000;          // cycles per conversion (RUN time-out is 65536)

  reg         rst_n;                     // set at time 0: an event, a negedge
  reg         clk = 1'b0, req = 1'b0, mode = 1'b1, chat = 1'b0;
  reg  [15:0] trim = 16'd16384;
  wire [14:0] cnt_core;
  wire        eoc;
  wire        go, clr, mode_o, busy, valid, err, ovf;
  wire [15:0] reading;

  always #(TCLK / 2) clk = ~clk;

  marten_seq #(.SETTLE_CYCLES(SETTLE)) dut (
    .clk(clk), .rst_n(rst_n), .req(req), .mode(mode), .trim(trim),
    .cnt(cnt_core ^ {14'd0, chat}), .eoc(eoc),
    .go(go), .clr(clr), .mode_o(mode_o), .busy(busy), .valid(valid), .err(err), .ovf(ovf),
    .reading(reading));

  core_stub core (.go(go), .clr(clr), .mode(mode_o), .cnt(cnt_core), .eoc(eoc));

  integer passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin failed++; $display("FAIL at %0.1f ns: %s", $realtime, what); end
  endtask

  // Expected reading from the ring periods alone.
  function automatic integer exp_d(input real t1, input real t2, input bit m);
    exp_d = $rtoi(((m ? 1024 : 64) * t2 + core.T_LATCH + core.T_NAND) / t1);
  endfunction
  function automatic integer exp_reading(input integer d, input bit m, input integer tr);
    longint x;
    x = ((m ? longint'(d) : longint'(d) * 16) * tr + 8192) / 16384;
    exp_reading = (x > 65535) ? 65535 : integer'(x);
  endfunction

  // Monitors: outputs always known, go and clr never both high, the rings start only with
  // EOC low at the core, CLEAR length, edge counts, eoc-to-valid latency.
  integer n_x = 0, n_goclr = 0, n_stale = 0, clr_cyc = 0, last_clear = 0;
  integer n_go = 0, n_busy = 0, n_valid = 0, lat = 0, last_lat = -1;
  bit     lat_on = 0;
  always @(posedge clk) begin
    #1;
    if (^{go, clr, mode_o, busy, valid, err, ovf, reading} === 1'bx) n_x++;
    if (go && clr) n_goclr++;
    if (busy && clr) clr_cyc++;
    else begin
      if (go && clr_cyc > 0) last_clear = clr_cyc;
      clr_cyc = 0;
    end
    if (lat_on) begin
      lat++;
      if (valid || err) begin last_lat = lat; lat_on = 0; end
    end
  end
  always @(posedge eoc) if (busy) begin lat = 0; lat_on = 1; end
  always @(posedge go) begin n_go++; if (core.eoc_l !== 1'b0) n_stale++; end
  always @(posedge busy) n_busy++;
  always @(posedge valid) n_valid++;

  // One conversion: req for one cycle, wait for valid or err (bounded by LIMIT cycles).
  integer cyc;
  task automatic convert(input bit m, input integer tr);
    @(negedge clk);
    mode = m; trim = tr[15:0]; req = 1'b1;
    @(negedge clk);
    req = 1'b0;
    cyc = 0;
    while (!valid && !err && cyc < LIMIT) begin @(negedge clk); cyc++; end
  endtask

  task automatic expect_ok(input string name, input real t1, input real t2, input bit m,
                           input integer tr);
    integer d, e;
    d = exp_d(t1, t2, m);
    e = exp_reading(d, m, tr);
    $display("%-26s mode %0d trim %0d: D %0d reading %0d (expected %0d) ovf %0d err %0d, %0d cycles, CLEAR %0d, eoc->valid %0d",
             name, m, tr, d, reading, e, ovf, err, cyc, last_clear, last_lat);
    check(valid === 1'b1 && err === 1'b0, {name, ": valid high, err low"});
    check(reading === e[15:0], {name, ": reading"});
    check(ovf === 1'b0, {name, ": ovf low"});
    check(busy === 1'b0 && go === 1'b0 && clr === 1'b0, {name, ": DONE outputs"});
    check(last_lat > 0 && last_lat <= 2 + SETTLE + 12, {name, ": eoc to valid latency"});
  endtask

  // The first two reads agreed: SETTLE covered the last edge and its ripple.
  task automatic expect_no_retry(input string name);
    check(last_lat <= 3 + SETTLE + 5, {name, ": reads agreed at once"});
  endtask

  task automatic set_rings(input real t1, input real t2);
    core.t1 = t1; core.t2 = t2;
  endtask

  integer r64, r1024, gos, busys, valids;
  initial begin
    // Reset: every output defined at once. The core's clearing path is slow for the first
    // conversion (set before CLR first reaches the core at 3 ns).
    core.t_eoc_clr = 400.0;
    rst_n = 1'b0;
    #1;
    check(^{go, clr, mode_o, busy, valid, err, ovf, reading} !== 1'bx, "outputs known in reset");
    check(clr === 1'b1 && go === 1'b0 && busy === 1'b0 && valid === 1'b0 && err === 1'b0,
          "reset state: clr high, go busy valid err low");
    #(3 * TCLK) rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // First conversion from an unreset counter with EOC still high. The clearing path takes
    // 400 ns, longer than IDLE plus the 12-cycle CLEAR.
    set_rings(40.000, 159.980);     // 1024 x R + delta*f1 = 4095.5: a carry through 12 bits
    convert(1, 17000);
    expect_ok("first, stale eoc", 40.000, 159.980, 1, 17000);
    expect_no_retry("first, stale eoc");
    check(last_clear > 12, "first: CLEAR held until eoc low");

    // Back to back at 50 MHz, 1024 cycles, clear path 45 ns (over one host period).
    core.t_eoc_clr = 45.0;
    convert(1, 17000);
    expect_ok("back to back 1024", 40.000, 159.980, 1, 17000);
    expect_no_retry("back to back 1024");

    // Slow corner: sensing period 82.5 ns, 25 ns a stage; raw count 0x0FFF -> 0x1000 on the
    // last edge, 40 ns after the stop, then 5 + 12 x 25 ns of ripple.
    core.t_stg = 25.0;
    set_rings(82.500, 329.960);
    convert(1, 16384);
    expect_ok("slow ripple carry", 82.500, 329.960, 1, 16384);
    expect_no_retry("slow ripple carry");
    core.t_stg = 8.0;
    check(last_clear >= 4 && last_clear <= 6, "back to back: CLEAR 4 cycles, or until eoc low");

    // A late edge whose carry ripples through READ: the two reads agree on 0x0FFF, and the
    // 0x0FFF -> 0x1000 carry (8 ns a stage) has cleared two bits at the edge that leaves READ.
    // The agreed count must be the one multiplied, never a sample taken at that edge.
    set_rings(40.000, 159.940);     // raw count 0x0FFF, D = 4094
    fork
      convert(1, 16384);
      begin
        @(negedge go); repeat (SETTLE + 2) @(posedge clk);                  // second read
        #1 core.s_osc = 1'b0;
        #1 core.s_osc = 1'b1;
      end
    join
    expect_ok("carry through READ", 40.000, 159.940, 1, 16384);
    repeat (10) @(negedge clk);
    check(core.sb === 15'h1000, "carry through READ: the late edge reached bit 12");

    // Back to back, 64 cycles, then 1024 at the same ratio: one scale.
    set_rings(37.000, 151.234);
    convert(0, 16384);
    expect_ok("64 cycles", 37.000, 151.234, 0, 16384);
    r64 = reading;
    convert(0, 16384);
    expect_ok("64 cycles back to back", 37.000, 151.234, 0, 16384);
    convert(1, 16384);
    expect_ok("1024 cycles same ratio", 37.000, 151.234, 1, 16384);
    r1024 = reading;
    check((r64 > r1024 ? r64 - r1024 : r1024 - r64) <= 16, "64 and 1024 within 16 codes");

    // req while busy is ignored; a mode change while busy does not reach the core.
    gos = n_go; busys = n_busy; valids = n_valid;
    fork
      convert(1, 17000);
      begin
        repeat (2) @(negedge clk);  req = 1'b1; @(negedge clk); req = 1'b0;   // CLEAR
        @(posedge go); repeat (100) @(negedge clk);
        mode = 1'b0; req = 1'b1; @(negedge clk); req = 1'b0;                  // RUN
        @(negedge go); repeat (10) @(negedge clk);                            // go fell at edge E
        req = 1'b1; @(negedge clk); req = 1'b0;                               // SETTLE, edge E+10
        repeat (SETTLE - 10) @(negedge clk);
        req = 1'b1; @(negedge clk); req = 1'b0;                               // READ, edge E+33
      end
    join
    expect_ok("req while busy", 37.000, 151.234, 1, 17000);
    check(n_go - gos == 1 && n_busy - busys == 1 && n_valid - valids == 1,
          "req while busy: one go, one busy, one valid");
    repeat (5) @(negedge clk);
    check(valid === 1'b1 && busy === 1'b0, "req while busy: stays in DONE");

    // rst_n for one cycle mid-run: IDLE with clr high at once, next conversion right.
    fork
      convert(1, 17000);
      begin
        @(posedge go); repeat (300) @(negedge clk);
        rst_n = 1'b0;
        #1;
        check(clr === 1'b1 && go === 1'b0 && busy === 1'b0 && valid === 1'b0 && err === 1'b0,
              "reset mid-run: clr high, go busy valid err low at once");
        @(negedge clk) rst_n = 1'b1;
      end
    join
    check(valid === 1'b0 && err === 1'b0 && clr === 1'b1 && busy === 1'b0,
          "reset mid-run: stays in IDLE");
    convert(1, 17000);
    expect_ok("after reset mid-run", 37.000, 151.234, 1, 17000);
    check(last_clear == 20, "after reset: CLEAR 20 cycles");

    // Dead reference ring: RUN time-out gives err; the next conversion is right.
    set_rings(40.000, 0.0);
    convert(1, 16384);
    $display("%-26s err %0d valid %0d after %0d cycles", "dead reference ring", err, valid, cyc);
    check(err === 1'b1 && valid === 1'b0 && busy === 1'b0 && clr === 1'b1 && go === 1'b0,
          "dead reference ring: err, clr high");
    check(cyc > 65536 && cyc < 65536 + 20, "dead reference ring: time-out 2^16 cycles");
    set_rings(40.000, 159.980);
    convert(1, 16384);
    expect_ok("after dead ring", 40.000, 159.980, 1, 16384);
    check(last_clear == 20, "after err: CLEAR 20 cycles");

    // Overflow: R = 20 at 1024 cycles; the sticky bit is set, the reading saturates.
    set_rings(10.000, 200.000);
    convert(1, 16384);
    $display("%-26s ovf %0d reading %0d valid %0d", "overflow", ovf, reading, valid);
    check(valid === 1'b1 && ovf === 1'b1 && reading === 16'hFFFF, "overflow: ovf, 65535");

    // Unsettled count: cnt[0] flips at two READ cycles, then settles: one retry, right value.
    set_rings(37.000, 151.234);
    fork
      convert(0, 16384);
      begin
        @(negedge go); repeat (SETTLE) @(posedge clk);
        repeat (2) @(negedge clk) chat = ~chat;
      end
    join
    expect_ok("one unequal read", 37.000, 151.234, 0, 16384);

    // cnt never settles: err after four unequal compares.
    fork
      convert(0, 16384);
      begin
        @(negedge go); repeat (SETTLE) @(posedge clk);
        repeat (8) @(negedge clk) chat = ~chat;
      end
    join
    $display("%-26s err %0d valid %0d", "count never settles", err, valid);
    check(err === 1'b1 && valid === 1'b0, "count never settles: err");
    convert(0, 16384);
    expect_ok("after read err", 37.000, 151.234, 0, 16384);

    check(n_x == 0, "outputs never unknown");
    check(n_goclr == 0, "go and clr never both high");
    check(n_stale == 0, "go never rises with the core's eoc high");
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "seq_smoke_tb: failures");
    $finish;
  end

  // Watchdog by simulated time: 20 conversions' worth of time-outs.
  initial begin
    #(20.0 * LIMIT * TCLK);
    $display("FAIL: watchdog");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "seq_smoke_tb: watchdog");
  end
endmodule

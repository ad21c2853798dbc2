// -----------------------------------------------------------------------------------------
// seq_tb.sv  self-checking bench of marten_seq around the model
// -----------------------------------------------------------------------------------------
`timescale 1ns/1ps

// --- model behind the level shifters -----------------------------------------------------
// The count reaches the host bit by bit, each bit one ripple stage later than the one below,
// as the ripple counter delivers it. eoc_fall_ns lengthens EOC's fall after CLR (buffer,
// ms_lsd, TFF clear, AND tree and ms_lsh at 0.7 V).
module core_model #(
  parameter real T_LSD = 3.0,     // ms_lsd, host to sensor rail
  parameter real T_LSH = 4.0      // ms_lsh, sensor rail to host
) (
  input  logic        go,
  input  logic        clr,
  input  logic        mode,
  output logic        eoc,
  output logic [14:0] cnt
);
  real ripple_ns   = 8.0;
  real eoc_fall_ns = 0.0;

  logic        go_c, clr_c, mode_c;
  logic        eoc_c;
  logic [14:0] cnt_c;

  assign #(T_LSD) go_c   = go;
  assign #(T_LSD) clr_c  = clr;
  assign #(T_LSD) mode_c = mode;

  marten_model model (.go(go_c), .clr(clr_c), .mode(mode_c), .eoc(eoc_c), .cnt(cnt_c));

  initial begin
    eoc = 1'b1;
    cnt = '0;
  end

  always @(eoc_c) eoc <= #(eoc_c ? T_LSH : T_LSH + eoc_fall_ns) eoc_c;

  genvar i;
  for (i = 0; i < 15; i++) begin : shifter
    always @(cnt_c[i]) cnt[i] <= #(T_LSH + i * ripple_ns) cnt_c[i];
  end
endmodule


// --- bench -------------------------------------------------------------------------------
module seq_tb;
  localparam int SETTLE        = 32;
  localparam int CLEAR_LONG    = 20;
  localparam int READ_TRIES    = 4;
  localparam int READ_STATE    = 4;                 // marten_seq's state_t
  localparam int CLEAR_TIMEOUT = 256;
  localparam int RUN_TIMEOUT   = 65536;
  localparam int LATENCY_MAX   = 2 + SETTLE + 12;   // eoc at the pin to valid, host cycles
  localparam int LIMIT         = RUN_TIMEOUT + 200; // host cycles a conversion may take

  real         tclk = 20.0;
  logic        clk = 1'b0, rst_n = 1'b0, req = 1'b0, mode = 1'b1;
  logic [15:0] trim = 16'd16384;
  wire  [14:0] cnt_core, cnt_h;
  wire         eoc_h;
  wire         go, clr, mode_o, busy, valid, err, ovf;
  wire  [15:0] reading;

  always #(tclk / 2) clk = ~clk;

  marten_seq dut (
    .clk(clk), .rst_n(rst_n), .req(req), .mode(mode), .trim(trim), .cnt(cnt_h), .eoc(eoc_h),
    .go(go), .clr(clr), .mode_o(mode_o), .busy(busy), .valid(valid), .err(err), .ovf(ovf),
    .reading(reading));

  core_model core (.go(go), .clr(clr), .mode(mode_o), .eoc(eoc_h), .cnt(cnt_core));

  // --- count faults on the host side of the shifters -----------------------------------
  bit          count_moving = 1'b0, carry_late = 1'b0;
  logic [14:0] drift = '0;

  assign cnt_h = count_moving ? cnt_core + drift
               : carry_late   ? cnt_core ^ 15'h0010
               :                cnt_core;

  // --- checks and the list of misses ---------------------------------------------------
  int    checks = 0, failures = 0;
  string misses[$];

  task automatic check(input bit ok, input string name);
    checks++;
    if (!ok) begin
      failures++;
      misses.push_back(name);
      $display("FAIL at %0.1f ns: %s", $realtime, name);
    end
  endtask

  // --- monitors ------------------------------------------------------------------------
  int  n_x = 0, n_goclr = 0, n_stale = 0, n_go = 0, n_busy = 0, n_valid = 0;
  int  clear_cycles = 0, last_clear = 0, latency = 0, last_latency = -1;
  int  n_mode_moved = 0;
  bit  timing_latency = 1'b0;
  logic mode_run;

  always @(posedge clk) begin
    #1;
    if (^{go, clr, mode_o, busy, valid, err, ovf, reading} === 1'bx) n_x++;
    if (go && clr) n_goclr++;
    if (busy && clr) clear_cycles++;
    else begin
      if (go && clear_cycles > 0) last_clear = clear_cycles;
      clear_cycles = 0;
    end
    if (timing_latency) begin
      latency++;
      if (valid || err) begin
        last_latency = latency;
        timing_latency = 1'b0;
      end
    end
    if (busy && !clr && mode_o !== mode_run) n_mode_moved++;
  end

  always @(posedge eoc_h) if (busy) begin latency = 0; timing_latency = 1'b1; end
  always @(posedge core.go_c) if (core.model.eoc !== 1'b0) n_stale++;
  always @(posedge go) begin n_go++; mode_run = mode_o; end
  always @(posedge busy) n_busy++;
  always @(posedge valid) n_valid++;

  // --- expected reading from the model's count -----------------------------------------
  // The raw count carries the edge in flight at the stop; the sequencer takes one off,
  // and a 64-cycle count is scaled by 16.
  function automatic int expected_reading(input longint count, input bit m, input int tr);
    longint d, x;
    if (count >= 16384) return 65535;
    d = (count == 0) ? 0 : count - 1;
    x = ((m ? d : d * 16) * tr + 8192) / 16384;
    return (x > 65535) ? 65535 : int'(x);
  endfunction

  // --- one conversion ------------------------------------------------------------------
  int     cycles;
  int     runs_before;
  longint model_count;

  task automatic request(input bit m, input int tr);
    @(negedge clk);
    mode = m;
    trim = tr[15:0];
    req  = 1'b1;
    @(negedge clk);
    req = 1'b0;
  endtask

  task automatic finish_conversion();
    cycles = 0;
    while (!valid && !err && cycles < LIMIT) begin @(negedge clk); cycles++; end
    model_count = longint'(core.model.expected_count);
  endtask

  task automatic convert(input bit m, input int tr);
    runs_before = core.model.conversions;
    request(m, tr);
    finish_conversion();
  endtask

  // A good conversion: valid, the reading from the model's count, no overflow unless the
  // count passed 2^14, DONE's outputs, one model conversion, latency and CLEAR length.
  task automatic expect_reading(input string name, input bit m, input int tr,
                                input int clear_min = 4);
    int want;
    want = expected_reading(model_count, m, tr);
    $display("%-34s %4.0f MHz mode %0d trim %5d: count %5d reading %5d (expected %5d) ovf %0d, CLEAR %0d, eoc->valid %0d",
             name, 1000.0 / tclk, m, tr, model_count, reading, want, ovf, last_clear, last_latency);
    check(valid === 1'b1 && err === 1'b0,                 {name, ": valid, no err"});
    check(core.model.conversions == runs_before + 1,      {name, ": one model conversion"});
    check(reading === want[15:0],                         {name, ": reading from the model's count"});
    check(ovf === (model_count >= 16384),                 {name, ": ovf"});
    check(dut.rd_new === model_count[14:0],               {name, ": captured count"});
    check(busy === 1'b0 && go === 1'b0 && clr === 1'b0,   {name, ": DONE outputs"});
    check(last_latency > 0 && last_latency <= LATENCY_MAX, {name, ": eoc to valid latency"});
    check(last_clear >= clear_min,                        {name, ": CLEAR length"});
  endtask

  task automatic expect_error(input string name, input int cycles_min, input int cycles_max);
    $display("%-34s %4.0f MHz err %0d valid %0d after %0d cycles", name, 1000.0 / tclk, err,
             valid, cycles);
    check(err === 1'b1 && valid === 1'b0,                 {name, ": err, no valid"});
    check(busy === 1'b0 && go === 1'b0 && clr === 1'b1,   {name, ": ERR outputs"});
    check(cycles >= cycles_min && cycles <= cycles_max,   {name, ": time-out length"});
  endtask

  task automatic at_temperature(input real temp_c);
    core.model.set_point(temp_c, 0.8);
  endtask

  task automatic host_clock(input real mhz);
    @(negedge clk);
    tclk = 1000.0 / mhz;
    repeat (2) @(negedge clk);
  endtask

  // --- cases ---------------------------------------------------------------------------
  int r64, r1024, gos, busys, valids;

  task automatic plain_cases(input string clock);
    at_temperature(27.0);
    convert(1, 16384);  expect_reading({clock, " 1024, trim 1.0"}, 1, 16384);
    r1024 = reading;
    convert(0, 16384);  expect_reading({clock, " 64, trim 1.0, back to back"}, 0, 16384);
    r64 = reading;
    check((r64 > r1024 ? r64 - r1024 : r1024 - r64) <= 16, {clock, " 64 and 1024 on one scale"});

    convert(1, 0);      expect_reading({clock, " 1024, trim 0"}, 1, 0);
    convert(1, 65535);  expect_reading({clock, " 1024, trim 65535"}, 1, 65535);
    convert(0, 0);      expect_reading({clock, " 64, trim 0"}, 0, 0);
    convert(0, 65535);  expect_reading({clock, " 64, trim 65535"}, 0, 65535);
    convert(1, 12000);  expect_reading({clock, " 1024, trim 12000"}, 1, 12000);

    at_temperature(-40.0);
    convert(1, 17000);  expect_reading({clock, " 1024 at -40 C"}, 1, 17000);
    convert(0, 17000);  expect_reading({clock, " 64 at -40 C"}, 0, 17000);
    at_temperature(125.0);
    convert(1, 17000);  expect_reading({clock, " 1024 at 125 C"}, 1, 17000);
    convert(0, 17000);  expect_reading({clock, " 64 at 125 C"}, 0, 17000);
    at_temperature(27.0);
  endtask

  // REQ in CLEAR, RUN, SETTLE and READ: one conversion, one go, one busy, one valid.
  task automatic req_while_busy(input string clock);
    gos = n_go; busys = n_busy; valids = n_valid;
    runs_before = core.model.conversions;
    fork
      begin
        request(1, 16384);
        finish_conversion();
      end
      begin
        repeat (3) @(negedge clk);
        req = 1'b1; @(negedge clk); req = 1'b0;
        @(posedge go); repeat (20) @(negedge clk);
        req = 1'b1; @(negedge clk); req = 1'b0;
        @(negedge go); repeat (10) @(negedge clk);
        req = 1'b1; @(negedge clk); req = 1'b0;
        repeat (SETTLE - 9) @(negedge clk);
        req = 1'b1; @(negedge clk); req = 1'b0;
      end
    join
    expect_reading({clock, " REQ while busy"}, 1, 16384);
    check(n_go - gos == 1 && n_busy - busys == 1 && n_valid - valids == 1,
          {clock, " REQ while busy: one go, one busy, one valid"});
    repeat (5) @(negedge clk);
    check(valid === 1'b1 && busy === 1'b0, {clock, " REQ while busy: stays in DONE"});
  endtask

  // MODE moved in CLEAR and in RUN: the conversion keeps the mode latched at REQ.
  task automatic mode_mid_run(input string clock, input bit m);
    runs_before = core.model.conversions;
    fork
      begin
        request(m, 16384);
        finish_conversion();
      end
      begin
        repeat (2) @(negedge clk);
        mode = ~m;
        @(posedge go); repeat (30) @(negedge clk);
        mode = m;
        repeat (5) @(negedge clk);
        mode = ~m;
      end
    join
    expect_reading({clock, m ? " MODE moved in a 1024 run" : " MODE moved in a 64 run"}, m, 16384);
    check(mode_o === m, {clock, " MODE moved: mode_o held"});
    mode = m;
  endtask

  // rst_n for two cycles at a given point of the run; IDLE at once, the next conversion
  // right after a long CLEAR.
  task automatic reset_mid_run(input string clock, input int after_go);
    fork
      convert(1, 16384);
      begin
        @(posedge go); repeat (after_go) @(negedge clk);
        rst_n = 1'b0;
        #1;
        check(clr === 1'b1 && go === 1'b0 && busy === 1'b0 && valid === 1'b0 && err === 1'b0,
              {clock, " rst_n mid-run: IDLE outputs at once"});
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
      end
    join
    repeat (4) @(negedge clk);
    check(valid === 1'b0 && err === 1'b0 && clr === 1'b1 && busy === 1'b0,
          {clock, " rst_n mid-run: stays in IDLE"});
    convert(1, 16384);
    expect_reading({clock, " after rst_n mid-run"}, 1, 16384, CLEAR_LONG);
  endtask

  // Short rst_n mid-run at a 300 ns reference period and a 35 ns stop delay, with the request
  // at once, at several phases of the reference ring. The ring stopped by the reset completes
  // its cycle in flight. If CLR falls before that last edge, the edge is counted in the next run.
  task automatic reset_slow_reference(input string clock, input int phases);
    real   period_ns;
    string name;
    period_ns = 300.0;
    for (int k = 0; k < phases; k++) begin
      core.model.f2_hz   = 1e9 / period_ns;
      core.model.f1_hz   = core.model.ratio * core.model.f2_hz;
      core.model.delta_s = 35e-9;   // six stop stages at ss_cold: 0.687 periods at 19.8 MHz
      request(k % 2, 16384);
      @(posedge go);
      #(10.0 * period_ns + k * period_ns / phases);
      rst_n = 1'b0;
      #2;
      rst_n = 1'b1;

      runs_before = core.model.conversions;
      mode = ~k[0];
      req  = 1'b1;
      wait (busy === 1'b1);
      @(negedge clk);
      req = 1'b0;
      finish_conversion();
      $sformat(name, "%s short rst_n, 300 ns ref, phase %0d", clock, k);
      expect_reading(name, ~k[0], 16384, CLEAR_LONG);
    end
    at_temperature(27.0);
  endtask

  // Count still moving through READ: on the host side of the shifters the count goes on
  // counting, one step every 7 ns from eoc on, so no two reads agree. ERR after READ_TRIES
  // compares, valid low, the last reading kept.
  task automatic read_never_agrees(input string clock);
    logic [15:0] reading_before;
    logic        ovf_before;
    string       name;
    reading_before = reading;
    ovf_before     = ovf;
    fork
      request(1, 16384);
      begin
        @(posedge eoc_h);
        drift        = '0;
        count_moving = 1'b1;
      end
    join
    fork
      while (count_moving) #7 drift = drift + 15'd1;
    join_none
    cycles = 0;
    while (!valid && !err && cycles < 2 * SETTLE + 100) begin @(negedge clk); cycles++; end
    name = {clock, " count moving in READ"};
    $display("%-34s %4.0f MHz err %0d valid %0d, eoc->err %0d", name, 1000.0 / tclk, err, valid,
             last_latency);
    check(err === 1'b1 && valid === 1'b0,                   {name, ": err, no valid"});
    check(busy === 1'b0 && go === 1'b0 && clr === 1'b1,     {name, ": ERR outputs"});
    check(reading === reading_before && ovf === ovf_before, {name, ": reading kept"});
    check(last_latency >= 3 + SETTLE + READ_TRIES && last_latency <= 3 + SETTLE + READ_TRIES + 4,
          {name, ": ERR after the compares"});
    count_moving = 1'b0;
    convert(1, 16384);
    expect_reading({clock, " after count moving in READ"}, 1, 16384, CLEAR_LONG);
  endtask

  // Late carry: the first read of READ still sees bit 4 unsettled, the later reads the
  // settled count. READ must retry once and return the settled count.
  int read_cycles;
  always @(posedge clk) if (dut.st == READ_STATE) read_cycles++;

  task automatic late_carry(input string clock, input bit m);
    string name;
    runs_before = core.model.conversions;
    fork
      begin
        request(m, 16384);
        finish_conversion();
      end
      begin
        @(posedge eoc_h);
        carry_late = 1'b1;
        wait (dut.st == READ_STATE);
        read_cycles = 0;
        @(posedge clk);
        #(tclk / 2);
        carry_late = 1'b0;
      end
    join
    name = {clock, m ? " late carry, 1024" : " late carry, 64"};
    expect_reading(name, m, 16384);
    check(read_cycles == 4, {name, ": one retry in READ"});
  endtask

  initial begin
    // --- power-up, first conversion with a slow clearing path --------------------------
    core.eoc_fall_ns = 600.0;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    convert(1, 16384);
    expect_reading("50 MHz first, stale eoc", 1, 16384, CLEAR_LONG);
    check(last_clear > CLEAR_LONG, "50 MHz first: CLEAR held until eoc low");

    // --- 50 MHz host -------------------------------------------------------------------
    core.eoc_fall_ns = 45.0;
    plain_cases("50 MHz");

    // late ripple: 25 ns a stage
    core.ripple_ns = 25.0;
    at_temperature(-40.0);
    convert(1, 16384);  expect_reading("50 MHz 1024, late ripple", 1, 16384);
    convert(0, 16384);  expect_reading("50 MHz 64, late ripple", 0, 16384);
    core.ripple_ns = 8.0;
    at_temperature(27.0);

    req_while_busy("50 MHz");
    mode_mid_run("50 MHz", 1);
    mode_mid_run("50 MHz", 0);
    reset_mid_run("50 MHz", 300);
    reset_slow_reference("50 MHz", 16);
    read_never_agrees("50 MHz");
    late_carry("50 MHz", 1);
    late_carry("50 MHz", 0);

    // stuck EOC: high through CLEAR, so CLEAR times out
    force eoc_h = 1'b1;
    convert(1, 16384);
    expect_error("50 MHz stuck EOC", CLEAR_TIMEOUT, CLEAR_TIMEOUT + 8);
    release eoc_h;
    convert(1, 16384);  expect_reading("50 MHz after stuck EOC", 1, 16384, CLEAR_LONG);

    // missing EOC: never reaches the host, so RUN times out
    fork
      convert(1, 16384);
      begin @(posedge go); force eoc_h = 1'b0; end
    join
    expect_error("50 MHz missing EOC", RUN_TIMEOUT, RUN_TIMEOUT + 60);
    release eoc_h;
    convert(1, 16384);  expect_reading("50 MHz after missing EOC", 1, 16384, CLEAR_LONG);

    // Counter overflow: the model's sensing frequency is raised from the bench, so that its
    // own counter runs past 2^14 and sets the sticky bit. set_point restores it.
    core.model.f1_hz = 17.0 * core.model.f2_hz;
    core.model.ratio = 17.0;
    convert(1, 16384);
    expect_reading("50 MHz overflow", 1, 16384);
    check(ovf === 1'b1 && reading === 16'hFFFF, "50 MHz overflow: ovf, reading 65535");

    // the product passes 16 bits with no overflow: R = 40 at 64 cycles, trim near 4
    core.model.f1_hz = 40.0 * core.model.f2_hz;
    core.model.ratio = 40.0;
    convert(0, 65535);
    expect_reading("50 MHz product past 16 bits", 0, 65535);
    check(ovf === 1'b0 && reading === 16'hFFFF, "50 MHz product past 16 bits: 65535, no ovf");
    at_temperature(27.0);
    convert(1, 16384);  expect_reading("50 MHz after overflow", 1, 16384);

    // --- 1 MHz host --------------------------------------------------------------------
    host_clock(1.0);
    plain_cases(" 1 MHz");
    req_while_busy(" 1 MHz");
    mode_mid_run(" 1 MHz", 0);
    reset_mid_run(" 1 MHz", 20);
    read_never_agrees(" 1 MHz");
    late_carry(" 1 MHz", 1);

    // --- whole run -----------------------------------------------------------------------
    check(n_x == 0,     "outputs never unknown");
    check(n_goclr == 0, "go and clr never both high");
    check(n_stale == 0, "go never reaches the core with its eoc high");
    check(n_mode_moved == 0, "mode_o held through every conversion");

    $display("");
    foreach (misses[i]) $display("miss: %s", misses[i]);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // watchdog by simulated time
  initial begin
    #(50.0 * 1000.0 * 1000.0 * 4);
    $display("FAIL: watchdog");
    $display("failures = %0d", failures + 1);
    $display("checks = %0d", checks + 1);
    $fatal(1, "seq_tb: watchdog");
  end
endmodule

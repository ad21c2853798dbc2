// -----------------------------------------------------------------------------------------
// marten_model.sv  real-number model of the ring-ratio conversion
// -----------------------------------------------------------------------------------------
`timescale 1ns/1fs

module marten_model (
  input  logic        go,
  input  logic        clr,
  input  logic        mode,
  output logic        eoc,
  output logic [14:0] cnt
);

  // --- operating point and table ---------------------------------------------------------
  localparam int ROWS = 512;

  string table_path;
  real   temp_c;
  real   vdd_v;
  int    rows;
  real   row_temp   [ROWS];
  real   row_vdd    [ROWS];
  real   row_f1     [ROWS];
  real   row_f2     [ROWS];
  real   row_delta  [ROWS];

  // Interpolated at the operating point
  real   f1_hz;                  // sensing ring
  real   f2_hz;                  // reference ring
  real   delta_s;                // terminal reference edge to the sensing ring's stop
  real   ratio;                  // R = f1 / f2

  // For benches: set at each terminal reference edge
  real   expected_count;         // value cnt must settle to: floor(N R + delta f1) + 1
  real   t_eoc;                  // time of EOC rising, ns
  int    conversions = 0;

  task automatic read_table(input string path);
    int    fd, fields;
    string line, rest;
    real   t, v, a, b, d;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "marten_model: cannot open table '%s'", path);
    rows = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (blank(line)) continue;
      fields = $sscanf(line, "%f %f %f %f %f %s", t, v, a, b, d, rest);
      if (fields != 5)
        $fatal(1, "marten_model: %s: garbled line '%s'", path, trimmed(line));
      if (!(a > 0.0) || !(b > 0.0) || !(d >= 0.0) || !(v > 0.0) || t != t)
        $fatal(1, "marten_model: %s: value out of range in '%s'", path, trimmed(line));
      if (rows == ROWS) $fatal(1, "marten_model: %s: more than %0d rows", path, ROWS);
      row_temp[rows] = t;  row_vdd[rows] = v;
      row_f1[rows] = a;    row_f2[rows] = b;  row_delta[rows] = d;
      rows++;
    end
    $fclose(fd);
    if (rows == 0) $fatal(1, "marten_model: %s: no rows", path);
  endtask

  // A line is skipped when empty or a '#' comment
  function automatic bit blank(input string line);
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") return 1;
      if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") return 0;
    end
    return 1;
  endfunction

  function automatic string trimmed(input string line);
    int n = line.len();
    while (n > 0 && (line[n-1] == "\n" || line[n-1] == "\r")) n--;
    return line.substr(0, n - 1);
  endfunction

  function automatic bit same(input real x, input real y);
    return (x - y < 1e-6) && (y - x < 1e-6);
  endfunction

  // --- interpolation ---------------------------------------------------------------------
  // Linear in temperature along one supply of the table, then linear between the two
  // supplies that bracket the operating point.
  task automatic along_temp(input real v, input real t, output real f1, output real f2,
                            output real delta);
    int lo = -1, hi = -1;
    real w;
    for (int i = 0; i < rows; i++)
      if (same(row_vdd[i], v)) begin
        if (row_temp[i] <= t + 1e-6 && (lo < 0 || row_temp[i] > row_temp[lo])) lo = i;
        if (row_temp[i] >= t - 1e-6 && (hi < 0 || row_temp[i] < row_temp[hi])) hi = i;
      end
    if (lo < 0 || hi < 0)
      $fatal(1, "marten_model: %0.3f C at %0.3f V lies outside the table", t, v);
    w = (hi == lo || same(row_temp[hi], row_temp[lo])) ? 0.0
        : (t - row_temp[lo]) / (row_temp[hi] - row_temp[lo]);
    f1    = row_f1[lo]    + w * (row_f1[hi]    - row_f1[lo]);
    f2    = row_f2[lo]    + w * (row_f2[hi]    - row_f2[lo]);
    delta = row_delta[lo] + w * (row_delta[hi] - row_delta[lo]);
  endtask

  task automatic set_point(input real t, input real v);
    real vlo, vhi, w, a1, a2, ad, b1, b2, bd;
    bit  found_lo = 0, found_hi = 0;
    for (int i = 0; i < rows; i++) begin
      if (row_vdd[i] <= v + 1e-6 && (!found_lo || row_vdd[i] > vlo)) begin vlo = row_vdd[i]; found_lo = 1; end
      if (row_vdd[i] >= v - 1e-6 && (!found_hi || row_vdd[i] < vhi)) begin vhi = row_vdd[i]; found_hi = 1; end
    end
    if (!found_lo || !found_hi)
      $fatal(1, "marten_model: supply %0.4f V lies outside the table", v);
    along_temp(vlo, t, a1, a2, ad);
    along_temp(vhi, t, b1, b2, bd);
    w = same(vhi, vlo) ? 0.0 : (v - vlo) / (vhi - vlo);
    temp_c  = t;
    vdd_v   = v;
    f1_hz   = a1 + w * (b1 - a1);
    f2_hz   = a2 + w * (b2 - a2);
    delta_s = ad + w * (bd - ad);
    ratio   = f1_hz / f2_hz;
  endtask

  // --- operating point at time 0 ---------------------------------------------------------
  // Without plusargs the model runs the typical table at 27 C and 0.8 V, from the project root.
  initial begin
    if (!$value$plusargs("marten_table=%s", table_path)) table_path = "model/table_tt.txt";
    if (!$value$plusargs("marten_temp=%f", temp_c)) temp_c = 27.0;
    if (!$value$plusargs("marten_vdd=%f", vdd_v)) vdd_v = 0.8;
    read_table(table_path);
    set_point(temp_c, vdd_v);
    $display("marten_model: %s, %0.2f C, %0.3f V: f1 %0.6f MHz, f2 %0.6f MHz, R %0.6f, delta %0.4f ns",
             table_path, temp_c, vdd_v, f1_hz * 1e-6, f2_hz * 1e-6, ratio, delta_s * 1e9);
  end

  // --- RUN gate and stop delay -----------------------------------------------------------
  // RUN = GO & !EOC reaches both rings' enables delta after it changes (latch, gate and the
  // six sensing-ring stages), alike for its rise and its fall.
  logic run_gate, run;
  assign run_gate = go & ~eoc;
  initial run = 1'b0;
  always @(run_gate) run <= #(delta_s * 1e9) run_gate;

  // --- rings -----------------------------------------------------------------------------
  // Each ring is a phase that starts at RUN's rise and advances at its own frequency; its
  // counted (rising) edge comes at every whole cycle, the first one own period after RUN. A
  // stopped ring idles high, so a ring that sees RUN low completes the cycle in flight: the
  // sensing count carries one edge more than floor(N R + delta f1).
  logic sense_out = 1'b1;
  logic ref_out   = 1'b1;

  always @(posedge run) begin : sensing_ring
    int  k;
    real start;
    start = $realtime;
    k = 0;
    do begin
      k++;
      #(start + (k - 0.5) * 1e9 / f1_hz - $realtime) sense_out = 1'b0;
      #(start + k * 1e9 / f1_hz - $realtime) sense_out = 1'b1;
    end while (run);
  end

  always @(posedge run) begin : reference_ring
    int  k;
    real start;
    start = $realtime;
    k = 0;
    do begin
      k++;
      #(start + (k - 0.5) * 1e9 / f2_hz - $realtime) ref_out = 1'b0;
      #(start + k * 1e9 / f2_hz - $realtime) ref_out = 1'b1;
    end while (run);
  end

  // --- sensing counter (QS0..QS14) -------------------------------------------------------
  // Bit 14 is set-only: the carry out of bit 13 sets it, only CLR clears it.
  initial cnt = '0;
  always @(posedge sense_out)
    if (clr) cnt <= '0;
    else begin
      cnt[13:0] <= cnt[13:0] + 14'd1;
      if (&cnt[13:0]) cnt[14] <= 1'b1;
    end

  // --- reference counter, AND tree and EOC latch -----------------------------------------
  // The latch takes ARM (all ones of QR0..QR5, and of QR6..QR9 in 1024 mode) on the same
  // reference edge that toggles QR0, so EOC rises on the 64th or 1024th counted edge.
  // It powers up set, so a conversion must begin with CLR.
  logic [9:0] rcnt;
  logic       arm;
  assign arm = (&rcnt[5:0]) & (~mode | (&rcnt[9:6]));

  initial begin rcnt = '0; eoc = 1'b1; end
  always @(posedge ref_out)
    if (clr) begin
      rcnt <= '0;
      eoc  <= 1'b0;
    end else begin
      rcnt <= rcnt + 10'd1;
      if (arm && !eoc) begin
        eoc <= 1'b1;
        t_eoc = $realtime;
        expected_count = $floor((mode ? 1024.0 : 64.0) * ratio + delta_s * f1_hz) + 1.0;
        conversions++;
      end
    end

  // --- asynchronous clear ----------------------------------------------------------------
  // Level-sensitive, so that CLR high from time 0 clears the power-up state too.
  always begin
    wait (clr === 1'b1);
    cnt  <= '0;
    rcnt <= '0;
    eoc  <= 1'b0;
    @(clr);
  end

endmodule

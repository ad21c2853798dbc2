// -----------------------------------------------------------------------------------------
// marten_seq.sv  host-clocked sequencer, standard cells on VHOST
// -----------------------------------------------------------------------------------------

`timescale 1ns/1ps

module marten_seq #(
  parameter int CLEAR_MIN      = 4,     // CLR cycles before a normal restart
  parameter int CLEAR_MIN_LONG = 20,    // after reset or ERR: a ring stopped mid-run comes to
                                        // rest. 400 ns at 50 MHz against the reference period
                                        // at ss_cold (up to 210 ns) plus the stop delay (35 ns)
  parameter int CLEAR_TIMEOUT  = 256,   // eoc still high after this many CLR cycles -> ERR
  parameter int RUN_TIMEOUT    = 65536, // 1024 x 400 ns at 50 MHz is ~20,500 cycles
  parameter int SETTLE_CYCLES  = 32,    // 640 ns at 50 MHz: half a sensing period plus the
                                        // 13-stage ripple at ss_cold
  parameter int READ_TRIES     = 4      // compares of two successive reads before ERR
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        req,       // synchronous to clk
  input  logic        mode,      // 1: 1024 reference cycles, 0: 64
  input  logic [15:0] trim,      // static, unsigned, 1.0 = 16384
  input  logic [14:0] cnt,       // sensing count, asynchronous, cnt[14] sticky overflow
  input  logic        eoc,       // end of conversion, asynchronous
  output logic        go,
  output logic        clr,
  output logic        mode_o,
  output logic        busy,
  output logic        valid,
  output logic        err,
  output logic        ovf,
  output logic [15:0] reading
);

  localparam int TW = $clog2(RUN_TIMEOUT);   // timer width; every other count is smaller

  typedef enum logic [2:0] {IDLE, CLEAR, RUN, SETTLE, READ, MULTIPLY, DONE, ERR} state_t;

  // --- reset -----------------------------------------------------------------------------
  // Asynchronous assertion, release synchronised to clk.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire rst_i_n = rst_sync[1];

  // --- state and next state --------------------------------------------------------------
  state_t        st, st_n;
  logic [TW-1:0] tmr;             // cycles spent in the present state
  logic          eoc_m, eoc_s, eoc_d;   // synchroniser, and the previous synchronised value
  logic          req_q;
  logic          long_clr;        // next CLEAR lasts CLEAR_MIN_LONG cycles
  logic [14:0]   rd_new, rd_old;  // two successive reads of cnt

  // rising edge of req, acted on only in IDLE, DONE or ERR
  wire start    = req & ~req_q;
  wire eoc_rise = eoc_s & ~eoc_d;
  wire idle_st  = (st == IDLE) | (st == DONE) | (st == ERR);

  always_comb begin
    st_n = st;
    case (st)
      IDLE, DONE, ERR:
        if (start) st_n = CLEAR;
      CLEAR:        // at least CLEAR_MIN(_LONG) cycles, and until the old eoc has dropped
        if (!eoc_s && tmr >= TW'((long_clr ? CLEAR_MIN_LONG : CLEAR_MIN) - 1)) st_n = RUN;
        else if (tmr == TW'(CLEAR_TIMEOUT - 1))                                st_n = ERR;
      RUN:          // a 0 -> 1 of the synchronised eoc, never a stale level
        if (eoc_rise)                         st_n = SETTLE;
        else if (tmr == TW'(RUN_TIMEOUT - 1)) st_n = ERR;
      // SETTLE alone must cover the last sensing edge and its ripple. With a counter stage
      // slower than a host period, two reads one cycle apart can agree in mid-ripple.
      SETTLE:
        if (tmr == TW'(SETTLE_CYCLES - 1)) st_n = READ;
      READ:         // reads at tmr 0, 1, 2 ..., compares from tmr 2 on
        if (tmr >= TW'(2)) begin
          if (rd_new == rd_old)                st_n = MULTIPLY;
          else if (tmr == TW'(READ_TRIES + 1)) st_n = ERR;
        end
      MULTIPLY:
        st_n = DONE;
      default:
        st_n = IDLE;
    endcase
  end

  // --- scale and trim --------------------------------------------------------------------
  // MULTIPLY works on rd_new, the agreed count.
  // The shift by 4 follows the 14 x 16 multiply: the same product, four rows fewer.
  // One is taken off the count: with the stop delay after EOC, the raw count runs about half a
  // code above 64 R, and the subtraction places the error band about its centre.
  wire [13:0] d1   = (rd_new[13:0] == 14'd0) ? 14'd0 : rd_new[13:0] - 14'd1;
  wire [29:0] p    = d1 * trim;
  wire [33:0] ps   = mode_o ? {4'd0, p} : {p, 4'd0};
  wire [20:0] q    = 21'(({1'b0, ps} + 35'd8192) >> 14);       // + 2^13: round half up
  wire [15:0] rdg  = (rd_new[14] || q[20:16] != 5'd0) ? 16'hFFFF : q[15:0];

  // --- registers -------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      st       <= IDLE;
      tmr      <= '0;
      {eoc_m, eoc_s, eoc_d} <= 3'b000;
      req_q    <= 1'b0;
      long_clr <= 1'b1;
      rd_new   <= '0;
      rd_old   <= '0;
      go       <= 1'b0;
      clr      <= 1'b1;
      mode_o   <= 1'b0;
      busy     <= 1'b0;
      valid    <= 1'b0;
      err      <= 1'b0;
      ovf      <= 1'b0;
      reading  <= '0;
    end else begin
      st    <= st_n;
      tmr   <= (st_n != st || idle_st) ? '0 : tmr + 1'b1;
      {eoc_m, eoc_s, eoc_d} <= {eoc, eoc_m, eoc_s};
      req_q <= req;
      // Sample only while READ continues. The edge that leaves READ must not replace the
      // agreed count with a third sample that no compare has seen.
      if (st == READ && st_n == READ) begin
        rd_new <= cnt;
        rd_old <= rd_new;
      end
      if (idle_st && start) mode_o <= mode;           // held for the whole conversion
      if (st_n == ERR)                  long_clr <= 1'b1;
      else if (st == CLEAR && st_n == RUN) long_clr <= 1'b0;
      if (st == MULTIPLY) begin
        reading <= rdg;
        ovf     <= rd_new[14];
      end
      // Outputs are decoded from the next state and registered: no glitches.
      go    <= (st_n == RUN);
      clr   <= (st_n == IDLE) | (st_n == CLEAR) | (st_n == ERR);
      busy  <= (st_n != IDLE) & (st_n != DONE) & (st_n != ERR);
      valid <= (st_n == DONE);
      err   <= (st_n == ERR);
    end

endmodule

// seq: the mode sequencer of the sram16x16 retention macro.
//
// Four state bits are the mode outputs themselves, so no output is decoded through gates that
// could glitch; PG_N, BYP_N and RETEN are one bit (OFF), since the periphery header, the bypass
// and the generator's output stage change together in every mode.
//
//   mode        SLEEP OFF BOOST RDY   counted
//   ACTIVE        0    0    0    1    -
//   ENTER         1    1    1    0    N_ENTER clocks: bypass open, boosted OTA bias
//   RETENTION     1    1    0    0    until RET = 0 at a clock edge
//   WAKE_CLAMP    1    0    0    0    N_WAKE clocks: VDDP and VRET rise, precharge on, rows clamped
//   WAKE_FREE     0    0    0    0    N_WAKE clocks: clamps released, row lines held by drivers
//
// The clock runs through entry and wake at most F_MAX_ENTRY = 2 MHz, so BOOST lasts at least
// N_ENTER / 2 MHz = 12 us, longer than the 10 us the rail may take to reach its code.
// RST_N (asynchronous, active low) enters WAKE_CLAMP, not ACTIVE: a reset in retention still
// raises VDDP and the rail with every row clamped and then counts the wake before RDY. The
// trim register resets to 15, the highest rail, and loads TRIM only at an edge with RDY = 1 and
// RET = 0: RET wins over a trim load as over an access, so a sleep runs at the code loaded
// before its entry edge.
// RDQ and WRQ qualify the next access before CLK rises; RET wins over an access at one edge.
// In RETENTION the clock is gated (u_gcg, below): only the gate's enable, NAND(RETENTION, RET),
// sees CLK, so a clock left running in retention toggles one kit cell, not the registers. The
// mode register, the counter and the trim register's clock gate run on the gated clock; the
// gate passes the first edge with RET = 0 set up, and that edge wakes the sequencer.
// RET's paths to RDQ, WRQ, the mode register's D pins and both clock gates' enables are kit
// cells instantiated in the RTL (below): one gate from RET to the D pins and the enables, an
// inverter, a NAND4 and an inverter to RDQ and WRQ (as from EN and WE), since at ss, 1.1 V,
// 0 C every kit gate is slow (about 1 ns a stage with the cells' junction areas, 2.6 ns
// through a NOR3's rising output) and synthesis had put RET two to three stages deep. There
// EN, WE and RET need 6 ns of setup at the pins (seq_timing).
module seq #(
    parameter int N_ENTER = 24,  // clocks of boosted entry
    parameter int N_WAKE  = 4    // clocks of each wake phase
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       WE,
    input  logic       RET,
    input  logic [3:0] TRIM,
    output logic       RDQ,
    output logic       WRQ,
    output logic [3:0] TQ,
    output logic       PG_N,
    output logic       SLEEP,
    output logic       RETEN,
    output logic       BOOST,
    output logic       BYP_N,
    output logic       RDY
);
  logic sleep_q, off_q, boost_q, rdy_q;
  logic [4:0] count;
  logic ret_n, we_n;        // !RET and !WE, into the access qualifiers (below)
  logic rd_n, wr_n;         // the access qualifiers, inverted
  logic [3:0] nx, st_d;     // {SLEEP, OFF, BOOST, RDY} next: nx the RET-free part, st_d the D pins
  logic nx_rdy_n, rdy_n;
  logic tload, tclk;        // the trim register's load enable and gated clock
  logic ren, gclk;          // the sequencer's clock enable and gated clock

  wire active     = rdy_q;
  wire enter      = boost_q;
  wire retention  = off_q & ~boost_q;
  wire wake_clamp = sleep_q & ~off_q;
  wire wake_free  = ~sleep_q & ~off_q & ~rdy_q;

  // the next mode in every mode but ACTIVE (0000 in ACTIVE), free of RET: in RETENTION the
  // registers see an edge only once the clock gate has taken RET = 0, so its next mode is
  // WAKE_CLAMP
  always_comb begin
    nx = {sleep_q, off_q, boost_q, rdy_q};
    if (active) nx = 4'b0000;  // ACTIVE's exit is RET's path, below
    else if (enter && count == 5'(N_ENTER - 1)) nx = 4'b1100;  // RETENTION
    else if (retention) nx = 4'b1000;  // WAKE_CLAMP
    else if (wake_clamp && count == 5'(N_WAKE - 1)) nx = 4'b0000;  // WAKE_FREE
    else if (wake_free && count == 5'(N_WAKE - 1)) nx = 4'b0001;   // ACTIVE
  end

  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      {sleep_q, off_q, boost_q, rdy_q} <= 4'b1000;  // WAKE_CLAMP
      count <= '0;
    end else begin
      // ACTIVE and RET: ENTER (1110); ACTIVE and not RET: stays (0001); else nx
      {sleep_q, off_q, boost_q, rdy_q} <= st_d;
      if (active || retention || (enter && count == 5'(N_ENTER - 1))
          || (wake_clamp && count == 5'(N_WAKE - 1)) || (wake_free && count == 5'(N_WAKE - 1)))
        count <= '0;
      else
        count <= count + 5'd1;
    end
  end

  assign SLEEP = sleep_q;
  assign PG_N  = off_q;
  assign BYP_N = off_q;
  assign RETEN = off_q;
  assign BOOST = boost_q;
  assign RDY   = rdy_q;

  // ---- RET's paths, kit cells instantiated here -----------------------------------------
  // The sequencer's clock gate: a kit clock gate (latch transparent while CLK is low, closed
  // at CLK rising) whose enable is one NAND2 from RET: ren = !(RETENTION & RET), 0 only in
  // RETENTION with RET = 1; RETENTION (OFF & !BOOST) is a register decode that keeps still
  // there. RET rising pulls ren low through two nMOS, RET falling raises it through one pMOS,
  // RET on the input next to the output (B). RST_N resets the registers without a clock and
  // leaves RETENTION, which reopens the gate. The gate is the kit's 4x clock gate: it drives
  // the nine flip-flops and the trim register's gate, and the 1x one gave an edge so slow at
  // ss, 1.1 V, 0 C (the gated clock 3.5 ns after CLK at its pin, the cells with their junction
  // areas) that RET's hold had no margin and the entry counter miscounted.
  sky130_fd_sc_hd__nand2_1   u_ren   (.A(retention), .B(RET), .Y(ren));
  sky130_fd_sc_hd__dlclkp_4  u_gcg   (.CLK(CLK), .GATE(ren), .GCLK(gclk));
  // RDQ = EN & !WE & RDY & !RET and WRQ = EN & WE & RDY & !RET, each a NAND4 and an inverter:
  // at ss, 1.1 V, 0 C the kit's pMOS (high threshold) in series are slow, so no NOR stack
  // lies on the path that raises a qualifier. RET and WE reach them through one inverter
  // each (RET rising lowers the qualifiers through one pMOS of the NAND4 and the inverter).
  // (WE through a synthesised NAND3B's inverted input and a NOR2 took 3.8 ns, and a NOR3 of
  // RET, WE and !(EN & RDY) rose 2.6 ns after its inputs: either way a read or write whose
  // inputs changed at their 3 ns setup reached timing's qualifier latch too late.)
  sky130_fd_sc_hd__inv_1   u_reti (.A(RET), .Y(ret_n));
  sky130_fd_sc_hd__inv_1   u_wei  (.A(WE), .Y(we_n));
  // NAND4 inputs by arrival: the inverted ones, last, on A (next to the output), RDY, which
  // keeps still, on D (next to ground)
  sky130_fd_sc_hd__nand4_1 u_rdn  (.A(ret_n), .B(we_n), .C(EN), .D(rdy_q), .Y(rd_n));
  sky130_fd_sc_hd__nand4_1 u_wrn  (.A(ret_n), .B(WE), .C(EN), .D(rdy_q), .Y(wr_n));
  sky130_fd_sc_hd__inv_2   u_rdq  (.A(rd_n), .Y(RDQ));
  sky130_fd_sc_hd__inv_2   u_wrq  (.A(wr_n), .Y(WRQ));
  // The trim register: loaded at an edge with RDY = 1 and RET = 0, through a kit clock gate on
  // the gated clock (its latch is transparent while that is low, so it closes at CLK rising, as
  // timing's qualifier latches do) whose enable is one NOR2 from RET: tload = !(RET | !RDY).
  // TRIM goes to the D pins straight, so a TRIM that changes with RET races nothing. (A
  // next-state mux, and then a NOR2 and an A21O with RET, had TRIM and RET race at the D pins:
  // a TRIM 3 ns before CLK pulsed D two stages before RET closed it, and the pulse was still in
  // the flip-flops' setup window at ss, 1.1 V, 0 C.)
  sky130_fd_sc_hd__nor2_1    u_tload (.A(RET), .B(rdy_n), .Y(tload));
  sky130_fd_sc_hd__dlclkp_1  u_tcg   (.CLK(gclk), .GATE(tload), .GCLK(tclk));
  always_ff @(posedge tclk or negedge RST_N) begin
    if (!RST_N) TQ <= 4'd15;
    else        TQ <= TRIM;
  end
  // ACTIVE's exit: SLEEP, OFF and BOOST rise with RET (A21O: RDY & RET, or nx), RDY falls with
  // it (O21AI: !(RET | !RDY) | nx, RET on the nMOS next to the output), one stage after RET.
  assign rdy_n    = ~rdy_q;
  assign nx_rdy_n = ~nx[0];
  sky130_fd_sc_hd__a21o_1  u_sleep_d (.A1(rdy_q), .A2(RET), .B1(nx[3]), .X(st_d[3]));
  sky130_fd_sc_hd__a21o_1  u_off_d   (.A1(rdy_q), .A2(RET), .B1(nx[2]), .X(st_d[2]));
  sky130_fd_sc_hd__a21o_1  u_boost_d (.A1(rdy_q), .A2(RET), .B1(nx[1]), .X(st_d[1]));
  sky130_fd_sc_hd__o21ai_1 u_rdy_d   (.A1(RET), .A2(rdy_n), .B1(nx_rdy_n), .Y(st_d[0]));
endmodule

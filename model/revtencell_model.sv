// Real-number model of the RevTenCell macro, timed from block runs at one corner.
`timescale 1ns / 1ps

module revtencell_model #(
  parameter real VDD     = 0.9,    // V, supply of the corner
  parameter real T_WL    = 0.409,  // ns, WLE 50% to WL 50%, column run (tt)
  parameter real T_ON    = 0.113,  // ns, WL 50% to half the read current, column run (tt)
  parameter real I_READ  = 5.87,   // uA, read-stack current, column run (tt)
  parameter real C_BL    = 28.5,   // fF, charge per volt of split at DL/DLB, column run (tt)
  // The first 50 mV of split come faster than the rest (DL/DLB lag the bitline through the column
  // mux later in the read), so they take the column run's early-window slope.
  parameter real I_EARLY = I_READ, // uA, read current in the early window, column run
  parameter real C_EARLY = C_BL,   // fF, charge per volt in the early window, column run
  parameter real V_KNEE  = 0.251,  // V, low line where the stack leaves saturation, column run (tt)
  parameter real T_SA    = 0.726,  // ns, SAE 50% to Q 50% at the model's split, sense run (tt)
  parameter real T_CSL   = 0.320,  // ns, CSLE 50% to CSL 50%, write run (tt)
  parameter real T_WRITE = 0.499,  // ns, later of WL and CSL 50% to the node at 90%, write run (tt)
  // ns, the wake time at the pins: RET and PCH_N falling to the first WLE, AE or CSLE rise. The
  // longest of the bitlines' precharge from 0 V (blk_colpre_wake, 3.58 ns at ss 0.9 V -40 C), the gated
  // rails back at VDD - 10 mV (blk_ret t_rail_ns, 2.56 ns at ss) and the selected S up (blk_ret
  // t_select_ns, 1.67 ns at ss), each at its worst corner on the drawn leaves; the datasheet's pin table
  // states it. Not a corner figure: the same minimum holds at every corner.
  parameter real T_WAKE  = 3.58
) (
  input  logic [5:0] A,
  input  logic [3:0] D,
  input  logic       PCH_N,
  input  logic       WLE,
  input  logic       CSLE,
  input  logic       AE,
  input  logic       SAE,
  input  logic       RET,
  output logic [3:0] Q
);

  // Five sigmas of the 10 mV sense offset of the specification; never a corner figure.
  localparam real SENSE_BOUND = 0.050;  // V
  localparam real EARLY_SPLIT = 0.050;  // V, where the column run's later fit starts
  localparam real STEP        = 0.005;  // ns, bitline integration step

  // ARRAY
  // Physical cell (row, 4 * bit + col), as drawn.
  logic [15:0] storage [16];
  logic [3:0]  row;
  logic [1:0]  col;

  assign row = A[5:2];
  assign col = A[1:0];

  initial for (int r = 0; r < 16; r++) storage[r] = 'x;

  function automatic logic [3:0] word(input logic [3:0] r, input logic [1:0] c);
    for (int b = 0; b < 4; b++) word[b] = storage[r][4 * b + c];
  endfunction

  // WORD LINE AND COLUMN SELECT
  // wl_on and csl_on are the lines above 50%.
  logic    wl_on, csl_on;
  realtime wl_50_rise;

  initial begin
    wl_on      = 1'b0;
    csl_on     = 1'b0;
    wl_50_rise = 0.0;
  end

  always @(WLE) wl_on <= #(T_WL) WLE;
  always @(CSLE) csl_on <= #(T_CSL) CSLE;
  always @(posedge wl_on) wl_50_rise = $realtime;

  // BITLINE
  // The low side of the read pair (DLB for a 1, DL for a 0) falls at I_READ / C_BL (uA / fF = V/ns)
  // while precharge is off. The stack conducts from T_ON after WL 50% (MN6 turns on late in the WL
  // edge) until WL falls, and below V_KNEE it is in its linear region, so its current falls in
  // proportion to the line.
  real v_low;
  real split;

  initial begin
    v_low = VDD;
    split = 0.0;
  end

  task automatic advance();
    real current, charge;
    current = 0.0;
    charge  = split < EARLY_SPLIT ? C_EARLY : C_BL;
    if (wl_on === 1'b1 && $realtime >= wl_50_rise + T_ON)
      current = (split < EARLY_SPLIT ? I_EARLY : I_READ) * (v_low < V_KNEE ? v_low / V_KNEE : 1.0);
    if (PCH_N !== 1'b1) v_low = VDD;
    else                v_low = v_low - STEP * current / charge;
    if (v_low < 0.0) v_low = 0.0;
    split = VDD - v_low;
  endtask

  always @(PCH_N) if (PCH_N !== 1'b1) begin
    v_low = VDD;
    split = 0.0;
  end

  always begin
    wait (WLE === 1'b1);
    while (WLE === 1'b1 || wl_on === 1'b1) begin
      #(STEP);
      advance();
    end
  end

  // RETENTION
  // RET = 1 switches the periphery off: the cells and Q hold. A sense or a write that happens while
  // RET is not 0 finds the periphery off, so it reads no data and writes unknown.
  logic awake;

  assign awake = RET === 1'b0;

  // WAKE
  // After RET falls the gated rails, the predecoders and the precharge need T_WAKE. An access whose
  // enable (WLE for a read; AE, WLE and CSLE for a write) rose sooner than T_WAKE after RET's last
  // fall, or before it, gives X: the read's Q, or the written word. In retention (RET not 0) with the
  // precharge off the bitlines float towards 0 V, and they are ready again only after PCH_N has been
  // low for T_WAKE; a read or a write on lines not ready gives X as well.
  realtime ret_fall, pch_fall, wle_rise, ae_rise, csle_rise;
  logic    pch_low, precharged;

  initial begin
    ret_fall   = 0.0;
    pch_fall   = 0.0;
    wle_rise   = -1.0e9;
    ae_rise    = -1.0e9;
    csle_rise  = -1.0e9;
    pch_low    = 1'b0;
    precharged = 1'b0;
  end

  always @(RET) if (RET === 1'b0) ret_fall = $realtime;
  always @(posedge WLE) wle_rise = $realtime;
  always @(posedge AE) ae_rise = $realtime;
  always @(posedge CSLE) csle_rise = $realtime;

  // The lines float in retention only if RET and PCH_N are both still high 1 ps after either moved,
  // so that pins changing in one step (RET and PCH_N rising into idle, or PCH_N rising as RET falls)
  // give the same result in whichever order the simulator takes them.
  localparam real SETTLE = 0.001;  // ns

  task automatic float_check();
    #(SETTLE);
    if (RET !== 1'b0 && PCH_N !== 1'b0) precharged = 1'b0;
  endtask

  always @(RET or PCH_N) begin
    if (PCH_N === 1'b0) begin
      if (!pch_low) begin
        pch_low  = 1'b1;
        pch_fall = $realtime;
      end
    end else begin
      if (pch_low) begin
        pch_low = 1'b0;
        if ($realtime - pch_fall >= T_WAKE) precharged = 1'b1;
      end
      if (RET !== 1'b0) fork float_check(); join_none
    end
  end

  function automatic logic woke(input realtime enable_rise);
    woke = awake && enable_rise - ret_fall >= T_WAKE;
  endfunction

  // SENSE AMPLIFIER
  // The latch decides T_SA after SAE; a split under the bound gives no data.
  real        split_at_sense;
  logic [3:0] decision;

  initial begin
    Q              = 'x;
    split_at_sense = 0.0;
  end

  always @(posedge SAE) begin
    split_at_sense = split;
    decision       = split_at_sense >= SENSE_BOUND && woke(wle_rise) && precharged ? word(row, col) : 4'bx;
    Q <= #(T_SA) decision;
  end

  // WRITE
  // The selected cells of a word flip once WL and CSL have both been high for T_WRITE.
  // Column-half-selected cells (CSL high, WL low) and row-half-selected cells (WL high, CSL low)
  // keep their data.
  logic        written;
  int unsigned pulse;

  assign written = wl_on && csl_on;

  initial pulse = 0;

  task automatic flip(input int unsigned mine);
    #(T_WRITE);
    if (pulse == mine)
      for (int b = 0; b < 4; b++)
        storage[row][4 * b + col] = AE === 1'b1 && woke(ae_rise) && woke(wle_rise) && woke(csle_rise) && precharged
                                    ? D[b] : 1'bx;
  endtask

  always @(written) begin
    pulse = pulse + 1;
    if (written === 1'b1) fork flip(pulse); join_none
  end

endmodule

// Access sequencer of the RevTenCell macro: one access is eight 5 ns slots of clk.
`timescale 1ns / 1ps

module revtencell_seq (
  input  logic       clk,
  input  logic       rst_n,   // asynchronous assert, synchronised release
  input  logic       req,
  input  logic       we,
  input  logic [5:0] addr,
  input  logic [3:0] wdata,
  output logic       ready,
  output logic       rvalid,
  output logic [5:0] A,
  output logic [3:0] D,
  output logic       PCH_N,
  output logic       WLE,
  output logic       CSLE,
  output logic       AE,
  output logic       SAE,
  output logic       RET
);

  // RESET SYNCHRONISER
  logic [1:0] rst_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign run_n = rst_sync[1];

  // INPUT REGISTERS
  // The user's inputs reach registers with no gate ahead, so their timing at 0.9 V is a register's
  // setup and hold alone. A request is taken at the edge that samples req = 1 with ready = 1 and
  // starts slot 0 one edge later.
  logic       req_in, we_in, offered;
  logic [5:0] addr_in;
  logic [3:0] wdata_in;
  logic       take;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      req_in   <= 1'b0;
      we_in    <= 1'b0;
      addr_in  <= 6'd0;
      wdata_in <= 4'd0;
      offered  <= 1'b0;
    end else begin
      req_in   <= req;
      we_in    <= we;
      addr_in  <= addr;
      wdata_in <= wdata;
      offered  <= ready;
    end

  assign take = req_in & offered;

  // SLOT COUNTER
  // Next state by operators, never by if, so an unknown req or we taken with ready = 1 makes the
  // state unknown instead of reading as no request.
  logic       busy, write;
  logic [2:0] slot;
  logic       busy_next, write_next;
  logic [2:0] slot_next;

  assign busy_next  = take ? 1'b1 : busy && slot != 3'd7;
  assign slot_next  = take ? 3'd0 : busy ? slot + 3'd1 : slot;
  assign write_next = take ? we_in : write;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      busy  <= 1'b0;
      slot  <= 3'd0;
      write <= 1'b0;
    end else begin
      busy  <= busy_next;
      slot  <= slot_next;
      write <= write_next;
    end

  // ADDRESS AND DATA
  // D loads on writes only, so a read leaves the write drivers' data lines still.
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      A <= 6'd0;
      D <= 4'd0;
    end else begin
      A <= take ? addr_in : A;
      D <= take && we_in ? wdata_in : D;
    end

  // SLOT TABLE
  // Each output is registered from the slot it enters, so every control edge leaves a flop.
  // Idle is the retention state: precharge off and RET high. RET falls with slot 0 and stays low
  // through back-to-back accesses, so slot 0 restores what it switched off.
  logic in_access, rd_next, wr_next, window;

  assign in_access = busy_next;
  assign rd_next   = in_access && !write_next;
  assign wr_next   = in_access &&  write_next;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      PCH_N  <= 1'b1;
      WLE    <= 1'b0;
      CSLE   <= 1'b0;
      AE     <= 1'b0;
      SAE    <= 1'b0;
      rvalid <= 1'b0;
      window <= 1'b0;
      RET    <= 1'b1;
    end else begin
      PCH_N  <= !in_access || (slot_next >= 3'd1 && slot_next <= 3'd3);
      WLE    <= (rd_next && slot_next == 3'd1) || (wr_next && slot_next == 3'd2);
      CSLE   <= wr_next && slot_next == 3'd2;
      AE     <= wr_next && slot_next >= 3'd1 && slot_next <= 3'd3;
      SAE    <= rd_next && slot_next == 3'd2;
      rvalid <= rd_next && slot_next == 3'd3;
      window <= !in_access || slot_next == 3'd6;
      RET    <= !in_access;
    end

  // HANDSHAKE
  // ready is 1 in idle and in slot 6, and drops for the cycle after a take: the window register
  // cannot see the take until the following edge, and a request still held there is not a new one.
  assign ready = window & !take;

endmodule

// Wake testbench of the RevTenCell model: accesses after retention driven at the macro's pins, with
// the sequencer's slots (5 ns) or with an enable or the precharge moved against RET.
`timescale 1ns / 1ps

module wake_tb;

  logic [5:0] A;
  logic [3:0] D, Q;
  logic       PCH_N, WLE, CSLE, AE, SAE, RET;

  revtencell_model dut (.A, .D, .PCH_N, .WLE, .CSLE, .AE, .SAE, .RET, .Q);

  localparam realtime SLOT = 5.0;
  localparam logic [5:0] WORD = {4'd2, 2'd1};

  // Retention for 40 ns: RET and PCH_N high, every enable low.
  task automatic retention();
    {WLE, CSLE, AE, SAE} = 4'b0000;
    RET   = 1'b1;
    PCH_N = 1'b1;
    #(40.0);
  endtask

  // From retention: PCH_N falls `pch_lead` before RET (negative: after it), RET falls, the first
  // enable rises `wake` after RET; then the sequencer's slots from that enable on. early_ae moves
  // the write's AE to the first enable's time (the slot table has AE a slot before WLE and CSLE).
  task automatic write_word(input logic [3:0] data, input realtime pch_lead, input realtime wake);
    A = WORD;
    D = data;
    if (pch_lead > 0) begin PCH_N = 1'b0; #(pch_lead); end
    RET = 1'b0;
    if (pch_lead <= 0) begin #(-pch_lead); PCH_N = 1'b0; #(wake + pch_lead); end
    else #(wake);
    PCH_N = 1'b1;
    AE    = 1'b1;
    #(SLOT);
    WLE  = 1'b1;
    CSLE = 1'b1;
    #(SLOT);
    WLE  = 1'b0;
    CSLE = 1'b0;
    #(SLOT);
    AE    = 1'b0;
    PCH_N = 1'b0;
    #(4 * SLOT);
    retention();
  endtask

  task automatic read_word(input realtime pch_lead, input realtime wake, output logic [3:0] got);
    A = WORD;
    if (pch_lead > 0) begin PCH_N = 1'b0; #(pch_lead); end
    RET = 1'b0;
    if (pch_lead <= 0) begin #(-pch_lead); PCH_N = 1'b0; #(wake + pch_lead); end
    else #(wake);
    PCH_N = 1'b1;
    WLE   = 1'b1;
    #(SLOT);
    WLE = 1'b0;
    SAE = 1'b1;
    #(SLOT);
    got = Q;
    SAE = 1'b0;
    #(SLOT);
    PCH_N = 1'b0;
    #(4 * SLOT);
    retention();
  endtask

  logic [3:0] got;

  initial begin
    A = '0;
    D = '0;
    retention();

    // the sequencer's timing: RET and PCH_N fall together, AE or WLE one slot later
    write_word(4'b1010, 0.0, SLOT);
    read_word(0.0, SLOT, got);
    $display("wake_slot_read = %b", got);

    // WLE one slot early: RET falls with WLE, after a full slot of precharge
    read_word(SLOT, 0.0, got);
    $display("wake_wle_early_read = %b", got);

    // the wake time itself: WLE 50 ps after T_WAKE reads, 50 ps before it does not (the precharge
    // starts a slot ahead, in retention, so only the enable is short)
    read_word(SLOT, dut.T_WAKE + 0.05, got);
    $display("wake_after_t_wake_read = %b", got);
    read_word(SLOT, dut.T_WAKE - 0.05, got);
    $display("wake_before_t_wake_read = %b", got);

    // WLE a slot after RET, but the precharge after retention only 2 ns long
    read_word(-(SLOT - 2.0), SLOT, got);
    $display("wake_short_precharge_read = %b", got);

    // a precharge of T_WAKE + 50 ps after retention is enough
    read_word(-(SLOT - dut.T_WAKE - 0.05), SLOT, got);
    $display("wake_t_wake_precharge_read = %b", got);

    // AE one slot early in a write: RET falls with AE; the word is unknown, then a write in the
    // sequencer's timing restores it
    write_word(4'b0101, SLOT, 0.0);
    read_word(0.0, SLOT, got);
    $display("wake_ae_early_write = %b", got);
    write_word(4'b0110, 0.0, SLOT);
    read_word(0.0, SLOT, got);
    $display("wake_rewrite_read = %b", got);

    $display("wake_t_wake_ns = %0.4f", dut.T_WAKE);
    $display("wake_cases = 8");
    $finish;
  end

endmodule

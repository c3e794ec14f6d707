// Self-checking testbench of the access sequencer driving the real-number macro model.
`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD = 5.0;
  localparam int  RANDOM_CYCLES = 4000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       req = 1'b0;
  logic       we = 1'b0;
  logic [5:0] addr = 6'd0;
  logic [3:0] wdata = 4'd0;
  logic       ready, rvalid;
  logic [5:0] A;
  logic [3:0] D;
  logic       PCH_N, WLE, CSLE, AE, SAE, RET;
  logic [3:0] Q;

  revtencell_seq dut (.*);
  revtencell_model macro (.A, .D, .PCH_N, .WLE, .CSLE, .AE, .SAE, .Q);

  always #(PERIOD / 2) clk = ~clk;

  // SLOT TABLE
  // Levels of PCH_N, WLE, CSLE, AE, SAE and rvalid in slots 0-7; idle is the retention state.
  function automatic logic [5:0] slot_levels(input logic write, input int slot);
    if (write)
      case (slot)
        1, 3:    return 6'b100100;
        2:       return 6'b111100;
        default: return 6'b000000;
      endcase
    else
      case (slot)
        1:       return 6'b110000;
        2:       return 6'b100010;
        3:       return 6'b100001;
        default: return 6'b000000;
      endcase
  endfunction

  // REFERENCE
  // The bench keeps its own account of the access in flight and of the memory.
  int         failures = 0;
  int         accepted = 0;
  int         reads_checked = 0;
  int         last_start = -100;
  int         cycle = 0;
  int         sync_edges = 0;
  logic       exp_busy = 1'b0;
  logic       exp_write = 1'b0;
  int         exp_slot = 0;
  logic [5:0] exp_addr = 6'd0;
  logic [3:0] exp_data = 4'd0;
  logic [3:0] memory [64];
  logic       known  [64];
  int         spacing_check = 0;   // 8 while a back-to-back run is checked

  function automatic logic exp_ready();
    return sync_edges >= 3 && (!exp_busy || exp_slot == 7);
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL t=%0.1f ns cycle %0d: %s", $realtime, cycle, what);
  endtask

  initial for (int i = 0; i < 64; i++) known[i] = 1'b0;

  always @(negedge rst_n) begin
    exp_busy   = 1'b0;
    exp_slot   = 0;
    sync_edges = 0;
    if (exp_busy && exp_write) known[exp_addr] = 1'b0;   // a write cut short leaves its word unknown
  end

  // Score Q at the edge that ends slot 3 (rvalid high), then advance the reference from the
  // inputs that the sequencer sees at this edge.
  always @(posedge clk) begin
    logic take;
    cycle++;
    // A word whose write was cut short by reset is not scored, and not counted.
    if (exp_busy && !exp_write && exp_slot == 3 && known[exp_addr]) begin
      reads_checked++;
      if (Q !== memory[exp_addr])
        fail($sformatf("read of word %0d gave Q %b, expected %b", exp_addr, Q, memory[exp_addr]));
    end
    take = exp_ready() && req === 1'b1;
    if (!rst_n) begin
      sync_edges = 0;
    end else if (sync_edges < 3) begin
      sync_edges++;
    end else if (take) begin
      if (spacing_check != 0 && cycle - last_start != spacing_check)
        fail($sformatf("back-to-back access started %0d cycles after the last", cycle - last_start));
      last_start = cycle;
      accepted++;
      exp_busy  = 1'b1;
      exp_slot  = 0;
      exp_write = we;
      exp_addr  = addr;
      if (we) begin
        exp_data = wdata;
        memory[addr] = wdata;
        known[addr]  = 1'b1;
      end
    end else if (exp_busy) begin
      if (exp_slot == 7) exp_busy = 1'b0;
      else exp_slot++;
    end
  end

  // Compare every output just after the edge.
  always @(posedge clk) begin
    logic [5:0] levels;
    #0.5;
    levels = exp_busy ? slot_levels(exp_write, exp_slot) : 6'b100000;
    if ({PCH_N, WLE, CSLE, AE, SAE, rvalid} !== levels)
      fail($sformatf("slot %0d %s: PCH_N WLE CSLE AE SAE rvalid %b, expected %b", exp_slot,
                     exp_busy ? (exp_write ? "write" : "read") : "idle",
                     {PCH_N, WLE, CSLE, AE, SAE, rvalid}, levels));
    if (RET !== !exp_busy)
      fail($sformatf("RET %b in %s", RET, exp_busy ? "an access" : "idle"));
    if (ready !== exp_ready())
      fail($sformatf("ready %b, expected %b", ready, exp_ready()));
    if (exp_busy && A !== exp_addr)
      fail($sformatf("A %h, expected %h", A, exp_addr));
    if (exp_busy && exp_write && D !== exp_data)
      fail($sformatf("D %h, expected %h", D, exp_data));
  end

  // STIMULUS
  task automatic idle_cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  // Offer a request at the next negative edge and hold it until the sequencer takes it.
  task automatic access(input logic write, input logic [5:0] a, input logic [3:0] d);
    @(negedge clk);
    req = 1'b1; we = write; addr = a; wdata = d;
    @(posedge clk);
    while (ready !== 1'b1) @(posedge clk);
    @(negedge clk);
    req = 1'b0; we = 1'b0; addr = 6'bx; wdata = 4'bx;
  endtask

  task automatic reset_release();
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  int seed = 20261225;
  int starts_before;

  initial begin
    // Reset from time 0, with the inputs low.
    idle_cycles(3);
    reset_release();

    // A request on the first edge after release is ignored: ready is still 0.
    req = 1'b1; we = 1'b1; addr = 6'd5; wdata = 4'hf;
    @(negedge clk);
    req = 1'b0; we = 1'b0;
    if (accepted != 0) fail("request taken on the first edge after release");
    idle_cycles(12);
    if (accepted != 0) fail("a request given while ready = 0 was queued");

    // Write then read of every word.
    for (int w = 0; w < 64; w++) access(1'b1, w[5:0], w[3:0] ^ w[5:2]);
    for (int w = 0; w < 64; w++) access(1'b0, w[5:0], 4'h0);

    // Back-to-back accesses with req held high: one every eight cycles, taken in slot 7.
    @(negedge clk);
    spacing_check = 8;
    starts_before = accepted;
    for (int k = 0; k < 16; k++) begin
      req = 1'b1; we = k[0] ? 1'b0 : 1'b1; addr = 6'(k * 5); wdata = ~k[3:0];
      @(posedge clk);
      while (ready !== 1'b1) @(posedge clk);
      @(negedge clk);
    end
    req = 1'b0;
    spacing_check = 0;
    if (accepted - starts_before != 16) fail("back-to-back run lost a request");
    idle_cycles(10);

    // A one-cycle request in the middle of an access is dropped, never queued.
    access(1'b1, 6'd9, 4'h6);
    idle_cycles(2);
    starts_before = accepted;
    req = 1'b1; we = 1'b1; addr = 6'd10; wdata = 4'h9;
    @(negedge clk);
    req = 1'b0; we = 1'b0;
    idle_cycles(12);
    if (accepted != starts_before) fail("request given while ready = 0 was taken later");
    access(1'b0, 6'd10, 4'h0);

    // Reset in the middle of a write: outputs idle at once, the macro usable after release.
    access(1'b1, 6'd33, 4'h5);
    idle_cycles(1);
    #1 rst_n = 1'b0;
    #0.5;
    if ({PCH_N, WLE, CSLE, AE, SAE, rvalid, ready, RET} !== 8'b10000001)
      fail($sformatf("reset asserted mid-write: PCH_N WLE CSLE AE SAE rvalid ready RET %b",
                     {PCH_N, WLE, CSLE, AE, SAE, rvalid, ready, RET}));
    idle_cycles(3);
    reset_release();
    access(1'b1, 6'd33, 4'ha);
    access(1'b0, 6'd33, 4'h0);
    access(1'b0, 6'd32, 4'h0);

    // Seeded random traffic, requests at random gaps, some offered while busy.
    for (int c = 0; c < RANDOM_CYCLES; c++) begin
      @(negedge clk);
      req   = ($random(seed) & 3) != 0;
      we    = $random(seed) & 1;
      addr  = $random(seed);
      wdata = $random(seed);
    end
    req = 1'b0;
    idle_cycles(10);

    $display("accesses = %0d", accepted);
    $display("reads_checked = %0d", reads_checked);
    if (accepted < 500 || reads_checked < 150) fail("too few accesses ran");
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200us;
    $display("seq_tb: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule

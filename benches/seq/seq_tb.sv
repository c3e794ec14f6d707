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
  revtencell_model macro (.A, .D, .PCH_N, .WLE, .CSLE, .AE, .SAE, .RET, .Q);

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
  // The bench keeps its own account of the access in flight and of the memory. A request taken at
  // one edge is pending until the next, which starts its slot 0.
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
  logic       pending = 1'b0;
  logic       pending_we = 1'b0;
  logic [5:0] pending_addr = 6'd0;
  logic [3:0] pending_data = 4'd0;
  logic [3:0] memory [64];
  logic       known  [64];
  int         spacing_check = 0;   // 8 while a back-to-back run is checked

  function automatic logic exp_ready();
    return sync_edges >= 3 && !pending && (!exp_busy || exp_slot == 6);
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL t=%0.1f ns cycle %0d: %s", $realtime, cycle, what);
  endtask

  initial for (int i = 0; i < 64; i++) known[i] = 1'b0;

  // A write cut short by reset leaves its word unknown.
  always @(negedge rst_n) begin
    if (exp_busy && exp_write) known[exp_addr] = 1'b0;
    exp_busy   = 1'b0;
    exp_slot   = 0;
    pending    = 1'b0;
    sync_edges = 0;
  end

  // Score Q at the edge that ends slot 3 (rvalid high), then advance the reference from the
  // inputs that the sequencer samples at this edge.
  always @(posedge clk) begin
    logic take;
    cycle++;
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
    end else begin
      if (exp_busy) begin
        if (exp_slot == 7) exp_busy = 1'b0;
        else exp_slot++;
      end
      if (pending) begin
        exp_busy  = 1'b1;
        exp_slot  = 0;
        exp_write = pending_we;
        exp_addr  = pending_addr;
        if (pending_we) begin
          exp_data = pending_data;
          memory[pending_addr] = pending_data;
          known[pending_addr]  = 1'b1;
        end
      end
      pending = take;
      if (take) begin
        if (spacing_check != 0 && cycle - last_start != spacing_check)
          fail($sformatf("back-to-back access taken %0d cycles after the last", cycle - last_start));
        last_start   = cycle;
        accepted++;
        pending_we   = we;
        pending_addr = addr;
        pending_data = wdata;
      end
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

  // Assert reset 0.25 ns into the given slot of the access in flight, after checking that the
  // controls of that slot are up, and check every output 0.5 ns later.
  task automatic reset_in_slot(input logic write, input int slot, input logic [2:0] wle_csle_ae);
    string kind;
    kind = "read";
    if (write) kind = "write";
    @(negedge clk);
    while (!(exp_busy && exp_write == write && exp_slot == slot - 1)) @(negedge clk);
    @(posedge clk);
    #0.25;
    if ({WLE, CSLE, AE} !== wle_csle_ae)
      fail($sformatf("%s slot %0d before reset: WLE CSLE AE %b, expected %b",
                     kind, slot, {WLE, CSLE, AE}, wle_csle_ae));
    rst_n = 1'b0;
    #0.5;
    if ({PCH_N, WLE, CSLE, AE, SAE, rvalid, ready, RET} !== 8'b10000001)
      fail($sformatf("reset in %s slot %0d: PCH_N WLE CSLE AE SAE rvalid ready RET %b",
                     kind, slot, {PCH_N, WLE, CSLE, AE, SAE, rvalid, ready, RET}));
    idle_cycles(3);
    reset_release();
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

    // Back-to-back accesses with req held high: one every eight cycles, the first from idle and
    // the others at the last ready edge (slot 6). The edge after each take sees ready = 0.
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

    // One read request held for ten edges from idle is taken twice, at the first edge and eight
    // edges later, never at the edge between.
    starts_before = accepted;
    @(negedge clk);
    req = 1'b1; we = 1'b0; addr = 6'd7;
    idle_cycles(10);
    req = 1'b0;
    if (accepted - starts_before != 2)
      fail($sformatf("request held ten edges taken %0d times", accepted - starts_before));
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

    // A one-cycle request at the edge after the last ready edge (end of slot 7) is dropped.
    access(1'b0, 6'd11, 4'h0);
    while (!(exp_busy && exp_slot == 7)) @(negedge clk);
    starts_before = accepted;
    req = 1'b1; we = 1'b1; addr = 6'd12; wdata = 4'h3;
    @(negedge clk);
    req = 1'b0; we = 1'b0;
    idle_cycles(4);
    if (accepted != starts_before) fail("request at the end of slot 7 was taken");

    // Unknown inputs while ready = 0 are ignored: slots 0-4 of a write see req, we, addr and
    // wdata unknown, and the next access runs as usual.
    access(1'b1, 6'd13, 4'hc);
    req = 1'bx; we = 1'bx; addr = 6'bx; wdata = 4'bx;
    idle_cycles(5);
    req = 1'b0; we = 1'b0;
    access(1'b0, 6'd13, 4'h0);

    // Reset in write slot 2, while WL and CSL open: outputs idle within 0.5 ns, the word left
    // unknown (the bench does not score its next read), the macro usable after release.
    access(1'b1, 6'd33, 4'h5);
    reset_in_slot(1'b1, 2, 3'b111);
    access(1'b0, 6'd33, 4'h0);
    access(1'b1, 6'd33, 4'ha);
    access(1'b0, 6'd33, 4'h0);

    // Reset in read slot 1, while WL opens.
    access(1'b0, 6'd32, 4'h0);
    reset_in_slot(1'b0, 1, 3'b100);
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

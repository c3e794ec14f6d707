// March testbench of the RevTenCell model, driven through the access sequencer.
`timescale 1ns / 1ps

module march_tb;

  logic       clk, rst_n, req, we;
  logic [5:0] addr;
  logic [3:0] wdata;
  logic       ready, rvalid;
  logic [5:0] A;
  logic [3:0] D, Q;
  logic       PCH_N, WLE, CSLE, AE, SAE, RET;

  revtencell_seq seq (.clk, .rst_n, .req, .we, .addr, .wdata, .ready, .rvalid,
                      .A, .D, .PCH_N, .WLE, .CSLE, .AE, .SAE, .RET);
  revtencell_model dut (.A, .D, .PCH_N, .WLE, .CSLE, .AE, .SAE, .RET, .Q);

  // 200 MHz: one 5 ns slot a cycle
  initial clk = 1'b0;
  always #2.5 clk = ~clk;

  // REFERENCE MAP
  // expected (row, 4 * bit + col), the interleaved mapping of the macro
  logic [15:0] expected [16];
  int          errors, reads, unwritten_defined, retention_cycles;
  logic [3:0]  last_read;

  function automatic logic [3:0] expected_word(input logic [5:0] address);
    for (int b = 0; b < 4; b++) expected_word[b] = expected[address[5:2]][4 * b + address[1:0]];
  endfunction

  function automatic logic [3:0] checkerboard(input logic [5:0] address, input logic inverse);
    for (int b = 0; b < 4; b++) checkerboard[b] = ((address[5:2] + 4 * b + address[1:0]) % 2) ^ inverse;
  endfunction

  // ACCESSES
  // A request is raised at a falling edge while ready is high and taken at the next rising edge.
  task automatic request(input logic write, input logic [5:0] address, input logic [3:0] data);
    @(negedge clk);
    while (ready !== 1'b1) @(negedge clk);
    req   = 1'b1;
    we    = write;
    addr  = address;
    wdata = data;
    @(negedge clk);
    req = 1'b0;
  endtask

  task automatic write_word(input logic [5:0] address, input logic [3:0] data);
    request(1'b1, address, data);
    for (int b = 0; b < 4; b++) expected[address[5:2]][4 * b + address[1:0]] = data[b];
  endtask

  task automatic read_word(input logic [5:0] address);
    logic [3:0] want;
    want = expected_word(address);
    request(1'b0, address, 4'b0000);
    @(negedge clk);
    while (rvalid !== 1'b1) @(negedge clk);
    reads = reads + 1;
    for (int b = 0; b < 4; b++) if (Q[b] !== want[b]) errors = errors + 1;
    last_read = want;
  endtask

  // RETENTION
  // The sequencer's idle is the retention state: once the access in flight has ended, RET must
  // stay 1 and Q must hold the last word read for every idle cycle.
  task automatic retention(input int cycles);
    repeat (10) if (RET !== 1'b1) @(negedge clk);
    repeat (cycles) begin
      @(negedge clk);
      if (RET !== 1'b1) errors = errors + 1;
      for (int b = 0; b < 4; b++) if (Q[b] !== last_read[b]) errors = errors + 1;
      retention_cycles = retention_cycles + 1;
    end
  endtask

  // MARCH C-
  // up(w0); up(r0, w1); up(r1, w0); down(r0, w1); down(r1, w0); up(r0), with words 0000 and 1111
  task automatic march_c_minus();
    for (int a = 0; a < 64; a++) write_word(a, 4'b0000);
    for (int a = 0; a < 64; a++) begin read_word(a); write_word(a, 4'b1111); end
    for (int a = 0; a < 64; a++) begin read_word(a); write_word(a, 4'b0000); end
    for (int a = 63; a >= 0; a--) begin read_word(a); write_word(a, 4'b1111); end
    for (int a = 63; a >= 0; a--) begin read_word(a); write_word(a, 4'b0000); end
    for (int a = 0; a < 64; a++) read_word(a);
  endtask

  // CHECKERBOARD MARCH
  // physical checkerboard (row + column) mod 2 through the interleaved mapping, then its inverse
  task automatic march_checkerboard();
    for (int a = 0; a < 64; a++) write_word(a, checkerboard(a, 1'b0));
    retention(40);
    for (int a = 0; a < 64; a++) read_word(a);
    for (int a = 63; a >= 0; a--) write_word(a, checkerboard(a, 1'b1));
    for (int a = 63; a >= 0; a--) read_word(a);
  endtask

  initial begin
    rst_n = 1'b0;
    req   = 1'b0;
    we    = 1'b0;
    addr  = '0;
    wdata = '0;
    errors = 0;
    reads  = 0;
    retention_cycles = 0;
    for (int r = 0; r < 16; r++) expected[r] = 'x;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // Q is unknown before the first read, and a word never written reads unknown
    $display("q_unknown_before_read = %0d", Q === 4'bxxxx);
    request(1'b0, 6'd0, 4'b0000);
    @(negedge clk);
    while (rvalid !== 1'b1) @(negedge clk);
    unwritten_defined = 0;
    for (int b = 0; b < 4; b++) if (Q[b] !== 1'bx) unwritten_defined = unwritten_defined + 1;
    $display("unwritten_defined_bits = %0d", unwritten_defined);

    march_c_minus();
    retention(40);
    march_checkerboard();

    $display("march_reads = %0d", reads);
    $display("retention_cycles = %0d", retention_cycles);
    $display("march_errors = %0d", errors);
    $finish;
  end

endmodule

// Reset test of the access sequencer: counts outputs left unknown by reset.
`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       req, we;
  logic [5:0] addr;
  logic [3:0] wdata;
  logic       ready, rvalid;
  logic [5:0] A;
  logic [3:0] D;
  logic       PCH_N, WLE, CSLE, AE, SAE, RET;

  revtencell_seq dut (.*);

  always #2.5 clk = ~clk;

  int unknowns = 0;
  int checks = 0;

  task automatic count(input string when);
    logic [19:0] outputs;
    int n;
    outputs = {ready, rvalid, A, D, PCH_N, WLE, CSLE, AE, SAE, RET};
    n = 0;
    for (int i = 0; i < 20; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n++;
    if (n != 0) $display("%0d unknown outputs %s: ready rvalid A D PCH_N WLE CSLE AE SAE RET %b", n, when, outputs);
    unknowns += n;
    checks++;
  endtask

  // Data inputs stay unknown throughout, and req until the edge before ready first rises; reset
  // must not depend on them.
  initial begin
    rst_n = 1'b0;
    req = 1'bx;
    we = 1'bx;
    addr = 6'bx;
    wdata = 4'bx;
    #1 count("before the first edge");
    repeat (3) begin
      @(posedge clk) #0.5;
      count("in reset");
    end
    @(negedge clk) rst_n = 1'b1;
    repeat (3) begin
      @(posedge clk) #0.5;
      count("after release");
    end
    @(negedge clk) req = 1'b0;
    repeat (3) begin
      @(posedge clk) #0.5;
      count("after release");
    end
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

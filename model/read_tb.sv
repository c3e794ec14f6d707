// Timed reads of the RevTenCell model, as the whole-macro read bench makes them.
`timescale 1ns / 1ps

module read_tb;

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

  initial clk = 1'b0;
  always #2.5 clk = ~clk;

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

  // TIMED READ
  // Read access is WL 50% to Q 50%; t50 is WL 50% to a 50 mV split. A read that does not
  // return the word finds no Q edge, and its figures are failing values.
  realtime access_worst, t50_worst;
  real     split_worst;

  task automatic timed_read(input logic [5:0] address, input logic [3:0] want);
    realtime wl_time, q_time, t50_time;
    request(1'b0, address, 4'b0000);
    @(posedge dut.wl_on);
    wl_time = $realtime;
    fork
      begin
        wait (dut.split >= 0.05);
        t50_time = $realtime;
      end
      begin
        @(Q);
        q_time = $realtime;
      end
    join
    if (Q !== want) q_time = wl_time + 1000.0;
    if (q_time - wl_time > access_worst) access_worst = q_time - wl_time;
    if (t50_time - wl_time > t50_worst) t50_worst = t50_time - wl_time;
    if (dut.split_at_sense < split_worst) split_worst = dut.split_at_sense;
  endtask

  initial begin
    rst_n = 1'b0;
    req   = 1'b0;
    we    = 1'b0;
    addr  = '0;
    wdata = '0;
    access_worst = 0.0;
    t50_worst    = 0.0;
    split_worst  = 1.0e3;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // word (0, 3) holds 1111 and (15, 3) 0000; the first read sets Q to the complement
    request(1'b1, {4'd0, 2'd3}, 4'b1111);
    request(1'b1, {4'd15, 2'd3}, 4'b0000);
    request(1'b0, {4'd15, 2'd3}, 4'b0000);
    timed_read({4'd0, 2'd3}, 4'b1111);
    timed_read({4'd15, 2'd3}, 4'b0000);

    $display("model_access_ns = %0.4f", access_worst);
    $display("model_split_mv = %0.2f", 1.0e3 * split_worst);
    $display("model_t50_ns = %0.4f", t50_worst);
    $finish;
  end

  // a read that never reaches a 50 mV split or a Q edge must still end the run
  initial begin
    #2000;
    $display("model_access_ns = 1000");
    $display("model_split_mv = 0");
    $display("model_t50_ns = 1000");
    $finish;
  end

endmodule

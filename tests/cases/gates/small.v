module small (clk,
    req,
    q,
    A);
 input clk;
 input req;
 output q;
 output [1:0] A;

 wire net1;
 wire \state[0] ;
 wire _1_;

 sg13g2_buf_1 input1 (.A(req),
    .X(net1));
 sg13g2_dlygate4sd3_1 hold2 (.A(net1),
    .X(_1_));
 sg13g2_dfrbpq_1 \req_in$_DFF_PN0_  (.RESET_B(clk),
    .D(_1_),
    .Q(\state[0] ),
    .CLK(clk));
 sg13g2_nand2_1 gate3 (.A(\state[0] ),
    .B(req),
    .Y(A[1]));
 sg13g2_dfrbpq_1 other (.RESET_B(clk),
    .D(A[1]),
    .Q(q),
    .CLK(clk));
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_tiehi tie (.L_HI(A[0]));
endmodule

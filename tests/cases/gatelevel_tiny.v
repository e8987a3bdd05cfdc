// Two flip-flops behind a tie cell, with an escaped name, a bus, an open output and physical-only cells
module tiny (clk,
    pd,
    q,
    qn);
 input clk;
 input pd;
 output q;
 output qn;
 wire [1:0] state;
 wire \gate.out ;
 wire one;

 sg13g2_tiehi tie (.L_HI(one));
 sg13g2_inv_1 inv (.Y(\gate.out ),
    .A(pd));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PP0_  (.RESET_B(\gate.out ),
    .D(one),
    .Q(state[0]),
    .CLK(clk));
 sg13g2_dfrbpq_1 flop1 (.CLK(clk), .D(state[0]), .RESET_B(1'b1), .Q(state[1]));
 sg13g2_buf_1 output1 (.A(state[1]), .X(q));
 sg13g2_inv_1 output2 (.A(state[1]), .Y(qn));
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_antennanp ANTENNA_1 (.A(clk));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_fill_1 FILLER_0_1 ();
endmodule

// A connection list that lost its comma
module tiny (pd, q);
 input pd;
 output q;
 sg13g2_inv_1 inv (.Y(q) .A(pd));
endmodule

module tiny (A,
    CLK,
    Y);
 input A;
 input CLK;
 output Y;

 wire \q[0] ;
 wire _1_;

 // first stage
 sg13g2_dfrbpq_1 \q[0]$_DFF_  (.RESET_B(A),
    .D(_1_),
    .Q(\q[0] ),
    .CLK(CLK));
 sg13g2_inv_1 _2_ (.Y(Y),
    .A(\q[0] ));
 assign _1_ = 1'b1;
endmodule

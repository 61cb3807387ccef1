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
    .A());
 sg13g2_tiehi _3_ (.L_HI(_1_));
endmodule

module routed (Y,
    A,
    CLK);
 output Y;
 input A;
 input CLK;

 wire \q[0] ;

 sg13g2_dfrbpq_1 \q[0]$_DFF_PN0_  (.RESET_B(A),
    .D(A),
    .Q(\q[0] ),
    .CLK(CLK));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_inv_1 _1_ (.Y(Y),
    .A(\q[0] ));
 sg13g2_fill_1 FILLER_0_2 ();
endmodule

module sarlogic (az,
    clk,
    comp,
    comp_en,
    eoc,
    lsb_reset,
    msb_hold,
    pd,
    start,
    track,
    d,
    plate);
 output az;
 input clk;
 input comp;
 output comp_en;
 output eoc;
 output lsb_reset;
 output msb_hold;
 input pd;
 input start;
 output track;
 output [9:0] d;
 output [9:0] plate;

 wire _000_;
 wire \state[0] ;
 wire net1;

 sg13g2_inv_1 _101_ (.Y(_000_),
    .A(pd));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.RESET_B(_000_),
    .D(comp),
    .Q(\state[0] ),
    .CLK(clk));
 sg13g2_tiehi \state[0]$_DFF_PN0__1  (.L_HI(net1));
 sg13g2_nand2_1 _102_ (.Y(d[3]),
    .A(\state[0] ),
    .B(net1));
 sg13g2_buf_1 output1 (.A(\state[0] ),
    .X(plate[9]));
 sg13g2_mux2_1 _103_ (.A0(start),
    .A1(comp),
    .S(\state[0] ),
    .X());
endmodule

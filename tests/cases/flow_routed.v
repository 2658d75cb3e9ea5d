module sequencer (clk, busy, select);
 input clk;
 output busy;
 output [1:0] select;

 wire \tap[0] ;

 sg13g2_inv_1 delay_0 (.A(clk),
    .Y(\tap[0] ));
 sg13g2_nand2_1 \gate_group[0].open  (.A(\tap[0] ),
    .B(clk),
    .Y(select[1]));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule

(* blackbox *)
module sg13g2_inv_1 (Y, A);
 output Y;
 input A;
endmodule

(* blackbox *)
module sg13g2_nand2_1 (Y, A, B);
 output Y;
 input A;
 input B;
endmodule

(* blackbox *)
module sg13g2_fill_1 ();
endmodule

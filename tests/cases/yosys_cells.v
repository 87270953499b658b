(* blackbox *)
module sg13g2_inv_1(A, Y);
  input A;
  output Y;
endmodule

(* blackbox *)
module sg13g2_nand2b_1(B, Y, A_N);
  input B;
  output Y;
  input A_N;
endmodule

(* blackbox *)
module sg13g2_dfrbpq_1(CLK, D, Q, RESET_B);
  input CLK;
  input D;
  output Q;
  input RESET_B;
endmodule

(* blackbox *)
module sg13g2_tiehi(L_HI);
  output L_HI;
endmodule

(* blackbox *)
module sg13g2_buf_2(A, X);
  input A;
  output X;
endmodule

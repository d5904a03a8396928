module test_top (A, B, Y);
  input A;
  input B;
  output Y;

  test_cell u0 (.A(A), .B(B), .Y(Y));
endmodule

// Timed path of 3 stages of nokit__tt_150C_1v80, written by omber check paths design
module timed_path (path_in, path_out);
  input path_in;
  output path_out;
  wire node1;
  wire node2;
  nokit__a21oi_1 stage1 (.A1(path_in), .A2(1'b1), .B1(1'b0), .Y(node1));
  nokit__a21oi_1 stage2 (.A1(1'b0), .A2(1'b1), .B1(node1), .Y(node2));
  nokit__inv_1 stage3 (.A(node2), .Y(path_out));
endmodule

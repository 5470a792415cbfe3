// Fanout-of-four chain of seven NAND2xp5 on pin A with B tied high, each output also driving pin A of three more.
// It is a netlist of kit cells and is taken as it stands: eracm map gives each NAND2xp5 the cell of the flavour.
module fo4_nand2_a (
  input  a,
  output y
);
  wire n1, n2, n3, n4, n5, n6;
  wire [20:0] side;

  NAND2xp5 stage1 (.A(a), .B(1'b1), .Y(n1));
  NAND2xp5 side1_1 (.A(n1), .B(1'b1), .Y(side[0]));
  NAND2xp5 side1_2 (.A(n1), .B(1'b1), .Y(side[1]));
  NAND2xp5 side1_3 (.A(n1), .B(1'b1), .Y(side[2]));
  NAND2xp5 stage2 (.A(n1), .B(1'b1), .Y(n2));
  NAND2xp5 side2_1 (.A(n2), .B(1'b1), .Y(side[3]));
  NAND2xp5 side2_2 (.A(n2), .B(1'b1), .Y(side[4]));
  NAND2xp5 side2_3 (.A(n2), .B(1'b1), .Y(side[5]));
  NAND2xp5 stage3 (.A(n2), .B(1'b1), .Y(n3));
  NAND2xp5 side3_1 (.A(n3), .B(1'b1), .Y(side[6]));
  NAND2xp5 side3_2 (.A(n3), .B(1'b1), .Y(side[7]));
  NAND2xp5 side3_3 (.A(n3), .B(1'b1), .Y(side[8]));
  NAND2xp5 stage4 (.A(n3), .B(1'b1), .Y(n4));
  NAND2xp5 side4_1 (.A(n4), .B(1'b1), .Y(side[9]));
  NAND2xp5 side4_2 (.A(n4), .B(1'b1), .Y(side[10]));
  NAND2xp5 side4_3 (.A(n4), .B(1'b1), .Y(side[11]));
  NAND2xp5 stage5 (.A(n4), .B(1'b1), .Y(n5));
  NAND2xp5 side5_1 (.A(n5), .B(1'b1), .Y(side[12]));
  NAND2xp5 side5_2 (.A(n5), .B(1'b1), .Y(side[13]));
  NAND2xp5 side5_3 (.A(n5), .B(1'b1), .Y(side[14]));
  NAND2xp5 stage6 (.A(n5), .B(1'b1), .Y(n6));
  NAND2xp5 side6_1 (.A(n6), .B(1'b1), .Y(side[15]));
  NAND2xp5 side6_2 (.A(n6), .B(1'b1), .Y(side[16]));
  NAND2xp5 side6_3 (.A(n6), .B(1'b1), .Y(side[17]));
  NAND2xp5 stage7 (.A(n6), .B(1'b1), .Y(y));
  NAND2xp5 side7_1 (.A(y), .B(1'b1), .Y(side[18]));
  NAND2xp5 side7_2 (.A(y), .B(1'b1), .Y(side[19]));
  NAND2xp5 side7_3 (.A(y), .B(1'b1), .Y(side[20]));
endmodule

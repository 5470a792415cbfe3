// Fanout-of-four chain of seven NAND3xp33 on pin C with A and B tied high, each output also driving pin C of three more.
// It is a netlist of kit cells and is taken as it stands: eracm map gives each NAND3xp33 the cell of the flavour.
module fo4_nand3_c (
  input  a,
  output y
);
  wire n1, n2, n3, n4, n5, n6;
  wire [20:0] side;

  NAND3xp33 stage1 (.C(a), .A(1'b1), .B(1'b1), .Y(n1));
  NAND3xp33 side1_1 (.C(n1), .A(1'b1), .B(1'b1), .Y(side[0]));
  NAND3xp33 side1_2 (.C(n1), .A(1'b1), .B(1'b1), .Y(side[1]));
  NAND3xp33 side1_3 (.C(n1), .A(1'b1), .B(1'b1), .Y(side[2]));
  NAND3xp33 stage2 (.C(n1), .A(1'b1), .B(1'b1), .Y(n2));
  NAND3xp33 side2_1 (.C(n2), .A(1'b1), .B(1'b1), .Y(side[3]));
  NAND3xp33 side2_2 (.C(n2), .A(1'b1), .B(1'b1), .Y(side[4]));
  NAND3xp33 side2_3 (.C(n2), .A(1'b1), .B(1'b1), .Y(side[5]));
  NAND3xp33 stage3 (.C(n2), .A(1'b1), .B(1'b1), .Y(n3));
  NAND3xp33 side3_1 (.C(n3), .A(1'b1), .B(1'b1), .Y(side[6]));
  NAND3xp33 side3_2 (.C(n3), .A(1'b1), .B(1'b1), .Y(side[7]));
  NAND3xp33 side3_3 (.C(n3), .A(1'b1), .B(1'b1), .Y(side[8]));
  NAND3xp33 stage4 (.C(n3), .A(1'b1), .B(1'b1), .Y(n4));
  NAND3xp33 side4_1 (.C(n4), .A(1'b1), .B(1'b1), .Y(side[9]));
  NAND3xp33 side4_2 (.C(n4), .A(1'b1), .B(1'b1), .Y(side[10]));
  NAND3xp33 side4_3 (.C(n4), .A(1'b1), .B(1'b1), .Y(side[11]));
  NAND3xp33 stage5 (.C(n4), .A(1'b1), .B(1'b1), .Y(n5));
  NAND3xp33 side5_1 (.C(n5), .A(1'b1), .B(1'b1), .Y(side[12]));
  NAND3xp33 side5_2 (.C(n5), .A(1'b1), .B(1'b1), .Y(side[13]));
  NAND3xp33 side5_3 (.C(n5), .A(1'b1), .B(1'b1), .Y(side[14]));
  NAND3xp33 stage6 (.C(n5), .A(1'b1), .B(1'b1), .Y(n6));
  NAND3xp33 side6_1 (.C(n6), .A(1'b1), .B(1'b1), .Y(side[15]));
  NAND3xp33 side6_2 (.C(n6), .A(1'b1), .B(1'b1), .Y(side[16]));
  NAND3xp33 side6_3 (.C(n6), .A(1'b1), .B(1'b1), .Y(side[17]));
  NAND3xp33 stage7 (.C(n6), .A(1'b1), .B(1'b1), .Y(y));
  NAND3xp33 side7_1 (.C(y), .A(1'b1), .B(1'b1), .Y(side[18]));
  NAND3xp33 side7_2 (.C(y), .A(1'b1), .B(1'b1), .Y(side[19]));
  NAND3xp33 side7_3 (.C(y), .A(1'b1), .B(1'b1), .Y(side[20]));
endmodule

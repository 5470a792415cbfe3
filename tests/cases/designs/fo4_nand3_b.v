// Fanout-of-four chain of seven NAND3xp33 on pin B with A and C tied high, each output also driving pin B of three more.
// It is a netlist of kit cells and is taken as it stands: eracm map gives each NAND3xp33 the cell of the flavour.
module fo4_nand3_b (
  input  a,
  output y
);
  wire n1, n2, n3, n4, n5, n6;
  wire [20:0] side;

  NAND3xp33 stage1 (.B(a), .A(1'b1), .C(1'b1), .Y(n1));
  NAND3xp33 side1_1 (.B(n1), .A(1'b1), .C(1'b1), .Y(side[0]));
  NAND3xp33 side1_2 (.B(n1), .A(1'b1), .C(1'b1), .Y(side[1]));
  NAND3xp33 side1_3 (.B(n1), .A(1'b1), .C(1'b1), .Y(side[2]));
  NAND3xp33 stage2 (.B(n1), .A(1'b1), .C(1'b1), .Y(n2));
  NAND3xp33 side2_1 (.B(n2), .A(1'b1), .C(1'b1), .Y(side[3]));
  NAND3xp33 side2_2 (.B(n2), .A(1'b1), .C(1'b1), .Y(side[4]));
  NAND3xp33 side2_3 (.B(n2), .A(1'b1), .C(1'b1), .Y(side[5]));
  NAND3xp33 stage3 (.B(n2), .A(1'b1), .C(1'b1), .Y(n3));
  NAND3xp33 side3_1 (.B(n3), .A(1'b1), .C(1'b1), .Y(side[6]));
  NAND3xp33 side3_2 (.B(n3), .A(1'b1), .C(1'b1), .Y(side[7]));
  NAND3xp33 side3_3 (.B(n3), .A(1'b1), .C(1'b1), .Y(side[8]));
  NAND3xp33 stage4 (.B(n3), .A(1'b1), .C(1'b1), .Y(n4));
  NAND3xp33 side4_1 (.B(n4), .A(1'b1), .C(1'b1), .Y(side[9]));
  NAND3xp33 side4_2 (.B(n4), .A(1'b1), .C(1'b1), .Y(side[10]));
  NAND3xp33 side4_3 (.B(n4), .A(1'b1), .C(1'b1), .Y(side[11]));
  NAND3xp33 stage5 (.B(n4), .A(1'b1), .C(1'b1), .Y(n5));
  NAND3xp33 side5_1 (.B(n5), .A(1'b1), .C(1'b1), .Y(side[12]));
  NAND3xp33 side5_2 (.B(n5), .A(1'b1), .C(1'b1), .Y(side[13]));
  NAND3xp33 side5_3 (.B(n5), .A(1'b1), .C(1'b1), .Y(side[14]));
  NAND3xp33 stage6 (.B(n5), .A(1'b1), .C(1'b1), .Y(n6));
  NAND3xp33 side6_1 (.B(n6), .A(1'b1), .C(1'b1), .Y(side[15]));
  NAND3xp33 side6_2 (.B(n6), .A(1'b1), .C(1'b1), .Y(side[16]));
  NAND3xp33 side6_3 (.B(n6), .A(1'b1), .C(1'b1), .Y(side[17]));
  NAND3xp33 stage7 (.B(n6), .A(1'b1), .C(1'b1), .Y(y));
  NAND3xp33 side7_1 (.B(y), .A(1'b1), .C(1'b1), .Y(side[18]));
  NAND3xp33 side7_2 (.B(y), .A(1'b1), .C(1'b1), .Y(side[19]));
  NAND3xp33 side7_3 (.B(y), .A(1'b1), .C(1'b1), .Y(side[20]));
endmodule

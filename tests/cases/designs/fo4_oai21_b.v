// Fanout-of-four chain of seven OAI21xp5 on pin B with A1 tied high and A2 low, each output also driving pin B of three more.
// It is a netlist of kit cells and is taken as it stands: eracm map gives each OAI21xp5 the cell of the flavour.
module fo4_oai21_b (
  input  a,
  output y
);
  wire n1, n2, n3, n4, n5, n6;
  wire [20:0] side;

  OAI21xp5 stage1 (.B(a), .A1(1'b1), .A2(1'b0), .Y(n1));
  OAI21xp5 side1_1 (.B(n1), .A1(1'b1), .A2(1'b0), .Y(side[0]));
  OAI21xp5 side1_2 (.B(n1), .A1(1'b1), .A2(1'b0), .Y(side[1]));
  OAI21xp5 side1_3 (.B(n1), .A1(1'b1), .A2(1'b0), .Y(side[2]));
  OAI21xp5 stage2 (.B(n1), .A1(1'b1), .A2(1'b0), .Y(n2));
  OAI21xp5 side2_1 (.B(n2), .A1(1'b1), .A2(1'b0), .Y(side[3]));
  OAI21xp5 side2_2 (.B(n2), .A1(1'b1), .A2(1'b0), .Y(side[4]));
  OAI21xp5 side2_3 (.B(n2), .A1(1'b1), .A2(1'b0), .Y(side[5]));
  OAI21xp5 stage3 (.B(n2), .A1(1'b1), .A2(1'b0), .Y(n3));
  OAI21xp5 side3_1 (.B(n3), .A1(1'b1), .A2(1'b0), .Y(side[6]));
  OAI21xp5 side3_2 (.B(n3), .A1(1'b1), .A2(1'b0), .Y(side[7]));
  OAI21xp5 side3_3 (.B(n3), .A1(1'b1), .A2(1'b0), .Y(side[8]));
  OAI21xp5 stage4 (.B(n3), .A1(1'b1), .A2(1'b0), .Y(n4));
  OAI21xp5 side4_1 (.B(n4), .A1(1'b1), .A2(1'b0), .Y(side[9]));
  OAI21xp5 side4_2 (.B(n4), .A1(1'b1), .A2(1'b0), .Y(side[10]));
  OAI21xp5 side4_3 (.B(n4), .A1(1'b1), .A2(1'b0), .Y(side[11]));
  OAI21xp5 stage5 (.B(n4), .A1(1'b1), .A2(1'b0), .Y(n5));
  OAI21xp5 side5_1 (.B(n5), .A1(1'b1), .A2(1'b0), .Y(side[12]));
  OAI21xp5 side5_2 (.B(n5), .A1(1'b1), .A2(1'b0), .Y(side[13]));
  OAI21xp5 side5_3 (.B(n5), .A1(1'b1), .A2(1'b0), .Y(side[14]));
  OAI21xp5 stage6 (.B(n5), .A1(1'b1), .A2(1'b0), .Y(n6));
  OAI21xp5 side6_1 (.B(n6), .A1(1'b1), .A2(1'b0), .Y(side[15]));
  OAI21xp5 side6_2 (.B(n6), .A1(1'b1), .A2(1'b0), .Y(side[16]));
  OAI21xp5 side6_3 (.B(n6), .A1(1'b1), .A2(1'b0), .Y(side[17]));
  OAI21xp5 stage7 (.B(n6), .A1(1'b1), .A2(1'b0), .Y(y));
  OAI21xp5 side7_1 (.B(y), .A1(1'b1), .A2(1'b0), .Y(side[18]));
  OAI21xp5 side7_2 (.B(y), .A1(1'b1), .A2(1'b0), .Y(side[19]));
  OAI21xp5 side7_3 (.B(y), .A1(1'b1), .A2(1'b0), .Y(side[20]));
endmodule

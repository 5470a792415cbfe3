// Fanout-of-four chain of seven OAI21xp5 on pin A1 with A2 tied low and B high, each output also driving pin A1 of three more.
// It is a netlist of kit cells and is taken as it stands: eracm map gives each OAI21xp5 the cell of the flavour.
module fo4_oai21_a1 (
  input  a,
  output y
);
  wire n1, n2, n3, n4, n5, n6;
  wire [20:0] side;

  OAI21xp5 stage1 (.A1(a), .A2(1'b0), .B(1'b1), .Y(n1));
  OAI21xp5 side1_1 (.A1(n1), .A2(1'b0), .B(1'b1), .Y(side[0]));
  OAI21xp5 side1_2 (.A1(n1), .A2(1'b0), .B(1'b1), .Y(side[1]));
  OAI21xp5 side1_3 (.A1(n1), .A2(1'b0), .B(1'b1), .Y(side[2]));
  OAI21xp5 stage2 (.A1(n1), .A2(1'b0), .B(1'b1), .Y(n2));
  OAI21xp5 side2_1 (.A1(n2), .A2(1'b0), .B(1'b1), .Y(side[3]));
  OAI21xp5 side2_2 (.A1(n2), .A2(1'b0), .B(1'b1), .Y(side[4]));
  OAI21xp5 side2_3 (.A1(n2), .A2(1'b0), .B(1'b1), .Y(side[5]));
  OAI21xp5 stage3 (.A1(n2), .A2(1'b0), .B(1'b1), .Y(n3));
  OAI21xp5 side3_1 (.A1(n3), .A2(1'b0), .B(1'b1), .Y(side[6]));
  OAI21xp5 side3_2 (.A1(n3), .A2(1'b0), .B(1'b1), .Y(side[7]));
  OAI21xp5 side3_3 (.A1(n3), .A2(1'b0), .B(1'b1), .Y(side[8]));
  OAI21xp5 stage4 (.A1(n3), .A2(1'b0), .B(1'b1), .Y(n4));
  OAI21xp5 side4_1 (.A1(n4), .A2(1'b0), .B(1'b1), .Y(side[9]));
  OAI21xp5 side4_2 (.A1(n4), .A2(1'b0), .B(1'b1), .Y(side[10]));
  OAI21xp5 side4_3 (.A1(n4), .A2(1'b0), .B(1'b1), .Y(side[11]));
  OAI21xp5 stage5 (.A1(n4), .A2(1'b0), .B(1'b1), .Y(n5));
  OAI21xp5 side5_1 (.A1(n5), .A2(1'b0), .B(1'b1), .Y(side[12]));
  OAI21xp5 side5_2 (.A1(n5), .A2(1'b0), .B(1'b1), .Y(side[13]));
  OAI21xp5 side5_3 (.A1(n5), .A2(1'b0), .B(1'b1), .Y(side[14]));
  OAI21xp5 stage6 (.A1(n5), .A2(1'b0), .B(1'b1), .Y(n6));
  OAI21xp5 side6_1 (.A1(n6), .A2(1'b0), .B(1'b1), .Y(side[15]));
  OAI21xp5 side6_2 (.A1(n6), .A2(1'b0), .B(1'b1), .Y(side[16]));
  OAI21xp5 side6_3 (.A1(n6), .A2(1'b0), .B(1'b1), .Y(side[17]));
  OAI21xp5 stage7 (.A1(n6), .A2(1'b0), .B(1'b1), .Y(y));
  OAI21xp5 side7_1 (.A1(y), .A2(1'b0), .B(1'b1), .Y(side[18]));
  OAI21xp5 side7_2 (.A1(y), .A2(1'b0), .B(1'b1), .Y(side[19]));
  OAI21xp5 side7_3 (.A1(y), .A2(1'b0), .B(1'b1), .Y(side[20]));
endmodule

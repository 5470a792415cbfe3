// Fanout-of-four chain of seven MAJIxp5 on pin A with B tied high and C low, each output also driving pin A of three more.
// It is a netlist of kit cells and is taken as it stands: eracm map gives each MAJIxp5 the cell of the flavour.
module fo4_maji_a (
  input  a,
  output y
);
  wire n1, n2, n3, n4, n5, n6;
  wire [20:0] side;

  MAJIxp5 stage1 (.A(a), .B(1'b1), .C(1'b0), .Y(n1));
  MAJIxp5 side1_1 (.A(n1), .B(1'b1), .C(1'b0), .Y(side[0]));
  MAJIxp5 side1_2 (.A(n1), .B(1'b1), .C(1'b0), .Y(side[1]));
  MAJIxp5 side1_3 (.A(n1), .B(1'b1), .C(1'b0), .Y(side[2]));
  MAJIxp5 stage2 (.A(n1), .B(1'b1), .C(1'b0), .Y(n2));
  MAJIxp5 side2_1 (.A(n2), .B(1'b1), .C(1'b0), .Y(side[3]));
  MAJIxp5 side2_2 (.A(n2), .B(1'b1), .C(1'b0), .Y(side[4]));
  MAJIxp5 side2_3 (.A(n2), .B(1'b1), .C(1'b0), .Y(side[5]));
  MAJIxp5 stage3 (.A(n2), .B(1'b1), .C(1'b0), .Y(n3));
  MAJIxp5 side3_1 (.A(n3), .B(1'b1), .C(1'b0), .Y(side[6]));
  MAJIxp5 side3_2 (.A(n3), .B(1'b1), .C(1'b0), .Y(side[7]));
  MAJIxp5 side3_3 (.A(n3), .B(1'b1), .C(1'b0), .Y(side[8]));
  MAJIxp5 stage4 (.A(n3), .B(1'b1), .C(1'b0), .Y(n4));
  MAJIxp5 side4_1 (.A(n4), .B(1'b1), .C(1'b0), .Y(side[9]));
  MAJIxp5 side4_2 (.A(n4), .B(1'b1), .C(1'b0), .Y(side[10]));
  MAJIxp5 side4_3 (.A(n4), .B(1'b1), .C(1'b0), .Y(side[11]));
  MAJIxp5 stage5 (.A(n4), .B(1'b1), .C(1'b0), .Y(n5));
  MAJIxp5 side5_1 (.A(n5), .B(1'b1), .C(1'b0), .Y(side[12]));
  MAJIxp5 side5_2 (.A(n5), .B(1'b1), .C(1'b0), .Y(side[13]));
  MAJIxp5 side5_3 (.A(n5), .B(1'b1), .C(1'b0), .Y(side[14]));
  MAJIxp5 stage6 (.A(n5), .B(1'b1), .C(1'b0), .Y(n6));
  MAJIxp5 side6_1 (.A(n6), .B(1'b1), .C(1'b0), .Y(side[15]));
  MAJIxp5 side6_2 (.A(n6), .B(1'b1), .C(1'b0), .Y(side[16]));
  MAJIxp5 side6_3 (.A(n6), .B(1'b1), .C(1'b0), .Y(side[17]));
  MAJIxp5 stage7 (.A(n6), .B(1'b1), .C(1'b0), .Y(y));
  MAJIxp5 side7_1 (.A(y), .B(1'b1), .C(1'b0), .Y(side[18]));
  MAJIxp5 side7_2 (.A(y), .B(1'b1), .C(1'b0), .Y(side[19]));
  MAJIxp5 side7_3 (.A(y), .B(1'b1), .C(1'b0), .Y(side[20]));
endmodule

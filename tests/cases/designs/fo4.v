// Fanout-of-four chain of seven INVx1, each output also driving the A pin of three more INVx1. It is a netlist of
// kit cells and is taken as it stands: eracm map gives each INVx1 the cell of the flavour and runs no synthesis.
module fo4 (
  input  a,
  output y
);
  wire n1, n2, n3, n4, n5, n6;
  wire [20:0] side;

  INVx1 stage1 (.A(a), .Y(n1));
  INVx1 side1_1 (.A(n1), .Y(side[0]));
  INVx1 side1_2 (.A(n1), .Y(side[1]));
  INVx1 side1_3 (.A(n1), .Y(side[2]));
  INVx1 stage2 (.A(n1), .Y(n2));
  INVx1 side2_1 (.A(n2), .Y(side[3]));
  INVx1 side2_2 (.A(n2), .Y(side[4]));
  INVx1 side2_3 (.A(n2), .Y(side[5]));
  INVx1 stage3 (.A(n2), .Y(n3));
  INVx1 side3_1 (.A(n3), .Y(side[6]));
  INVx1 side3_2 (.A(n3), .Y(side[7]));
  INVx1 side3_3 (.A(n3), .Y(side[8]));
  INVx1 stage4 (.A(n3), .Y(n4));
  INVx1 side4_1 (.A(n4), .Y(side[9]));
  INVx1 side4_2 (.A(n4), .Y(side[10]));
  INVx1 side4_3 (.A(n4), .Y(side[11]));
  INVx1 stage5 (.A(n4), .Y(n5));
  INVx1 side5_1 (.A(n5), .Y(side[12]));
  INVx1 side5_2 (.A(n5), .Y(side[13]));
  INVx1 side5_3 (.A(n5), .Y(side[14]));
  INVx1 stage6 (.A(n5), .Y(n6));
  INVx1 side6_1 (.A(n6), .Y(side[15]));
  INVx1 side6_2 (.A(n6), .Y(side[16]));
  INVx1 side6_3 (.A(n6), .Y(side[17]));
  INVx1 stage7 (.A(n6), .Y(y));
  INVx1 side7_1 (.A(y), .Y(side[18]));
  INVx1 side7_2 (.A(y), .Y(side[19]));
  INVx1 side7_3 (.A(y), .Y(side[20]));
endmodule

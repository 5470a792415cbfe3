// Four-to-one multiplexer, mapped onto each flavour library for the timed paths.
module mux4 (
  input  [3:0] d,
  input  [1:0] sel,
  output       y
);
  assign y = d[sel];
endmodule

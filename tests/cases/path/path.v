// ----------------------------------------------------------------------------
// path.v : two-stage timed path, flop into a transparent latch
// ----------------------------------------------------------------------------

module path (clk, d, out);
  input  clk;
  input  d;
  output out;

  wire   launch_qn;

  DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(d), .QN(launch_qn));

  // Latch held transparent, so the path runs D->Q
  DHLx2_ASAP7_75t_R    latch  (.CLK(1'b1), .D(launch_qn), .Q(out));
endmodule

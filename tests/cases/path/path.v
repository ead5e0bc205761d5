// ----------------------------------------------------------------------------
// path.v : two-stage timed path, flop into a transparent latch
// ----------------------------------------------------------------------------

module path (clk, d, out);
  input  clk;
  input  d;
  output out;

  wire   launch_qn;

  DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(d), .QN(launch_qn));

  // The latch is open while clk is high, so the launched edge runs D->Q.
  // A latch enable tied to 1'b1 would leave OpenSTA with no slew at Q.
  DHLx2_ASAP7_75t_R    latch  (.CLK(clk), .D(launch_qn), .Q(out));
endmodule

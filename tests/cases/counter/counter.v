// ----------------------------------------------------------------------------
// counter.v : counter and latch mapped to the written libraries
// ----------------------------------------------------------------------------

module counter (clk, enable, clear, sample, count, sampled);
  input        clk;
  input        enable;
  input        clear;
  input        sample;
  output [3:0] count;
  output       sampled;

  reg    [3:0] count;
  reg          sampled;

  // Counter
  always @(posedge clk)
    if (clear)
      count <= 4'd0;
    else if (enable)
      count <= count + 4'd1;

  // Latch, transparent while sample is high
  always @(*)
    if (sample)
      sampled = count[3];
endmodule

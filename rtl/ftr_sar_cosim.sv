// ftr_sar with one input and one output vector for d_cosim
`timescale 1ns / 1ps

module ftr_sar_cosim (
    input  logic [2:0]  ins,
    output logic [11:0] outs
);

  logic       run, orst, lclk, half, done;
  logic [6:0] trim;
  logic       clk, rst_n, cmp;

  // Map unknown to a fixed level.
  // adc_bridge reports an unknown state between in_low and in_high, and Icarus
  // would count both 0 to X and X to 1 as rising edges. Unknown reads as low,
  // which holds reset while rst_n is between levels.
  assign clk   = ins[0] === 1'b1;
  assign rst_n = ins[1] === 1'b1;
  assign cmp   = ins[2] === 1'b1;

  ftr_sar sar (
      .clk  (clk),
      .rst_n(rst_n),
      .pd   (1'b0),
      .cmp  (cmp),
      .run  (run),
      .orst (orst),
      .lclk (lclk),
      .half (half),
      .trim (trim),
      .done (done)
  );

  assign outs = {done, trim, half, lclk, orst, run};

endmodule

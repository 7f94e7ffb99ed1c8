// ftr_bank_sar with one input vector and the outputs in two ports for d_cosim
`timescale 1ns / 1ps

// ivlng passes each port through one 32-bit word and hangs ngspice on a wider
// one, so done leaves through a port of its own. ngspice lists the ports in
// their order here, each from its top bit down, which makes the deck's list
// {done, trim3, trim2, trim1, trim0, half, lclk, orst, run}.
module ftr_bank_sar_cosim (
    input  logic [6:0]  ins,
    output logic        outs_done,
    output logic [31:0] outs
);

  logic        run, orst, lclk, half, done;
  logic [27:0] trim;
  logic        clk, rst_n, pd;
  logic [3:0]  cmp;

  // Map unknown to a fixed level.
  // adc_bridge reports an unknown state between in_low and in_high, and Icarus
  // would count both 0 to X and X to 1 as rising edges. Unknown reads as low,
  // which holds reset while rst_n is between levels.
  assign clk   = ins[0] === 1'b1;
  assign rst_n = ins[1] === 1'b1;
  assign pd    = ins[2] === 1'b1;
  assign cmp   = {ins[6] === 1'b1, ins[5] === 1'b1, ins[4] === 1'b1, ins[3] === 1'b1};

  ftr_bank_sar sar (
      .clk  (clk),
      .rst_n(rst_n),
      .pd   (pd),
      .cmp  (cmp),
      .run  (run),
      .orst (orst),
      .lclk (lclk),
      .half (half),
      .trim (trim),
      .done (done)
  );

  // trim holds column 3's code in its top bits
  assign outs_done = done;
  assign outs      = {trim, half, lclk, orst, run};

endmodule

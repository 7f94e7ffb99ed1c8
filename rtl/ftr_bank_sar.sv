// Calibration logic of a four-column tile
`timescale 1ns / 1ps

module ftr_bank_sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [3:0]  cmp,
    output logic        run,
    output logic        orst,
    output logic        lclk,
    output logic        half,
    output logic [27:0] trim,
    output logic        done
);

  ftr_sar #(
      .COLUMNS(4)
  ) sar (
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

endmodule

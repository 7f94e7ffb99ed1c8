// freshtrim offset trim search
`timescale 1ns / 1ps

module ftr_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       run,
    output logic       orst,
    output logic       lclk,
    output logic       half,
    output logic [6:0] trim,
    output logic       done
);

  localparam int unsigned WAIT_CYCLES  = 8;
  localparam int unsigned SLOT_CYCLES  = 8;
  localparam int unsigned RESET_CYCLES = 2;
  localparam int unsigned DECISIONS    = 7;
  localparam int unsigned LAST_SAMPLE  = WAIT_CYCLES + DECISIONS * SLOT_CYCLES;
  localparam int unsigned FINISH       = LAST_SAMPLE + 1;

  // Release synchroniser
  // Reset still asserts at once, but its release reaches the other flops two
  // clk edges later, so a release near an edge never splits the counter.
  logic [1:0] release_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  assign rst_sync_n = release_sync[1];

  // Cycle count since the synchronised release, saturating at FINISH
  logic [6:0] cycle;
  logic [6:0] next_cycle;
  logic       first;

  // Slot and phase of the cycle about to start
  logic       in_search;
  logic [2:0] slot;
  logic [2:0] phase;

  assign next_cycle = (cycle == 7'(FINISH)) ? cycle : cycle + 7'd1;
  assign in_search  = (next_cycle >= 7'(WAIT_CYCLES)) && (next_cycle <= 7'(LAST_SAMPLE));
  assign slot       = 3'((next_cycle - 7'(WAIT_CYCLES)) >> 3);
  assign phase      = 3'(next_cycle - 7'(WAIT_CYCLES));

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      cycle <= '0;
      first <= 1'b0;
      run   <= 1'b0;
      orst  <= 1'b1;
      lclk  <= 1'b0;
      half  <= 1'b0;
      trim  <= '0;
      done  <= 1'b0;
    end else begin
      cycle <= next_cycle;

      // Reset, amplify, strobe within each slot
      if (in_search && slot < 3'(DECISIONS)) begin
        orst <= phase < 3'(RESET_CYCLES);
        lclk <= phase == 3'(SLOT_CYCLES - 1);
        half <= slot != 3'd0;
      end else if (next_cycle == 7'(FINISH)) begin
        orst <= 1'b0;
        lclk <= 1'b0;
        half <= 1'b0;
        run  <= 1'b1;
        done <= 1'b1;
      end else begin
        lclk <= 1'b0;
        half <= 1'b0;
      end

      // Take the last strobe's result and set the next bit under test.
      // The sign decision lands in slot 1, bit 0 in the slot after the last.
      if (in_search && phase == 3'd0) begin
        if (slot == 3'd1) begin
          first   <= cmp;
          trim[6] <= cmp;
        end else if (slot >= 3'd2) begin
          trim[3'd7 - slot] <= cmp == first;
        end
        if (slot >= 3'd1 && slot < 3'(DECISIONS)) begin
          trim[3'd6 - slot] <= 1'b1;
        end
      end
    end
  end

endmodule

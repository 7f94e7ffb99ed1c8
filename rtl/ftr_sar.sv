// freshtrim offset trim search
`timescale 1ns / 1ps

module ftr_sar #(
    parameter int unsigned COLUMNS = 1
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   pd,
    input  logic [COLUMNS-1:0]     cmp,
    output logic                   run,
    output logic                   orst,
    output logic                   lclk,
    output logic                   half,
    output logic [7*COLUMNS-1:0]   trim,
    output logic                   done
);

  localparam int unsigned WAIT_CYCLES    = 8;
  localparam int unsigned PD_WAIT_CYCLES = 24;
  localparam int unsigned SLOT_CYCLES    = 8;
  localparam int unsigned RESET_CYCLES   = 2;
  localparam int unsigned DECISIONS      = 7;
  localparam int unsigned LAST_SAMPLE    = DECISIONS * SLOT_CYCLES;

  // Release synchronisers
  // Reset still asserts at once, but its release reaches the other flops two
  // clk edges later, so a release near an edge never splits the counter.
  // rst_n clears everything. pd clears only the sequencer, which stands still
  // once done is high, and done masks its orst. After done, pd changes no
  // output, and a pd that rises on the edge of done cannot clear a finished
  // code.
  logic [1:0] release_sync;
  logic [1:0] sequencer_sync;
  logic       rst_sync_n;
  logic       sequencer_clear_n;
  logic       sequencer_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  assign rst_sync_n        = release_sync[1];
  assign sequencer_clear_n = rst_n && !pd;

  always_ff @(posedge clk or negedge sequencer_clear_n) begin
    if (!sequencer_clear_n) sequencer_sync <= 2'b00;
    else                    sequencer_sync <= {sequencer_sync[0], 1'b1};
  end

  assign sequencer_rst_n = sequencer_sync[1];

  // Bias wait after pd
  // pd sets it at once, also with clk stopped. The edges of rst_n's release
  // clear it unless pd has held the sequencer back since rst_n rose, so a
  // search after rst_n alone, or after pd and rst_n released before the same
  // edge, keeps the short wait.
  logic long_wait;

  always_ff @(posedge clk or posedge pd) begin
    if (pd)                                                 long_wait <= 1'b1;
    else if (!rst_sync_n && sequencer_sync == release_sync) long_wait <= 1'b0;
  end

  // Cycle count since the sequencer's release
  logic [6:0] cycle;
  logic [6:0] next_cycle;
  logic [6:0] wait_end;
  logic [6:0] search_cycle;

  // Slot and phase of the cycle about to start. Before the wait ends,
  // search_cycle wraps to a count above the last slot.
  logic       in_search;
  logic       finish;
  logic [2:0] slot;
  logic [2:0] phase;

  assign wait_end     = long_wait ? 7'(PD_WAIT_CYCLES) : 7'(WAIT_CYCLES);
  assign next_cycle   = cycle + 7'd1;
  assign search_cycle = next_cycle - wait_end;
  assign in_search    = search_cycle <= 7'(LAST_SAMPLE);
  assign finish       = search_cycle == 7'(LAST_SAMPLE + 1);
  assign slot         = search_cycle[5:3];
  assign phase        = search_cycle[2:0];

  // Reset, amplify, strobe within each slot
  logic orst_sequence;

  always_ff @(posedge clk or negedge sequencer_rst_n) begin
    if (!sequencer_rst_n) begin
      cycle         <= '0;
      orst_sequence <= 1'b1;
      lclk          <= 1'b0;
      half          <= 1'b0;
    end else if (!done) begin
      cycle <= next_cycle;
      if (in_search && slot < 3'(DECISIONS)) begin
        orst_sequence <= phase < 3'(RESET_CYCLES);
        lclk          <= phase == 3'(SLOT_CYCLES - 1);
        half          <= slot != 3'd0;
      end else if (finish) begin
        orst_sequence <= 1'b0;
        lclk          <= 1'b0;
        half          <= 1'b0;
      end else begin
        lclk <= 1'b0;
        half <= 1'b0;
      end
    end
  end

  // Keep orst low once done, whatever pd does to the sequencer
  assign orst = orst_sequence && !done;

  // Search end
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)          done <= 1'b0;
    else if (!done && finish) done <= 1'b1;
  end

  // Trim codes, one for each column's latch
  logic [COLUMNS-1:0][6:0] code;

  for (genvar column = 0; column < COLUMNS; column++) begin : columns

    // Clear a code that pd interrupted, take the last strobe's result and
    // set the next bit under test. The sign decision lands in slot 1, bit 0
    // in the slot after the last.
    always_ff @(posedge clk or negedge rst_sync_n) begin
      if (!rst_sync_n) begin
        code[column] <= '0;
      end else if (!done && in_search && phase == 3'd0) begin
        if (slot == 3'd0) begin
          code[column] <= '0;
        end else begin
          if (slot == 3'd1) code[column][6] <= cmp[column];
          else              code[column][3'd7 - slot] <= cmp[column] == code[column][6];
          if (slot < 3'(DECISIONS)) code[column][3'd6 - slot] <= 1'b1;
        end
      end
    end
  end

  assign trim = code;
  assign run  = done;

endmodule

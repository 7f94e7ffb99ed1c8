// ftr_sar testbench around the model
`timescale 1ns / 1ps

module ftr_sar_tb;

  localparam real PERIOD = 100.0;
  localparam real NEAR = 0.001;
  localparam real ASSERT_DELAY = 20.0;
  localparam int  SYNC_CYCLES = 2;
  localparam int  DONE_COUNT = SYNC_CYCLES + 65;
  localparam int  ORST_FALL_COUNT = SYNC_CYCLES + 10;
  localparam int  SHORT_HOLD = 10;
  localparam int  LONG_HOLD = 500;
  localparam int  MAX_EDGES = DONE_COUNT + LONG_HOLD + 4;
  localparam logic [11:0] RESET_OUTPUTS = 12'b0_0000000_0_0_1_0;

  typedef enum int {MID_CYCLE, BEFORE_EDGE, AT_EDGE, AFTER_EDGE} release_t;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp, run, orst, lclk, half, done;
  logic [6:0]  trim;
  logic [11:0] outputs;
  real         vid = 0.0;
  real         vod;

  int unsigned failures = 0;
  int unsigned cases = 0;

  // Outputs after each edge and cmp just before it, by edge from the release
  logic [11:0] seen [0:MAX_EDGES];
  logic        cmp_seen [0:MAX_EDGES];

  ftr_sar dut (
      .clk  (clk),
      .rst_n(rst_n),
      .cmp  (cmp),
      .run  (run),
      .orst (orst),
      .lclk (lclk),
      .half (half),
      .trim (trim),
      .done (done)
  );

  ftr_model model (
      .vid (vid),
      .run (run),
      .orst(orst),
      .lclk(lclk),
      .half(half),
      .g4  (1'b0),
      .trim(trim),
      .vod (vod),
      .cmp (cmp)
  );

  assign outputs = {done, trim, half, lclk, orst, run};

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(string what);
    failures++;
    $display("FAIL at %.1f ns: %s", $realtime, what);
  endtask

  function automatic string show(logic [11:0] value);
    return $sformatf("done %b trim %b half %b lclk %b orst %b run %b",
                     value[11], value[10:4], value[3], value[2], value[1], value[0]);
  endfunction

  // Expected outputs after edge count from the release. decisions[j] is cmp
  // at the edge that takes decision j, the sign first.
  function automatic logic [11:0] expected(int count, logic [6:0] decisions);
    int         search, slot, phase, taken;
    logic [6:0] code;
    logic       want_run, want_orst, want_lclk, want_half;
    search    = count - SYNC_CYCLES;
    code      = '0;
    want_run  = 1'b0;
    want_orst = 1'b1;
    want_lclk = 1'b0;
    want_half = 1'b0;

    // Wait, seven decisions, then hold
    if (search >= 8 && search < 64) begin
      slot      = (search - 8) / 8;
      phase     = (search - 8) % 8;
      want_orst = phase < 2;
      want_lclk = phase == 7;
      want_half = slot >= 1;
    end else if (search >= 64) begin
      want_orst = 1'b0;
      want_run  = search >= 65;
    end

    // Sign, decided bits, and the bit under test
    if (search >= 16) begin
      taken = (search - 16) / 8 + 1;
      if (taken > 7) taken = 7;
      code[6] = decisions[0];
      for (int magnitude_bit = 0; magnitude_bit < 6; magnitude_bit++) begin
        if (taken > magnitude_bit + 1)
          code[5 - magnitude_bit] = decisions[magnitude_bit + 1] == decisions[0];
        else if (taken == magnitude_bit + 1)
          code[5 - magnitude_bit] = 1'b1;
      end
    end
    return {want_run, code, want_half, want_lclk, want_orst, want_run};
  endfunction

  // Trim codes ordered by their correction, -63 to +63
  function automatic logic [6:0] code_at(int index);
    return (index < 0) ? {1'b1, 6'(-index)} : {1'b0, 6'(index)};
  endfunction

  function automatic int index_of(logic [6:0] code);
    return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
  endfunction

  function automatic real correction(int index);
    return model.correction_v(code_at(index), 1'b0);
  endfunction

  // Offset that the model's own weights put a fraction of a step past code
  // magnitude, on the side that sign gives
  function automatic real offset_between(int magnitude, real fraction, int sign);
    real low, high;
    low  = correction(-sign * magnitude);
    high = correction(-sign * (magnitude + 1));
    return -(low + fraction * (high - low));
  endfunction

  function automatic bit is_reset(logic [11:0] value);
    return !$isunknown(value) && value === RESET_OUTPUTS;
  endfunction

  // Assert reset between edges and check that it acts before the next edge
  task automatic assert_reset(string tag, int cycles);
    @(posedge clk);
    #(ASSERT_DELAY) rst_n = 1'b0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(negedge clk);
      if (!is_reset(outputs))
        fail($sformatf("%s: %0d cycles into reset: %s", tag, cycle, show(outputs)));
    end
  endtask

  // Release reset, and give the first edge to record and the allowed shift
  task automatic release_reset(release_t mode, output int first_edge, output int shift_high);
    first_edge = 0;
    shift_high = 1;
    case (mode)
      MID_CYCLE: begin
        @(negedge clk);
        #(PERIOD / 10) rst_n = 1'b1;
        shift_high = 0;
      end
      BEFORE_EDGE: begin
        @(negedge clk);
        #(PERIOD / 2 - NEAR) rst_n = 1'b1;
      end
      AT_EDGE: begin
        @(posedge clk);
        rst_n = 1'b1;
        first_edge = 1;
      end
      AFTER_EDGE: begin
        @(posedge clk);
        #(NEAR) rst_n = 1'b1;
        first_edge = 1;
      end
    endcase
  endtask

  // Record cmp before and the outputs after each edge
  task automatic capture(int first_edge, int last_edge);
    for (int edge_index = first_edge; edge_index <= last_edge; edge_index++) begin
      @(posedge clk);
      cmp_seen[edge_index] = cmp;
      @(negedge clk);
      seen[edge_index] = outputs;
    end
  endtask

  // Check each recorded cycle against the expected sequence. Edge 0 is the
  // edge nearest the release, and it counts as the first edge when shift is 0.
  task automatic check_sequence(string tag, int first_edge, int last_edge, int shift_high,
                                output int shift);
    logic [6:0]  decisions;
    logic [11:0] want;
    int          fall, count, decision_edge;

    // Find the shift from the fall of orst
    shift = 0;
    if (shift_high > 0) begin
      fall = -1;
      for (int edge_index = first_edge; edge_index <= last_edge && fall < 0; edge_index++)
        if (seen[edge_index][1] === 1'b0) fall = edge_index;
      shift = fall - (ORST_FALL_COUNT - 1);
      if (fall < 0 || shift < 0 || shift > shift_high) begin
        fail($sformatf("%s: orst fell after edge %0d from the release edge, expected %0d to %0d",
                       tag, fall, ORST_FALL_COUNT - 1, ORST_FALL_COUNT - 1 + shift_high));
        shift = -1;
        return;
      end
    end

    // Take the decisions from cmp as the logic saw it
    decisions = 'x;
    for (int decision = 0; decision < 7; decision++) begin
      decision_edge = SYNC_CYCLES + 16 + 8 * decision - 1 + shift;
      if (decision_edge >= first_edge && decision_edge <= last_edge)
        decisions[decision] = cmp_seen[decision_edge];
    end

    // Compare every cycle, reporting the first difference
    for (int edge_index = first_edge; edge_index <= last_edge; edge_index++) begin
      count = edge_index + 1 - shift;
      want  = expected(count, decisions);
      if ($isunknown(seen[edge_index]) || seen[edge_index] !== want) begin
        fail($sformatf("%s: after edge %0d from the release: %s, expected %s",
                       tag, count, show(seen[edge_index]), show(want)));
        return;
      end
    end
  endtask

  // Check the residual that the code leaves against the step toward its neighbour
  task automatic check_code(string tag, real offset, logic [6:0] code);
    real residual, step;
    int  index, toward;
    if ($isunknown(code)) begin
      fail($sformatf("%s: code %b", tag, code));
      return;
    end
    index    = index_of(code);
    residual = offset + correction(index);
    toward   = (residual > 0.0) ? index - 1 : index + 1;
    if (residual == 0.0) return;

    // Saturate beyond the range
    if (toward < -63 || toward > 63) return;
    if (offset > -correction(-63) || offset < -correction(63)) begin
      fail($sformatf("%s: code %b, expected %b beyond the range",
                     tag, code, code_at(offset > 0.0 ? -63 : 63)));
      return;
    end

    step = correction(toward) - correction(index);
    if (step < 0.0) step = -step;
    if ((residual < 0.0 ? -residual : residual) > 0.5 * step * (1.0 + 1e-9))
      fail($sformatf("%s: code %b leaves %.2f uV, step %.2f uV",
                     tag, code, residual * 1e6, step * 1e6));
  endtask

  // Reset, release, follow the search through done and hold
  task automatic calibrate(string tag, real offset, release_t mode, int hold,
                           output logic [6:0] code, output int shift);
    int first_edge, shift_high, last_edge;
    cases++;
    model.noise_on = 1'b0;
    model.offset_v = offset;
    release_reset(mode, first_edge, shift_high);
    last_edge = DONE_COUNT - 1 + hold + shift_high;
    capture(first_edge, last_edge);
    check_sequence(tag, first_edge, last_edge, shift_high, shift);
    code = seen[last_edge][10:4];
    check_code(tag, offset, code);
  endtask

  task automatic search(string tag, real offset, int hold);
    logic [6:0] code;
    int         shift;
    assert_reset(tag, 3);
    calibrate(tag, offset, MID_CYCLE, hold, code, shift);
  endtask

  // Release near an edge and report which edge counted
  task automatic near_edge(string tag, real offset, release_t mode);
    logic [6:0] code;
    int         shift;
    assert_reset(tag, 3);
    calibrate(tag, offset, mode, SHORT_HOLD, code, shift);
    if (shift >= 0)
      $display("%s: done on edge %0d counted from the edge nearest the release", tag, DONE_COUNT + shift);
  endtask

  // Reassert reset in the search, then search again with another offset
  task automatic abort(int reset_edge, real offset, real restart_offset);
    logic [6:0] code;
    string      tag;
    int         first_edge, shift_high, shift;
    tag = $sformatf("reset %0.f ns after edge %0d", ASSERT_DELAY, reset_edge);
    cases++;
    assert_reset(tag, 3);
    model.noise_on = 1'b0;
    model.offset_v = offset;
    release_reset(MID_CYCLE, first_edge, shift_high);
    capture(0, reset_edge - 2);
    check_sequence(tag, 0, reset_edge - 2, 0, shift);
    assert_reset(tag, 4);
    calibrate({tag, ", restart"}, restart_offset, MID_CYCLE, SHORT_HOLD, code, shift);
  endtask

  // Pulse reset between two edges once done, then follow the search it starts
  task automatic pulse_after_done(real offset);
    string tag;
    int    last_edge, shift;
    tag = "reset pulse after done";
    cases++;
    model.offset_v = offset;
    @(posedge clk);
    #(ASSERT_DELAY) rst_n = 1'b0;
    #(ASSERT_DELAY);
    if (!is_reset(outputs)) fail($sformatf("%s: %s", tag, show(outputs)));
    rst_n = 1'b1;
    last_edge = DONE_COUNT - 1 + SHORT_HOLD;
    capture(0, last_edge);
    check_sequence(tag, 0, last_edge, 0, shift);
    check_code(tag, offset, seen[last_edge][10:4]);
  endtask

  initial begin
    static int  magnitudes [15] = '{0, 1, 2, 3, 5, 7, 8, 15, 16, 21, 31, 32, 42, 47, 62};
    static real fractions [3] = '{0.1, 0.5, 0.9};
    real full_scale, top_step, offset;
    logic [6:0] code;
    int shift;

    // Wait for the model's parameters
    #1;
    full_scale = -correction(-63);
    top_step   = full_scale + correction(-62);
    $display("model full scale %.3f mV, top step %.2f uV", full_scale * 1e3, top_step * 1e6);

    $display("zero offset");
    search("offset zero", 0.0, LONG_HOLD);

    $display("step boundaries");
    foreach (magnitudes[i])
      foreach (fractions[j])
        for (int sign = 1; sign >= -1; sign -= 2) begin
          offset = offset_between(magnitudes[i], fractions[j], sign);
          search($sformatf("%s(%0d + %.1f) steps", sign > 0 ? "+" : "-", magnitudes[i], fractions[j]),
                 offset, (magnitudes[i] == 21 && fractions[j] > 0.8) ? LONG_HOLD : SHORT_HOLD);
        end

    $display("beyond the range");
    foreach (fractions[j]) begin
      offset = full_scale + (1.0 + 4.0 * fractions[j]) * top_step;
      search($sformatf("full scale + %.1f steps", 1.0 + 4.0 * fractions[j]), offset, SHORT_HOLD);
      search($sformatf("-(full scale + %.1f steps)", 1.0 + 4.0 * fractions[j]), -offset, SHORT_HOLD);
    end
    search("twice full scale", 2.0 * full_scale, SHORT_HOLD);
    search("minus twice full scale", -2.0 * full_scale, SHORT_HOLD);

    $display("release near a clock edge");
    offset = offset_between(13, 0.3, 1);
    near_edge("release mid-cycle", offset, MID_CYCLE);
    near_edge("release 1 ps before an edge", offset, BEFORE_EDGE);
    near_edge("release at an edge", offset, AT_EDGE);
    near_edge("release 1 ps after an edge", offset, AFTER_EDGE);
    offset = offset_between(44, 0.8, -1);
    near_edge("negative offset, release 1 ps before an edge", offset, BEFORE_EDGE);
    near_edge("negative offset, release at an edge", offset, AT_EDGE);
    near_edge("negative offset, release 1 ps after an edge", offset, AFTER_EDGE);

    $display("reset during the search");
    abort(2, offset_between(9, 0.2, 1), offset_between(9, 0.2, 1));
    abort(SYNC_CYCLES + 5, offset_between(9, 0.2, 1), offset_between(27, 0.7, -1));
    abort(SYNC_CYCLES + 15, offset_between(9, 0.2, 1), offset_between(27, 0.7, -1));
    abort(SYNC_CYCLES + 16, offset_between(40, 0.6, -1), offset_between(40, 0.6, -1));
    abort(SYNC_CYCLES + 37, offset_between(40, 0.6, -1), offset_between(3, 0.9, 1));
    abort(SYNC_CYCLES + 64, offset_between(58, 0.4, 1), offset_between(6, 0.1, -1));
    abort(SYNC_CYCLES + 64, offset_between(58, 0.4, 1), offset_between(58, 0.4, 1));

    $display("reset after done");
    search("before reset after done", offset_between(50, 0.3, 1), SHORT_HOLD);
    cases++;
    assert_reset("reset after done", 3);
    calibrate("search after reset after done", offset_between(17, 0.6, -1), MID_CYCLE, LONG_HOLD,
              code, shift);
    pulse_after_done(offset_between(35, 0.2, 1));

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// ftr_sar testbench around the model
`timescale 1ns / 1ps

module ftr_sar_tb;

  parameter int COLUMNS = 1;

  localparam real PERIOD = 100.0;
  localparam real NEAR = 0.001;
  localparam real ASSERT_DELAY = 20.0;
  // pd's path to the outputs of a gate-level netlist, 1 ns a cell
  localparam real SETTLE = 10.0;
  localparam int  SYNC_CYCLES = 2;
  localparam int  WAIT_CYCLES = 8;
  localparam int  PD_WAIT_CYCLES = 24;
  localparam int  DONE_COUNT = SYNC_CYCLES + 65;
  localparam int  SHORT_HOLD = 10;
  localparam int  LONG_HOLD = 500;
  localparam int  MAX_EDGES = DONE_COUNT + PD_WAIT_CYCLES - WAIT_CYCLES + LONG_HOLD + 4;
  localparam int  CODE_BITS = 7 * COLUMNS;
  localparam int  WIDTH = CODE_BITS + 5;
  localparam logic [WIDTH-1:0] RESET_OUTPUTS = WIDTH'(2);

  typedef enum int {MID_CYCLE, BEFORE_EDGE, AT_EDGE, AFTER_EDGE} release_t;

  logic                 clk = 1'b0;
  logic                 rst_n = 1'b0;
  logic                 pd = 1'b0;
  bit                   clock_on = 1'b1;
  logic [COLUMNS-1:0]   cmp;
  logic                 run, orst, lclk, half, done;
  logic [CODE_BITS-1:0] trim;
  logic [WIDTH-1:0]     outputs;
  real                  vid = 0.0;
  real                  offset_of [COLUMNS];
  event                 offsets_set;

  int unsigned failures = 0;
  int unsigned cases = 0;

  // Step boundaries, in steps and fractions of a step
  int  magnitudes [15] = '{0, 1, 2, 3, 5, 7, 8, 15, 16, 21, 31, 32, 42, 47, 62};
  real fractions [3] = '{0.1, 0.5, 0.9};

  // Outputs after each edge and cmp just before it, by edge from the release
  logic [WIDTH-1:0]   seen [0:MAX_EDGES];
  logic [COLUMNS-1:0] cmp_seen [0:MAX_EDGES];

  if (COLUMNS == 1) begin : single
    ftr_sar dut (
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
  end else if (COLUMNS == 4) begin : bank
    ftr_bank_sar dut (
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
  end else begin : unsupported
    initial $fatal(1, "ftr_sar_tb: no logic of %0d columns", COLUMNS);
  end

  // One model for each column, each with its own offset
  for (genvar column = 0; column < COLUMNS; column++) begin : columns
    real vod;

    ftr_model model (
        .vid (vid),
        .run (run),
        .orst(orst),
        .lclk(lclk),
        .half(half),
        .g4  (1'b0),
        .trim(trim[7*column+:7]),
        .vod (vod),
        .cmp (cmp[column])
    );

    always @(offsets_set) begin
      model.noise_on = 1'b0;
      model.offset_v = offset_of[column];
    end
  end

  assign outputs = {done, trim, half, lclk, orst, run};

  // The clock stops only while low
  initial forever begin
    #(PERIOD / 2);
    if (clock_on || clk) clk = ~clk;
  end

  task automatic fail(string what);
    failures++;
    $display("FAIL at %.1f ns: %s", $realtime, what);
  endtask

  function automatic string show(logic [WIDTH-1:0] value);
    string text;
    text = $sformatf("done %b trim", value[WIDTH-1]);
    for (int column = COLUMNS - 1; column >= 0; column--)
      text = {text, $sformatf(" %b", value[4+7*column+:7])};
    return {text, $sformatf(" half %b lclk %b orst %b run %b", value[3], value[2], value[1], value[0])};
  endfunction

  // Expected outputs after edge count from the release. decisions holds cmp
  // of each column at the edges that take decisions, the sign first, and
  // held the codes that stay until the wait ends.
  function automatic logic [WIDTH-1:0] expected(int count, logic [CODE_BITS-1:0] decisions,
                                                int wait_cycles, logic [CODE_BITS-1:0] held);
    int                   search, slot, phase, taken;
    logic [CODE_BITS-1:0] code;
    logic                 want_run, want_orst, want_lclk, want_half;
    logic [6:0]           column_decisions;
    search    = count - SYNC_CYCLES - (wait_cycles - WAIT_CYCLES);
    code      = (search < WAIT_CYCLES) ? held : '0;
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
      for (int column = 0; column < COLUMNS; column++) begin
        column_decisions = decisions[7*column+:7];
        code[7*column+6] = column_decisions[0];
        for (int magnitude_bit = 0; magnitude_bit < 6; magnitude_bit++) begin
          if (taken > magnitude_bit + 1)
            code[7*column+5-magnitude_bit] = column_decisions[magnitude_bit+1] == column_decisions[0];
          else if (taken == magnitude_bit + 1)
            code[7*column+5-magnitude_bit] = 1'b1;
        end
      end
    end
    return {want_run, code, want_half, want_lclk, want_orst, want_run};
  endfunction

  // Outputs while pd holds the sequencer
  function automatic logic [WIDTH-1:0] held_outputs(logic [CODE_BITS-1:0] code);
    return {1'b0, code, 4'b0010};
  endfunction

  // Trim codes ordered by their correction, -63 to +63
  function automatic logic [6:0] code_at(int index);
    return (index < 0) ? {1'b1, 6'(-index)} : {1'b0, 6'(index)};
  endfunction

  function automatic int index_of(logic [6:0] code);
    return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
  endfunction

  function automatic real correction(int index);
    return columns[0].model.correction_v(code_at(index), 1'b0);
  endfunction

  // Offset that the model's own weights put a fraction of a step past code
  // magnitude, on the side that sign gives
  function automatic real offset_between(int magnitude, real fraction, int sign);
    real low, high;
    low  = correction(-sign * magnitude);
    high = correction(-sign * (magnitude + 1));
    return -(low + fraction * (high - low));
  endfunction

  // Same place between two codes on the other side of zero. The two sides'
  // weights differ a little, so -offset would turn a half step into a tie.
  function automatic real mirror(real offset);
    real low, high;
    int  sign;
    sign = (offset > 0.0) ? 1 : -1;
    for (int magnitude = 0; magnitude < 63; magnitude++) begin
      low  = -correction(-sign * magnitude);
      high = -correction(-sign * (magnitude + 1));
      if ((offset - low) * (offset - high) <= 0.0 && low != high)
        return offset_between(magnitude, (offset - low) / (high - low), -sign);
    end
    return -offset;
  endfunction

  // Column 0 takes the case's offset and column 1 its mirror. The other two
  // take step boundaries of opposite signs that change from case to case.
  task automatic set_offsets(real offset);
    int pick;
    offset_of[0] = offset;
    for (int column = 1; column < COLUMNS; column++) begin
      pick = 7 * cases + 5 * column;
      offset_of[column] = (column == 1) ? mirror(offset)
                        : offset_between(magnitudes[pick % 15], fractions[pick % 3], (pick % 2) ? 1 : -1);
    end
    -> offsets_set;
  endtask

  function automatic bit is_reset(logic [WIDTH-1:0] value);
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

  // Release rst_n, or pd with by_pd, and give the first edge to record and
  // the allowed shift
  task automatic release_at(release_t mode, bit by_pd, output int first_edge, output int shift_high);
    first_edge = 0;
    shift_high = 1;
    case (mode)
      MID_CYCLE: begin
        @(negedge clk);
        #(PERIOD / 10);
        shift_high = 0;
      end
      BEFORE_EDGE: begin
        @(negedge clk);
        #(PERIOD / 2 - NEAR);
      end
      AT_EDGE: begin
        @(posedge clk);
        first_edge = 1;
      end
      AFTER_EDGE: begin
        @(posedge clk);
        #(NEAR);
        first_edge = 1;
      end
    endcase
    if (by_pd) pd = 1'b0;
    else       rst_n = 1'b1;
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
                                int wait_cycles, logic [CODE_BITS-1:0] held, output int shift);
    logic [CODE_BITS-1:0] decisions;
    logic [WIDTH-1:0]     want;
    int                   fall, count, decision_edge, orst_fall_count;

    // Find the shift from the fall of orst
    shift = 0;
    orst_fall_count = SYNC_CYCLES + wait_cycles + 2;
    if (shift_high > 0) begin
      fall = -1;
      for (int edge_index = first_edge; edge_index <= last_edge && fall < 0; edge_index++)
        if (seen[edge_index][1] === 1'b0) fall = edge_index;
      shift = fall - (orst_fall_count - 1);
      if (fall < 0 || shift < 0 || shift > shift_high) begin
        fail($sformatf("%s: orst fell after edge %0d from the release edge, expected %0d to %0d",
                       tag, fall, orst_fall_count - 1, orst_fall_count - 1 + shift_high));
        shift = -1;
        return;
      end
    end

    // Take the decisions from cmp as the logic saw it
    decisions = 'x;
    for (int decision = 0; decision < 7; decision++) begin
      decision_edge = SYNC_CYCLES + wait_cycles + 8 + 8 * decision - 1 + shift;
      if (decision_edge >= first_edge && decision_edge <= last_edge)
        for (int column = 0; column < COLUMNS; column++)
          decisions[7*column+decision] = cmp_seen[decision_edge][column];
    end

    // Compare every cycle, reporting the first difference
    for (int edge_index = first_edge; edge_index <= last_edge; edge_index++) begin
      count = edge_index + 1 - shift;
      want  = expected(count, decisions, wait_cycles, held);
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

  task automatic check_codes(string tag, logic [CODE_BITS-1:0] codes);
    for (int column = 0; column < COLUMNS; column++)
      check_code($sformatf("%s, column %0d", tag, column), offset_of[column], codes[7*column+:7]);
  endtask

  // Release, follow the search through done and hold
  task automatic calibrate(string tag, real offset, release_t mode, bit by_pd, int hold,
                           logic [CODE_BITS-1:0] held, output int shift);
    int first_edge, shift_high, last_edge, wait_cycles;
    cases++;
    set_offsets(offset);
    wait_cycles = by_pd ? PD_WAIT_CYCLES : WAIT_CYCLES;
    release_at(mode, by_pd, first_edge, shift_high);
    last_edge = DONE_COUNT + wait_cycles - WAIT_CYCLES - 1 + hold + shift_high;
    capture(first_edge, last_edge);
    check_sequence(tag, first_edge, last_edge, shift_high, wait_cycles, held, shift);
    check_codes(tag, seen[last_edge][WIDTH-2:4]);
  endtask

  task automatic search(string tag, real offset, int hold);
    int shift;
    assert_reset(tag, 3);
    calibrate(tag, offset, MID_CYCLE, 1'b0, hold, '0, shift);
  endtask

  // Release near an edge and report which edge counted
  task automatic near_edge(string tag, real offset, release_t mode);
    int shift;
    assert_reset(tag, 3);
    calibrate(tag, offset, mode, 1'b0, SHORT_HOLD, '0, shift);
    if (shift >= 0)
      $display("%s: done on edge %0d counted from the edge nearest the release", tag, DONE_COUNT + shift);
  endtask

  // Reassert reset in the search, then search again with another offset
  task automatic abort(int reset_edge, real offset, real restart_offset);
    string tag;
    int    first_edge, shift_high, shift;
    tag = $sformatf("reset %0.f ns after edge %0d", ASSERT_DELAY, reset_edge);
    cases++;
    assert_reset(tag, 3);
    set_offsets(offset);
    release_at(MID_CYCLE, 1'b0, first_edge, shift_high);
    capture(0, reset_edge - 2);
    check_sequence(tag, 0, reset_edge - 2, 0, WAIT_CYCLES, '0, shift);
    assert_reset(tag, 4);
    calibrate({tag, ", restart"}, restart_offset, MID_CYCLE, 1'b0, SHORT_HOLD, '0, shift);
  endtask

  // Pulse reset between two edges once done, then follow the search it starts
  task automatic pulse_after_done(real offset);
    string tag;
    int    last_edge, shift;
    tag = "reset pulse after done";
    cases++;
    set_offsets(offset);
    @(posedge clk);
    #(ASSERT_DELAY) rst_n = 1'b0;
    #(ASSERT_DELAY);
    if (!is_reset(outputs)) fail($sformatf("%s: %s", tag, show(outputs)));
    rst_n = 1'b1;
    last_edge = DONE_COUNT - 1 + SHORT_HOLD;
    capture(0, last_edge);
    check_sequence(tag, 0, last_edge, 0, WAIT_CYCLES, '0, shift);
    check_codes(tag, seen[last_edge][WIDTH-2:4]);
  endtask

  // Check the outputs against want now and at each of cycles negative edges
  task automatic expect_for(string tag, logic [WIDTH-1:0] want, int cycles);
    if ($isunknown(outputs) || outputs !== want) begin
      fail($sformatf("%s: %s, expected %s", tag, show(outputs), show(want)));
      return;
    end
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(negedge clk);
      if ($isunknown(outputs) || outputs !== want) begin
        fail($sformatf("%s, %0d cycles on: %s, expected %s", tag, cycle + 1, show(outputs), show(want)));
        return;
      end
    end
  endtask

  // Raise pd in the search after edge pd_edge from the release, with the
  // clock running or stopped, then check the search that its fall restarts
  task automatic pd_in_search(int pd_edge, bit stop_clock, real offset, real restart_offset);
    logic [CODE_BITS-1:0] held;
    string tag;
    int    first_edge, shift_high, shift;
    tag = $sformatf("pd after edge %0d, clock %s", pd_edge, stop_clock ? "stopped" : "running");
    cases++;
    assert_reset(tag, 3);
    set_offsets(offset);
    release_at(MID_CYCLE, 1'b0, first_edge, shift_high);
    if (pd_edge > 0) capture(0, pd_edge - 1);
    if (stop_clock) begin
      // Stop the clock after the edge, raise and lower pd, then restart it
      capture(pd_edge, pd_edge);
      check_sequence(tag, 0, pd_edge, 0, WAIT_CYCLES, '0, shift);
      held = seen[pd_edge][WIDTH-2:4];
      clock_on = 1'b0;
      #(PERIOD);
      pd = 1'b1;
      #(SETTLE);
      expect_for({tag, ", pd high"}, held_outputs(held), 0);
      #(3 * PERIOD);
      expect_for({tag, ", pd high"}, held_outputs(held), 0);
      pd = 1'b0;
      #(2 * PERIOD);
      expect_for({tag, ", pd low with the clock stopped"}, held_outputs(held), 0);
      set_offsets(restart_offset);
      clock_on = 1'b1;
      capture(0, DONE_COUNT + PD_WAIT_CYCLES - WAIT_CYCLES - 1 + SHORT_HOLD);
      check_sequence({tag, ", restart"}, 0, DONE_COUNT + PD_WAIT_CYCLES - WAIT_CYCLES - 1 + SHORT_HOLD,
                     0, PD_WAIT_CYCLES, held, shift);
      check_codes({tag, ", restart"}, outputs[WIDTH-2:4]);
    end else begin
      // Raise pd between edges, hold it, then release it mid-cycle
      @(posedge clk);
      cmp_seen[pd_edge] = cmp;
      #(ASSERT_DELAY - 1.0);
      seen[pd_edge] = outputs;
      check_sequence(tag, 0, pd_edge, 0, WAIT_CYCLES, '0, shift);
      held = seen[pd_edge][WIDTH-2:4];
      #(1.0) pd = 1'b1;
      #(SETTLE);
      expect_for({tag, ", pd high"}, held_outputs(held), 5);
      calibrate({tag, ", restart"}, restart_offset, MID_CYCLE, 1'b1, SHORT_HOLD, held, shift);
    end
  endtask

  // Raise pd again in the wait that pd started
  task automatic pd_in_wait(real offset, real restart_offset);
    string tag;
    int    first_edge, shift_high, shift;
    tag = "pd again in the bias wait";
    cases++;
    assert_reset(tag, 3);
    set_offsets(offset);
    pd = 1'b1;
    release_at(MID_CYCLE, 1'b0, first_edge, shift_high);
    expect_for({tag, ", rst_n released"}, RESET_OUTPUTS, 3);
    release_at(MID_CYCLE, 1'b1, first_edge, shift_high);
    capture(0, SYNC_CYCLES + 12);
    check_sequence(tag, 0, SYNC_CYCLES + 12, 0, PD_WAIT_CYCLES, '0, shift);
    @(posedge clk);
    #(ASSERT_DELAY) pd = 1'b1;
    #(SETTLE);
    expect_for({tag, ", pd high again"}, RESET_OUTPUTS, 3);
    calibrate({tag, ", restart"}, restart_offset, MID_CYCLE, 1'b1, SHORT_HOLD, '0, shift);
  endtask

  // pd after done keeps codes and done, with the clock running or stopped
  task automatic pd_after_done(bit stop_clock, real offset);
    logic [WIDTH-1:0] final_outputs;
    string tag;
    tag = $sformatf("pd after done, clock %s", stop_clock ? "stopped" : "running");
    search({tag, ", search"}, offset, SHORT_HOLD);
    cases++;
    final_outputs = outputs;
    if (stop_clock) begin
      @(negedge clk);
      clock_on = 1'b0;
      #(PERIOD);
      pd = 1'b1;
      #(SETTLE);
      expect_for({tag, ", pd high"}, final_outputs, 0);
      #(5 * PERIOD);
      expect_for({tag, ", pd high"}, final_outputs, 0);
      pd = 1'b0;
      #(PERIOD);
      clock_on = 1'b1;
      expect_for({tag, ", pd low"}, final_outputs, SHORT_HOLD);
    end else begin
      @(posedge clk);
      #(ASSERT_DELAY) pd = 1'b1;
      #(SETTLE);
      expect_for({tag, ", pd high"}, final_outputs, 20);
      @(negedge clk);
      #(PERIOD / 10) pd = 1'b0;
      expect_for({tag, ", pd low"}, final_outputs, 2 * DONE_COUNT);
    end
  endtask

  // rst_n falls as pd rises, in the search or after done. Both are released
  // together, rst_n some cycles before pd, or pd some cycles before rst_n.
  typedef enum int {TOGETHER, RST_N_FIRST, PD_FIRST} order_t;

  task automatic pd_with_reset(int assert_edge, order_t order, real offset, real restart_offset);
    string tag;
    int    first_edge, shift_high, shift, last_edge;
    tag = $sformatf("pd with rst_n after edge %0d, %s", assert_edge,
                    order == TOGETHER ? "released together" :
                    order == RST_N_FIRST ? "rst_n released first" : "pd released first");
    cases++;
    assert_reset(tag, 3);
    set_offsets(offset);
    release_at(MID_CYCLE, 1'b0, first_edge, shift_high);
    last_edge = assert_edge < DONE_COUNT ? assert_edge : DONE_COUNT - 1 + SHORT_HOLD;
    capture(0, last_edge);
    check_sequence(tag, 0, last_edge, 0, WAIT_CYCLES, '0, shift);
    @(posedge clk);
    #(ASSERT_DELAY);
    rst_n = 1'b0;
    pd = 1'b1;
    #(SETTLE);
    expect_for({tag, ", rst_n low and pd high"}, RESET_OUTPUTS, 3);
    case (order)
      TOGETHER: begin
        @(negedge clk);
        #(PERIOD / 10);
        rst_n = 1'b1;
        pd = 1'b0;
        last_edge = DONE_COUNT - 1 + SHORT_HOLD;
        set_offsets(restart_offset);
        capture(0, last_edge);
        check_sequence({tag, ", restart"}, 0, last_edge, 0, WAIT_CYCLES, '0, shift);
        check_codes({tag, ", restart"}, seen[last_edge][WIDTH-2:4]);
      end
      RST_N_FIRST: begin
        @(negedge clk);
        #(PERIOD / 10) rst_n = 1'b1;
        expect_for({tag, ", pd still high"}, RESET_OUTPUTS, 5);
        calibrate({tag, ", restart"}, restart_offset, MID_CYCLE, 1'b1, SHORT_HOLD, '0, shift);
      end
      PD_FIRST: begin
        @(negedge clk);
        #(PERIOD / 10) pd = 1'b0;
        expect_for({tag, ", rst_n still low"}, RESET_OUTPUTS, 5);
        calibrate({tag, ", restart"}, restart_offset, MID_CYCLE, 1'b0, SHORT_HOLD, '0, shift);
      end
    endcase
  endtask

  initial begin
    static int       pd_slots [12] = '{0, 1, 5, 9, 18, 27, 36, 45, 54, 63, 64, 65};
    static release_t near_modes [3] = '{BEFORE_EDGE, AT_EDGE, AFTER_EDGE};
    static string    near_names [3] = '{"1 ps before an edge", "at an edge", "1 ps after an edge"};
    real full_scale, top_step, offset;
    int  shift;

    // Wait for the model's parameters
    #1;
    full_scale = -correction(-63);
    top_step   = full_scale + correction(-62);
    $display("COLUMNS = %0d, model full scale %.3f mV, top step %.2f uV",
             COLUMNS, full_scale * 1e3, top_step * 1e6);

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
    calibrate("search after reset after done", offset_between(17, 0.6, -1), MID_CYCLE, 1'b0, LONG_HOLD,
              '0, shift);
    pulse_after_done(offset_between(35, 0.2, 1));

    // In the synchroniser, the wait, every slot (at the phase of its own
    // number, and the strobe of the last), and the last sample before done
    $display("pd during the search");
    foreach (pd_slots[i])
      for (int stop_clock = 0; stop_clock <= 1; stop_clock++)
        pd_in_search(pd_slots[i], stop_clock[0], offset_between(magnitudes[i], fractions[i % 3], 1),
                     offset_between(magnitudes[14 - i], fractions[(i + 1) % 3], -1));

    $display("pd during the wait that pd started");
    pd_in_wait(offset_between(12, 0.4, -1), offset_between(19, 0.8, 1));

    $display("pd released near a clock edge");
    foreach (near_modes[j]) begin
      cases++;
      assert_reset("pd released near an edge", 3);
      pd = 1'b1;
      #(SETTLE);
      rst_n = 1'b1;
      expect_for("pd released near an edge, pd high", RESET_OUTPUTS, 5);
      calibrate($sformatf("pd released %s", near_names[j]), offset_between(23, fractions[j], 1),
                near_modes[j], 1'b1, SHORT_HOLD, '0, shift);
    end

    $display("pd after done");
    pd_after_done(1'b0, offset_between(29, 0.3, -1));
    pd_after_done(1'b1, offset_between(47, 0.7, 1));

    $display("pd with rst_n");
    pd_with_reset(SYNC_CYCLES + 30, TOGETHER, offset_between(11, 0.5, 1), offset_between(38, 0.2, -1));
    pd_with_reset(SYNC_CYCLES + 30, RST_N_FIRST, offset_between(11, 0.5, -1), offset_between(38, 0.2, 1));
    pd_with_reset(SYNC_CYCLES + 30, PD_FIRST, offset_between(2, 0.9, 1), offset_between(61, 0.1, -1));
    pd_with_reset(DONE_COUNT + 3, TOGETHER, offset_between(25, 0.4, -1), offset_between(7, 0.3, 1));
    pd_with_reset(DONE_COUNT + 3, RST_N_FIRST, offset_between(25, 0.4, 1), offset_between(7, 0.3, -1));

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

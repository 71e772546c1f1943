// Trim controller testbench

`timescale 1ns / 1ps

module trim_tb;

  // Search schedule in test clocks. test_en passes two synchroniser flops, so the search
  // leaves IDLE on the third edge that samples it high.
  localparam int SETTLE_CYCLES = 8;
  localparam int TRIAL_WAIT    = 5;
  localparam int READ_COUNT    = 11;
  localparam int START_EDGE    = 3;
  localparam int STAGE1_EDGES  = SETTLE_CYCLES + 1 + 5 * (TRIAL_WAIT + 1);
  localparam int STAGE2_EDGES  = SETTLE_CYCLES + READ_COUNT + 5 * (TRIAL_WAIT + READ_COUNT) + 1;
  localparam int STAGE2_EDGE   = START_EDGE + STAGE1_EDGES;
  localparam int SWAP_EDGE     = STAGE2_EDGE + STAGE2_EDGES;
  localparam int DONE_EDGE     = SWAP_EDGE + STAGE2_EDGES;

  // Controller states
  localparam int STATE_IDLE     = 0;
  localparam int STATE_SETTLE   = 1;
  localparam int STATE_SIGN     = 2;
  localparam int STATE_TRIAL    = 3;
  localparam int STATE_RESULT   = 4;
  localparam int STATE_FINISHED = 5;

  // Search phases that an early exit must reach: idle, eight in each search part, finished.
  // Stage 1 has no result state, so its eighth phase is never met.
  localparam int PHASE_COUNT = 26;
  localparam int STAGE1_RESULT_PHASE = 8;

  // Chain and tester figures in mV
  localparam real STAGE_GAIN       = 2.8;
  localparam real RESIDUAL_LIMIT   = 3.0;
  localparam real TAP1_SIGMA       = 7.0;
  localparam real TAP2_SIGMA       = 3.6;
  localparam real PAD_SIGMA        = 0.57;
  localparam real PAD_LIMIT        = 1.7;
  localparam real COMPARATOR_LIMIT = 1.0;

  // Each bank finger shunts part of a load resistor, so the steps shrink along the code. The
  // first step is 1.16 times the mean step, as in the bank's design (1/214 against 1/248 of the load).
  localparam real BANK_BEND = 0.165;

  localparam int NOISE_SEEDS = 200;
  localparam int MAX_MISSES  = 64;

  // Controller
  logic       tclk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_en = 1'b0;
  logic       cmp = 1'b0;
  logic       load = 1'b0;
  logic [5:0] code1_in = '0;
  logic [5:0] code2_in = '0;
  logic [2:0] gain1 = 3'd2;
  logic [2:0] gain2 = 3'd5;
  wire  [2:0] g1, g2;
  wire  [5:0] code1, code2;
  wire        tap1_en, tap2_en, obs_en, swap, done;

  trim_ctrl dut (
    .tclk(tclk), .rst_n(rst_n), .test_en(test_en), .cmp(cmp), .load(load),
    .code1_in(code1_in), .code2_in(code2_in), .gain1(gain1), .gain2(gain2),
    .g1(g1), .g2(g2), .code1(code1), .code2(code2),
    .tap1_en(tap1_en), .tap2_en(tap2_en), .obs_en(obs_en), .swap(swap), .done(done)
  );

  // 50 MHz test clock
  always #10 tclk = ~tclk;

  // Plant settings of the running case
  real    tap1_offset = 0.0;
  real    tap2_offset = 0.0;
  real    tap1_step = 1.3;
  real    tap2_step = 0.8;
  real    pad_offset = 0.0;
  real    comparator_offset = 0.0;
  real    noise_rms = 0.0;
  int     latency = 1;
  integer noise_state = 1;
  integer draw_state = 1;

  // Case bookkeeping
  string case_name = "startup";
  int    case_errors = 0;
  int    case_count = 0;
  int    pass_count = 0;
  int    miss_count = 0;
  int    failure_count = 0;
  int    listed_count = 0;
  string listed_names [0:MAX_MISSES-1];
  string listed_reasons [0:MAX_MISSES-1];
  bit    listed_seen [0:MAX_MISSES-1];
  bit    monitoring = 1'b0;
  int    total_edges = 0;

  // Random draws
  function automatic real uniform(input bit for_noise);
    integer raw;
    if (for_noise) raw = $random(noise_state);
    else raw = $random(draw_state);
    return ($itor(raw & 32'h7fffffff) + 1.0) / 2147483649.0;
  endfunction

  function automatic real gaussian(input bit for_noise);
    real first, second;
    first  = uniform(for_noise);
    second = uniform(for_noise);
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  function automatic real clip(input real value, input real limit);
    if (value > limit) return limit;
    if (value < -limit) return -limit;
    return value;
  endfunction

  // Any bit at x or z
  function automatic bit unknown(input logic [63:0] bits);
    return (^bits) === 1'bx;
  endfunction

  // Signed codes, sign 1 counting negative
  function automatic int value_of(input logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  function automatic logic [5:0] code_of(input int value);
    if (value < 0) return {1'b1, 5'(-value)};
    return {1'b0, 5'(value)};
  endfunction

  function automatic int magnitude(input int value);
    return value < 0 ? -value : value;
  endfunction

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Mean of two signed codes, halves rounded up
  function automatic logic [5:0] rounded_mean(input logic [5:0] first, input logic [5:0] second);
    return code_of(int'($floor((value_of(first) + value_of(second) + 1) / 2.0)));
  endfunction

  // Plant: a bank lowers the differential voltage of its own side by its shift
  function automatic real bank_shift(input real step, input logic [5:0] code);
    real fingers, shift;
    fingers = code[4:0];
    shift = step * fingers * (1.0 + BANK_BEND) / (1.0 + BANK_BEND * fingers / 31.0);
    return code[5] ? -shift : shift;
  endfunction

  function automatic real tap1_voltage(input logic [5:0] trim1);
    return tap1_offset + bank_shift(tap1_step, trim1);
  endfunction

  function automatic real tap2_voltage(input logic [5:0] trim1, input logic [5:0] trim2);
    return STAGE_GAIN * tap1_voltage(trim1) + tap2_offset + bank_shift(tap2_step, trim2);
  endfunction

  // Voltage that each search drives to zero: 0 stage 1, 1 straight, 2 swapped (cmp inverted), 3 tap2 alone
  function automatic real search_voltage(input int search, input logic [5:0] trim1, input int value);
    case (search)
      0:       return tap1_voltage(code_of(value)) + pad_offset - comparator_offset;
      1:       return tap2_voltage(trim1, code_of(value)) + pad_offset - comparator_offset;
      2:       return tap2_voltage(trim1, code_of(value)) - pad_offset + comparator_offset;
      default: return tap2_voltage(trim1, code_of(value));
    endcase
  endfunction

  // Code that brings a search voltage nearest zero
  function automatic int ideal_value(input int search, input logic [5:0] trim1);
    int best;
    best = 0;
    for (int value = -31; value <= 31; value++)
      if (absolute(search_voltage(search, trim1, value)) < absolute(search_voltage(search, trim1, best)))
        best = value;
    return best;
  endfunction

  // Whether full code leaves a search voltage on its starting side
  function automatic bit beyond_range(input int search, input logic [5:0] trim1);
    real start;
    start = search_voltage(search, trim1, 0);
    return start * search_voltage(search, trim1, start > 0.0 ? -31 : 31) > 0.0;
  endfunction

  function automatic string millivolts(input real value);
    if (value == 0.0) return "0";
    return $sformatf("%s%.1f", value > 0.0 ? "+" : "-", absolute(value));
  endfunction

  function automatic string signed_code(input logic [5:0] code);
    if (unknown(code)) return "x";
    return $sformatf("%0d", value_of(code));
  endfunction

  // Present one comparator level a clock, late by the chain's latency
  bit         scripted = 1'b0;
  logic [7:0] level_history = '0;
  real        trace_voltage;
  real        observed_voltage;

  always @(negedge tclk) begin
    total_edges++;
    if (tap1_en === 1'b1) trace_voltage = tap1_voltage(code1);
    else if (tap2_en === 1'b1) trace_voltage = tap2_voltage(code1, code2);
    else trace_voltage = 0.0;
    observed_voltage = (swap === 1'b1 ? -trace_voltage : trace_voltage) + pad_offset;
    if (noise_rms > 0.0) observed_voltage += noise_rms * gaussian(1'b1);
    level_history = {level_history[6:0], observed_voltage > comparator_offset};
    if (!scripted) cmp = level_history[latency - 1];

    // Stop a runaway bench by edge count
    if (total_edges > 2_000_000) $fatal(1, "the logic bench ran past its edge limit in %s", case_name);
  end

  // Record a failed check against the running case
  task automatic fail(input string message);
    case_errors++;
    if (case_errors <= 4) $display("    %s: %s", case_name, message);
    if (case_errors == 5) $display("    %s: further failed checks not shown", case_name);
  endtask

  // Watch the outputs on every clock
  int test_low_edges = 0;

  always @(posedge tclk) test_low_edges <= test_en === 1'b1 ? 0 : test_low_edges + 1;

  // Look 1 ns after the edge, once inputs driven on the same edge have settled
  always @(negedge tclk) begin
    #1;
    if (monitoring && rst_n === 1'b1) begin
      if (unknown({g1, g2, code1, code2, tap1_en, tap2_en, obs_en, swap, done}))
        fail($sformatf("unknown outputs: g1 %b g2 %b code1 %b code2 %b taps %b%b obs_en %b swap %b done %b",
                       g1, g2, code1, code2, tap1_en, tap2_en, obs_en, swap, done));
      else begin
        if (tap1_en && tap2_en) fail("both taps are on");
        if ((tap1_en || tap2_en || swap) && !obs_en) fail("a tap or swap is on without obs_en");
        if (g1 !== (obs_en ? 3'd7 : gain1) || g2 !== (obs_en ? 3'd7 : gain2))
          fail($sformatf("gains %0d and %0d with obs_en %b and pins %0d and %0d", g1, g2, obs_en, gain1, gain2));
        if (test_low_edges >= 3 && (obs_en || tap1_en || tap2_en || swap))
          fail("test mode outputs stay on after test_en fell");
      end
    end
  end

  // Known misses
  task automatic read_misses();
    string path, line, name;
    integer file;
    int start;
    if (!$value$plusargs("misses=%s", path)) $fatal(1, "no list of known misses given (+misses=FILE)");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't read the list of known misses %s", path);
    while ($fgets(line, file)) begin
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == " "))
        line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%s", name) != 1) continue;
      if (listed_count == MAX_MISSES) $fatal(1, "more than %0d known misses listed", MAX_MISSES);
      start = name.len();
      while (start < line.len() && line[start] == " ") start++;
      listed_names[listed_count] = name;
      if (start >= line.len()) $fatal(1, "the known miss %s has no reason", name);
      listed_reasons[listed_count] = line.substr(start, line.len() - 1);
      listed_count++;
    end
    $fclose(file);
    $display("%0d known misses listed in %s", listed_count, path);
  endtask

  // Open and close a case
  task automatic begin_case(input string name);
    case_name = name;
    case_errors = 0;
    case_count++;
  endtask

  task automatic end_case(input string detail, input bit quiet);
    int listed;
    listed = -1;
    for (int index = 0; index < listed_count; index++)
      if (listed_names[index] == case_name) listed = index;
    if (listed >= 0) listed_seen[listed] = 1'b1;

    if (case_errors == 0) begin
      pass_count++;
      if (listed >= 0) $display("  pass  %s  %s (listed as a miss, which can now be dropped)", case_name, detail);
      else if (!quiet) $display("  pass  %s  %s", case_name, detail);
    end else if (listed >= 0) begin
      miss_count++;
      $display("  miss  %s  %s (listed: %s)", case_name, detail, listed_reasons[listed]);
    end else begin
      failure_count++;
      $display("  FAIL  %s  %s", case_name, detail);
    end
  endtask

  // Plant settings
  task automatic set_corner(input string corner);
    if (corner == "ss_cold") begin
      tap1_step = 1.0;
      tap2_step = 0.5;
    end else if (corner == "ff_hot") begin
      tap1_step = 1.7;
      tap2_step = 1.1;
    end else begin
      tap1_step = 1.3;
      tap2_step = 0.8;
    end
  endtask

  task automatic set_plant(input string corner, input real offset1, input real offset2,
                           input real pad, input real comparator, input int cycles);
    set_corner(corner);
    tap1_offset = offset1;
    tap2_offset = offset2;
    pad_offset = pad;
    comparator_offset = comparator;
    latency = cycles;
    noise_rms = 0.0;
  endtask

  function automatic string plant_text();
    return $sformatf("tap1 %s tap2 %s pad %s comparator %s mV, steps %.2f and %.2f mV, latency %0d",
                     millivolts(tap1_offset), millivolts(tap2_offset), millivolts(pad_offset),
                     millivolts(comparator_offset), tap1_step, tap2_step, latency);
  endfunction

  // Reset with test_en low and leave the plant settled
  task automatic reset_controller();
    @(negedge tclk);
    monitoring = 1'b0;
    rst_n = 1'b0;
    test_en = 1'b0;
    load = 1'b0;
    repeat (2) @(negedge tclk);
    rst_n = 1'b1;
    monitoring = 1'b1;
    repeat (10) @(negedge tclk);
    if (code1 !== 6'd0 || code2 !== 6'd0 || done !== 1'b0 || swap !== 1'b0 || obs_en !== 1'b0)
      fail("outputs not cleared by reset");
  endtask

  // Follow a search that starts on the next edge, checking its schedule edge by edge
  task automatic follow_search(output logic [5:0] found1, output logic [5:0] straight,
                               output logic [5:0] swapped, output logic [5:0] found2);
    bit   schedule_wrong;
    logic expected_tap1, expected_tap2, expected_swap, expected_done;
    schedule_wrong = 1'b0;
    found1 = 'x;
    straight = 'x;
    swapped = 'x;
    found2 = 'x;
    for (int clock_edge = 1; clock_edge <= DONE_EDGE + 4; clock_edge++) begin
      @(negedge tclk);
      if (clock_edge >= START_EDGE) begin
        expected_tap1 = clock_edge < STAGE2_EDGE;
        expected_tap2 = clock_edge >= STAGE2_EDGE;
        expected_swap = clock_edge >= SWAP_EDGE && clock_edge < DONE_EDGE;
        expected_done = clock_edge >= DONE_EDGE;
        if (!schedule_wrong && {tap1_en, tap2_en, swap, done, obs_en} !== {expected_tap1, expected_tap2, expected_swap, expected_done, 1'b1}) begin
          schedule_wrong = 1'b1;
          fail($sformatf("after edge %0d tap1_en %b tap2_en %b swap %b done %b obs_en %b, expected %b %b %b %b 1",
                         clock_edge, tap1_en, tap2_en, swap, done, obs_en,
                         expected_tap1, expected_tap2, expected_swap, expected_done));
        end
      end
      if (clock_edge >= START_EDGE && clock_edge < STAGE2_EDGE && code2 !== 6'd0)
        if (!schedule_wrong) begin
          schedule_wrong = 1'b1;
          fail($sformatf("code2 is %b during stage 1", code2));
        end
      if (clock_edge == STAGE2_EDGE) found1 = code1;
      if (clock_edge > STAGE2_EDGE && code1 !== found1 && !schedule_wrong) begin
        schedule_wrong = 1'b1;
        fail("code1 moves during stage 2");
      end
      if (clock_edge == SWAP_EDGE - 1) straight = code2;
      if (clock_edge == SWAP_EDGE && code2 !== 6'd0) fail("code2 is not cleared for the swapped search");
      if (clock_edge == DONE_EDGE - 1) swapped = code2;
      if (clock_edge == DONE_EDGE) found2 = code2;
      if (clock_edge > DONE_EDGE && code2 !== found2) fail("code2 moves after done");
    end
  endtask

  task automatic run_search(output logic [5:0] found1, output logic [5:0] straight,
                            output logic [5:0] swapped, output logic [5:0] found2);
    test_en = 1'b1;
    follow_search(found1, straight, swapped, found2);
  endtask

  // Drop test_en after done and check that the codes are held
  task automatic stop_search(input logic [5:0] found1, input logic [5:0] found2);
    test_en = 1'b0;
    repeat (5) @(negedge tclk);
    if (code1 !== found1 || code2 !== found2) fail("codes not held after test_en fell");
    if (done !== 1'b1) fail("done fell with test_en");
    if (obs_en || tap1_en || tap2_en || swap) fail("test mode outputs on after test_en fell");
  endtask

  // Compare the codes of one search with the plant's ideal
  task automatic judge_search(input string what, input int search, input logic [5:0] trim1, input logic [5:0] code);
    int ideal;
    real start;
    ideal = ideal_value(search, trim1);
    start = search_voltage(search, trim1, 0);
    if (unknown(code)) fail($sformatf("%s code is unknown", what));
    else if (search < 3 && beyond_range(search, trim1)) begin
      if (code !== {start > 0.0, 5'd31})
        fail($sformatf("%s code %s, expected full code %0d beyond the range", what, signed_code(code), start > 0.0 ? -31 : 31));
    end else if (magnitude(value_of(code) - ideal) > 1)
      fail($sformatf("%s code %s, ideal %0d", what, signed_code(code), ideal));
  endtask

  // Check a whole search against the plant
  task automatic judge_codes(input logic [5:0] found1, input logic [5:0] straight,
                             input logic [5:0] swapped, input logic [5:0] found2,
                             input bit exact, output real residual);
    residual = tap2_voltage(found1, found2);
    if (unknown({found1, straight, swapped, found2})) begin
      fail("a code is unknown");
      return;
    end
    if (found2 !== rounded_mean(straight, swapped))
      fail($sformatf("code2 %s is not the rounded mean of %s and %s", signed_code(found2),
                     signed_code(straight), signed_code(swapped)));
    if (exact) begin
      judge_search("stage 1", 0, found1, found1);
      judge_search("straight", 1, found1, straight);
      judge_search("swapped", 2, found1, swapped);
      judge_search("stage 2", 3, found1, found2);
    end
    if (!beyond_range(3, found1) && absolute(residual) > RESIDUAL_LIMIT)
      fail($sformatf("residual %.2f mV at tap2", residual));
  endtask

  // One search on a plant without noise
  task automatic plant_case(input string name, input bit quiet);
    logic [5:0] found1, straight, swapped, found2;
    real residual;
    string reach;
    begin_case(name);
    reset_controller();
    run_search(found1, straight, swapped, found2);
    stop_search(found1, found2);
    judge_codes(found1, straight, swapped, found2, 1'b1, residual);
    reach = "";
    if (beyond_range(3, found1)) reach = " beyond the range";
    end_case($sformatf("codes %s, %s and %s to %s, residual %.2f mV%s; %s", signed_code(found1),
                       signed_code(straight), signed_code(swapped), signed_code(found2), residual,
                       reach, plant_text()), quiet);
  endtask

  // Offsets of both signs, zero and beyond the range
  task automatic offset_cases();
    string corners [0:2];
    real   tap1_offsets [0:6];
    real   tap2_offsets [0:4];
    real   pads [0:3];
    real   comparators [0:3];
    int    index, failed_before;
    real   range1, range2;
    corners = '{"ss_cold", "tt", "ff_hot"};
    tap1_offsets = '{-20.0, -7.0, -2.3, 0.0, 2.3, 7.0, 20.0};
    tap2_offsets = '{-6.0, -2.5, 0.0, 2.5, 6.0};
    pads = '{0.0, 1.7, -1.7, 0.6};
    comparators = '{0.0, -1.0, 1.0, 0.4};

    $display("offset cases");
    for (int corner = 0; corner < 3; corner++) begin
      set_plant(corners[corner], 0.0, 0.0, 0.0, 0.0, 1 + corner);
      plant_case($sformatf("zero_offset_%s", corners[corner]), 1'b0);
      set_plant(corners[corner], 0.0, 0.0, 1.2, -0.8, 4 - corner);
      plant_case($sformatf("zero_offset_pad_comparator_%s", corners[corner]), 1'b0);

      // Full-scale offsets that the banks can't reach
      range1 = 31.0 * tap1_step;
      range2 = 31.0 * tap2_step;
      set_plant(corners[corner], 1.25 * range1, 0.0, 0.5, 0.3, 4);
      plant_case($sformatf("beyond_range_tap1_positive_%s", corners[corner]), 1'b0);
      set_plant(corners[corner], -1.25 * range1, 0.0, -0.5, 0.3, 3);
      plant_case($sformatf("beyond_range_tap1_negative_%s", corners[corner]), 1'b0);
      set_plant(corners[corner], 0.0, 1.3 * range2, 0.5, -0.3, 2);
      plant_case($sformatf("beyond_range_tap2_positive_%s", corners[corner]), 1'b0);
      set_plant(corners[corner], 0.0, -1.3 * range2, -0.5, -0.3, 1);
      plant_case($sformatf("beyond_range_tap2_negative_%s", corners[corner]), 1'b0);
      set_plant(corners[corner], 0.95 * range1, -0.9 * range2 + 2.8 * tap1_step, 0.2, 0.1, 4);
      plant_case($sformatf("range_edge_%s", corners[corner]), 1'b0);
      set_plant(corners[corner], -0.95 * range1, 0.9 * range2 - 2.8 * tap1_step, -0.2, 0.1, 4);
      plant_case($sformatf("range_edge_negative_%s", corners[corner]), 1'b0);

      // Offsets of both signs with pad buffer and comparator offsets
      failed_before = failure_count + miss_count;
      index = 0;
      for (int first = 0; first < 7; first++)
        for (int second = 0; second < 5; second++)
          for (int pair = 0; pair < 4; pair++) begin
            set_plant(corners[corner], tap1_offsets[first], tap2_offsets[second], pads[pair], comparators[pair], 1 + index % 4);
            plant_case($sformatf("offset_%s_tap1%s_tap2%s_pad%s_comparator%s", corners[corner],
                                 millivolts(tap1_offsets[first]), millivolts(tap2_offsets[second]),
                                 millivolts(pads[pair]), millivolts(comparators[pair])), 1'b1);
            index++;
          end
      $display("  %0d offset combinations at %s, %0d failing", index, corners[corner], failure_count + miss_count - failed_before);
    end
  endtask

  // Expected state of the controller at an edge of the schedule
  task automatic phase_at(input int clock_edge, output int state, output int part,
                          output int trial_bit, output int phase, output string name,
                          output int decision, output int read_index);
    int base, offset, reads, position;
    trial_bit = -1;
    part = 0;
    decision = -1;
    read_index = -1;
    if (clock_edge <= START_EDGE) begin
      state = STATE_IDLE;
      phase = 0;
      name = "idle";
      return;
    end
    if (clock_edge > DONE_EDGE) begin
      state = STATE_FINISHED;
      part = 2;
      phase = PHASE_COUNT - 1;
      name = "finished";
      return;
    end
    part = clock_edge <= STAGE2_EDGE ? 0 : clock_edge <= SWAP_EDGE ? 1 : 2;
    base = part == 0 ? START_EDGE : part == 1 ? STAGE2_EDGE : SWAP_EDGE;
    reads = part == 0 ? 1 : READ_COUNT;
    offset = clock_edge - base;
    name = part == 0 ? "stage1" : part == 1 ? "straight" : "swapped";
    if (offset <= SETTLE_CYCLES) begin
      state = STATE_SETTLE;
      phase = 1 + 8 * part;
      name = {name, "_settle"};
    end else if (offset <= SETTLE_CYCLES + reads) begin
      state = STATE_SIGN;
      phase = 2 + 8 * part;
      name = {name, "_sign"};
      decision = 0;
      read_index = offset - SETTLE_CYCLES - 1;
    end else if (offset == STAGE2_EDGES) begin
      state = STATE_RESULT;
      phase = 8 + 8 * part;
      name = {name, "_result"};
    end else begin
      state = STATE_TRIAL;
      trial_bit = 4 - (offset - SETTLE_CYCLES - reads - 1) / (TRIAL_WAIT + reads);
      phase = 7 - trial_bit + 8 * part;
      name = $sformatf("%s_bit%0d", name, trial_bit);
      decision = 5 - trial_bit;
      position = (offset - SETTLE_CYCLES - reads - 1) % (TRIAL_WAIT + reads);
      if (position >= TRIAL_WAIT) read_index = position - TRIAL_WAIT;
    end
  endtask

  // Codes with a trial bit and the bits below it cleared, the sign kept
  function automatic logic [5:0] decided_bits(input logic [5:0] code, input int trial_bit);
    return code & (6'b111111 << (trial_bit + 1));
  endfunction

  // test_en dropped before a chosen edge, then a whole search
  bit exit_covered [0:PHASE_COUNT-1];

  task automatic exit_case(input string plant, input int exit_edge, input logic [5:0] full1,
                           input logic [5:0] full_straight, input logic [5:0] full_swapped,
                           input logic [5:0] full2);
    int state, part, trial_bit, phase, dut_state, decision, read_index;
    string phase_name;
    logic [5:0] expected1, expected2, found1, straight, swapped, found2;
    logic expected_done;

    phase_at(exit_edge, state, part, trial_bit, phase, phase_name, decision, read_index);
    begin_case($sformatf("exit_%s_%s_edge%0d", plant, phase_name, exit_edge));
    reset_controller();

    // Drop test_en so that the synchronised copy is first low on the exit edge. An exit on
    // the start edge is a pulse between two edges, which no edge samples.
    if (exit_edge <= START_EDGE) begin
      #2 test_en = 1'b1;
      #3 test_en = 1'b0;
    end else begin
      test_en = 1'b1;
      repeat (exit_edge - 3) @(negedge tclk);
      test_en = 1'b0;
    end

    // Confirm the state that the exit meets
    if (exit_edge <= START_EDGE) repeat (exit_edge - 1) @(negedge tclk);
    else repeat (2) @(negedge tclk);
    dut_state = dut.state;
    if (dut_state != state || (state != STATE_IDLE && state != STATE_FINISHED &&
        (dut.stage !== (part > 0) || dut.swap !== (part == 2))) ||
        (state == STATE_TRIAL && dut.bit_index != trial_bit))
      fail($sformatf("the exit meets state %0d, stage %b, swap %b, bit %0d", dut_state, dut.stage, dut.swap, dut.bit_index));
    else exit_covered[phase] = 1'b1;

    // Expected codes from the uninterrupted search
    expected1 = 6'd0;
    expected2 = 6'd0;
    expected_done = 1'b0;
    if (phase > 0) begin
      if (part == 0 && state == STATE_TRIAL) expected1 = decided_bits(full1, trial_bit);
      if (part > 0) expected1 = full1;
      if (part == 1 && state == STATE_TRIAL) expected2 = decided_bits(full_straight, trial_bit);
      if ((part == 1 && state == STATE_RESULT) || part == 2) expected2 = full_straight;
      if (state == STATE_FINISHED) begin
        expected2 = full2;
        expected_done = 1'b1;
      end
    end

    @(negedge tclk);
    if (obs_en || tap1_en || tap2_en || swap) fail("test mode outputs stay on at the exit");
    repeat (4) @(negedge tclk);
    if (code1 !== expected1 || code2 !== expected2)
      fail($sformatf("codes %s and %s after the exit, expected %s and %s", signed_code(code1),
                     signed_code(code2), signed_code(expected1), signed_code(expected2)));
    if (done !== expected_done) fail($sformatf("done is %b after the exit", done));
    if (obs_en || tap1_en || tap2_en || swap) fail("test mode outputs on after the exit");

    // Search again from the exit
    run_search(found1, straight, swapped, found2);
    if ({found1, straight, swapped, found2} !== {full1, full_straight, full_swapped, full2})
      fail($sformatf("the search after the exit gives %s, %s, %s and %s", signed_code(found1),
                     signed_code(straight), signed_code(swapped), signed_code(found2)));
    stop_search(found1, found2);
    end_case($sformatf("codes %s and %s after the exit", signed_code(expected1), signed_code(expected2)), 1'b1);
  endtask

  // Early exits on every edge of the search, on two plants
  task automatic exit_cases();
    string plants [0:1];
    logic [5:0] full1, straight, swapped, full2;
    real residual;
    int failed_before;
    plants = '{"positive", "negative"};
    $display("early exit cases");
    for (int plant = 0; plant < 2; plant++) begin
      if (plant == 0) set_plant("tt", 9.3, -4.1, 1.5, -0.7, 4);
      else set_plant("tt", -12.6, 7.7, -1.1, 0.9, 3);
      for (int phase = 0; phase < PHASE_COUNT; phase++) exit_covered[phase] = 1'b0;

      // Uninterrupted search for reference
      begin_case($sformatf("exit_%s_reference", plants[plant]));
      reset_controller();
      run_search(full1, straight, swapped, full2);
      stop_search(full1, full2);
      judge_codes(full1, straight, swapped, full2, 1'b1, residual);
      if (straight == swapped) fail("the straight and swapped codes are equal, so an exit can't tell them apart");
      end_case($sformatf("codes %s, %s and %s to %s; %s", signed_code(full1), signed_code(straight),
                         signed_code(swapped), signed_code(full2), plant_text()), 1'b0);

      failed_before = failure_count + miss_count;
      for (int exit_edge = START_EDGE; exit_edge <= DONE_EDGE + 2; exit_edge++) begin
        exit_case(plants[plant], exit_edge, full1, straight, swapped, full2);
        if (exit_edge % 50 == 0)
          $display("  %s plant: exits up to edge %0d of %0d, %0d failing", plants[plant], exit_edge,
                   DONE_EDGE + 2, failure_count + miss_count - failed_before);
      end

      begin_case($sformatf("exit_%s_coverage", plants[plant]));
      for (int phase = 0; phase < PHASE_COUNT; phase++)
        if (!exit_covered[phase] && phase != STAGE1_RESULT_PHASE) fail($sformatf("no exit met search phase %0d", phase));
      end_case($sformatf("%0d search phases", PHASE_COUNT), 1'b0);
    end
  endtask

  // Reset asserted in mid-search, then a whole search from the release
  task automatic reset_case(input string name, input int reset_edge);
    logic [5:0] full1, straight, swapped, full2, found1, found_straight, found_swapped, found2;
    real residual;
    set_plant("ff_hot", -5.2, 3.3, 0.9, 0.6, 4);
    begin_case(name);
    reset_controller();
    run_search(full1, straight, swapped, full2);
    stop_search(full1, full2);

    repeat (4) @(negedge tclk);
    test_en = 1'b1;
    repeat (reset_edge) @(negedge tclk);
    monitoring = 1'b0;
    rst_n = 1'b0;
    #1;
    if (code1 !== 6'd0 || code2 !== 6'd0 || done !== 1'b0 || obs_en !== 1'b0 || swap !== 1'b0 ||
        tap1_en !== 1'b0 || tap2_en !== 1'b0)
      fail("reset does not clear the outputs at once");
    repeat (2) @(negedge tclk);
    rst_n = 1'b1;
    monitoring = 1'b1;
    follow_search(found1, found_straight, found_swapped, found2);
    if ({found1, found_straight, found_swapped, found2} !== {full1, straight, swapped, full2})
      fail("the search after reset differs from an uninterrupted one");
    judge_codes(found1, found_straight, found_swapped, found2, 1'b1, residual);
    stop_search(found1, found2);
    end_case($sformatf("reset after edge %0d, codes %s and %s", reset_edge, signed_code(found1), signed_code(found2)), 1'b0);
  endtask

  task automatic reset_cases();
    $display("reset cases");
    reset_case("reset_mid_search_stage1_settle", 6);
    reset_case("reset_mid_search_stage1_trial", 25);
    reset_case("reset_mid_search_straight_trial", 100);
    reset_case("reset_mid_search_straight_result", SWAP_EDGE - 1);
    reset_case("reset_mid_search_swapped_trial", 230);
    reset_case("reset_mid_search_swapped_result", DONE_EDGE - 1);
    reset_case("reset_after_done", DONE_EDGE + 3);
  endtask

  // Stored codes restored through load
  task automatic load_cases();
    logic [5:0] stored [0:4];
    logic [5:0] full1, straight, swapped, full2, found1, found_straight, found_swapped, found2;
    real residual;
    stored = '{6'b101101, 6'b010010, 6'b111111, 6'b011111, 6'b100000};
    $display("load cases");
    set_plant("tt", 6.1, -2.2, -0.4, 0.5, 2);

    begin_case("load_after_reset");
    for (int index = 0; index < 5; index++) begin
      reset_controller();
      code1_in = stored[index];
      code2_in = stored[4 - index];
      load = 1'b1;
      @(negedge tclk);
      load = 1'b0;
      if (code1 !== stored[index] || code2 !== stored[4 - index])
        fail($sformatf("codes %b and %b after load of %b and %b", code1, code2, stored[index], stored[4 - index]));
      code1_in = ~stored[index];
      code2_in = ~stored[4 - index];
      repeat (3) @(negedge tclk);
      if (code1 !== stored[index] || code2 !== stored[4 - index]) fail("codes follow the inputs with load low");
      if (done || obs_en || swap || tap1_en || tap2_en) fail("load turns on a test mode output");
    end
    end_case("five stored code pairs", 1'b0);

    begin_case("load_ignored_in_search");
    reset_controller();
    run_search(full1, straight, swapped, full2);
    stop_search(full1, full2);
    reset_controller();
    code1_in = 6'b110101;
    code2_in = 6'b001110;
    load = 1'b1;
    @(negedge tclk);
    run_search(found1, found_straight, found_swapped, found2);
    if ({found1, found_straight, found_swapped, found2} !== {full1, straight, swapped, full2})
      fail("load held high changes the search");
    load = 1'b0;
    stop_search(found1, found2);
    judge_codes(found1, found_straight, found_swapped, found2, 1'b1, residual);
    end_case($sformatf("codes %s and %s with load held high", signed_code(found1), signed_code(found2)), 1'b0);

    begin_case("load_after_search");
    reset_controller();
    run_search(found1, found_straight, found_swapped, found2);
    stop_search(found1, found2);
    code1_in = 6'b000111;
    code2_in = 6'b100011;
    load = 1'b1;
    @(negedge tclk);
    load = 1'b0;
    if (code1 !== 6'b000111 || code2 !== 6'b100011) fail("load after a search does not restore the codes");
    end_case("stored codes replace the found ones", 1'b0);
  endtask

  // Reset with unknown gain pins and every other input known
  task automatic unknown_gain_case();
    begin_case("reset_gain_pins_unknown");
    @(negedge tclk);
    monitoring = 1'b0;
    gain1 = 'x;
    gain2 = 'x;
    rst_n = 1'b0;
    repeat (3) @(negedge tclk);
    if (unknown({g1, g2})) fail($sformatf("g1 %b and g2 %b in reset", g1, g2));
    gain1 = 3'd2;
    gain2 = 3'd5;
    end_case("gain outputs in reset with the gain pins unknown", 1'b0);
    reset_controller();
  endtask

  // Code that a search reaches from its decisions (sign first, then bits 4 to 0)
  function automatic logic [5:0] approximation(input logic [5:0] decisions);
    logic [5:0] code;
    code = {decisions[5], 5'd0};
    for (int trial_bit = 4; trial_bit >= 0; trial_bit--)
      if (decisions[trial_bit] == decisions[5]) code[trial_bit] = 1'b1;
    return code;
  endfunction

  // Comparator driven read by read: stage 1 levels, then counts of high reads in each
  // stage-2 window (sign first), ones at the start or at the end of the window
  task automatic majority_case(input string name, input logic [5:0] stage1_levels,
                               input logic [23:0] straight_counts, input logic [23:0] swapped_counts,
                               input bit ones_last);
    int state, part, trial_bit, phase, decision, read_index, count;
    string phase_name;
    logic level;
    logic [5:0] straight_decisions, swapped_decisions;
    logic [5:0] expected1, expected_straight, expected_swapped, expected2;
    logic [5:0] found1, straight, swapped, found2;

    begin_case(name);
    reset_controller();
    for (int index = 0; index < 6; index++) begin
      straight_decisions[5 - index] = straight_counts[4 * (5 - index) +: 4] > READ_COUNT / 2;
      swapped_decisions[5 - index] = swapped_counts[4 * (5 - index) +: 4] > READ_COUNT / 2;
    end
    expected1 = approximation(stage1_levels);
    expected_straight = approximation(straight_decisions);
    expected_swapped = approximation(swapped_decisions);
    expected2 = rounded_mean(expected_straight, expected_swapped);

    // Set cmp on the clock before the synchroniser takes it, two edges ahead of its read.
    // Every edge outside a read window sees a high level, so a window that is off by one edge
    // changes a count of 7 into 8.
    scripted = 1'b1;
    test_en = 1'b1;
    for (int clock_edge = 0; clock_edge <= DONE_EDGE + 2; clock_edge++) begin
      if (clock_edge == STAGE2_EDGE) found1 = code1;
      if (clock_edge == SWAP_EDGE - 1) straight = code2;
      if (clock_edge == DONE_EDGE - 1) swapped = code2;
      if (clock_edge == DONE_EDGE) found2 = code2;
      phase_at(clock_edge + 3, state, part, trial_bit, phase, phase_name, decision, read_index);
      level = 1'b1;
      if (read_index >= 0 && part == 0) level = stage1_levels[5 - decision];
      else if (read_index >= 0) begin
        count = part == 1 ? straight_counts[4 * (5 - decision) +: 4] : swapped_counts[4 * (5 - decision) +: 4];
        level = ones_last ? read_index >= READ_COUNT - count : read_index < count;
      end
      cmp = part == 2 ? !level : level;
      @(negedge tclk);
    end
    scripted = 1'b0;
    stop_search(found1, found2);

    if ({found1, straight, swapped, found2} !== {expected1, expected_straight, expected_swapped, expected2})
      fail($sformatf("codes %s, %s and %s to %s, expected %s, %s and %s to %s", signed_code(found1),
                     signed_code(straight), signed_code(swapped), signed_code(found2), signed_code(expected1),
                     signed_code(expected_straight), signed_code(expected_swapped), signed_code(expected2)));
    end_case($sformatf("codes %s, %s and %s to %s", signed_code(found1), signed_code(straight),
                       signed_code(swapped), signed_code(found2)), 1'b0);
  endtask

  task automatic majority_cases();
    $display("majority cases");
    majority_case("majority_vote_ones_first", 6'b110100, 24'h65665B, 24'h506656, 1'b0);
    majority_case("majority_vote_ones_last", 6'b001011, 24'h665665, 24'h5650B5, 1'b1);
  endtask

  // Receiver noise at the tester comparator over fixed seeds
  task automatic noise_cases();
    real levels [0:2];
    logic [5:0] found1, straight, swapped, found2;
    real residual, worst, total, corner;
    int over_two, failed_before;
    levels = '{0.65, 0.8, 1.0};
    $display("noise cases, %0d seeds at each level", NOISE_SEEDS);
    for (int level = 0; level < 3; level++) begin
      worst = 0.0;
      total = 0.0;
      over_two = 0;
      failed_before = failure_count + miss_count;
      for (int seed = 1; seed <= NOISE_SEEDS; seed++) begin
        draw_state = 1000 * level + seed;
        corner = uniform(1'b0);
        tap1_step = 1.0 + 0.7 * corner;
        tap2_step = 0.5 + 0.6 * corner;
        tap1_offset = clip(TAP1_SIGMA * gaussian(1'b0), 3.0 * TAP1_SIGMA);
        tap2_offset = clip(TAP2_SIGMA * gaussian(1'b0), 3.0 * TAP2_SIGMA);
        pad_offset = clip(PAD_SIGMA * gaussian(1'b0), PAD_LIMIT);
        comparator_offset = COMPARATOR_LIMIT * (2.0 * uniform(1'b0) - 1.0);
        latency = 1 + seed % 4;
        begin_case($sformatf("noise_%.2fmV_seed%0d", levels[level], seed));
        reset_controller();
        noise_state = 7919 * seed + level;
        noise_rms = levels[level];
        run_search(found1, straight, swapped, found2);
        stop_search(found1, found2);
        noise_rms = 0.0;
        judge_codes(found1, straight, swapped, found2, 1'b0, residual);
        if (absolute(residual) > worst) worst = absolute(residual);
        if (absolute(residual) > 2.0) over_two++;
        total += absolute(residual);
        end_case($sformatf("codes %s, %s and %s to %s, residual %.2f mV; %s", signed_code(found1),
                           signed_code(straight), signed_code(swapped), signed_code(found2),
                           residual, plant_text()), 1'b1);
        if (seed % 50 == 0)
          $display("  %.2f mV rms: %0d seeds, worst residual %.2f mV, %0d failing", levels[level], seed,
                   worst, failure_count + miss_count - failed_before);
      end
      $display("  %.2f mV rms: mean residual %.2f mV, worst %.2f mV, %0d of %0d above 2 mV", levels[level],
               total / NOISE_SEEDS, worst, over_two, NOISE_SEEDS);
    end
  endtask

  // Run every case and give the count of unlisted failures
  initial begin
    read_misses();
    rst_n = 1'b0;
    repeat (3) @(negedge tclk);

    offset_cases();
    majority_cases();
    exit_cases();
    reset_cases();
    load_cases();
    unknown_gain_case();
    noise_cases();

    for (int index = 0; index < listed_count; index++)
      if (!listed_seen[index]) begin
        failure_count++;
        $display("  FAIL  the listed miss %s names no case", listed_names[index]);
      end
    $display("logic bench: %0d cases, %0d passed, %0d listed misses, %0d unlisted failures",
             case_count, pass_count, miss_count, failure_count);
    $display("failures = %0d", failure_count);
    $display("logic bench finished");
    $finish;
  end

endmodule

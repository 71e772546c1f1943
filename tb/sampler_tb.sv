// Sampler retiming testbench

`timescale 1ns / 1ps

module sampler_tb;

  // Line timing in ns. Tap k rises (k + 1) T / 32 after the ref edge that entered the line, so
  // tap 31 lines up with the next ref edge.
  localparam real PERIOD    = 1000.0 / 60.0;
  localparam real TAP_STEP  = PERIOD / 32.0;
  localparam real FIRST_REF = 20.0;

  localparam int DECISION_SEED = 7411;
  localparam int STEADY_READS  = 200;
  localparam int RELEASE_READS = 6;
  localparam int PERIOD_LIMIT  = 20_000;
  localparam int MAX_MISSES    = 64;

  // Plant and logic
  logic [31:0] tap = '0;
  logic [31:0] q = 'x;
  logic        rst_n = 1'bx;
  wire  [31:0] word;
  wire         word_clk;

  sampler_ctrl dut (
    .rst_n(rst_n), .tap7(tap[7]), .tap15(tap[15]), .tap23(tap[23]), .q(q),
    .word(word), .word_clk(word_clk)
  );

  // Plant settings of the running case
  real    skew [0:31];
  real    settle [0:31];
  real    skew_limit = 0.0;
  real    settle_low = 0.3;
  real    settle_high = 0.3;
  integer plant_state = 1;
  int     plant_seed = 1;

  // Case bookkeeping
  `include "cases.svh"
  bit    monitoring = 1'b0;

  // Random draws
  function automatic real uniform();
    integer raw;
    raw = $random(plant_state);
    return ($itor(raw & 32'h7fffffff) + 1.0) / 2147483649.0;
  endfunction

  // Decisions of the 32 slicers in one period, a fixed hash of the period's number
  function automatic logic [31:0] decisions(input int period);
    logic [31:0] mixed;
    mixed = 32'(period) * 32'h9e3779b9 ^ 32'(DECISION_SEED);
    mixed = (mixed ^ (mixed >> 16)) * 32'h7feb352d;
    mixed = (mixed ^ (mixed >> 15)) * 32'h846ca68b;
    return mixed ^ (mixed >> 16);
  endfunction

  // Sample taken on tap k of a period, counting on past tap 31 into the following periods
  function automatic logic sample(input int period, input int slicer);
    logic [31:0] bits;
    while (slicer < 0) begin
      slicer += 32;
      period--;
    end
    while (slicer > 31) begin
      slicer -= 32;
      period++;
    end
    bits = decisions(period);
    return bits[slicer];
  endfunction

  // Word of one period moved later in time by some taps
  function automatic logic [31:0] shifted(input int period, input int taps);
    logic [31:0] value;
    for (int slicer = 0; slicer < 32; slicer++) value[slicer] = sample(period, slicer - taps);
    return value;
  endfunction

  function automatic string period_name(input int offset);
    case (offset)
      -2:      return "two periods early";
      -1:      return "the period before";
      0:       return "its own period";
      1:       return "the period after";
      default: return $sformatf("%0d periods off", offset);
    endcase
  endfunction

  // Source of one half of a word: zero, a period near its own, or none
  function automatic string half_source(input logic [15:0] value, input int period, input bit high);
    logic [31:0] bits;
    if (value === 16'd0) return "zero";
    for (int offset = -2; offset <= 1; offset++) begin
      bits = decisions(period + offset);
      if (value === (high ? bits[31:16] : bits[15:0])) return period_name(offset);
    end
    return "no period";
  endfunction

  // Name what a word holds against the samples of its own period
  function automatic string classify(input logic [31:0] value, input int period);
    if ((^value) === 1'bx) return "unknown";
    if (value === 32'd0) return "zero";
    if (value === decisions(period)) return "whole";
    for (int offset = -2; offset <= 1; offset++)
      if (offset != 0 && value === decisions(period + offset)) return {"whole of ", period_name(offset)};
    if ({value[15:0], value[31:16]} === decisions(period)) return "its own period with the halves swapped";
    for (int taps = 1; taps <= 2; taps++) begin
      if (value === shifted(period, taps)) return $sformatf("slipped %0d tap(s) late", taps);
      if (value === shifted(period, -taps)) return $sformatf("slipped %0d tap(s) early", taps);
    end
    return {"mixed (low half ", half_source(value[15:0], period, 1'b0), ", high half ",
            half_source(value[31:16], period, 1'b1), ")"};
  endfunction

  // Record a failed check against the running case
  task automatic fail(input string message);
    case_errors++;
    if (case_errors <= 4) $display("    %s: %s", case_name, message);
    if (case_errors == 5) $display("    %s: further failed checks not shown", case_name);
  endtask

  // Slicer bank: each tap rises at its own place in every period, plus a fixed skew, and its
  // slicer's output is unknown while the latch resolves, then takes that period's decision.
  int      tap_period [0:31];
  realtime tap23_rise [0:15];

  for (genvar slicer = 0; slicer < 32; slicer++) begin : bank
    initial begin
      real rise_time, fall_time;
      logic [31:0] bits;
      tap_period[slicer] = -1;
      for (int period = 0; period < PERIOD_LIMIT; period++) begin
        rise_time = FIRST_REF + period * PERIOD + (slicer + 1) * TAP_STEP + skew[slicer];
        fall_time = rise_time + PERIOD / 2.0;
        #(rise_time - $realtime);
        tap[slicer] = 1'b1;
        tap_period[slicer] = period;
        if (slicer == 23) tap23_rise[period % 16] = $realtime;
        q[slicer] = 1'bx;
        #(settle[slicer]);
        bits = decisions(period);
        q[slicer] = bits[slicer];
        #(fall_time - $realtime);
        tap[slicer] = 1'b0;
      end
      $fatal(1, "the sampler bench ran past its limit of %0d periods in %s", PERIOD_LIMIT, case_name);
    end
  end

  // Draw the skew of every tap and the settling time of every slicer
  task automatic set_plant(input int seed, input real limit, input real low, input real high);
    plant_seed = seed;
    plant_state = seed;
    skew_limit = limit;
    settle_low = low;
    settle_high = high;
    for (int slicer = 0; slicer < 32; slicer++) begin
      skew[slicer] = limit * (2.0 * uniform() - 1.0);
      settle[slicer] = low + (high - low) * uniform();
    end
  endtask

  function automatic string plant_text();
    string settling;
    if (settle_high == settle_low) settling = $sformatf("settling %.2f ns", settle_low);
    else settling = $sformatf("settling %.2f to %.2f ns", settle_low, settle_high);
    if (skew_limit == 0.0) return {"taps without skew, ", settling};
    return $sformatf("tap skew up to %0.0f ps either way (seed %0d), %s", 1000.0 * skew_limit, plant_seed, settling);
  endfunction

  // Read word as the back end does, on the falling edge of word_clk. The word loaded on tap 15
  // of period n + 1 must hold the samples of period n. A period whose first capture (tap 23)
  // came after rst_n rose must be whole, and an earlier one may also be zero.
  int      read_count = 0;
  int      reads_after_release = 0;
  string   release_story = "";
  realtime release_time = -1.0;
  string   kind;
  int      own;

  always @(negedge word_clk) begin
    if (monitoring) begin
      own = tap_period[15] - 1;
      kind = classify(word, own);
      read_count++;
      if (rst_n === 1'b0) begin
        if (kind != "zero") fail($sformatf("word %h (%s) while rst_n is low", word, kind));
      end else begin
        reads_after_release++;
        if (reads_after_release <= 3) begin
          if (reads_after_release > 1) release_story = {release_story, ", "};
          release_story = {release_story, kind};
        end
        if (kind == "zero" && own >= 0 && tap23_rise[own % 16] > release_time)
          fail($sformatf("word is zero at the read of period %0d, whose captures all came after rst_n rose", own));
        else if (kind != "zero" && kind != "whole")
          fail($sformatf("word %h at the read of period %0d is %s, expected %h", word, own, kind, decisions(own)));
      end
    end
  end

  // Word changes only on the rising edge of word_clk, and clears as rst_n falls
  realtime tap15_rise = -1.0;

  always @(posedge tap[15]) tap15_rise = $realtime;

  always @(word)
    if (monitoring && rst_n === 1'b1 && $realtime != tap15_rise)
      fail($sformatf("word changed %.3f ns after tap 15 rose", $realtime - tap15_rise));

  always @(negedge rst_n) begin
    #0.01;
    if (monitoring && word !== 32'd0) fail($sformatf("word %h just after rst_n fell", word));
  end

  // word_clk is tap 15
  always @(tap[15], word_clk) begin
    #0.001;
    if (monitoring && word_clk !== tap[15]) fail($sformatf("word_clk %b with tap 15 at %b", word_clk, tap[15]));
  end

  always @(posedge rst_n) begin
    release_time = $realtime;
    reads_after_release = 0;
    release_story = "";
  end

  // Open and close a case
  task automatic begin_case(input string name);
    case_name = name;
    case_errors = 0;
    case_count++;
    read_count = 0;
  endtask


  // Wait for a point of the period: an offset from the ideal place of a tap (-1 for the ref edge),
  // or, at offset 0, the real edge of that tap in the same time step
  task automatic wait_point(input int tap_index, input real offset);
    real place, target;
    if (offset == 0.0) begin
      @(posedge tap[tap_index]);
      return;
    end
    place = FIRST_REF + (tap_index + 1) * TAP_STEP + offset;
    target = place + PERIOD * $ceil(($realtime - place) / PERIOD);
    if (target <= $realtime) target += PERIOD;
    #(target - $realtime);
  endtask

  function automatic string point_name(input int tap_index, input real offset);
    string edge_name;
    if (tap_index < 0) edge_name = "ref";
    else edge_name = $sformatf("tap %0d", tap_index);
    if (offset == 0.0) return {"on ", edge_name, "'s edge"};
    if (offset < 0.0) return $sformatf("%.2f ns before %s", -offset, edge_name);
    return $sformatf("%.2f ns after %s", offset, edge_name);
  endfunction

  // Words over many periods with rst_n high
  task automatic steady_case(input string name, input int seed, input real limit, input real low, input real high);
    begin_case(name);
    set_plant(seed, limit, low, high);
    repeat (STEADY_READS) @(negedge word_clk);
    wait_point(-1, 2.0);
    end_case($sformatf("%0d words; %s", read_count, plant_text()), 1'b0);
  endtask

  // rst_n pulled low at one point and released at another, at least low_time later
  task automatic reset_case(input string name, input int seed, input int assert_tap, input real assert_offset,
                            input real low_time, input int release_tap, input real release_offset);
    begin_case(name);
    set_plant(seed, 0.04, 0.25, 0.35);
    repeat (3) @(negedge word_clk);
    wait_point(assert_tap, assert_offset);
    rst_n = 1'b0;
    #(low_time);
    wait_point(release_tap, release_offset);
    rst_n = 1'b1;
    repeat (RELEASE_READS) @(negedge word_clk);
    wait_point(-1, 2.0);
    end_case($sformatf("low %s, high %s; reads after release: %s; %s", point_name(assert_tap, assert_offset),
                       point_name(release_tap, release_offset), release_story, plant_text()), 1'b0);
  endtask

  task automatic steady_cases();
    $display("steady cases, %0d words each", STEADY_READS);
    steady_case("steady_ideal_taps", 1, 0.0, 0.3, 0.3);
    for (int seed = 2; seed <= 5; seed++)
      steady_case($sformatf("steady_skewed_taps_seed%0d", seed), seed, 0.04, 0.25, 0.35);
    steady_case("steady_slow_slicers", 6, 0.04, 1.0, 1.0);
    steady_case("steady_spread_slicers", 7, 0.04, 0.3, 1.0);

    // Every tap at the DLL's tap error limit of 100 ps
    steady_case("steady_tap_error_limit", 8, 0.1, 0.3, 1.0);
  endtask

  task automatic reset_cases();
    $display("reset cases, %0d reads after each release", RELEASE_READS);

    // Release at points through the period, between the capture taps and on their edges
    reset_case("reset_release_after_ref", 11, 14, 0.2, 5.0, -1, 0.2);
    reset_case("reset_release_before_tap7", 12, 23, 0.2, 5.0, 7, -0.2);
    reset_case("reset_release_on_tap7", 13, 15, 0.0, 5.0, 7, 0.0);
    reset_case("reset_release_after_tap7", 14, -1, 0.2, 5.0, 7, 0.2);
    reset_case("reset_release_mid_period", 15, 7, 0.0, 5.0, 14, TAP_STEP / 2.0);
    reset_case("reset_release_on_tap15", 16, 23, 0.0, 5.0, 15, 0.0);
    reset_case("reset_release_before_tap23", 17, 7, 0.2, 5.0, 23, -0.2);
    reset_case("reset_release_on_tap23", 18, -1, 0.2, 5.0, 23, 0.0);
    reset_case("reset_release_after_tap23", 19, 15, 0.2, 5.0, 23, 0.2);

    // A pulse shorter than a tap step, and a reset held over several periods
    reset_case("reset_short_pulse", 20, 7, 0.2, 0.2, 7, 0.6);
    reset_case("reset_long_hold", 21, 15, 0.0, 4.0 * PERIOD, 15, -0.2);
  endtask

  // Run every case and give the count of unlisted failures
  initial begin
    read_misses();
    set_plant(1, 0.0, 0.3, 0.3);
    #1 rst_n = 1'b0;
    monitoring = 1'b1;

    // Leave reset before the first words
    begin_case("startup");
    wait_point(7, 0.2);
    wait_point(7, 0.2);
    rst_n = 1'b1;
    repeat (RELEASE_READS) @(negedge word_clk);
    wait_point(-1, 2.0);
    end_case($sformatf("released %s; reads after release: %s", point_name(7, 0.2), release_story), 1'b0);

    steady_cases();
    reset_cases();

    check_listed_misses();
    $display("sampler bench: %0d cases, %0d passed, %0d listed misses, %0d unlisted failures",
             case_count, pass_count, miss_count, failure_count);
    $display("failures = %0d", failure_count);
    $display("sampler bench finished");
    $finish;
  end

endmodule

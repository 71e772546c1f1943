// Trim controller testbench

`timescale 1ns / 1ps

module trim_tb;

  // Search schedule in test clocks. The search leaves IDLE on the third edge that samples
  // test_en high, and the first read of a decision falls on the third edge after the code
  // changes. Each of the four searches ends with one result edge.
  localparam int WAIT_CYCLES    = 3;
  localparam int READ_COUNT     = 3;
  localparam int MAJORITY       = READ_COUNT / 2 + 1;
  localparam int START_EDGE     = 3;
  localparam int STAGE1_PART    = 6 * WAIT_CYCLES + 1;
  localparam int SHORT_DECISION = WAIT_CYCLES - 1 + MAJORITY;
  localparam int LONG_DECISION  = WAIT_CYCLES - 1 + READ_COUNT;
  localparam int EARLIEST_DONE  = START_EDGE + 2 * STAGE1_PART + 2 * (6 * SHORT_DECISION + 1);
  localparam int LATEST_DONE    = START_EDGE + 2 * STAGE1_PART + 2 * (6 * LONG_DECISION + 1);

  // Controller states
  localparam int STATE_IDLE     = 0;
  localparam int STATE_SIGN     = 1;
  localparam int STATE_TRIAL    = 2;
  localparam int STATE_RESULT   = 3;
  localparam int STATE_FINISHED = 4;

  // Search phases that an early exit must reach: idle, eight in each of the four searches
  // (settle, sign, bits 4 to 0, result) and finished
  localparam int PHASE_COUNT = 34;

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

  // Plant timing in ns. A logic output reaches the chain through a bridge edge of 200 ps, and
  // cmp is set this long before the edge that samples it.
  localparam real BRIDGE_EDGE = 0.2;
  localparam real SAMPLE_LEAD = 0.05;
  localparam real POLE_TAU    = 5.0;

  localparam int NOISE_SEEDS = 200;
  localparam int MAX_MISSES  = 64;

  // Controller
  logic       tclk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_en = 1'b0;
  logic       cmp = 1'b0;
  logic       en = 1'b1;
  logic       load = 1'b0;
  logic [5:0] code1_in = '0;
  logic [5:0] code2_in = '0;
  logic [2:0] gain1 = 3'd2;
  logic [2:0] gain2 = 3'd5;
  wire  [2:0] g1, g2;
  wire  [5:0] code1, code2;
  wire        tap1_en, tap2_en, obs_en, swap, done, stage_en;

  trim_ctrl dut (
    .tclk(tclk), .rst_n(rst_n), .test_en(test_en), .cmp(cmp), .en(en), .load(load),
    .code1_in(code1_in), .code2_in(code2_in), .gain1(gain1), .gain2(gain2),
    .g1(g1), .g2(g2), .code1(code1), .code2(code2), .tap1_en(tap1_en), .tap2_en(tap2_en),
    .obs_en(obs_en), .swap(swap), .done(done), .stage_en(stage_en)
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
  real    settle_tau = 1.6;
  real    comparator_delay = 2.5;
  integer noise_state = 1;
  integer draw_state = 1;

  // Case bookkeeping
  `include "cases.svh"
  bit    monitoring = 1'b0;
  int    total_edges = 0;

  // Codes of one search, each stage's straight and swapped codes and the mean it keeps
  typedef struct packed {
    logic [5:0] straight1;
    logic [5:0] swapped1;
    logic [5:0] code1;
    logic [5:0] straight2;
    logic [5:0] swapped2;
    logic [5:0] code2;
  } codes_t;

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

  // Voltage that each search drives to zero. Searches 0 to 2 are stage 1 straight, swapped
  // (cmp inverted) and the tap alone, 3 to 5 the same for stage 2.
  function automatic real search_voltage(input int search, input logic [5:0] trim1, input int value);
    real tap;
    tap = search < 3 ? tap1_voltage(code_of(value)) : tap2_voltage(trim1, code_of(value));
    case (search % 3)
      0:       return tap + pad_offset - comparator_offset;
      1:       return tap - pad_offset + comparator_offset;
      default: return tap;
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

  function automatic string codes_text(input codes_t found);
    return $sformatf("codes %s and %s to %s, %s and %s to %s", signed_code(found.straight1),
                     signed_code(found.swapped1), signed_code(found.code1), signed_code(found.straight2),
                     signed_code(found.swapped2), signed_code(found.code2));
  endfunction

  // Reference sequence, stepped on every rising edge with the levels that leave the two
  // synchroniser flops. It gives the expected outputs edge by edge, so that a decision taken
  // a read early or late shows at once.
  typedef struct packed {
    logic [2:0] state;
    logic [1:0] part;
    logic [2:0] decision;
    logic [1:0] wait_left;
    logic [3:0] ones;
    logic [3:0] zeros;
    logic       tap1;
    logic       tap2;
    logic       swap;
    logic       obs;
    logic       done;
    logic [5:0] code1;
    logic [5:0] code2;
    logic [5:0] straight;
  } model_t;

  function automatic model_t model_step(input model_t model, input logic test_on, input logic sample);
    model_t next;
    logic level, value, decided;
    logic [5:0] code;
    int trial_bit;
    next = model;

    // Leave test mode, keeping the codes for the case to judge
    if (test_on !== 1'b1) begin
      next.state = STATE_IDLE;
      {next.tap1, next.tap2, next.obs, next.swap} = '0;
      return next;
    end

    level = sample ^ model.swap;
    code = model.part[1] ? model.code2 : model.code1;
    case (model.state)
      STATE_IDLE: begin
        next = '0;
        next.state = STATE_SIGN;
        next.wait_left = WAIT_CYCLES - 1;
        next.tap1 = 1'b1;
        next.obs = 1'b1;
        return next;
      end

      STATE_SIGN, STATE_TRIAL: begin
        if (model.wait_left != 0) begin
          next.wait_left = model.wait_left - 1;
          return next;
        end

        // Count the read, single in stage 1
        if (model.part[1]) begin
          next.ones = model.ones + level;
          next.zeros = model.zeros + !level;
          decided = next.ones == MAJORITY || next.zeros == MAJORITY;
          value = next.ones == MAJORITY;
        end else begin
          decided = 1'b1;
          value = level;
        end
        if (!decided) return next;

        // Apply the decision and set the next trial bit
        next.ones = '0;
        next.zeros = '0;
        next.wait_left = WAIT_CYCLES - 1;
        if (model.decision == 0) code = {value, 5'b10000};
        else begin
          trial_bit = 5 - model.decision;
          if (value != code[5]) code[trial_bit] = 1'b0;
          if (trial_bit > 0) code[trial_bit - 1] = 1'b1;
        end
        if (model.decision == 5) next.state = STATE_RESULT;
        else begin
          next.state = STATE_TRIAL;
          next.decision = model.decision + 1;
        end
      end

      STATE_RESULT: begin
        next.state = STATE_SIGN;
        next.decision = 0;
        next.wait_left = WAIT_CYCLES - 1;
        if (!model.swap) begin
          next.straight = code;
          next.swap = 1'b1;
          next.part = model.part + 1;
          code = '0;
        end else begin
          code = rounded_mean(model.straight, code);
          next.swap = 1'b0;
          if (model.part == 1) begin
            next.part = 2;
            next.tap1 = 1'b0;
            next.tap2 = 1'b1;
          end else begin
            next.done = 1'b1;
            next.state = STATE_FINISHED;
          end
        end
      end

      default: ;
    endcase

    if (model.part[1]) next.code2 = code;
    else next.code1 = code;
    return next;
  endfunction

  // Phase of the sequence that the next edge meets
  function automatic int phase_of(input model_t model);
    if (model.state == STATE_IDLE) return 0;
    if (model.state == STATE_FINISHED) return PHASE_COUNT - 1;
    if (model.state == STATE_RESULT) return 8 + 8 * model.part;
    if (model.decision == 0) return (model.wait_left != 0 ? 1 : 2) + 8 * model.part;
    return 2 + model.decision + 8 * model.part;
  endfunction

  function automatic string phase_name(input int phase);
    string searches [0:3];
    string steps [0:7];
    searches = '{"stage1_straight", "stage1_swapped", "stage2_straight", "stage2_swapped"};
    steps = '{"settle", "sign", "bit4", "bit3", "bit2", "bit1", "bit0", "result"};
    if (phase == 0) return "idle";
    if (phase == PHASE_COUNT - 1) return "finished";
    return {searches[(phase - 1) / 8], "_", steps[(phase - 1) % 8]};
  endfunction

  model_t     model;
  logic [1:0] test_history;
  logic [1:0] cmp_history;
  int         model_phase = 0;

  always @(posedge tclk or negedge rst_n) begin
    if (!rst_n) begin
      model = '0;
      test_history = '0;
      cmp_history = '0;
      model_phase = 0;
    end else begin
      model_phase = phase_of(model);
      model = model_step(model, test_history[1], cmp_history[1]);
      test_history = {test_history[0], test_en};
      cmp_history = {cmp_history[0], cmp};
    end
  end

  // Plant timing: after the bridge edge the chain, trace and pad buffer settle with one time
  // constant, and the tester comparator adds its delay. Every output change starts a new
  // exponential from the voltage reached so far.
  real segment_start = 0.0;
  real segment_from = 0.0;
  real segment_to = 0.0;
  real noise_sample = 0.0;

  function automatic real observed_target();
    real trace;
    trace = 0.0;
    if (stage_en === 1'b1 && tap1_en === 1'b1) trace = tap1_voltage(code1);
    else if (stage_en === 1'b1 && tap2_en === 1'b1) trace = tap2_voltage(code1, code2);
    return (swap === 1'b1 ? -trace : trace) + pad_offset;
  endfunction

  function automatic real chain_voltage(input real at);
    if (at <= segment_start) return segment_from;
    return segment_to + (segment_from - segment_to) * $exp(-(at - segment_start) / settle_tau);
  endfunction

  always @(code1, code2, tap1_en, tap2_en, swap, obs_en, stage_en) begin
    segment_from = chain_voltage($realtime);
    segment_start = $realtime + BRIDGE_EDGE;
    segment_to = observed_target();
  end

  // Comparator levels that a scripted case presents, read by read
  bit          scripted = 1'b0;
  logic [5:0]  stage1_script [0:1];
  logic [READ_COUNT-1:0] stage2_script [0:1][0:5];

  // Level for the sample taken on the next edge, which the controller reads two edges later
  function automatic logic scripted_level();
    model_t ahead;
    logic level;
    int reads;
    ahead = model_step(model_step(model, test_history[1], cmp_history[1]), test_history[0], cmp_history[0]);
    if ((ahead.state != STATE_SIGN && ahead.state != STATE_TRIAL) || ahead.wait_left != 0) return 1'b1;
    reads = ahead.ones + ahead.zeros;
    if (!ahead.part[1]) level = stage1_script[ahead.part[0]][5 - ahead.decision];
    else level = stage2_script[ahead.part[0]][ahead.decision][READ_COUNT - 1 - reads];
    return level ^ ahead.swap;
  endfunction

  // Draw the noise midway between rising edges and set cmp just before the next one
  always @(negedge tclk) begin
    total_edges++;
    noise_sample = noise_rms > 0.0 ? noise_rms * gaussian(1'b1) : 0.0;

    // Stop a runaway bench by edge count
    if (total_edges > 2_000_000) $fatal(1, "the logic bench ran past its edge limit in %s", case_name);

    #(10.0 - SAMPLE_LEAD);
    if (scripted) cmp = scripted_level();
    else cmp = chain_voltage($realtime - comparator_delay) + noise_sample > comparator_offset;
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

  // Look 1 ns after the falling edge, once inputs driven on it have settled
  always @(negedge tclk) begin
    #1;
    if (monitoring && rst_n === 1'b0) begin
      if (stage_en !== 1'b1 || g1 !== 3'd7 || g2 !== 3'd7)
        fail($sformatf("stage_en %b, g1 %0d and g2 %0d in reset", stage_en, g1, g2));
    end else if (monitoring && rst_n === 1'b1) begin
      if (unknown({g1, g2, code1, code2, tap1_en, tap2_en, obs_en, swap, done, stage_en}))
        fail($sformatf("unknown outputs: g1 %b g2 %b code1 %b code2 %b taps %b%b obs_en %b swap %b done %b stage_en %b",
                       g1, g2, code1, code2, tap1_en, tap2_en, obs_en, swap, done, stage_en));
      else begin
        if (tap1_en && tap2_en) fail("both taps are on");
        if ((tap1_en || tap2_en || swap) && !obs_en) fail("a tap or swap is on without obs_en");
        if (g1 !== (obs_en ? 3'd7 : gain1) || g2 !== (obs_en ? 3'd7 : gain2))
          fail($sformatf("gains %0d and %0d with obs_en %b and pins %0d and %0d", g1, g2, obs_en, gain1, gain2));
        if (en !== 1'bx && stage_en !== (en || obs_en))
          fail($sformatf("stage_en %b with en %b and obs_en %b", stage_en, en, obs_en));
        if (test_low_edges >= 3 && (obs_en || tap1_en || tap2_en || swap))
          fail("test mode outputs stay on after test_en fell");
        if ({tap1_en, tap2_en, swap, obs_en, done} !== {model.tap1, model.tap2, model.swap, model.obs, model.done})
          fail($sformatf("in %s tap1_en %b tap2_en %b swap %b obs_en %b done %b, expected %b %b %b %b %b",
                         phase_name(model_phase), tap1_en, tap2_en, swap, obs_en, done,
                         model.tap1, model.tap2, model.swap, model.obs, model.done));
        else if (model.state != STATE_IDLE && {code1, code2} !== {model.code1, model.code2})
          fail($sformatf("in %s codes %s and %s, expected %s and %s", phase_name(model_phase),
                         signed_code(code1), signed_code(code2), signed_code(model.code1), signed_code(model.code2)));
      end
    end
  end

  // Open and close a case
  task automatic begin_case(input string name);
    case_name = name;
    case_errors = 0;
    case_count++;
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

  // Settling speeds from fast to slow. Speed 2 settles a 16-step trial to 0.1 mV in about 8 ns.
  // Speed 4 settles the observation path with 5 ns, slower than the pad buffer pole near 50 MHz.
  task automatic set_speed(input int speed);
    case (speed)
      0: begin settle_tau = 0.5; comparator_delay = 0.5; end
      1: begin settle_tau = 1.0; comparator_delay = 1.5; end
      2: begin settle_tau = 1.6; comparator_delay = 2.5; end
      3: begin settle_tau = 2.2; comparator_delay = 4.0; end
      default: begin settle_tau = POLE_TAU; comparator_delay = 4.0; end
    endcase
  endtask

  task automatic set_plant(input string corner, input real offset1, input real offset2,
                           input real pad, input real comparator, input int speed, input bit enable);
    set_corner(corner);
    set_speed(speed);
    tap1_offset = offset1;
    tap2_offset = offset2;
    pad_offset = pad;
    comparator_offset = comparator;
    en = enable;
    noise_rms = 0.0;
  endtask

  function automatic string plant_text();
    return $sformatf("tap1 %s tap2 %s pad %s comparator %s mV, steps %.2f and %.2f mV, tau %.1f ns, delay %.1f ns, en %b",
                     millivolts(tap1_offset), millivolts(tap2_offset), millivolts(pad_offset),
                     millivolts(comparator_offset), tap1_step, tap2_step, settle_tau, comparator_delay, en);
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

  // Follow a search that starts on the next edge. The codes are taken as the analog benches
  // take them, on the clock before swap rises and falls and when tap2 and done rise.
  int search_length = 0;
  int phase_at_edge [0:LATEST_DONE + 8];

  task automatic follow_search(output codes_t found);
    logic [5:0] last1, last2;
    logic last_swap, last_tap2, last_done;
    int rises, falls;
    found = 'x;
    search_length = 0;
    rises = 0;
    falls = 0;
    last1 = code1;
    last2 = code2;
    last_swap = swap;
    last_tap2 = tap2_en;
    last_done = done;
    for (int clock_edge = 1; clock_edge <= LATEST_DONE + 4; clock_edge++) begin
      @(negedge tclk);
      phase_at_edge[clock_edge] = model_phase;
      if (swap === 1'b1 && last_swap !== 1'b1) begin
        rises++;
        if (tap1_en === 1'b1) found.straight1 = last1;
        else found.straight2 = last2;
      end
      if (swap !== 1'b1 && last_swap === 1'b1) begin
        falls++;
        if (last_tap2 === 1'b1) found.swapped2 = last2;
        else found.swapped1 = last1;
      end
      if (tap2_en === 1'b1 && last_tap2 !== 1'b1) found.code1 = code1;
      if (done === 1'b1 && last_done !== 1'b1 && search_length == 0) begin
        search_length = clock_edge;
        found.code2 = code2;
      end
      if (search_length > 0 && clock_edge == search_length + 2) break;
      last1 = code1;
      last2 = code2;
      last_swap = swap;
      last_tap2 = tap2_en;
      last_done = done;
    end
    if (search_length == 0) fail($sformatf("done does not rise within %0d edges", LATEST_DONE + 4));
    else if (search_length < EARLIEST_DONE || search_length > LATEST_DONE)
      fail($sformatf("done rises after %0d edges, outside %0d to %0d", search_length, EARLIEST_DONE, LATEST_DONE));
    if (rises != 2 || falls != 2) fail($sformatf("swap rises %0d times and falls %0d times", rises, falls));
  endtask

  task automatic run_search(output codes_t found);
    test_en = 1'b1;
    follow_search(found);
  endtask

  // Drop test_en after done and check that the codes are held
  task automatic stop_search(input codes_t found);
    test_en = 1'b0;
    repeat (5) @(negedge tclk);
    if (code1 !== found.code1 || code2 !== found.code2) fail("codes not held after test_en fell");
    if (done !== 1'b1) fail("done fell with test_en");
    if (obs_en || tap1_en || tap2_en || swap) fail("test mode outputs on after test_en fell");
  endtask

  // Compare the code of one search with the plant's ideal
  task automatic judge_search(input string what, input int search, input logic [5:0] trim1, input logic [5:0] code);
    int ideal;
    real start;
    ideal = ideal_value(search, trim1);
    start = search_voltage(search, trim1, 0);
    if (unknown(code)) fail($sformatf("%s code is unknown", what));
    else if (search % 3 != 2 && beyond_range(search, trim1)) begin
      if (code !== {start > 0.0, 5'd31})
        fail($sformatf("%s code %s, expected full code %0d beyond the range", what, signed_code(code), start > 0.0 ? -31 : 31));
    end else if (magnitude(value_of(code) - ideal) > 1)
      fail($sformatf("%s code %s, ideal %0d", what, signed_code(code), ideal));
  endtask

  // Check a whole search against the plant
  task automatic judge_codes(input codes_t found, input bit exact, output real residual);
    residual = tap2_voltage(found.code1, found.code2);
    if (unknown(found)) begin
      fail("a code is unknown");
      return;
    end
    if (found.code1 !== rounded_mean(found.straight1, found.swapped1))
      fail($sformatf("code1 %s is not the rounded mean of %s and %s", signed_code(found.code1),
                     signed_code(found.straight1), signed_code(found.swapped1)));
    if (found.code2 !== rounded_mean(found.straight2, found.swapped2))
      fail($sformatf("code2 %s is not the rounded mean of %s and %s", signed_code(found.code2),
                     signed_code(found.straight2), signed_code(found.swapped2)));
    if (exact) begin
      judge_search("stage-1 straight", 0, found.code1, found.straight1);
      judge_search("stage-1 swapped", 1, found.code1, found.swapped1);
      judge_search("stage 1", 2, found.code1, found.code1);
      judge_search("stage-2 straight", 3, found.code1, found.straight2);
      judge_search("stage-2 swapped", 4, found.code1, found.swapped2);
      judge_search("stage 2", 5, found.code1, found.code2);
    end
    if (!beyond_range(5, found.code1) && absolute(residual) > RESIDUAL_LIMIT)
      fail($sformatf("residual %.2f mV at tap2", residual));
  endtask

  // One search on a plant without noise
  task automatic plant_case(input string name, input bit quiet);
    codes_t found;
    real residual;
    string reach;
    begin_case(name);
    reset_controller();
    run_search(found);
    stop_search(found);
    judge_codes(found, 1'b1, residual);
    reach = "";
    if (beyond_range(5, found.code1)) reach = " beyond the range";
    end_case($sformatf("%s, residual %.2f mV%s, %0d clocks; %s", codes_text(found), residual, reach,
                       search_length, plant_text()), quiet);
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
      set_plant(corners[corner], 0.0, 0.0, 0.0, 0.0, corner, 1'b1);
      plant_case($sformatf("zero_offset_%s", corners[corner]), 1'b0);
      set_plant(corners[corner], 0.0, 0.0, 1.2, -0.8, 3 - corner, 1'b0);
      plant_case($sformatf("zero_offset_pad_comparator_%s", corners[corner]), 1'b0);

      // Full-scale offsets that the banks can't reach
      range1 = 31.0 * tap1_step;
      range2 = 31.0 * tap2_step;
      set_plant(corners[corner], 1.25 * range1, 0.0, 0.5, 0.3, 3, 1'b1);
      plant_case($sformatf("beyond_range_tap1_positive_%s", corners[corner]), 1'b0);
      set_plant(corners[corner], -1.25 * range1, 0.0, -0.5, 0.3, 2, 1'b0);
      plant_case($sformatf("beyond_range_tap1_negative_%s", corners[corner]), 1'b0);
      set_plant(corners[corner], 0.0, 1.3 * range2, 0.5, -0.3, 1, 1'b1);
      plant_case($sformatf("beyond_range_tap2_positive_%s", corners[corner]), 1'b0);
      set_plant(corners[corner], 0.0, -1.3 * range2, -0.5, -0.3, 0, 1'b0);
      plant_case($sformatf("beyond_range_tap2_negative_%s", corners[corner]), 1'b0);
      set_plant(corners[corner], 0.95 * range1, -0.9 * range2 + 2.8 * tap1_step, 0.2, 0.1, 3, 1'b1);
      plant_case($sformatf("range_edge_%s", corners[corner]), 1'b0);
      set_plant(corners[corner], -0.95 * range1, 0.9 * range2 - 2.8 * tap1_step, -0.2, 0.1, 3, 1'b0);
      plant_case($sformatf("range_edge_negative_%s", corners[corner]), 1'b0);

      // Offsets of both signs with pad buffer and comparator offsets, every settling speed and
      // en both ways
      failed_before = failure_count + miss_count;
      index = 0;
      for (int first = 0; first < 7; first++)
        for (int second = 0; second < 5; second++)
          for (int pair = 0; pair < 4; pair++) begin
            set_plant(corners[corner], tap1_offsets[first], tap2_offsets[second], pads[pair], comparators[pair],
                      index % 5, (index / 4) % 2);
            plant_case($sformatf("offset_%s_tap1%s_tap2%s_pad%s_comparator%s", corners[corner],
                                 millivolts(tap1_offsets[first]), millivolts(tap2_offsets[second]),
                                 millivolts(pads[pair]), millivolts(comparators[pair])), 1'b1);
            index++;
          end
      $display("  %0d offset combinations at %s, %0d failing", index, corners[corner], failure_count + miss_count - failed_before);
    end
  endtask

  // Codes with a trial bit and the bits below it cleared, the sign kept
  function automatic logic [5:0] decided_bits(input logic [5:0] code, input int trial_bit);
    return code & (6'b111111 << (trial_bit + 1));
  endfunction

  // Code left by an exit from one search: nothing in its settle and sign phases, the decided
  // bits in a trial, and the whole code once decided
  function automatic logic [5:0] exit_code(input int step, input logic [5:0] code);
    if (step <= 1) return 6'd0;
    if (step <= 6) return decided_bits(code, 6 - step);
    return code;
  endfunction

  // test_en dropped before a chosen edge, then a whole search
  bit exit_covered [0:PHASE_COUNT-1];

  task automatic exit_case(input string plant, input int exit_edge, input int phase, input codes_t full);
    int search, step;
    logic [5:0] expected1, expected2;
    logic expected_done;
    codes_t found;

    begin_case($sformatf("exit_%s_%s_edge%0d", plant, phase_name(phase), exit_edge));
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

    // Confirm the phase that the exit meets, in the reference and in the controller
    if (exit_edge <= START_EDGE) repeat (exit_edge - 1) @(negedge tclk);
    else repeat (2) @(negedge tclk);
    if (phase_of(model) != phase || dut.state != model.state ||
        (model.state != STATE_IDLE && model.state != STATE_FINISHED &&
         (dut.stage !== model.part[1] || dut.swap !== model.swap)) ||
        (model.state == STATE_TRIAL && dut.bit_index != 5 - model.decision))
      fail($sformatf("the exit meets %s, state %0d, stage %b, swap %b, bit %0d", phase_name(phase_of(model)),
                     dut.state, dut.stage, dut.swap, dut.bit_index));
    else exit_covered[phase] = 1'b1;

    // Expected codes from the uninterrupted search
    expected1 = 6'd0;
    expected2 = 6'd0;
    expected_done = 1'b0;
    if (phase == PHASE_COUNT - 1) begin
      expected1 = full.code1;
      expected2 = full.code2;
      expected_done = 1'b1;
    end else if (phase > 0) begin
      search = (phase - 1) / 8;
      step = (phase - 1) % 8;
      case (search)
        0: expected1 = exit_code(step, full.straight1);
        1: expected1 = full.straight1;
        2: begin
          expected1 = full.code1;
          expected2 = exit_code(step, full.straight2);
        end
        default: begin
          expected1 = full.code1;
          expected2 = full.straight2;
        end
      endcase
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
    run_search(found);
    if (found !== full) fail($sformatf("the search after the exit gives %s", codes_text(found)));
    stop_search(found);
    end_case($sformatf("codes %s and %s after the exit", signed_code(expected1), signed_code(expected2)), 1'b1);
  endtask

  // Early exits on every edge of the search, on two plants
  task automatic exit_cases();
    string plants [0:1];
    codes_t full;
    real residual;
    int failed_before, last_edge;
    int reference_phase [0:LATEST_DONE + 8];
    plants = '{"positive", "negative"};
    $display("early exit cases");
    for (int plant = 0; plant < 2; plant++) begin
      if (plant == 0) set_plant("tt", 9.3, -4.1, 1.5, -0.7, 2, 1'b0);
      else set_plant("tt", -12.6, 7.7, -1.1, 0.9, 3, 1'b1);
      for (int phase = 0; phase < PHASE_COUNT; phase++) exit_covered[phase] = 1'b0;

      // Uninterrupted search for reference
      begin_case($sformatf("exit_%s_reference", plants[plant]));
      reset_controller();
      run_search(full);
      stop_search(full);
      judge_codes(full, 1'b1, residual);
      if (full.straight1 == full.swapped1 || full.straight2 == full.swapped2)
        fail("a stage's straight and swapped codes are equal, so an exit can't tell them apart");
      last_edge = search_length + 2;
      for (int clock_edge = 1; clock_edge <= last_edge; clock_edge++) reference_phase[clock_edge] = phase_at_edge[clock_edge];
      end_case($sformatf("%s, %0d clocks; %s", codes_text(full), search_length, plant_text()), 1'b0);

      failed_before = failure_count + miss_count;
      for (int exit_edge = START_EDGE; exit_edge <= last_edge; exit_edge++) begin
        exit_case(plants[plant], exit_edge, reference_phase[exit_edge], full);
        if (exit_edge % 50 == 0)
          $display("  %s plant: exits up to edge %0d of %0d, %0d failing", plants[plant], exit_edge,
                   last_edge, failure_count + miss_count - failed_before);
      end

      begin_case($sformatf("exit_%s_coverage", plants[plant]));
      for (int phase = 0; phase < PHASE_COUNT; phase++)
        if (!exit_covered[phase]) fail($sformatf("no exit met search phase %s", phase_name(phase)));
      end_case($sformatf("%0d search phases", PHASE_COUNT), 1'b0);
    end
  endtask

  // Reset asserted in mid-search, then a whole search from the release
  task automatic reset_case(input string name, input int reset_edge, input codes_t full);
    codes_t found;
    real residual;
    begin_case(name);
    reset_controller();
    test_en = 1'b1;
    repeat (reset_edge) @(negedge tclk);
    monitoring = 1'b0;
    rst_n = 1'b0;
    #1;
    if (code1 !== 6'd0 || code2 !== 6'd0 || done !== 1'b0 || obs_en !== 1'b0 || swap !== 1'b0 ||
        tap1_en !== 1'b0 || tap2_en !== 1'b0 || stage_en !== 1'b1)
      fail("reset does not clear the outputs at once");
    repeat (2) @(negedge tclk);
    rst_n = 1'b1;
    monitoring = 1'b1;
    follow_search(found);
    if (found !== full) fail("the search after reset differs from an uninterrupted one");
    judge_codes(found, 1'b1, residual);
    stop_search(found);
    end_case($sformatf("reset after edge %0d, %s", reset_edge, codes_text(found)), 1'b0);
  endtask

  task automatic reset_cases();
    codes_t full;
    real residual;
    int reference_phase [0:LATEST_DONE + 8];
    int phases [0:7];
    int reset_edge;
    $display("reset cases");
    set_plant("ff_hot", -5.2, 3.3, 1.4, -0.6, 2, 1'b0);
    begin_case("reset_reference");
    reset_controller();
    run_search(full);
    stop_search(full);
    judge_codes(full, 1'b1, residual);
    for (int clock_edge = 1; clock_edge <= search_length + 2; clock_edge++) reference_phase[clock_edge] = phase_at_edge[clock_edge];
    end_case($sformatf("%s, %0d clocks; %s", codes_text(full), search_length, plant_text()), 1'b0);

    // Reset while the controller sits in each chosen phase
    phases = '{1, 5, 9, 16, 20, 24, 26, 32};
    foreach (phases[index]) begin
      reset_edge = 0;
      for (int clock_edge = search_length + 1; clock_edge >= 1; clock_edge--)
        if (reference_phase[clock_edge + 1] == phases[index]) reset_edge = clock_edge;
      if (reset_edge == 0) begin
        begin_case($sformatf("reset_in_%s", phase_name(phases[index])));
        fail("the reference search never meets this phase");
        end_case("", 1'b0);
      end else reset_case($sformatf("reset_in_%s", phase_name(phases[index])), reset_edge, full);
    end
    reset_case("reset_after_done", search_length + 3, full);
  endtask

  // Stored codes restored through load
  task automatic load_cases();
    logic [5:0] stored [0:4];
    codes_t full, found;
    real residual;
    stored = '{6'b101101, 6'b010010, 6'b111111, 6'b011111, 6'b100000};
    $display("load cases");
    set_plant("tt", 6.1, -2.2, -0.4, 0.5, 1, 1'b1);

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
    run_search(full);
    stop_search(full);
    reset_controller();
    code1_in = 6'b110101;
    code2_in = 6'b001110;
    load = 1'b1;
    @(negedge tclk);
    run_search(found);
    if (found !== full) fail("load held high changes the search");
    load = 1'b0;
    stop_search(found);
    judge_codes(found, 1'b1, residual);
    end_case($sformatf("%s with load held high", codes_text(found)), 1'b0);

    begin_case("load_after_search");
    reset_controller();
    run_search(found);
    stop_search(found);
    code1_in = 6'b000111;
    code2_in = 6'b100011;
    load = 1'b1;
    @(negedge tclk);
    load = 1'b0;
    if (code1 !== 6'b000111 || code2 !== 6'b100011) fail("load after a search does not restore the codes");
    end_case("stored codes replace the found ones", 1'b0);
  endtask

  // Reset with unknown gain pins and en, every other input known
  task automatic unknown_pin_case();
    begin_case("reset_gain_and_enable_pins_unknown");
    @(negedge tclk);
    monitoring = 1'b0;
    gain1 = 'x;
    gain2 = 'x;
    en = 1'bx;
    rst_n = 1'b0;
    repeat (3) @(negedge tclk);
    if (unknown({g1, g2, stage_en}) || stage_en !== 1'b1)
      fail($sformatf("g1 %b, g2 %b and stage_en %b in reset", g1, g2, stage_en));
    gain1 = 3'd2;
    gain2 = 3'd5;
    en = 1'b1;
    end_case("gain and stage enable outputs in reset with their pins unknown", 1'b0);
    reset_controller();
  endtask

  // The stage enable against en, test mode and reset
  bit toggling = 1'b0;

  // Toggle 50 ps off the 1 ns grid. A toggle on the instant of an output check races
  // stage_en's update and reads as a mismatch.
  initial begin
    #0.05;
    forever #7.3 if (toggling) en = ~en;
  end

  task automatic stage_enable_cases();
    codes_t found, full;
    real residual;
    $display("stage enable cases");

    begin_case("stage_enable_follows_en");
    reset_controller();
    for (int index = 0; index < 8; index++) begin
      #(3.1 + 2.3 * index);
      en = index % 2;
      #0.1;
      if (stage_en !== en) fail($sformatf("stage_en %b with en %b and test mode off", stage_en, en));
    end
    en = 1'b1;
    end_case("en toggled at eight points of the clock", 1'b0);

    begin_case("stage_enable_forced_in_reset");
    @(negedge tclk);
    en = 1'b0;
    #0.1;
    if (stage_en !== 1'b0) fail("stage_en is on with en low before reset");
    monitoring = 1'b0;
    #3 rst_n = 1'b0;
    #0.1;
    if (stage_en !== 1'b1) fail("stage_en does not rise as reset is asserted");
    repeat (3) @(negedge tclk);
    if (stage_en !== 1'b1) fail("stage_en falls during reset");
    rst_n = 1'b1;
    #0.1;
    if (stage_en !== 1'b0) fail("stage_en stays on after reset with en low");
    monitoring = 1'b1;
    repeat (3) @(negedge tclk);
    en = 1'b1;
    end_case("en low through a reset", 1'b0);

    set_plant("tt", 8.4, -3.1, 0.9, -0.4, 2, 1'b1);
    begin_case("stage_enable_reference_en_high");
    reset_controller();
    run_search(full);
    stop_search(full);
    judge_codes(full, 1'b1, residual);
    end_case($sformatf("%s; %s", codes_text(full), plant_text()), 1'b0);

    // With en low the plant's stages run only while stage_en is forced
    set_plant("tt", 8.4, -3.1, 0.9, -0.4, 2, 1'b0);
    begin_case("stage_enable_forced_in_search_en_low");
    reset_controller();
    if (stage_en !== 1'b0) fail("stage_en is on with en low before the search");
    run_search(found);
    stop_search(found);
    if (stage_en !== 1'b0) fail("stage_en stays on after test mode with en low");
    judge_codes(found, 1'b1, residual);
    if (found !== full) fail($sformatf("the search with en low gives %s", codes_text(found)));
    end_case($sformatf("%s; %s", codes_text(found), plant_text()), 1'b0);

    begin_case("stage_enable_en_toggled_in_search");
    reset_controller();
    toggling = 1'b1;
    run_search(found);
    stop_search(found);
    toggling = 1'b0;
    en = 1'b1;
    if (found !== full) fail($sformatf("the search with en toggling gives %s", codes_text(found)));
    end_case($sformatf("en toggled every 7.3 ns, %s", codes_text(found)), 1'b0);
  endtask

  // Code that a search reaches from its decisions (sign first, then bits 4 to 0)
  function automatic logic [5:0] approximation(input logic [5:0] decisions);
    logic [5:0] code;
    code = {decisions[5], 5'd0};
    for (int trial_bit = 4; trial_bit >= 0; trial_bit--)
      if (decisions[trial_bit] == decisions[5]) code[trial_bit] = 1'b1;
    return code;
  endfunction

  // Reads until one level holds the majority
  function automatic int reads_needed(input logic [READ_COUNT-1:0] pattern);
    int ones, zeros;
    ones = 0;
    zeros = 0;
    for (int read_index = 0; read_index < READ_COUNT; read_index++) begin
      if (pattern[READ_COUNT - 1 - read_index]) ones++;
      else zeros++;
      if (ones == MAJORITY || zeros == MAJORITY) return read_index + 1;
    end
    return READ_COUNT;
  endfunction

  // Comparator driven read by read. Stage-1 levels give one read a decision (sign first).
  // Each stage-2 decision has READ_COUNT levels, first read in the top bit, and its expected
  // value is the majority of all of them, so the early decision must agree with the full count.
  task automatic majority_case(input string name, input logic [5:0] levels1_straight,
                               input logic [5:0] levels1_swapped, input logic [6*READ_COUNT-1:0] patterns2_straight,
                               input logic [6*READ_COUNT-1:0] patterns2_swapped);
    logic [5:0] decisions_straight, decisions_swapped;
    logic [6*READ_COUNT-1:0] patterns;
    logic [READ_COUNT-1:0] pattern;
    codes_t expected, found;
    int expected_length;

    begin_case(name);
    reset_controller();
    stage1_script[0] = levels1_straight;
    stage1_script[1] = levels1_swapped;
    expected_length = START_EDGE + 2 * STAGE1_PART + 2;
    for (int part = 0; part < 2; part++) begin
      patterns = part == 0 ? patterns2_straight : patterns2_swapped;
      for (int decision = 0; decision < 6; decision++) begin
        // Count from a plain vector, because Icarus miscounts an element of a two-dimensional array
        pattern = patterns[READ_COUNT * (5 - decision) +: READ_COUNT];
        stage2_script[part][decision] = pattern;
        if (part == 0) decisions_straight[5 - decision] = $countones(pattern) >= MAJORITY;
        else decisions_swapped[5 - decision] = $countones(pattern) >= MAJORITY;
        expected_length += WAIT_CYCLES - 1 + reads_needed(pattern);
      end
    end
    expected.straight1 = approximation(levels1_straight);
    expected.swapped1 = approximation(levels1_swapped);
    expected.code1 = rounded_mean(expected.straight1, expected.swapped1);
    expected.straight2 = approximation(decisions_straight);
    expected.swapped2 = approximation(decisions_swapped);
    expected.code2 = rounded_mean(expected.straight2, expected.swapped2);

    scripted = 1'b1;
    run_search(found);
    scripted = 1'b0;
    stop_search(found);

    if (found !== expected) fail($sformatf("%s, expected %s", codes_text(found), codes_text(expected)));
    if (search_length != expected_length)
      fail($sformatf("done after %0d clocks, expected %0d", search_length, expected_length));
    end_case($sformatf("%s, %0d clocks", codes_text(found), search_length), 1'b0);
  endtask

  task automatic majority_cases();
    $display("majority cases");

    // First two reads agree, the third would go the other way
    majority_case("majority_first_two_agree", 6'b101101, 6'b010110,
                  {3'b110, 3'b001, 3'b110, 3'b110, 3'b001, 3'b110},
                  {3'b001, 3'b001, 3'b110, 3'b001, 3'b110, 3'b110});

    // One of each in the first two reads, in both orders, so the third decides either way
    majority_case("majority_third_read_decides", 6'b110100, 6'b001011,
                  {3'b101, 3'b010, 3'b011, 3'b100, 3'b011, 3'b010},
                  {3'b010, 3'b011, 3'b101, 3'b100, 3'b010, 3'b101});

    // Decisions on the second and third read in one search, all three reads alike too
    majority_case("majority_mixed_read_counts", 6'b011001, 6'b100110,
                  {3'b110, 3'b010, 3'b101, 3'b001, 3'b011, 3'b100},
                  {3'b101, 3'b000, 3'b110, 3'b100, 3'b001, 3'b111});
  endtask

  // Receiver noise at the tester comparator over fixed seeds
  task automatic noise_cases();
    real levels [0:5];
    codes_t found;
    real residual, worst, total, corner;
    int over_two, failed_before, longest, length_total, all_longest, all_total;

    // Noise without the pad buffer pole at the fast speeds, then with it at the pole's speed
    levels = '{0.65, 0.8, 1.0, 0.2, 0.3, 0.4};
    all_longest = 0;
    all_total = 0;
    $display("noise cases, %0d seeds at each level", NOISE_SEEDS);
    for (int level = 0; level < 6; level++) begin
      worst = 0.0;
      total = 0.0;
      over_two = 0;
      longest = 0;
      length_total = 0;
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
        set_speed(level < 3 ? seed % 4 : 4);
        en = seed % 3 != 0;
        begin_case($sformatf("noise_%.2fmV_seed%0d", levels[level], seed));
        reset_controller();
        noise_state = 7919 * seed + level;
        noise_rms = levels[level];
        run_search(found);
        stop_search(found);
        noise_rms = 0.0;
        judge_codes(found, 1'b0, residual);
        if (absolute(residual) > worst) worst = absolute(residual);
        if (absolute(residual) > 2.0) over_two++;
        total += absolute(residual);
        if (search_length > longest) longest = search_length;
        length_total += search_length;
        end_case($sformatf("%s, residual %.2f mV, %0d clocks; %s", codes_text(found), residual,
                           search_length, plant_text()), 1'b1);
        if (seed % 50 == 0)
          $display("  %.2f mV rms: %0d seeds, worst residual %.2f mV, %0d failing", levels[level], seed,
                   worst, failure_count + miss_count - failed_before);
      end
      $display("  %.2f mV rms: mean residual %.2f mV, worst %.2f mV, %0d of %0d above 2 mV", levels[level],
               total / NOISE_SEEDS, worst, over_two, NOISE_SEEDS);
      $display("  %.2f mV rms: search %.1f test clocks on average, %0d at most", levels[level],
               $itor(length_total) / NOISE_SEEDS, longest);
      if (longest > all_longest) all_longest = longest;
      all_total += length_total;
    end
    $display("search length from test_en to done: %0d to %0d test clocks, %.1f on average with noise, %0d at most",
             EARLIEST_DONE, LATEST_DONE, $itor(all_total) / (6 * NOISE_SEEDS), all_longest);
  endtask

  // Run every case and give the count of unlisted failures
  initial begin
    read_misses();
    rst_n = 1'b0;
    repeat (3) @(negedge tclk);

    offset_cases();
    majority_cases();
    stage_enable_cases();
    exit_cases();
    reset_cases();
    load_cases();
    unknown_pin_case();
    noise_cases();

    check_listed_misses();
    $display("logic bench: %0d cases, %0d passed, %0d listed misses, %0d unlisted failures",
             case_count, pass_count, miss_count, failure_count);
    $display("failures = %0d", failure_count);
    $display("logic bench finished");
    $finish;
  end

endmodule

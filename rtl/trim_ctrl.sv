// Offset trim controller

module trim_ctrl (
  input  logic       tclk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       cmp,
  input  logic       en,
  input  logic       load,
  input  logic [5:0] code1_in,
  input  logic [5:0] code2_in,
  input  logic [2:0] gain1,
  input  logic [2:0] gain2,
  output logic [2:0] g1,
  output logic [2:0] g2,
  output logic [5:0] code1,
  output logic [5:0] code2,
  output logic       tap1_en,
  output logic       tap2_en,
  output logic       obs_en,
  output logic       swap,
  output logic       done,
  output logic       stage_en
);

  // One cycle for the trace and pad buffer to settle, two for the cmp synchroniser
  localparam int WAIT_CYCLES = 3;
  localparam int READ_COUNT  = 3;
  localparam int MAJORITY    = READ_COUNT / 2 + 1;

  // Stored counts stop one short of the majority, the totals reach it
  localparam int COUNT_WIDTH = $clog2(MAJORITY);
  localparam int TOTAL_WIDTH = $clog2(MAJORITY + 1);

  typedef enum logic [2:0] {IDLE, SIGN, TRIAL, RESULT, FINISHED} state_t;

  state_t     state;
  logic [1:0] test_sync;
  logic [1:0] cmp_sync;
  logic       stage;
  logic [2:0] bit_index;
  logic [1:0] wait_count;
  logic [COUNT_WIDTH-1:0] ones_count;
  logic [COUNT_WIDTH-1:0] zeros_count;
  logic [5:0] straight_code;

  wire test_on = test_sync[1];

  // Read cmp inverted while the pad buffer crosses the trace
  wire cmp_level = cmp_sync[1] ^ swap;

  // Synchronise tester inputs
  always_ff @(posedge tclk or negedge rst_n) begin
    if (!rst_n) begin
      test_sync <= '0;
      cmp_sync  <= '0;
    end else begin
      test_sync <= {test_sync[0], test_en};
      cmp_sync  <= {cmp_sync[0], cmp};
    end
  end

  // Take one read in stage 1, and in stage 2 stop once either level holds the majority
  logic [TOTAL_WIDTH-1:0] ones_total;
  logic [TOTAL_WIDTH-1:0] zeros_total;
  logic                   decided;
  logic                   decision;

  always_comb begin
    ones_total  = TOTAL_WIDTH'(ones_count) + TOTAL_WIDTH'(cmp_level);
    zeros_total = TOTAL_WIDTH'(zeros_count) + TOTAL_WIDTH'(!cmp_level);
    decided     = !stage || ones_total == TOTAL_WIDTH'(MAJORITY) || zeros_total == TOTAL_WIDTH'(MAJORITY);
    decision    = stage ? ones_total == TOTAL_WIDTH'(MAJORITY) : cmp_level;
  end

  // Resolve the trial bit of the code under search
  logic [5:0] search_code;
  logic [5:0] decided_code;
  logic [5:0] next_trial;

  always_comb begin
    search_code  = stage ? code2 : code1;
    decided_code = search_code;
    if (decision != search_code[5]) decided_code[bit_index] = 1'b0;
    next_trial = decided_code;
    if (bit_index != 0) next_trial[bit_index - 1'b1] = 1'b1;
  end

  // Average the straight and swapped codes
  function automatic logic [5:0] code_mean(input logic [5:0] first, input logic [5:0] second);
    logic signed [6:0] first_value;
    logic signed [6:0] second_value;
    logic signed [6:0] sum;
    logic signed [6:0] mean;
    first_value  = first[5]  ? -$signed({2'b00, first[4:0]})  : $signed({2'b00, first[4:0]});
    second_value = second[5] ? -$signed({2'b00, second[4:0]}) : $signed({2'b00, second[4:0]});
    sum = first_value + second_value;

    // Round halves up, because an arithmetic shift of sum + 1 takes the floor
    mean = (sum + 7'sd1) >>> 1;
    if (mean < 0) begin
      mean = -mean;
      return {1'b1, mean[4:0]};
    end
    return {1'b0, mean[4:0]};
  endfunction

  // Search sequence
  always_ff @(posedge tclk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      stage         <= 1'b0;
      bit_index     <= 3'd4;
      wait_count    <= '0;
      ones_count    <= '0;
      zeros_count   <= '0;
      straight_code <= '0;
      code1         <= '0;
      code2         <= '0;
      tap1_en       <= 1'b0;
      tap2_en       <= 1'b0;
      obs_en        <= 1'b0;
      swap          <= 1'b0;
      done          <= 1'b0;
    end else if (!test_on) begin
      // Drop the untested trial bit and keep the decided ones
      if (state == TRIAL) begin
        if (stage) code2[bit_index] <= 1'b0;
        else       code1[bit_index] <= 1'b0;
      end

      // Fall back to the straight code if the swapped search is cut short
      if (swap) begin
        if (stage) code2 <= straight_code;
        else       code1 <= straight_code;
      end

      state   <= IDLE;
      tap1_en <= 1'b0;
      tap2_en <= 1'b0;
      obs_en  <= 1'b0;
      swap    <= 1'b0;
      if (state == IDLE && load) begin
        code1 <= code1_in;
        code2 <= code2_in;
      end
    end else begin
      case (state)
        IDLE: begin
          state       <= SIGN;
          stage       <= 1'b0;
          code1       <= '0;
          code2       <= '0;
          done        <= 1'b0;
          obs_en      <= 1'b1;
          tap1_en     <= 1'b1;
          tap2_en     <= 1'b0;
          swap        <= 1'b0;
          wait_count  <= 2'(WAIT_CYCLES - 1);
          ones_count  <= '0;
          zeros_count <= '0;
        end

        // Wait for the chain and the synchroniser, then read until a decision
        SIGN, TRIAL: begin
          if (wait_count != 0) begin
            wait_count <= wait_count - 1'b1;
          end else if (!decided) begin
            ones_count  <= COUNT_WIDTH'(ones_total);
            zeros_count <= COUNT_WIDTH'(zeros_total);
          end else begin
            wait_count  <= 2'(WAIT_CYCLES - 1);
            ones_count  <= '0;
            zeros_count <= '0;

            if (state == SIGN) begin
              // Put the bank on the low side, because outp high (cmp = 1) calls for the n-side bank
              bit_index <= 3'd4;
              state     <= TRIAL;
              if (stage) code2 <= {decision, 5'b10000};
              else       code1 <= {decision, 5'b10000};
            end else if (bit_index != 0) begin
              bit_index <= bit_index - 1'b1;
              if (stage) code2 <= next_trial;
              else       code1 <= next_trial;
            end else begin
              // Show the decided code for one cycle before it is used
              if (stage) code2 <= decided_code;
              else       code1 <= decided_code;
              state <= RESULT;
            end
          end
        end

        RESULT: begin
          wait_count <= 2'(WAIT_CYCLES - 1);
          state      <= SIGN;
          if (!swap) begin
            // Keep the straight code and search again through the crossed trace
            straight_code <= search_code;
            swap          <= 1'b1;
            if (stage) code2 <= '0;
            else       code1 <= '0;
          end else if (!stage) begin
            // Keep the stage-1 mean and move to the BUF output
            code1   <= code_mean(straight_code, code1);
            swap    <= 1'b0;
            stage   <= 1'b1;
            tap1_en <= 1'b0;
            tap2_en <= 1'b1;
          end else begin
            // Keep the stage-2 mean and finish
            code2 <= code_mean(straight_code, code2);
            swap  <= 1'b0;
            done  <= 1'b1;
            state <= FINISHED;
          end
        end

        FINISHED: ;

        default: state <= IDLE;
      endcase
    end
  end

  // Force maximum gain and running stages in test mode and in reset
  // Reset takes these outputs too, so that none is unknown while rst_n is low.
  assign g1       = (obs_en || !rst_n) ? 3'd7 : gain1;
  assign g2       = (obs_en || !rst_n) ? 3'd7 : gain2;
  assign stage_en = en || obs_en || !rst_n;

endmodule

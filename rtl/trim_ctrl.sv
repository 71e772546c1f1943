// Offset trim controller

module trim_ctrl (
  input  logic       tclk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       cmp,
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
  output logic       done
);

  localparam int SETTLE_CYCLES = 8;
  // Four cycles for the chain and pad buffer, two more for the cmp synchroniser
  localparam int TRIAL_CYCLES  = 6;

  typedef enum logic [2:0] {IDLE, SETTLE, SIGN, TRIAL, FINISHED} state_t;

  state_t     state;
  logic [1:0] test_sync;
  logic [1:0] cmp_sync;
  logic       stage;
  logic [2:0] bit_index;
  logic [3:0] wait_count;
  logic       first_cmp;

  wire test_on = test_sync[1];
  wire cmp_now = cmp_sync[1];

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

  // Search sequence
  always_ff @(posedge tclk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      stage      <= 1'b0;
      bit_index  <= 3'd4;
      wait_count <= '0;
      first_cmp  <= 1'b0;
      code1      <= '0;
      code2      <= '0;
      tap1_en    <= 1'b0;
      tap2_en    <= 1'b0;
      obs_en     <= 1'b0;
      done       <= 1'b0;
    end else if (!test_on) begin
      // An early exit drops the untested trial bit and keeps the decided ones
      if (state == TRIAL) begin
        if (stage) code2[bit_index] <= 1'b0;
        else       code1[bit_index] <= 1'b0;
      end
      state   <= IDLE;
      tap1_en <= 1'b0;
      tap2_en <= 1'b0;
      obs_en  <= 1'b0;
      if (state == IDLE && load) begin
        code1 <= code1_in;
        code2 <= code2_in;
      end
    end else begin
      case (state)
        IDLE: begin
          state      <= SETTLE;
          stage      <= 1'b0;
          code1      <= '0;
          code2      <= '0;
          done       <= 1'b0;
          obs_en     <= 1'b1;
          tap1_en    <= 1'b1;
          tap2_en    <= 1'b0;
          wait_count <= 4'(SETTLE_CYCLES - 1);
        end

        SETTLE: begin
          if (wait_count == 0) state <= SIGN;
          else wait_count <= wait_count - 1'b1;
        end

        // Put the bank on the low side: cmp = 1 means outp is high, so trim the n side
        SIGN: begin
          first_cmp  <= cmp_now;
          bit_index  <= 3'd4;
          wait_count <= 4'(TRIAL_CYCLES - 1);
          state      <= TRIAL;
          if (stage) code2 <= {cmp_now, 5'b10000};
          else       code1 <= {cmp_now, 5'b10000};
        end

        TRIAL: begin
          if (wait_count != 0) begin
            wait_count <= wait_count - 1'b1;
          end else begin
            // Clear the bit once the output has crossed over
            if (cmp_now != first_cmp) begin
              if (stage) code2[bit_index] <= 1'b0;
              else       code1[bit_index] <= 1'b0;
            end

            if (bit_index != 0) begin
              bit_index  <= bit_index - 1'b1;
              wait_count <= 4'(TRIAL_CYCLES - 1);
              if (stage) code2[bit_index - 1'b1] <= 1'b1;
              else       code1[bit_index - 1'b1] <= 1'b1;
            end else if (!stage) begin
              stage      <= 1'b1;
              tap1_en    <= 1'b0;
              tap2_en    <= 1'b1;
              wait_count <= 4'(SETTLE_CYCLES - 1);
              state      <= SETTLE;
            end else begin
              done  <= 1'b1;
              state <= FINISHED;
            end
          end
        end

        FINISHED: ;

        default: state <= IDLE;
      endcase
    end
  end

  // Force maximum gain in test mode
  assign g1 = obs_en ? 3'd7 : gain1;
  assign g2 = obs_en ? 3'd7 : gain2;

endmodule

// Honlo band calibration

module honlo_cal
  import honlo_cal_pkg::*;
#(
  parameter int TARGET_1 = FIRST_TARGET,
  parameter int TARGET_2 = SECOND_TARGET
) (
  input  logic       ref_clk,
  input  logic       div,
  input  logic       en,
  output logic [4:0] code,
  output logic       run,
  output logic       done,
  output logic       fail,
  output logic       settle
);

  localparam int PRODUCT_WIDTH = COUNT_WIDTH + TIMER_WIDTH;

  typedef logic [COUNT_WIDTH-1:0]   count_t;
  typedef logic [TIMER_WIDTH-1:0]   cycles_t;
  typedef logic [PRODUCT_WIDTH-1:0] product_t;

  typedef enum logic [2:0] {
    STARTUP,
    COUNTING,
    READING,
    SETTLING,
    FINISHED
  } state_t;

  // Check parameters
  if (TARGET_1 > EARLY_TARGET_MAX || TARGET_2 > EARLY_TARGET_MAX) begin : early_target_check
    $error("honlo_cal: TARGET_1 and TARGET_2 must not exceed EARLY_TARGET_MAX");
  end
  if (START_WAIT < 2 || READ_WAIT < 1 || SETTLE_WAIT < 3) begin : wait_check
    $error("honlo_cal: START_WAIT >= 2, READ_WAIT >= 1 and SETTLE_WAIT >= 3 are required");
  end
  if (WINDOW_6 != WINDOW_FINAL || TARGET_6 != TARGET_FINAL) begin : final_window_check
    $error("honlo_cal: window 6 and the final window must match in length and target");
  end

  // Look up decision settings
  function automatic cycles_t window_of(input logic [2:0] index);
    case (index)
      3'd0:    return cycles_t'(WINDOW_1);
      3'd1:    return cycles_t'(WINDOW_2);
      3'd2:    return cycles_t'(WINDOW_3);
      3'd3:    return cycles_t'(WINDOW_4);
      3'd4:    return cycles_t'(WINDOW_5);
      3'd5:    return cycles_t'(WINDOW_6);
      default: return cycles_t'(WINDOW_FINAL);
    endcase
  endfunction

  function automatic count_t target_of(input logic [2:0] index);
    case (index)
      3'd0:    return count_t'(TARGET_1);
      3'd1:    return count_t'(TARGET_2);
      3'd2:    return count_t'(TARGET_3);
      3'd3:    return count_t'(TARGET_4);
      3'd4:    return count_t'(TARGET_5);
      3'd5:    return count_t'(TARGET_6);
      default: return count_t'(TARGET_FINAL);
    endcase
  endfunction

  function automatic logic [4:0] step_of(input logic [2:0] index);
    case (index)
      3'd0:    return 5'(STEP_1);
      3'd1:    return 5'(STEP_2);
      3'd2:    return 5'(STEP_3);
      3'd3:    return 5'(STEP_4);
      3'd4:    return 5'(STEP_5);
      default: return 5'(STEP_6);
    endcase
  endfunction

  // Convert Gray code
  function automatic count_t to_gray(input count_t value);
    return value ^ (value >> 1);
  endfunction

  function automatic count_t from_gray(input count_t value);
    count_t result;
    result[COUNT_WIDTH-1] = value[COUNT_WIDTH-1];
    for (int i = COUNT_WIDTH - 2; i >= 0; i--) begin
      result[i] = result[i+1] ^ value[i];
    end
    return result;
  endfunction

  // Release reset on ref
  logic [1:0] enable_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge en) begin
    if (!en) enable_sync <= 2'b00;
    else     enable_sync <= {enable_sync[0], 1'b1};
  end

  assign reset_n = enable_sync[1];

  // Count div edges in Gray code
  logic   counter_clear_n;
  count_t gray;

  always_ff @(posedge div or negedge counter_clear_n) begin
    if (!counter_clear_n) gray <= '0;
    else                  gray <= to_gray(from_gray(gray) + 1'b1);
  end

  // Track the search
  state_t     state;
  cycles_t    timer;
  logic [2:0] decision;
  logic [4:0] best_code;
  count_t     best_error;
  cycles_t    best_window;
  logic [4:0] last_code;
  count_t     last_error;

  // Judge the count
  count_t     count;
  count_t     target;
  count_t     error;
  cycles_t    window;
  logic [4:0] step;
  logic       fast;
  logic [4:0] next_code;
  logic       nearer_than_best;
  logic       nearer_than_last;
  count_t     chosen_error;
  logic       final_fail;

  // No synchroniser is needed here. The divider holds div low from the end of each
  // window until the counter is cleared, so the Gray register is still when it is read.
  assign count  = from_gray(gray);
  assign target = target_of(decision);
  assign window = window_of(decision);
  assign step   = step_of(decision);
  assign fast   = count >= target;
  assign error  = fast ? count - target : target - count;

  always_comb begin
    if (fast) next_code = (6'(code) + 6'(step) > 6'(CODE_MAX)) ? 5'(CODE_MAX) : code + step;
    else      next_code = (code < step) ? 5'd0 : code - step;
  end

  // Errors are scaled by window length before they are compared. A tie keeps the earlier code.
  assign nearer_than_best = product_t'(error) * product_t'(best_window)
                          < product_t'(best_error) * product_t'(window);
  assign nearer_than_last = product_t'(error) * product_t'(WINDOW_6)
                          < product_t'(last_error) * product_t'(WINDOW_FINAL);

  // Judge fail on the chosen code's count, which need not be the final window's
  assign chosen_error = nearer_than_last ? error : last_error;
  assign final_fail   = chosen_error > count_t'(FAIL_COUNTS);

  // Hold the tail filter's switch from en until the first window
  // settle follows en at once, because reset_n releases only two reference edges later and
  // the core's tail filter must be bypassed from the moment the tail turns on.
  logic first_window;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) first_window <= 1'b0;
    else if (state == STARTUP && timer == cycles_t'(START_WAIT - 1)) first_window <= 1'b1;
  end

  assign settle = en & ~first_window;

  // Step the search
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state           <= STARTUP;
      timer           <= '0;
      decision        <= '0;
      code            <= 5'(INITIAL_CODE);
      run             <= 1'b0;
      done            <= 1'b0;
      fail            <= 1'b0;
      counter_clear_n <= 1'b0;
      best_code       <= 5'(INITIAL_CODE);
      best_error      <= '1;
      best_window     <= cycles_t'(1);
      last_code       <= 5'(INITIAL_CODE);
      last_error      <= '1;
    end else begin
      timer <= timer + 1'b1;
      case (state)

        // Wait for the oscillator to start
        STARTUP: begin
          if (timer == cycles_t'(START_WAIT - 2)) counter_clear_n <= 1'b1;
          if (timer == cycles_t'(START_WAIT - 1)) begin
            run   <= 1'b1;
            timer <= '0;
            state <= COUNTING;
          end
        end

        // Close the window
        COUNTING: begin
          if (timer == window - 1'b1) begin
            run   <= 1'b0;
            timer <= '0;
            state <= READING;
          end
        end

        // Read the count and decide
        READING: begin
          if (timer == cycles_t'(READ_WAIT - 1)) begin
            timer <= '0;

            // Keep the nearest code seen
            if (nearer_than_best && count != '0) begin
              best_code   <= code;
              best_error  <= error;
              best_window <= window;
            end

            // End on an empty window, after the final window, or step the code
            if (count == '0) begin
              code            <= best_code;
              fail            <= 1'b1;
              done            <= 1'b1;
              run             <= 1'b1;
              counter_clear_n <= 1'b0;
              state           <= FINISHED;
            end else if (decision == 3'(DECISIONS)) begin
              if (!nearer_than_last) code <= last_code;
              fail            <= final_fail;
              done            <= 1'b1;
              run             <= 1'b1;
              counter_clear_n <= 1'b0;
              state           <= FINISHED;
            end else begin
              if (decision == 3'(DECISIONS - 1)) begin
                last_code  <= code;
                last_error <= error;
              end
              code     <= next_code;
              decision <= decision + 1'b1;
              state    <= SETTLING;
            end
          end
        end

        // Clear the counter while the code settles
        SETTLING: begin
          if (timer == '0) counter_clear_n <= 1'b0;
          if (timer == cycles_t'(SETTLE_WAIT - 2)) counter_clear_n <= 1'b1;
          if (timer == cycles_t'(SETTLE_WAIT - 1)) begin
            run   <= 1'b1;
            timer <= '0;
            state <= COUNTING;
          end
        end

        // Hold the result with the divider running
        default: timer <= timer;

      endcase
    end
  end

endmodule

// Trim search self-test of the globalsearch macro.
// We write the two window fills into the macro one after the other and search each with both fill keys at
// every trim code, with and without EARLY. A code passes when every one of its searches returns the right
// MATCH word. After the sweep the chosen code is the middle of the longest passing run (the upper middle
// for an even run, the first run on a tie), and it is left on TRIM for the searches that follow.

`timescale 1ns / 1ps

module trim_search (
  input  logic        CLK,
  input  logic        RESET,
  input  logic        START,
  output logic        DONE,
  output logic [2:0]  CODE,
  output logic [7:0]  PASSING,
  output logic        FAIL,
  output logic        CLIPPED,

  output logic        SRCH,
  output logic        WRITE,
  output logic [3:0]  A,
  output logic [15:0] D,
  output logic [15:0] M,
  output logic [2:0]  TRIM,
  output logic        EARLY,
  input  logic [15:0] MATCH
);

  localparam logic [2:0] DEFAULT_CODE = 3'b100;

  // Window fill words, column 15 as the top bit. The first fill holds 15 full-match rows and one
  // single-trit mismatch (row 15). The second holds a full-match row, a single-trit mismatch and
  // 14 rows that mismatch in eight trits each. The keys are the full-match word and that word with
  // column 7 flipped.
  localparam logic [15:0] FULL_WORD = 16'b1100101001110010;
  localparam logic [15:0] FLIPPED_WORD = 16'b1100101011110010;
  localparam logic [15:0] SPREAD_EVEN = 16'b1001111100100111;
  localparam logic [15:0] SPREAD_ODD = 16'b0110000011011000;

  typedef enum logic [2:0] {IDLE, WRITING, SETUP, ISSUE, WAIT, CHECK, PICK} state_t;

  state_t      state;
  logic        fill;
  logic        key;
  logic [15:0] found;

  function automatic logic [15:0] fill_word(input logic spread, input logic [3:0] row);
    if (!spread)
      return row == 4'd15 ? FLIPPED_WORD : FULL_WORD;
    if (row == 4'd0)
      return FULL_WORD;
    if (row == 4'd1)
      return FLIPPED_WORD;
    return row % 2 == 1 ? SPREAD_ODD : SPREAD_EVEN;
  endfunction

  function automatic logic [15:0] key_word(input logic flipped);
    return flipped ? FLIPPED_WORD : FULL_WORD;
  endfunction

  // The fills hold no X, so a row matches exactly when its word equals the key.
  logic [15:0] expected;

  always_comb begin
    for (int row = 0; row < 16; row++)
      expected[row] = fill_word(fill, 4'(row)) == key_word(key);
  end

  // longest passing run, the first one on a tie
  logic [2:0] run_start, best_start;
  logic [3:0] run_length, best_length;
  logic [3:0] best_last;
  logic [2:0] chosen;

  always_comb begin
    run_start = '0;
    run_length = '0;
    best_start = '0;
    best_length = '0;
    for (int code = 0; code < 8; code++) begin
      if (PASSING[code]) begin
        if (run_length == 0)
          run_start = 3'(code);
        run_length = run_length + 1'b1;
        if (run_length > best_length) begin
          best_start = run_start;
          best_length = run_length;
        end
      end else begin
        run_length = '0;
      end
    end
    best_last = {1'b0, best_start} + best_length - 1'b1;
    chosen = best_start + 3'(best_length >> 1);
  end

  assign M = '0;

  always_ff @(posedge CLK) begin
    if (RESET) begin
      state <= IDLE;
      fill <= 1'b0;
      key <= 1'b0;
      DONE <= 1'b0;
      CODE <= DEFAULT_CODE;
      PASSING <= '0;
      FAIL <= 1'b0;
      CLIPPED <= 1'b0;
      SRCH <= 1'b0;
      WRITE <= 1'b0;
      A <= '0;
      D <= '0;
      TRIM <= DEFAULT_CODE;
      EARLY <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (START) begin
            state <= WRITING;
            fill <= 1'b0;
            DONE <= 1'b0;
            FAIL <= 1'b0;
            CLIPPED <= 1'b0;
            PASSING <= '1;
            WRITE <= 1'b1;
            A <= '0;
            D <= fill_word(1'b0, 4'd0);
          end

        // one row a cycle, the macro takes each at the next edge
        WRITING:
          if (A == 4'd15) begin
            state <= SETUP;
            WRITE <= 1'b0;
            key <= 1'b0;
            D <= key_word(1'b0);
            TRIM <= '0;
            EARLY <= 1'b0;
          end else begin
            A <= A + 1'b1;
            D <= fill_word(fill, A + 1'b1);
          end

        // key, TRIM and EARLY settle for a cycle before SRCH
        SETUP: begin
          state <= ISSUE;
          SRCH <= 1'b1;
        end

        ISSUE: begin
          state <= WAIT;
          SRCH <= 1'b0;
        end

        // MATCH is taken a whole cycle after the search edge, past the search delay
        WAIT: begin
          state <= CHECK;
          found <= MATCH;
        end

        CHECK: begin
          // An unknown MATCH in simulation must count as a wrong search, so the test is
          // written as an equality with the failure in its else branch.
          if (found == expected)
            PASSING <= PASSING;
          else
            PASSING[TRIM] <= 1'b0;

          state <= SETUP;
          if (!key) begin
            key <= 1'b1;
            D <= key_word(1'b1);
          end else begin
            key <= 1'b0;
            D <= key_word(1'b0);
            EARLY <= !EARLY;
            if (EARLY) begin
              TRIM <= TRIM + 1'b1;
              if (TRIM == 3'd7) begin
                if (fill) begin
                  state <= PICK;
                end else begin
                  state <= WRITING;
                  fill <= 1'b1;
                  WRITE <= 1'b1;
                  A <= '0;
                  D <= fill_word(1'b1, 4'd0);
                end
              end
            end
          end
        end

        PICK: begin
          state <= IDLE;
          DONE <= 1'b1;
          if (best_length == 0) begin
            FAIL <= 1'b1;
            CODE <= DEFAULT_CODE;
            TRIM <= DEFAULT_CODE;
          end else begin
            CLIPPED <= best_start == 3'd0 || best_last == 4'd7;
            CODE <= chosen;
            TRIM <= chosen;
          end
        end

        default:
          state <= IDLE;
      endcase
    end
  end

endmodule
